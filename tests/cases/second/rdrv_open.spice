* stand-in for the disable tests: a read driver with no transistors, so Z floats
.subckt inlat__rdrv_1 A SELB VGND VNB VPB VPWR Z
c_Z Z VGND 1f
.ends
