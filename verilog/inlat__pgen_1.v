// written by mk/verilog.tcl from lib/inlat__tt_025C_1v80.lib, not to be edited
// WP and WPB form a pulse: the model sets WP at the falling CLK edge and clears
// it FALL_NS - RISE_NS later, and the CLK to WP and WPB paths delay each edge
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
    parameter real RISE_NS = 0.222;  // cell_rise of pin WP, related CLK, falling_edge, at index 2 2
    parameter real FALL_NS = 1.000;  // cell_fall of pin WP, related CLK, falling_edge, at index 2 2

    assign WPB = ~WP;

    initial WP = 1'b0;

    always @(negedge CLK) begin
        if (EN) begin
            WP = 1'b1;
            #(FALL_NS - RISE_NS) WP = 1'b0;
        end
    end

    specify
        (CLK => WP) = (0.222, 1.000);   // cell_rise and cell_fall of pin WP, related CLK, falling_edge, at index 2 2
        (CLK => WPB) = (1.032, 0.251);  // cell_rise and cell_fall of pin WPB, related CLK, falling_edge, at index 2 2
    endspecify
endmodule
