v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by mk/latch_schematic.py} -240 -560 0 0 0.3 0.3 {}
T {write gate} -40 -480 0 0 0.3 0.3 {}
T {keeper, pull-up always on, pull-down clocked} 260 -480 0 0 0.3 0.3 {}
T {storage inverter} 860 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -240 -360 0 0 {name=p2 lab=WP}
C {devices/ipin.sym} -240 -320 0 0 {name=p3 lab=WPB}
C {devices/iopin.sym} -240 -260 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} -400 -260 0 1 {name=p7 lab=VNB}
C {devices/iopin.sym} -400 -220 0 1 {name=p8 lab=VPB}
C {devices/iopin.sym} -240 -220 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} -160 -160 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=WPB}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=WP}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=Q}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=D}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 lab=inverse}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l10 lab=keep_up}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l13 lab=inverse}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l15 lab=keep_up}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l17 lab=WPB}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l19 lab=keep_down}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 lab=inverse}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l22 lab=keep_down}
C {devices/lab_pin.sym} 320 30 0 0 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 320 0 0 0 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l26 lab=VPWR}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l27 lab=inverse}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l30 lab=inverse}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l32 lab=VNB}
