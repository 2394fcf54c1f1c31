* buffer_a with its devices in another order and its inner net renamed
.subckt inlat_case_buf A Y VPWR VGND
X3 Y n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X0 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 Y n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
