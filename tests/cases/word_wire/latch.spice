.subckt stand_in_latch D WP WPB VGND VPWR Q
C1 WP VGND 0.1f
C2 WPB VGND 0.05f
C3 WP WPB 0.02f
.ends
