* the row with a port label left on the inner net of the buffer leaf, which
* gives the leaf a seventh port
.subckt inlat_case_buf A VGND VNB VPB VPWR Y middle
X0 middle A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 middle A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 Y middle VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y middle VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt inlat_case_row A Y VPWR VGND
Xfirst A VGND VGND VPWR VPWR second/A first/middle inlat_case_buf
Xsecond second/A VGND VGND VPWR VPWR Y second/middle inlat_case_buf
.ends
