* only drive 1 is given, so the bench's drive 2 has no netlist
.subckt inlat__dfxtp_1 CLK D VGND VNB VPB VPWR Q
vq Q VGND pwl(0 0 6.215n 0 6.235n {vdd} 10.315n {vdd} 10.335n 0)
.ends
