module inlat_cells_block (
    input CLK,
    input [7:0] D,
    input [1:0] WE,
    input [1:0] SELB,
    output [7:0] RBL
);
    wire [7:0] write_bitline;
    wire [1:0] enable;
    wire [1:0] write_pulse;
    wire [1:0] write_pulse_bar;
    wire [7:0] bit0;
    wire [7:0] bit1;

    // data capture
    inlat__dfxtp_1 data_flop0 (.CLK(CLK), .D(D[0]), .Q(write_bitline[0]));
    inlat__dfxtp_1 data_flop1 (.CLK(CLK), .D(D[1]), .Q(write_bitline[1]));
    inlat__dfxtp_1 data_flop2 (.CLK(CLK), .D(D[2]), .Q(write_bitline[2]));
    inlat__dfxtp_1 data_flop3 (.CLK(CLK), .D(D[3]), .Q(write_bitline[3]));
    inlat__dfxtp_1 data_flop4 (.CLK(CLK), .D(D[4]), .Q(write_bitline[4]));
    inlat__dfxtp_1 data_flop5 (.CLK(CLK), .D(D[5]), .Q(write_bitline[5]));
    inlat__dfxtp_1 data_flop6 (.CLK(CLK), .D(D[6]), .Q(write_bitline[6]));
    inlat__dfxtp_1 data_flop7 (.CLK(CLK), .D(D[7]), .Q(write_bitline[7]));

    // write enable capture
    inlat__dfxtp_2 enable_flop0 (.CLK(CLK), .D(WE[0]), .Q(enable[0]));
    inlat__dfxtp_2 enable_flop1 (.CLK(CLK), .D(WE[1]), .Q(enable[1]));

    // word 0
    inlat__pgen_1 word0_pulse (.CLK(CLK), .EN(enable[0]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]));
    inlat__latch_1 word0_latch0 (.D(write_bitline[0]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[0]));
    inlat__latch_1 word0_latch1 (.D(write_bitline[1]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[1]));
    inlat__latch_1 word0_latch2 (.D(write_bitline[2]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[2]));
    inlat__latch_1 word0_latch3 (.D(write_bitline[3]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[3]));
    inlat__latch_1 word0_latch4 (.D(write_bitline[4]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[4]));
    inlat__latch_1 word0_latch5 (.D(write_bitline[5]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[5]));
    inlat__latch_1 word0_latch6 (.D(write_bitline[6]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[6]));
    inlat__latch_1 word0_latch7 (.D(write_bitline[7]), .WP(write_pulse[0]), .WPB(write_pulse_bar[0]), .Q(bit0[7]));
    inlat__rdrv_1 word0_driver0 (.A(bit0[0]), .SELB(SELB[0]), .Z(RBL[0]));
    inlat__rdrv_1 word0_driver1 (.A(bit0[1]), .SELB(SELB[0]), .Z(RBL[1]));
    inlat__rdrv_1 word0_driver2 (.A(bit0[2]), .SELB(SELB[0]), .Z(RBL[2]));
    inlat__rdrv_1 word0_driver3 (.A(bit0[3]), .SELB(SELB[0]), .Z(RBL[3]));
    inlat__rdrv_1 word0_driver4 (.A(bit0[4]), .SELB(SELB[0]), .Z(RBL[4]));
    inlat__rdrv_1 word0_driver5 (.A(bit0[5]), .SELB(SELB[0]), .Z(RBL[5]));
    inlat__rdrv_1 word0_driver6 (.A(bit0[6]), .SELB(SELB[0]), .Z(RBL[6]));
    inlat__rdrv_1 word0_driver7 (.A(bit0[7]), .SELB(SELB[0]), .Z(RBL[7]));

    // word 1
    inlat__pgen_1 word1_pulse (.CLK(CLK), .EN(enable[1]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]));
    inlat__latch_1 word1_latch0 (.D(write_bitline[0]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[0]));
    inlat__latch_1 word1_latch1 (.D(write_bitline[1]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[1]));
    inlat__latch_1 word1_latch2 (.D(write_bitline[2]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[2]));
    inlat__latch_1 word1_latch3 (.D(write_bitline[3]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[3]));
    inlat__latch_1 word1_latch4 (.D(write_bitline[4]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[4]));
    inlat__latch_1 word1_latch5 (.D(write_bitline[5]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[5]));
    inlat__latch_1 word1_latch6 (.D(write_bitline[6]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[6]));
    inlat__latch_1 word1_latch7 (.D(write_bitline[7]), .WP(write_pulse[1]), .WPB(write_pulse_bar[1]), .Q(bit1[7]));
    inlat__rdrv_1 word1_driver0 (.A(bit1[0]), .SELB(SELB[1]), .Z(RBL[0]));
    inlat__rdrv_1 word1_driver1 (.A(bit1[1]), .SELB(SELB[1]), .Z(RBL[1]));
    inlat__rdrv_1 word1_driver2 (.A(bit1[2]), .SELB(SELB[1]), .Z(RBL[2]));
    inlat__rdrv_1 word1_driver3 (.A(bit1[3]), .SELB(SELB[1]), .Z(RBL[3]));
    inlat__rdrv_1 word1_driver4 (.A(bit1[4]), .SELB(SELB[1]), .Z(RBL[4]));
    inlat__rdrv_1 word1_driver5 (.A(bit1[5]), .SELB(SELB[1]), .Z(RBL[5]));
    inlat__rdrv_1 word1_driver6 (.A(bit1[6]), .SELB(SELB[1]), .Z(RBL[6]));
    inlat__rdrv_1 word1_driver7 (.A(bit1[7]), .SELB(SELB[1]), .Z(RBL[7]));
endmodule
