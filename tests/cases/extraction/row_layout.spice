* the same row as magic extracts it hierarchically: the tap holds no
* device, so it has no subcircuit
.subckt inlat_case_buf A VGND VNB VPB VPWR Y
X0 a_20_40# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_20_40# A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 Y a_20_40# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y a_20_40# VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt inlat_case_row A Y VPWR VGND
Xfirst A VGND VGND VPWR VPWR second/A inlat_case_buf
Xsecond second/A VGND VGND VPWR VPWR Y inlat_case_buf
.ends
