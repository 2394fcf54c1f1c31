v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -240 -400 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -240 -360 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -240 -320 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 -320 0 1 {name=p4 lab=VNB}
C {devices/iopin.sym} -400 -280 0 1 {name=p5 lab=VPB}
C {devices/iopin.sym} -240 -280 0 1 {name=p6 lab=VPWR}
C {devices/opin.sym} -160 -220 0 0 {name=p7 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP1
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=stack}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l6 lab=stack}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=Y}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.15
W=0.525
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l10 lab=Y}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN2
L=0.15
W=0.525
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l14 lab=Y}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 lab=VNB}
