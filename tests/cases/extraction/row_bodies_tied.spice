* the row's schematic with the bodies of the buffer leaf tied to its rails
* and no body pins, so the leaf has two ports fewer than in the layout
.subckt inlat_case_buf A VGND VPWR Y
XM1 middle A VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM2 middle A VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM3 Y middle VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM4 Y middle VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
.ends
.subckt inlat_case_tap VGND VPWR
.ends
.subckt inlat_case_row A Y VPWR VGND
x1 A VGND VPWR between inlat_case_buf
x2 between VGND VPWR Y inlat_case_buf
xtap VGND VPWR inlat_case_tap
.ends
