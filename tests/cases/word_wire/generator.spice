.subckt stand_in_generator CLK EN VGND VPWR WP WPB
C1 WP VGND 0.5f
C2 WPB VGND 0.25f
.ends
