* stand-in for the energy tests: known capacitors and one nfet, and a device without its drain area and perimeter
.subckt energy_standin a b g VGND VPWR
X0 a g VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1638 pd=1.62 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 a VGND 1f
C1 a b 0.5f
C2 b VPWR 2f
.ends energy_standin

.subckt energy_no_area a g VGND
X0 a g VGND VGND sky130_fd_pr__nfet_01v8 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 a VGND 1f
.ends energy_no_area
