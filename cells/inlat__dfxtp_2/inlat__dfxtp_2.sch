v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage and its keeper} -40 -480 0 0 0.3 0.3 {}
T {second stage} 1160 -480 0 0 0.3 0.3 {}
T {third stage and output} 1760 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=first_up}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l6 lab=first_up}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l7 lab=first}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l10 lab=first_down}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l13 lab=second}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l14 lab=first}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l15 lab=first_down}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l17 lab=first}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l19 lab=first_bar}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l21 lab=first}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l22 lab=first_bar}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l25 lab=first_bar}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l26 lab=keep}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l27 lab=VGND}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l29 lab=CLK}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l30 lab=first}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l31 lab=keep}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l32 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l33 lab=CLK}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l34 lab=VPWR}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l35 lab=second}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l36 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l37 lab=first}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l38 lab=second_down}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l40 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l41 lab=CLK}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l42 lab=second}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l43 lab=second_down}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l44 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l45 lab=second}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l46 lab=VPWR}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l47 lab=third}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l48 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l49 lab=second}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l50 lab=third_down}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l51 lab=VGND}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l53 lab=CLK}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l54 lab=third}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l55 lab=third_down}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l56 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l57 lab=third}
C {devices/lab_pin.sym} 2220 -330 0 0 {name=l58 lab=VPWR}
C {devices/lab_pin.sym} 2220 -270 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l60 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l61 lab=third}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l62 lab=VPWR}
C {devices/lab_pin.sym} 2420 -270 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l64 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l65 lab=third}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l67 lab=VGND}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l68 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l69 lab=third}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l71 lab=VGND}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l72 lab=VNB}
C {devices/ipin.sym} -240 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -240 -360 0 0 {name=p2 lab=D}
C {devices/iopin.sym} -240 -320 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 -320 0 1 {name=p6 lab=VNB}
C {devices/iopin.sym} -400 -280 0 1 {name=p7 lab=VPB}
C {devices/iopin.sym} -240 -280 0 1 {name=p4 lab=VPWR}
C {devices/opin.sym} -160 -240 0 0 {name=p5 lab=Q}
