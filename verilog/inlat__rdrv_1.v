// written by mk/verilog.tcl from lib/inlat__tt_025C_1v80.lib, not to be edited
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

    specify
        (A => Z) = (0.126, 0.051);    // cell_rise and cell_fall of pin Z, related A, at index 2 2
        (SELB => Z) = (0.128, 0.095,  // cell_rise and cell_fall of pin Z, related SELB, three_state_enable, at index 2 2
                       0.028);        // larger of cell_rise and cell_fall of pin Z, related SELB, three_state_disable, at index 2 2
    endspecify
endmodule
