* buffer_a with plain capacitors as magic writes them, the last one with
* its mark of a flat netlist's substrate capacitor
.subckt inlat_case_buf A Y VPWR VGND
X0 mid A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 Y mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 mid Y 0.0421f
C1 A mid 0
C2 Y VGND 0.312f **FLOATING
.ends
