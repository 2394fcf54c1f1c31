.subckt test_hvt A VGND VPWR Y
XM1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1
XM2 Y A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
