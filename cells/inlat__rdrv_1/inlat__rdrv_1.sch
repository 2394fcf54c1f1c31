v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -200 120 -200 {lab=VPB}
N 20 -60 120 -60 {lab=VNB}
N 20 -360 20 -230 {lab=VPWR}
N 20 -170 20 -130 {lab=sel}
N 20 -130 20 -90 {lab=sel}
N 20 -30 20 100 {lab=VGND}
N 320 -300 420 -300 {lab=VPB}
N 320 -200 420 -200 {lab=VPB}
N 320 -60 420 -60 {lab=VNB}
N 320 40 420 40 {lab=VNB}
N 320 -360 320 -330 {lab=VPWR}
N 320 -270 320 -230 {lab=m}
N 320 -170 320 -130 {lab=Z}
N 320 -130 320 -90 {lab=Z}
N 320 -30 320 10 {lab=k}
N 320 70 320 100 {lab=VGND}
N 20 -130 140 -130 {lab=sel}
N 320 -130 380 -130 {lab=Z}
N -40 -360 20 -360 {lab=VPWR}
N -40 100 20 100 {lab=VGND}
N 20 -360 320 -360 {lab=VPWR}
N 20 100 320 100 {lab=VGND}
C {devices/ipin.sym} -120 -260 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -120 -230 0 0 {name=p2 lab=SELB}
C {devices/iopin.sym} -40 100 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 100 0 1 {name=p6 lab=VNB}
C {devices/iopin.sym} -400 140 0 1 {name=p7 lab=VPB}
C {devices/iopin.sym} -40 -360 0 1 {name=p4 lab=VPWR}
C {devices/opin.sym} 380 -130 0 0 {name=p5 lab=Z}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 120 -200 0 1 {name=l6 lab=VPB}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=SELB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M4
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 120 -60 0 1 {name=l8 lab=VNB}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l9 lab=SELB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -300 0 1 {name=l10 lab=VPB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l11 lab=SELB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=VPB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M6
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 -60 0 1 {name=l14 lab=VNB}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l15 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M5
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 40 0 1 {name=l16 lab=VNB}
C {devices/lab_pin.sym} 280 40 0 0 {name=l17 lab=sel}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l19 lab=k}
C {devices/lab_pin.sym} 140 -130 0 1 {name=l20 lab=sel}
