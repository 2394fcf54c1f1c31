* stand-in flops: Q crosses half VDD 200p after the second CLK edge (6.025 ns)
* and 300p after the third (10.025 ns), with 20 ps ramps
.subckt inlat__dfxtp_1 CLK D VGND VNB VPB VPWR Q
vq Q VGND pwl(0 0 {6.015n+200p} 0 {6.035n+200p} {vdd} {10.015n+300p} {vdd} {10.035n+300p} 0)
.ends
.subckt inlat__dfxtp_2 CLK D VGND VNB VPB VPWR Q
vq Q VGND pwl(0 0 {6.015n+200p} 0 {6.035n+200p} {vdd} {10.015n+300p} {vdd} {10.035n+300p} 0)
.ends
