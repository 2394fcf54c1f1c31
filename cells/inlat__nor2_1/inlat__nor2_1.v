`timescale 1ns / 1ps

module inlat__nor2_1 (
    input A,
    input B,
    output Y,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    assign Y = ~(A | B);
endmodule
