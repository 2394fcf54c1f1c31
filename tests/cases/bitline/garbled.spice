* bitline case: data0/Q of the wire case
.subckt inlat_case_top WP VGND VPWR
C1 data0/Q VGND 1.2f
C2 WP data0/Q 0.5x **FLOATING
C3 data1/Q VGND 0.3f
C4 data0/Q VPWR 0.3f
C5 VPWR data0/Q 0
.ends
