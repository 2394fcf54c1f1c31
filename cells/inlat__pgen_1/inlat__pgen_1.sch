v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} -40 -480 0 0 0.3 0.3 {}
T {first stage, four in series} 240 -480 0 0 0.3 0.3 {}
T {second stage, five in series} 1240 -480 0 0 0.3 0.3 {}
T {write pulse gate} 2440 -480 0 0 0.3 0.3 {}
T {word line drivers} 3240 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -400 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -240 -360 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -240 -300 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} -400 -300 0 1 {name=p7 lab=VNB}
C {devices/iopin.sym} -400 -260 0 1 {name=p8 lab=VPB}
C {devices/iopin.sym} -240 -260 0 1 {name=p4 lab=VPWR}
C {devices/opin.sym} -160 -200 0 0 {name=p5 lab=WP}
C {devices/opin.sym} -160 -160 0 0 {name=p6 lab=WPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 lab=CLK}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l11 lab=s1p1}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP3
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l14 lab=s1p1}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l15 lab=s1p2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP4
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l17 lab=CLK}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l18 lab=s1p2}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l19 lab=s1p3}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l20 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP5
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l21 lab=CLK}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l22 lab=s1p3}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l23 lab=c1}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l24 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l25 lab=CLK}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l26 lab=s1n1}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l27 lab=VGND}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l29 lab=CLK}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l30 lab=s1n2}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l31 lab=s1n1}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l33 lab=CLK}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l34 lab=s1n3}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l35 lab=s1n2}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN5
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l37 lab=CLK}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l38 lab=c1}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l39 lab=s1n3}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l41 lab=c1}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l42 lab=VPWR}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l43 lab=s2p1}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l44 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l45 lab=c1}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l46 lab=s2p1}
C {devices/lab_pin.sym} 1520 -270 0 0 {name=l47 lab=s2p2}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l48 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MP8
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l49 lab=c1}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l50 lab=s2p2}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l51 lab=s2p3}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l52 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l53 lab=c1}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l54 lab=s2p3}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l55 lab=s2p4}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l56 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MP10
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l57 lab=c1}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l58 lab=s2p4}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l59 lab=dly}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l60 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l61 lab=c1}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l62 lab=s2n1}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l63 lab=VGND}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l64 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MN7
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l65 lab=c1}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l66 lab=s2n2}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l67 lab=s2n1}
C {devices/lab_pin.sym} 1520 -100 0 0 {name=l68 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MN8
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l69 lab=c1}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l70 lab=s2n3}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l71 lab=s2n2}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l72 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MN9
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l73 lab=c1}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l74 lab=s2n4}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l75 lab=s2n3}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l76 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MN10
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l77 lab=c1}
C {devices/lab_pin.sym} 2120 -130 0 0 {name=l78 lab=dly}
C {devices/lab_pin.sym} 2120 -70 0 0 {name=l79 lab=s2n4}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l80 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MP11
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l81 lab=dly}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l82 lab=VPWR}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l84 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MP12
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l85 lab=ckb}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l86 lab=VPWR}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l88 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=MP13
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l89 lab=EN}
C {devices/lab_pin.sym} 2920 -330 0 0 {name=l90 lab=VPWR}
C {devices/lab_pin.sym} 2920 -270 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 2920 -300 0 0 {name=l92 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MN11
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l93 lab=dly}
C {devices/lab_pin.sym} 2520 -130 0 0 {name=l94 lab=n2}
C {devices/lab_pin.sym} 2520 -70 0 0 {name=l95 lab=VGND}
C {devices/lab_pin.sym} 2520 -100 0 0 {name=l96 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=MN12
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l97 lab=ckb}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l98 lab=n1}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l99 lab=n2}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l100 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MN13
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l101 lab=EN}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l102 lab=x}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l103 lab=n1}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l104 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=MP14
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l105 lab=x}
C {devices/lab_pin.sym} 3320 -330 0 0 {name=l106 lab=VPWR}
C {devices/lab_pin.sym} 3320 -270 0 0 {name=l107 lab=WP}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=l108 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=MP15
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l109 lab=x}
C {devices/lab_pin.sym} 3520 -330 0 0 {name=l110 lab=VPWR}
C {devices/lab_pin.sym} 3520 -270 0 0 {name=l111 lab=WP}
C {devices/lab_pin.sym} 3520 -300 0 0 {name=l112 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -100 0 0 {name=MN14
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l113 lab=x}
C {devices/lab_pin.sym} 3320 -130 0 0 {name=l114 lab=WP}
C {devices/lab_pin.sym} 3320 -70 0 0 {name=l115 lab=VGND}
C {devices/lab_pin.sym} 3320 -100 0 0 {name=l116 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -100 0 0 {name=MN15
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l117 lab=x}
C {devices/lab_pin.sym} 3520 -130 0 0 {name=l118 lab=WP}
C {devices/lab_pin.sym} 3520 -70 0 0 {name=l119 lab=VGND}
C {devices/lab_pin.sym} 3520 -100 0 0 {name=l120 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=MP16
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l121 lab=WP}
C {devices/lab_pin.sym} 3720 -330 0 0 {name=l122 lab=VPWR}
C {devices/lab_pin.sym} 3720 -270 0 0 {name=l123 lab=WPB}
C {devices/lab_pin.sym} 3720 -300 0 0 {name=l124 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -300 0 0 {name=MP17
L=0.15
W=0.865
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l125 lab=WP}
C {devices/lab_pin.sym} 3920 -330 0 0 {name=l126 lab=VPWR}
C {devices/lab_pin.sym} 3920 -270 0 0 {name=l127 lab=WPB}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=l128 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -100 0 0 {name=MN16
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3680 -100 0 0 {name=l129 lab=WP}
C {devices/lab_pin.sym} 3720 -130 0 0 {name=l130 lab=WPB}
C {devices/lab_pin.sym} 3720 -70 0 0 {name=l131 lab=VGND}
C {devices/lab_pin.sym} 3720 -100 0 0 {name=l132 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -100 0 0 {name=MN17
L=0.15
W=0.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3880 -100 0 0 {name=l133 lab=WP}
C {devices/lab_pin.sym} 3920 -130 0 0 {name=l134 lab=WPB}
C {devices/lab_pin.sym} 3920 -70 0 0 {name=l135 lab=VGND}
C {devices/lab_pin.sym} 3920 -100 0 0 {name=l136 lab=VNB}
