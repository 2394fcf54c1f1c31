* stand-in flops whose Q never leaves 0
.subckt inlat__dfxtp_1 CLK D VGND VNB VPB VPWR Q
vq Q VGND 0
.ends
.subckt inlat__dfxtp_2 CLK D VGND VNB VPB VPWR Q
vq Q VGND 0
.ends
