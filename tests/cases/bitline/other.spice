* bitline case: data1/Q of the wire case
.subckt inlat_case_top WP VGND VPWR
C1 data1/Q VGND 1.2f
C2 WP data1/Q 0.5f **FLOATING
C3 data1/Q VGND 0.3f
C4 data1/Q VPWR 0.3f
C5 VPWR data1/Q 0
.ends
