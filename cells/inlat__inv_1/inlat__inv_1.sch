v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -240 -320 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} -400 -320 0 1 {name=p3 lab=VNB}
C {devices/iopin.sym} -400 -280 0 1 {name=p4 lab=VPB}
C {devices/iopin.sym} -240 -280 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} -160 -200 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=Y}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VNB}
