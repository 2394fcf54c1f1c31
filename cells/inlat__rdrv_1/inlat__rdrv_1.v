`timescale 1ns / 1ps

module inlat__rdrv_1 (
    input A,
    input SELB,
    output Z,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    assign Z = SELB ? 1'bz : ~A;
endmodule
