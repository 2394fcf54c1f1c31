* a row of two buffer leaves and a tap that holds no device, as xschem writes it
.subckt inlat_case_buf A VGND VNB VPB VPWR Y
XM1 middle A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM2 middle A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM3 Y middle VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM4 Y middle VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
.ends
.subckt inlat_case_tap VGND VPWR
.ends
.subckt inlat_case_row A Y VPWR VGND
x1 A VGND VGND VPWR VPWR between inlat_case_buf
x2 between VGND VGND VPWR VPWR Y inlat_case_buf
xtap VGND VPWR inlat_case_tap
.ends
