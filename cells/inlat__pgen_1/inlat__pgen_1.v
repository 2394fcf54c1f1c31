`timescale 1ns / 1ps

module inlat__pgen_1 (
    input CLK,
    input EN,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR,
    output reg WP,
    output WPB
);
    // pulse width at the far latch of a row, typical corner, from the pulse bench
    parameter real PULSE_NS = 0.56;

    assign WPB = ~WP;

    initial WP = 1'b0;

    always @(negedge CLK) begin
        if (EN) begin
            WP = 1'b1;
            #(PULSE_NS) WP = 1'b0;
        end
    end
endmodule
