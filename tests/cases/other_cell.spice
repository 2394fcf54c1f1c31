.subckt inlat__tap_1 VGND VPWR
.ends
