`timescale 1ns / 1ps

module inlat__inv_1 (
    input A,
    output Y,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    assign Y = ~A;
endmodule
