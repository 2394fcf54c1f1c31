* two inverters in a row
.subckt inlat_case_buf A Y VPWR VGND
X0 mid A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 Y mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
