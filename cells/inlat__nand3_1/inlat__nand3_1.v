`timescale 1ns / 1ps

module inlat__nand3_1 (
    input A,
    input B,
    input C,
    output Y,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    assign Y = ~(A & B & C);
endmodule
