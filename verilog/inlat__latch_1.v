// written by mk/verilog.tcl from lib/inlat__tt_025C_1v80.lib, not to be edited
`timescale 1ns / 1ps

module inlat__latch_1 (
    input D,
    input WP,
    input WPB,
    output reg Q,
    inout VGND,
`ifdef USE_POWER_PINS
    inout VNB,
    inout VPB,
`endif
    inout VPWR
);
    // WP and WPB are a complementary pair; other codes are not legal
    always @* begin
        if (WP && !WPB)
            Q = D;
    end

    specify
        (D => Q) = (0.042, 0.043);                  // cell_rise and cell_fall of pin Q, related D, at index 2 2
        (posedge WP => (Q +: D)) = (0.058, 0.046);  // cell_rise and cell_fall of pin Q, related WP, rising_edge, at index 2 2
        $setup(D, negedge WP, 0.082);               // larger of rise_constraint and fall_constraint of pin D, related WP, setup_falling, at index 1 1
        $hold(negedge WP, D, 0.000);                // larger of rise_constraint and fall_constraint of pin D, related WP, hold_falling, at index 1 1, clamped from -0.042
    endspecify
endmodule
