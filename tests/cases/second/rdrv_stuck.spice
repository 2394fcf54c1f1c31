* stand-in for the disable tests: a read driver whose pull-down never lets go
.subckt inlat__rdrv_1 A SELB VGND VNB VPB VPWR Z
r_stuck Z VGND 10k
r_up Z VPWR 10k
.ends
