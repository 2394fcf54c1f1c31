// written by mk/verilog.tcl from lib/inlat__tt_025C_1v80.lib, not to be edited
`timescale 1ns / 1ps

module inlat__dfxtp_1 (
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

    specify
        (posedge CLK => (Q +: D)) = (0.106, 0.166);  // cell_rise and cell_fall of pin Q, related CLK, rising_edge, at index 2 2
        $width(posedge CLK, 0.097);                  // rise_constraint of pin CLK, related CLK, min_pulse_width, at index 1
        $width(negedge CLK, 0.285);                  // fall_constraint of pin CLK, related CLK, min_pulse_width, at index 1
        $setup(D, posedge CLK, 0.303);               // larger of rise_constraint and fall_constraint of pin D, related CLK, setup_rising, at index 1 1
        $hold(posedge CLK, D, 0.000);                // larger of rise_constraint and fall_constraint of pin D, related CLK, hold_rising, at index 1 1, clamped from -0.003
    endspecify
endmodule
