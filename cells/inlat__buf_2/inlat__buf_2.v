`timescale 1ns / 1ps

module inlat__buf_2 (
    input A,
    output X,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    assign X = A;
endmodule
