* the row as magic extracts it from a leaf with no body pins: the leaf's
* n-well is a port of its own, which the row joins to VPWR
.subckt inlat_case_buf A VGND VPWR Y w_n38_220#
X0 a_20_40# A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_20_40# A VPWR w_n38_220# sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 Y a_20_40# VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y a_20_40# VPWR w_n38_220# sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt inlat_case_row A Y VPWR VGND
Xfirst A VGND VPWR second/A VPWR inlat_case_buf
Xsecond second/A VGND VPWR Y VPWR inlat_case_buf
.ends
