* stand-in for the leakage tests: a flop whose Q is tied to VGND, so it loses every stored 1
.subckt inlat__dfxtp_1 CLK D VGND VNB VPB VPWR Q
r_Q Q VGND 1k
c_D D VGND 1f
c_CLK CLK VGND 1f
r_first first VGND 1meg
r_second second VGND 1meg
.ends
