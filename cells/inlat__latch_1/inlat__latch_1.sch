v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -300 120 -300 {lab=VPWR}
N 20 -200 120 -200 {lab=VPWR}
N 20 -60 120 -60 {lab=VGND}
N 20 40 120 40 {lab=VGND}
N 20 -360 20 -330 {lab=VPWR}
N 20 -270 20 -230 {lab=input_up}
N 20 -170 20 -130 {lab=xb}
N 20 -130 20 -90 {lab=xb}
N 20 -30 20 10 {lab=input_down}
N 20 70 20 100 {lab=VGND}
N 320 -300 420 -300 {lab=VPWR}
N 320 -200 420 -200 {lab=VPWR}
N 320 -60 420 -60 {lab=VGND}
N 320 40 420 40 {lab=VGND}
N 320 -360 320 -330 {lab=VPWR}
N 320 -270 320 -230 {lab=hold_up}
N 320 -170 320 -130 {lab=xb}
N 320 -130 320 -90 {lab=xb}
N 320 -30 320 10 {lab=hold_down}
N 320 70 320 100 {lab=VGND}
N 620 -200 720 -200 {lab=VPWR}
N 620 -60 720 -60 {lab=VGND}
N 620 -360 620 -230 {lab=VPWR}
N 620 -170 620 -130 {lab=Q}
N 620 -130 620 -90 {lab=Q}
N 620 -30 620 100 {lab=VGND}
N 20 -130 320 -130 {lab=xb}
N 320 -130 560 -130 {lab=xb}
N 560 -200 580 -200 {lab=xb}
N 560 -200 560 -130 {lab=xb}
N 560 -130 560 -60 {lab=xb}
N 560 -60 580 -60 {lab=xb}
N 620 -130 680 -130 {lab=Q}
N -40 -360 20 -360 {lab=VPWR}
N -40 100 20 100 {lab=VGND}
N 20 -360 320 -360 {lab=VPWR}
N 20 100 320 100 {lab=VGND}
N 320 -360 620 -360 {lab=VPWR}
N 320 100 620 100 {lab=VGND}
C {devices/ipin.sym} -120 -260 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -120 -230 0 0 {name=p2 lab=WP}
C {devices/ipin.sym} -120 -200 0 0 {name=p3 lab=WPB}
C {devices/iopin.sym} -40 100 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} -40 -360 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 680 -130 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -300 0 1 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l8 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2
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
C {devices/lab_pin.sym} 120 -200 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=WPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M7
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
C {devices/lab_pin.sym} 120 -60 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l12 lab=WP}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M6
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
C {devices/lab_pin.sym} 120 40 0 1 {name=l13 lab=VGND}
C {devices/lab_pin.sym} -20 40 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l15 lab=input_up}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l16 lab=input_down}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -300 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 -200 0 1 {name=l19 lab=VPWR}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l20 lab=WP}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M9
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
C {devices/lab_pin.sym} 420 -60 0 1 {name=l21 lab=VGND}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l22 lab=WPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M8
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
C {devices/lab_pin.sym} 420 40 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 280 40 0 0 {name=l24 lab=Q}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l25 lab=hold_up}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l26 lab=hold_down}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5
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
C {devices/lab_pin.sym} 720 -200 0 1 {name=l27 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=M10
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
C {devices/lab_pin.sym} 720 -60 0 1 {name=l28 lab=VGND}
C {devices/lab_wire.sym} 170 -130 0 0 {name=l29 lab=xb}
