`timescale 1ns / 1ps

module inlat__dfxtp_2 (
    input CLK,
    input D,
    output reg Q,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    always @(posedge CLK)
        Q <= D;
endmodule
