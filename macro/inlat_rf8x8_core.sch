v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by mk/core_schematic.py} -1400 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1400 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -1400 -160 0 0 {name=p2 lab=D0}
C {devices/ipin.sym} -1400 -120 0 0 {name=p3 lab=D1}
C {devices/ipin.sym} -1400 -80 0 0 {name=p4 lab=D2}
C {devices/ipin.sym} -1400 -40 0 0 {name=p5 lab=D3}
C {devices/ipin.sym} -1400 0 0 0 {name=p6 lab=D4}
C {devices/ipin.sym} -1400 40 0 0 {name=p7 lab=D5}
C {devices/ipin.sym} -1400 80 0 0 {name=p8 lab=D6}
C {devices/ipin.sym} -1400 120 0 0 {name=p9 lab=D7}
C {devices/ipin.sym} -1400 160 0 0 {name=p10 lab=A0}
C {devices/ipin.sym} -1400 200 0 0 {name=p11 lab=A1}
C {devices/ipin.sym} -1400 240 0 0 {name=p12 lab=A2}
C {devices/ipin.sym} -1400 280 0 0 {name=p13 lab=WE}
C {devices/ipin.sym} -1400 320 0 0 {name=p14 lab=EN0}
C {devices/ipin.sym} -1400 360 0 0 {name=p15 lab=EN1}
C {devices/ipin.sym} -1400 400 0 0 {name=p16 lab=EN2}
C {devices/ipin.sym} -1400 440 0 0 {name=p17 lab=EN3}
C {devices/ipin.sym} -1400 480 0 0 {name=p18 lab=EN4}
C {devices/ipin.sym} -1400 520 0 0 {name=p19 lab=EN5}
C {devices/ipin.sym} -1400 560 0 0 {name=p20 lab=EN6}
C {devices/ipin.sym} -1400 600 0 0 {name=p21 lab=EN7}
C {devices/ipin.sym} -1400 640 0 0 {name=p22 lab=SELB0}
C {devices/ipin.sym} -1400 680 0 0 {name=p23 lab=SELB1}
C {devices/ipin.sym} -1400 720 0 0 {name=p24 lab=SELB2}
C {devices/ipin.sym} -1400 760 0 0 {name=p25 lab=SELB3}
C {devices/ipin.sym} -1400 800 0 0 {name=p26 lab=SELB4}
C {devices/ipin.sym} -1400 840 0 0 {name=p27 lab=SELB5}
C {devices/ipin.sym} -1400 880 0 0 {name=p28 lab=SELB6}
C {devices/ipin.sym} -1400 920 0 0 {name=p29 lab=SELB7}
C {devices/opin.sym} -1400 960 0 0 {name=p30 lab=AQ0}
C {devices/opin.sym} -1400 1000 0 0 {name=p31 lab=AQ1}
C {devices/opin.sym} -1400 1040 0 0 {name=p32 lab=AQ2}
C {devices/opin.sym} -1400 1080 0 0 {name=p33 lab=WEQ}
C {devices/opin.sym} -1400 1120 0 0 {name=p34 lab=RBL0}
C {devices/opin.sym} -1400 1160 0 0 {name=p35 lab=RBL1}
C {devices/opin.sym} -1400 1200 0 0 {name=p36 lab=RBL2}
C {devices/opin.sym} -1400 1240 0 0 {name=p37 lab=RBL3}
C {devices/opin.sym} -1400 1280 0 0 {name=p38 lab=RBL4}
C {devices/opin.sym} -1400 1320 0 0 {name=p39 lab=RBL5}
C {devices/opin.sym} -1400 1360 0 0 {name=p40 lab=RBL6}
C {devices/opin.sym} -1400 1400 0 0 {name=p41 lab=RBL7}
C {devices/iopin.sym} -1400 1440 0 1 {name=p42 lab=VPWR}
C {devices/iopin.sym} -1400 1480 0 1 {name=p43 lab=VGND}
C {inlat_rf8x8_word.sym} 0 0 0 0 {name=xword0}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l2 lab=EN0}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l3 lab=SELB0}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l4 lab=WBL0}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l5 lab=WBL1}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 lab=WBL2}
C {devices/lab_pin.sym} -120 20 0 0 {name=l7 lab=WBL3}
C {devices/lab_pin.sym} -120 40 0 0 {name=l8 lab=WBL4}
C {devices/lab_pin.sym} -120 60 0 0 {name=l9 lab=WBL5}
C {devices/lab_pin.sym} -120 80 0 0 {name=l10 lab=WBL6}
C {devices/lab_pin.sym} -120 100 0 0 {name=l11 lab=WBL7}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l12 lab=RBL0}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l13 lab=RBL1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l14 lab=RBL2}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l15 lab=RBL3}
C {devices/lab_pin.sym} 120 10 0 1 {name=l16 lab=RBL4}
C {devices/lab_pin.sym} 120 30 0 1 {name=l17 lab=RBL5}
C {devices/lab_pin.sym} 120 50 0 1 {name=l18 lab=RBL6}
C {devices/lab_pin.sym} 120 70 0 1 {name=l19 lab=RBL7}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l20 lab=VPWR}
C {devices/lab_pin.sym} 0 140 0 0 {name=l21 lab=VGND}
C {inlat_rf8x8_word.sym} 0 400 0 0 {name=xword1}
C {devices/lab_pin.sym} -120 300 0 0 {name=l22 lab=CLK}
C {devices/lab_pin.sym} -120 320 0 0 {name=l23 lab=EN1}
C {devices/lab_pin.sym} -120 340 0 0 {name=l24 lab=SELB1}
C {devices/lab_pin.sym} -120 360 0 0 {name=l25 lab=WBL0}
C {devices/lab_pin.sym} -120 380 0 0 {name=l26 lab=WBL1}
C {devices/lab_pin.sym} -120 400 0 0 {name=l27 lab=WBL2}
C {devices/lab_pin.sym} -120 420 0 0 {name=l28 lab=WBL3}
C {devices/lab_pin.sym} -120 440 0 0 {name=l29 lab=WBL4}
C {devices/lab_pin.sym} -120 460 0 0 {name=l30 lab=WBL5}
C {devices/lab_pin.sym} -120 480 0 0 {name=l31 lab=WBL6}
C {devices/lab_pin.sym} -120 500 0 0 {name=l32 lab=WBL7}
C {devices/lab_pin.sym} 120 330 0 1 {name=l33 lab=RBL0}
C {devices/lab_pin.sym} 120 350 0 1 {name=l34 lab=RBL1}
C {devices/lab_pin.sym} 120 370 0 1 {name=l35 lab=RBL2}
C {devices/lab_pin.sym} 120 390 0 1 {name=l36 lab=RBL3}
C {devices/lab_pin.sym} 120 410 0 1 {name=l37 lab=RBL4}
C {devices/lab_pin.sym} 120 430 0 1 {name=l38 lab=RBL5}
C {devices/lab_pin.sym} 120 450 0 1 {name=l39 lab=RBL6}
C {devices/lab_pin.sym} 120 470 0 1 {name=l40 lab=RBL7}
C {devices/lab_pin.sym} 0 260 0 0 {name=l41 lab=VPWR}
C {devices/lab_pin.sym} 0 540 0 0 {name=l42 lab=VGND}
C {inlat_rf8x8_word.sym} 0 800 0 0 {name=xword2}
C {devices/lab_pin.sym} -120 700 0 0 {name=l43 lab=CLK}
C {devices/lab_pin.sym} -120 720 0 0 {name=l44 lab=EN2}
C {devices/lab_pin.sym} -120 740 0 0 {name=l45 lab=SELB2}
C {devices/lab_pin.sym} -120 760 0 0 {name=l46 lab=WBL0}
C {devices/lab_pin.sym} -120 780 0 0 {name=l47 lab=WBL1}
C {devices/lab_pin.sym} -120 800 0 0 {name=l48 lab=WBL2}
C {devices/lab_pin.sym} -120 820 0 0 {name=l49 lab=WBL3}
C {devices/lab_pin.sym} -120 840 0 0 {name=l50 lab=WBL4}
C {devices/lab_pin.sym} -120 860 0 0 {name=l51 lab=WBL5}
C {devices/lab_pin.sym} -120 880 0 0 {name=l52 lab=WBL6}
C {devices/lab_pin.sym} -120 900 0 0 {name=l53 lab=WBL7}
C {devices/lab_pin.sym} 120 730 0 1 {name=l54 lab=RBL0}
C {devices/lab_pin.sym} 120 750 0 1 {name=l55 lab=RBL1}
C {devices/lab_pin.sym} 120 770 0 1 {name=l56 lab=RBL2}
C {devices/lab_pin.sym} 120 790 0 1 {name=l57 lab=RBL3}
C {devices/lab_pin.sym} 120 810 0 1 {name=l58 lab=RBL4}
C {devices/lab_pin.sym} 120 830 0 1 {name=l59 lab=RBL5}
C {devices/lab_pin.sym} 120 850 0 1 {name=l60 lab=RBL6}
C {devices/lab_pin.sym} 120 870 0 1 {name=l61 lab=RBL7}
C {devices/lab_pin.sym} 0 660 0 0 {name=l62 lab=VPWR}
C {devices/lab_pin.sym} 0 940 0 0 {name=l63 lab=VGND}
C {inlat_rf8x8_word.sym} 0 1200 0 0 {name=xword3}
C {devices/lab_pin.sym} -120 1100 0 0 {name=l64 lab=CLK}
C {devices/lab_pin.sym} -120 1120 0 0 {name=l65 lab=EN3}
C {devices/lab_pin.sym} -120 1140 0 0 {name=l66 lab=SELB3}
C {devices/lab_pin.sym} -120 1160 0 0 {name=l67 lab=WBL0}
C {devices/lab_pin.sym} -120 1180 0 0 {name=l68 lab=WBL1}
C {devices/lab_pin.sym} -120 1200 0 0 {name=l69 lab=WBL2}
C {devices/lab_pin.sym} -120 1220 0 0 {name=l70 lab=WBL3}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l71 lab=WBL4}
C {devices/lab_pin.sym} -120 1260 0 0 {name=l72 lab=WBL5}
C {devices/lab_pin.sym} -120 1280 0 0 {name=l73 lab=WBL6}
C {devices/lab_pin.sym} -120 1300 0 0 {name=l74 lab=WBL7}
C {devices/lab_pin.sym} 120 1130 0 1 {name=l75 lab=RBL0}
C {devices/lab_pin.sym} 120 1150 0 1 {name=l76 lab=RBL1}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l77 lab=RBL2}
C {devices/lab_pin.sym} 120 1190 0 1 {name=l78 lab=RBL3}
C {devices/lab_pin.sym} 120 1210 0 1 {name=l79 lab=RBL4}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l80 lab=RBL5}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l81 lab=RBL6}
C {devices/lab_pin.sym} 120 1270 0 1 {name=l82 lab=RBL7}
C {devices/lab_pin.sym} 0 1060 0 0 {name=l83 lab=VPWR}
C {devices/lab_pin.sym} 0 1340 0 0 {name=l84 lab=VGND}
C {inlat_rf8x8_word.sym} 0 1600 0 0 {name=xword4}
C {devices/lab_pin.sym} -120 1500 0 0 {name=l85 lab=CLK}
C {devices/lab_pin.sym} -120 1520 0 0 {name=l86 lab=EN4}
C {devices/lab_pin.sym} -120 1540 0 0 {name=l87 lab=SELB4}
C {devices/lab_pin.sym} -120 1560 0 0 {name=l88 lab=WBL0}
C {devices/lab_pin.sym} -120 1580 0 0 {name=l89 lab=WBL1}
C {devices/lab_pin.sym} -120 1600 0 0 {name=l90 lab=WBL2}
C {devices/lab_pin.sym} -120 1620 0 0 {name=l91 lab=WBL3}
C {devices/lab_pin.sym} -120 1640 0 0 {name=l92 lab=WBL4}
C {devices/lab_pin.sym} -120 1660 0 0 {name=l93 lab=WBL5}
C {devices/lab_pin.sym} -120 1680 0 0 {name=l94 lab=WBL6}
C {devices/lab_pin.sym} -120 1700 0 0 {name=l95 lab=WBL7}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l96 lab=RBL0}
C {devices/lab_pin.sym} 120 1550 0 1 {name=l97 lab=RBL1}
C {devices/lab_pin.sym} 120 1570 0 1 {name=l98 lab=RBL2}
C {devices/lab_pin.sym} 120 1590 0 1 {name=l99 lab=RBL3}
C {devices/lab_pin.sym} 120 1610 0 1 {name=l100 lab=RBL4}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l101 lab=RBL5}
C {devices/lab_pin.sym} 120 1650 0 1 {name=l102 lab=RBL6}
C {devices/lab_pin.sym} 120 1670 0 1 {name=l103 lab=RBL7}
C {devices/lab_pin.sym} 0 1460 0 0 {name=l104 lab=VPWR}
C {devices/lab_pin.sym} 0 1740 0 0 {name=l105 lab=VGND}
C {inlat_rf8x8_word.sym} 0 2000 0 0 {name=xword5}
C {devices/lab_pin.sym} -120 1900 0 0 {name=l106 lab=CLK}
C {devices/lab_pin.sym} -120 1920 0 0 {name=l107 lab=EN5}
C {devices/lab_pin.sym} -120 1940 0 0 {name=l108 lab=SELB5}
C {devices/lab_pin.sym} -120 1960 0 0 {name=l109 lab=WBL0}
C {devices/lab_pin.sym} -120 1980 0 0 {name=l110 lab=WBL1}
C {devices/lab_pin.sym} -120 2000 0 0 {name=l111 lab=WBL2}
C {devices/lab_pin.sym} -120 2020 0 0 {name=l112 lab=WBL3}
C {devices/lab_pin.sym} -120 2040 0 0 {name=l113 lab=WBL4}
C {devices/lab_pin.sym} -120 2060 0 0 {name=l114 lab=WBL5}
C {devices/lab_pin.sym} -120 2080 0 0 {name=l115 lab=WBL6}
C {devices/lab_pin.sym} -120 2100 0 0 {name=l116 lab=WBL7}
C {devices/lab_pin.sym} 120 1930 0 1 {name=l117 lab=RBL0}
C {devices/lab_pin.sym} 120 1950 0 1 {name=l118 lab=RBL1}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l119 lab=RBL2}
C {devices/lab_pin.sym} 120 1990 0 1 {name=l120 lab=RBL3}
C {devices/lab_pin.sym} 120 2010 0 1 {name=l121 lab=RBL4}
C {devices/lab_pin.sym} 120 2030 0 1 {name=l122 lab=RBL5}
C {devices/lab_pin.sym} 120 2050 0 1 {name=l123 lab=RBL6}
C {devices/lab_pin.sym} 120 2070 0 1 {name=l124 lab=RBL7}
C {devices/lab_pin.sym} 0 1860 0 0 {name=l125 lab=VPWR}
C {devices/lab_pin.sym} 0 2140 0 0 {name=l126 lab=VGND}
C {inlat_rf8x8_word.sym} 0 2400 0 0 {name=xword6}
C {devices/lab_pin.sym} -120 2300 0 0 {name=l127 lab=CLK}
C {devices/lab_pin.sym} -120 2320 0 0 {name=l128 lab=EN6}
C {devices/lab_pin.sym} -120 2340 0 0 {name=l129 lab=SELB6}
C {devices/lab_pin.sym} -120 2360 0 0 {name=l130 lab=WBL0}
C {devices/lab_pin.sym} -120 2380 0 0 {name=l131 lab=WBL1}
C {devices/lab_pin.sym} -120 2400 0 0 {name=l132 lab=WBL2}
C {devices/lab_pin.sym} -120 2420 0 0 {name=l133 lab=WBL3}
C {devices/lab_pin.sym} -120 2440 0 0 {name=l134 lab=WBL4}
C {devices/lab_pin.sym} -120 2460 0 0 {name=l135 lab=WBL5}
C {devices/lab_pin.sym} -120 2480 0 0 {name=l136 lab=WBL6}
C {devices/lab_pin.sym} -120 2500 0 0 {name=l137 lab=WBL7}
C {devices/lab_pin.sym} 120 2330 0 1 {name=l138 lab=RBL0}
C {devices/lab_pin.sym} 120 2350 0 1 {name=l139 lab=RBL1}
C {devices/lab_pin.sym} 120 2370 0 1 {name=l140 lab=RBL2}
C {devices/lab_pin.sym} 120 2390 0 1 {name=l141 lab=RBL3}
C {devices/lab_pin.sym} 120 2410 0 1 {name=l142 lab=RBL4}
C {devices/lab_pin.sym} 120 2430 0 1 {name=l143 lab=RBL5}
C {devices/lab_pin.sym} 120 2450 0 1 {name=l144 lab=RBL6}
C {devices/lab_pin.sym} 120 2470 0 1 {name=l145 lab=RBL7}
C {devices/lab_pin.sym} 0 2260 0 0 {name=l146 lab=VPWR}
C {devices/lab_pin.sym} 0 2540 0 0 {name=l147 lab=VGND}
C {inlat_rf8x8_word.sym} 0 2800 0 0 {name=xword7}
C {devices/lab_pin.sym} -120 2700 0 0 {name=l148 lab=CLK}
C {devices/lab_pin.sym} -120 2720 0 0 {name=l149 lab=EN7}
C {devices/lab_pin.sym} -120 2740 0 0 {name=l150 lab=SELB7}
C {devices/lab_pin.sym} -120 2760 0 0 {name=l151 lab=WBL0}
C {devices/lab_pin.sym} -120 2780 0 0 {name=l152 lab=WBL1}
C {devices/lab_pin.sym} -120 2800 0 0 {name=l153 lab=WBL2}
C {devices/lab_pin.sym} -120 2820 0 0 {name=l154 lab=WBL3}
C {devices/lab_pin.sym} -120 2840 0 0 {name=l155 lab=WBL4}
C {devices/lab_pin.sym} -120 2860 0 0 {name=l156 lab=WBL5}
C {devices/lab_pin.sym} -120 2880 0 0 {name=l157 lab=WBL6}
C {devices/lab_pin.sym} -120 2900 0 0 {name=l158 lab=WBL7}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l159 lab=RBL0}
C {devices/lab_pin.sym} 120 2750 0 1 {name=l160 lab=RBL1}
C {devices/lab_pin.sym} 120 2770 0 1 {name=l161 lab=RBL2}
C {devices/lab_pin.sym} 120 2790 0 1 {name=l162 lab=RBL3}
C {devices/lab_pin.sym} 120 2810 0 1 {name=l163 lab=RBL4}
C {devices/lab_pin.sym} 120 2830 0 1 {name=l164 lab=RBL5}
C {devices/lab_pin.sym} 120 2850 0 1 {name=l165 lab=RBL6}
C {devices/lab_pin.sym} 120 2870 0 1 {name=l166 lab=RBL7}
C {devices/lab_pin.sym} 0 2660 0 0 {name=l167 lab=VPWR}
C {devices/lab_pin.sym} 0 2940 0 0 {name=l168 lab=VGND}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 0 0 0 {name=xdata0}
C {devices/lab_pin.sym} -780 -20 0 0 {name=l169 lab=D0}
C {devices/lab_pin.sym} -780 20 0 0 {name=l170 lab=CLK}
C {devices/lab_pin.sym} -700 -70 0 0 {name=l171 lab=VPWR}
C {devices/lab_pin.sym} -660 -70 0 1 {name=l172 lab=VPWR}
C {devices/lab_pin.sym} -700 70 0 0 {name=l173 lab=VGND}
C {devices/lab_pin.sym} -660 70 0 1 {name=l174 lab=VGND}
C {devices/lab_pin.sym} -620 0 0 1 {name=l175 lab=WBL0}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 300 0 0 {name=xdata1}
C {devices/lab_pin.sym} -780 280 0 0 {name=l176 lab=D1}
C {devices/lab_pin.sym} -780 320 0 0 {name=l177 lab=CLK}
C {devices/lab_pin.sym} -700 230 0 0 {name=l178 lab=VPWR}
C {devices/lab_pin.sym} -660 230 0 1 {name=l179 lab=VPWR}
C {devices/lab_pin.sym} -700 370 0 0 {name=l180 lab=VGND}
C {devices/lab_pin.sym} -660 370 0 1 {name=l181 lab=VGND}
C {devices/lab_pin.sym} -620 300 0 1 {name=l182 lab=WBL1}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 600 0 0 {name=xdata2}
C {devices/lab_pin.sym} -780 580 0 0 {name=l183 lab=D2}
C {devices/lab_pin.sym} -780 620 0 0 {name=l184 lab=CLK}
C {devices/lab_pin.sym} -700 530 0 0 {name=l185 lab=VPWR}
C {devices/lab_pin.sym} -660 530 0 1 {name=l186 lab=VPWR}
C {devices/lab_pin.sym} -700 670 0 0 {name=l187 lab=VGND}
C {devices/lab_pin.sym} -660 670 0 1 {name=l188 lab=VGND}
C {devices/lab_pin.sym} -620 600 0 1 {name=l189 lab=WBL2}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 900 0 0 {name=xdata3}
C {devices/lab_pin.sym} -780 880 0 0 {name=l190 lab=D3}
C {devices/lab_pin.sym} -780 920 0 0 {name=l191 lab=CLK}
C {devices/lab_pin.sym} -700 830 0 0 {name=l192 lab=VPWR}
C {devices/lab_pin.sym} -660 830 0 1 {name=l193 lab=VPWR}
C {devices/lab_pin.sym} -700 970 0 0 {name=l194 lab=VGND}
C {devices/lab_pin.sym} -660 970 0 1 {name=l195 lab=VGND}
C {devices/lab_pin.sym} -620 900 0 1 {name=l196 lab=WBL3}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 1200 0 0 {name=xdata4}
C {devices/lab_pin.sym} -780 1180 0 0 {name=l197 lab=D4}
C {devices/lab_pin.sym} -780 1220 0 0 {name=l198 lab=CLK}
C {devices/lab_pin.sym} -700 1130 0 0 {name=l199 lab=VPWR}
C {devices/lab_pin.sym} -660 1130 0 1 {name=l200 lab=VPWR}
C {devices/lab_pin.sym} -700 1270 0 0 {name=l201 lab=VGND}
C {devices/lab_pin.sym} -660 1270 0 1 {name=l202 lab=VGND}
C {devices/lab_pin.sym} -620 1200 0 1 {name=l203 lab=WBL4}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 1500 0 0 {name=xdata5}
C {devices/lab_pin.sym} -780 1480 0 0 {name=l204 lab=D5}
C {devices/lab_pin.sym} -780 1520 0 0 {name=l205 lab=CLK}
C {devices/lab_pin.sym} -700 1430 0 0 {name=l206 lab=VPWR}
C {devices/lab_pin.sym} -660 1430 0 1 {name=l207 lab=VPWR}
C {devices/lab_pin.sym} -700 1570 0 0 {name=l208 lab=VGND}
C {devices/lab_pin.sym} -660 1570 0 1 {name=l209 lab=VGND}
C {devices/lab_pin.sym} -620 1500 0 1 {name=l210 lab=WBL5}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 1800 0 0 {name=xdata6}
C {devices/lab_pin.sym} -780 1780 0 0 {name=l211 lab=D6}
C {devices/lab_pin.sym} -780 1820 0 0 {name=l212 lab=CLK}
C {devices/lab_pin.sym} -700 1730 0 0 {name=l213 lab=VPWR}
C {devices/lab_pin.sym} -660 1730 0 1 {name=l214 lab=VPWR}
C {devices/lab_pin.sym} -700 1870 0 0 {name=l215 lab=VGND}
C {devices/lab_pin.sym} -660 1870 0 1 {name=l216 lab=VGND}
C {devices/lab_pin.sym} -620 1800 0 1 {name=l217 lab=WBL6}
C {inlat__dfxtp_1/inlat__dfxtp_1.sym} -700 2100 0 0 {name=xdata7}
C {devices/lab_pin.sym} -780 2080 0 0 {name=l218 lab=D7}
C {devices/lab_pin.sym} -780 2120 0 0 {name=l219 lab=CLK}
C {devices/lab_pin.sym} -700 2030 0 0 {name=l220 lab=VPWR}
C {devices/lab_pin.sym} -660 2030 0 1 {name=l221 lab=VPWR}
C {devices/lab_pin.sym} -700 2170 0 0 {name=l222 lab=VGND}
C {devices/lab_pin.sym} -660 2170 0 1 {name=l223 lab=VGND}
C {devices/lab_pin.sym} -620 2100 0 1 {name=l224 lab=WBL7}
C {inlat__tap_1/inlat__tap_1.sym} -950 0 0 0 {name=xtap_data0}
C {devices/lab_pin.sym} -950 -50 0 0 {name=l225 lab=VPWR}
C {devices/lab_pin.sym} -950 50 0 0 {name=l226 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} -950 300 0 0 {name=xtap_data1}
C {devices/lab_pin.sym} -950 250 0 0 {name=l227 lab=VPWR}
C {devices/lab_pin.sym} -950 350 0 0 {name=l228 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} -950 600 0 0 {name=xtap_data2}
C {devices/lab_pin.sym} -950 550 0 0 {name=l229 lab=VPWR}
C {devices/lab_pin.sym} -950 650 0 0 {name=l230 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} -950 900 0 0 {name=xtap_data3}
C {devices/lab_pin.sym} -950 850 0 0 {name=l231 lab=VPWR}
C {devices/lab_pin.sym} -950 950 0 0 {name=l232 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} -950 1200 0 0 {name=xtap_data4}
C {devices/lab_pin.sym} -950 1150 0 0 {name=l233 lab=VPWR}
C {devices/lab_pin.sym} -950 1250 0 0 {name=l234 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} -950 1500 0 0 {name=xtap_data5}
C {devices/lab_pin.sym} -950 1450 0 0 {name=l235 lab=VPWR}
C {devices/lab_pin.sym} -950 1550 0 0 {name=l236 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} -950 1800 0 0 {name=xtap_data6}
C {devices/lab_pin.sym} -950 1750 0 0 {name=l237 lab=VPWR}
C {devices/lab_pin.sym} -950 1850 0 0 {name=l238 lab=VGND}
C {inlat__dfxtp_2/inlat__dfxtp_2.sym} 500 0 0 0 {name=xaddress0}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l239 lab=A0}
C {devices/lab_pin.sym} 420 20 0 0 {name=l240 lab=CLK}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l241 lab=VPWR}
C {devices/lab_pin.sym} 540 -70 0 1 {name=l242 lab=VPWR}
C {devices/lab_pin.sym} 500 70 0 0 {name=l243 lab=VGND}
C {devices/lab_pin.sym} 540 70 0 1 {name=l244 lab=VGND}
C {devices/lab_pin.sym} 580 0 0 1 {name=l245 lab=AQ0}
C {inlat__dfxtp_2/inlat__dfxtp_2.sym} 500 300 0 0 {name=xaddress1}
C {devices/lab_pin.sym} 420 280 0 0 {name=l246 lab=A1}
C {devices/lab_pin.sym} 420 320 0 0 {name=l247 lab=CLK}
C {devices/lab_pin.sym} 500 230 0 0 {name=l248 lab=VPWR}
C {devices/lab_pin.sym} 540 230 0 1 {name=l249 lab=VPWR}
C {devices/lab_pin.sym} 500 370 0 0 {name=l250 lab=VGND}
C {devices/lab_pin.sym} 540 370 0 1 {name=l251 lab=VGND}
C {devices/lab_pin.sym} 580 300 0 1 {name=l252 lab=AQ1}
C {inlat__dfxtp_2/inlat__dfxtp_2.sym} 500 600 0 0 {name=xaddress2}
C {devices/lab_pin.sym} 420 580 0 0 {name=l253 lab=A2}
C {devices/lab_pin.sym} 420 620 0 0 {name=l254 lab=CLK}
C {devices/lab_pin.sym} 500 530 0 0 {name=l255 lab=VPWR}
C {devices/lab_pin.sym} 540 530 0 1 {name=l256 lab=VPWR}
C {devices/lab_pin.sym} 500 670 0 0 {name=l257 lab=VGND}
C {devices/lab_pin.sym} 540 670 0 1 {name=l258 lab=VGND}
C {devices/lab_pin.sym} 580 600 0 1 {name=l259 lab=AQ2}
C {inlat__dfxtp_2/inlat__dfxtp_2.sym} 500 900 0 0 {name=xenable}
C {devices/lab_pin.sym} 420 880 0 0 {name=l260 lab=WE}
C {devices/lab_pin.sym} 420 920 0 0 {name=l261 lab=CLK}
C {devices/lab_pin.sym} 500 830 0 0 {name=l262 lab=VPWR}
C {devices/lab_pin.sym} 540 830 0 1 {name=l263 lab=VPWR}
C {devices/lab_pin.sym} 500 970 0 0 {name=l264 lab=VGND}
C {devices/lab_pin.sym} 540 970 0 1 {name=l265 lab=VGND}
C {devices/lab_pin.sym} 580 900 0 1 {name=l266 lab=WEQ}
C {inlat__tap_1/inlat__tap_1.sym} 750 0 0 0 {name=xtap_address0}
C {devices/lab_pin.sym} 750 -50 0 0 {name=l267 lab=VPWR}
C {devices/lab_pin.sym} 750 50 0 0 {name=l268 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} 750 300 0 0 {name=xtap_address1}
C {devices/lab_pin.sym} 750 250 0 0 {name=l269 lab=VPWR}
C {devices/lab_pin.sym} 750 350 0 0 {name=l270 lab=VGND}
C {inlat__tap_1/inlat__tap_1.sym} 750 600 0 0 {name=xtap_address2}
C {devices/lab_pin.sym} 750 550 0 0 {name=l271 lab=VPWR}
C {devices/lab_pin.sym} 750 650 0 0 {name=l272 lab=VGND}
