v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by mk/word_schematic.py} -400 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=SELB}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=D0}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=D1}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=D4}
C {devices/ipin.sym} -400 -480 0 0 {name=p9 lab=D5}
C {devices/ipin.sym} -400 -440 0 0 {name=p10 lab=D6}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=D7}
C {devices/opin.sym} -400 -360 0 0 {name=p12 lab=Z0}
C {devices/opin.sym} -400 -320 0 0 {name=p13 lab=Z1}
C {devices/opin.sym} -400 -280 0 0 {name=p14 lab=Z2}
C {devices/opin.sym} -400 -240 0 0 {name=p15 lab=Z3}
C {devices/opin.sym} -400 -200 0 0 {name=p16 lab=Z4}
C {devices/opin.sym} -400 -160 0 0 {name=p17 lab=Z5}
C {devices/opin.sym} -400 -120 0 0 {name=p18 lab=Z6}
C {devices/opin.sym} -400 -80 0 0 {name=p19 lab=Z7}
C {devices/iopin.sym} -400 -40 0 1 {name=p20 lab=VPWR}
C {devices/iopin.sym} -400 0 0 1 {name=p21 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} 0 0 0 0 {name=xtap0}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 0 50 0 0 {name=l2 lab=VGND}
C {inlat__pgen_1/inlat__pgen_1.sym} 300 0 0 0 {name=xpulse}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 220 10 0 0 {name=l4 lab=EN}
C {devices/lab_pin.sym} 300 -60 0 0 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 300 60 0 0 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 340 60 0 1 {name=l8 lab=VGND}
C {devices/lab_pin.sym} 380 -10 0 1 {name=l9 lab=WP}
C {devices/lab_pin.sym} 380 10 0 1 {name=l10 lab=WPB}
C {inlat__latch_1/inlat__latch_1.sym} 600 0 0 0 {name=xlatch0}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l11 lab=D0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=WP}
C {devices/lab_pin.sym} 520 20 0 0 {name=l13 lab=WPB}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l15 lab=VPWR}
C {devices/lab_pin.sym} 600 70 0 0 {name=l16 lab=VGND}
C {devices/lab_pin.sym} 640 70 0 1 {name=l17 lab=VGND}
C {devices/lab_pin.sym} 680 0 0 1 {name=l18 lab=Q0}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 900 0 0 0 {name=xread0}
C {devices/lab_pin.sym} 820 -10 0 0 {name=l19 lab=Q0}
C {devices/lab_pin.sym} 820 10 0 0 {name=l20 lab=SELB}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 940 -60 0 1 {name=l22 lab=VPWR}
C {devices/lab_pin.sym} 900 60 0 0 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 940 60 0 1 {name=l24 lab=VGND}
C {devices/lab_pin.sym} 980 0 0 1 {name=l25 lab=Z0}
C {inlat__latch_1/inlat__latch_1.sym} 1200 0 0 0 {name=xlatch1}
C {devices/lab_pin.sym} 1120 -20 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l27 lab=WP}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l28 lab=WPB}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l29 lab=VPWR}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=l30 lab=VPWR}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l31 lab=VGND}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l32 lab=VGND}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l33 lab=Q1}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 1500 0 0 0 {name=xread1}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l34 lab=Q1}
C {devices/lab_pin.sym} 1420 10 0 0 {name=l35 lab=SELB}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l36 lab=VPWR}
C {devices/lab_pin.sym} 1540 -60 0 1 {name=l37 lab=VPWR}
C {devices/lab_pin.sym} 1500 60 0 0 {name=l38 lab=VGND}
C {devices/lab_pin.sym} 1540 60 0 1 {name=l39 lab=VGND}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l40 lab=Z1}
C {inlat__latch_1/inlat__latch_1.sym} 1800 0 0 0 {name=xlatch2}
C {devices/lab_pin.sym} 1720 -20 0 0 {name=l41 lab=D2}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l42 lab=WP}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l43 lab=WPB}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l44 lab=VPWR}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l46 lab=VGND}
C {devices/lab_pin.sym} 1840 70 0 1 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l48 lab=Q2}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 2100 0 0 0 {name=xread2}
C {devices/lab_pin.sym} 2020 -10 0 0 {name=l49 lab=Q2}
C {devices/lab_pin.sym} 2020 10 0 0 {name=l50 lab=SELB}
C {devices/lab_pin.sym} 2100 -60 0 0 {name=l51 lab=VPWR}
C {devices/lab_pin.sym} 2140 -60 0 1 {name=l52 lab=VPWR}
C {devices/lab_pin.sym} 2100 60 0 0 {name=l53 lab=VGND}
C {devices/lab_pin.sym} 2140 60 0 1 {name=l54 lab=VGND}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l55 lab=Z2}
C {inlat__tap_1/inlat__tap_1.sym} 2400 0 0 0 {name=xtap1}
C {devices/lab_pin.sym} 2400 -50 0 0 {name=l56 lab=VPWR}
C {devices/lab_pin.sym} 2400 50 0 0 {name=l57 lab=VGND}
C {inlat__latch_1/inlat__latch_1.sym} 2600 0 0 0 {name=xlatch3}
C {devices/lab_pin.sym} 2520 -20 0 0 {name=l58 lab=D3}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l59 lab=WP}
C {devices/lab_pin.sym} 2520 20 0 0 {name=l60 lab=WPB}
C {devices/lab_pin.sym} 2600 -70 0 0 {name=l61 lab=VPWR}
C {devices/lab_pin.sym} 2640 -70 0 1 {name=l62 lab=VPWR}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l63 lab=VGND}
C {devices/lab_pin.sym} 2640 70 0 1 {name=l64 lab=VGND}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l65 lab=Q3}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 2900 0 0 0 {name=xread3}
C {devices/lab_pin.sym} 2820 -10 0 0 {name=l66 lab=Q3}
C {devices/lab_pin.sym} 2820 10 0 0 {name=l67 lab=SELB}
C {devices/lab_pin.sym} 2900 -60 0 0 {name=l68 lab=VPWR}
C {devices/lab_pin.sym} 2940 -60 0 1 {name=l69 lab=VPWR}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l70 lab=VGND}
C {devices/lab_pin.sym} 2940 60 0 1 {name=l71 lab=VGND}
C {devices/lab_pin.sym} 2980 0 0 1 {name=l72 lab=Z3}
C {inlat__latch_1/inlat__latch_1.sym} 3200 0 0 0 {name=xlatch4}
C {devices/lab_pin.sym} 3120 -20 0 0 {name=l73 lab=D4}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l74 lab=WP}
C {devices/lab_pin.sym} 3120 20 0 0 {name=l75 lab=WPB}
C {devices/lab_pin.sym} 3200 -70 0 0 {name=l76 lab=VPWR}
C {devices/lab_pin.sym} 3240 -70 0 1 {name=l77 lab=VPWR}
C {devices/lab_pin.sym} 3200 70 0 0 {name=l78 lab=VGND}
C {devices/lab_pin.sym} 3240 70 0 1 {name=l79 lab=VGND}
C {devices/lab_pin.sym} 3280 0 0 1 {name=l80 lab=Q4}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 3500 0 0 0 {name=xread4}
C {devices/lab_pin.sym} 3420 -10 0 0 {name=l81 lab=Q4}
C {devices/lab_pin.sym} 3420 10 0 0 {name=l82 lab=SELB}
C {devices/lab_pin.sym} 3500 -60 0 0 {name=l83 lab=VPWR}
C {devices/lab_pin.sym} 3540 -60 0 1 {name=l84 lab=VPWR}
C {devices/lab_pin.sym} 3500 60 0 0 {name=l85 lab=VGND}
C {devices/lab_pin.sym} 3540 60 0 1 {name=l86 lab=VGND}
C {devices/lab_pin.sym} 3580 0 0 1 {name=l87 lab=Z4}
C {inlat__latch_1/inlat__latch_1.sym} 3800 0 0 0 {name=xlatch5}
C {devices/lab_pin.sym} 3720 -20 0 0 {name=l88 lab=D5}
C {devices/lab_pin.sym} 3720 0 0 0 {name=l89 lab=WP}
C {devices/lab_pin.sym} 3720 20 0 0 {name=l90 lab=WPB}
C {devices/lab_pin.sym} 3800 -70 0 0 {name=l91 lab=VPWR}
C {devices/lab_pin.sym} 3840 -70 0 1 {name=l92 lab=VPWR}
C {devices/lab_pin.sym} 3800 70 0 0 {name=l93 lab=VGND}
C {devices/lab_pin.sym} 3840 70 0 1 {name=l94 lab=VGND}
C {devices/lab_pin.sym} 3880 0 0 1 {name=l95 lab=Q5}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 4100 0 0 0 {name=xread5}
C {devices/lab_pin.sym} 4020 -10 0 0 {name=l96 lab=Q5}
C {devices/lab_pin.sym} 4020 10 0 0 {name=l97 lab=SELB}
C {devices/lab_pin.sym} 4100 -60 0 0 {name=l98 lab=VPWR}
C {devices/lab_pin.sym} 4140 -60 0 1 {name=l99 lab=VPWR}
C {devices/lab_pin.sym} 4100 60 0 0 {name=l100 lab=VGND}
C {devices/lab_pin.sym} 4140 60 0 1 {name=l101 lab=VGND}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l102 lab=Z5}
C {inlat__latch_1/inlat__latch_1.sym} 4400 0 0 0 {name=xlatch6}
C {devices/lab_pin.sym} 4320 -20 0 0 {name=l103 lab=D6}
C {devices/lab_pin.sym} 4320 0 0 0 {name=l104 lab=WP}
C {devices/lab_pin.sym} 4320 20 0 0 {name=l105 lab=WPB}
C {devices/lab_pin.sym} 4400 -70 0 0 {name=l106 lab=VPWR}
C {devices/lab_pin.sym} 4440 -70 0 1 {name=l107 lab=VPWR}
C {devices/lab_pin.sym} 4400 70 0 0 {name=l108 lab=VGND}
C {devices/lab_pin.sym} 4440 70 0 1 {name=l109 lab=VGND}
C {devices/lab_pin.sym} 4480 0 0 1 {name=l110 lab=Q6}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 4700 0 0 0 {name=xread6}
C {devices/lab_pin.sym} 4620 -10 0 0 {name=l111 lab=Q6}
C {devices/lab_pin.sym} 4620 10 0 0 {name=l112 lab=SELB}
C {devices/lab_pin.sym} 4700 -60 0 0 {name=l113 lab=VPWR}
C {devices/lab_pin.sym} 4740 -60 0 1 {name=l114 lab=VPWR}
C {devices/lab_pin.sym} 4700 60 0 0 {name=l115 lab=VGND}
C {devices/lab_pin.sym} 4740 60 0 1 {name=l116 lab=VGND}
C {devices/lab_pin.sym} 4780 0 0 1 {name=l117 lab=Z6}
C {inlat__tap_1/inlat__tap_1.sym} 5000 0 0 0 {name=xtap2}
C {devices/lab_pin.sym} 5000 -50 0 0 {name=l118 lab=VPWR}
C {devices/lab_pin.sym} 5000 50 0 0 {name=l119 lab=VGND}
C {inlat__latch_1/inlat__latch_1.sym} 5200 0 0 0 {name=xlatch7}
C {devices/lab_pin.sym} 5120 -20 0 0 {name=l120 lab=D7}
C {devices/lab_pin.sym} 5120 0 0 0 {name=l121 lab=WP}
C {devices/lab_pin.sym} 5120 20 0 0 {name=l122 lab=WPB}
C {devices/lab_pin.sym} 5200 -70 0 0 {name=l123 lab=VPWR}
C {devices/lab_pin.sym} 5240 -70 0 1 {name=l124 lab=VPWR}
C {devices/lab_pin.sym} 5200 70 0 0 {name=l125 lab=VGND}
C {devices/lab_pin.sym} 5240 70 0 1 {name=l126 lab=VGND}
C {devices/lab_pin.sym} 5280 0 0 1 {name=l127 lab=Q7}
C {inlat__rdrv_1/inlat__rdrv_1.sym} 5500 0 0 0 {name=xread7}
C {devices/lab_pin.sym} 5420 -10 0 0 {name=l128 lab=Q7}
C {devices/lab_pin.sym} 5420 10 0 0 {name=l129 lab=SELB}
C {devices/lab_pin.sym} 5500 -60 0 0 {name=l130 lab=VPWR}
C {devices/lab_pin.sym} 5540 -60 0 1 {name=l131 lab=VPWR}
C {devices/lab_pin.sym} 5500 60 0 0 {name=l132 lab=VGND}
C {devices/lab_pin.sym} 5540 60 0 1 {name=l133 lab=VGND}
C {devices/lab_pin.sym} 5580 0 0 1 {name=l134 lab=Z7}
