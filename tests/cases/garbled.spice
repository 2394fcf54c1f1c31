* a netlist cut off in the middle of its subcircuit
.subckt inlat__latch_1 D WP WPB VGND VNB VPB VPWR Q
XM1 input_up D VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XM2 xb WPB input_up VPWR sky130_fd_pr__pfet_01v8 L=0.15
