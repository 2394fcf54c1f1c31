* two-latch stand-in row: WP reaches the far gate through 10, 100 || 100 and
* 20 ohm (80 ohm), WPB through 30 and 40 ohm (70 ohm)
.subckt stand_in_row D7 VPWR VGND
X1 wp__d1 drive VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 wp__d2 drive VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 q wp__g D7 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 wpb__d drive_bar VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 q wpb__g D7 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R0 wp__d2 wp__d1 5
R1 wp__d1 wp__a 10
R2 wp__a wp__b 100
R3 wp__a wp__b 100
R5 wpb__d wpb__x 30
R6 wpb__x wpb__g 40
C1 wp__a wpb__x 2f
C2 wp__b VGND 3f
C3 wp__g q 1e-15
C4 wpb__x VGND 5f
C5 q VGND 1f
.ends
