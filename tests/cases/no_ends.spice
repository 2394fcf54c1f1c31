.subckt inlat__rdrv_1 A SELB VGND VNB VPB VPWR Z
XM1 sel SELB VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
