* stand-in core of ideal flops, latches and read drivers that reads every word right
* Every bit stores what its data flop captured and drives its bitline with
* 8.1 uA while selected. From the pulled level the bitline crosses 1.62 V, to
* within 10% of VDD of its rail, in 1.62 V x 5 fF / 8.1 uA = 1.000 ns after
* the 50% point of SELB. No bit is wrong and the slowest read is 1.000 ns.

.subckt inlat_rf8x8_core CLK D0 D1 D2 D3 D4 D5 D6 D7 A0 A1 A2 WE EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 AQ0 AQ1 AQ2 WEQ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND
xdata0 CLK D0 VGND VPWR WBL0 stand_in_flop
xdata1 CLK D1 VGND VPWR WBL1 stand_in_flop
xdata2 CLK D2 VGND VPWR WBL2 stand_in_flop
xdata3 CLK D3 VGND VPWR WBL3 stand_in_flop
xdata4 CLK D4 VGND VPWR WBL4 stand_in_flop
xdata5 CLK D5 VGND VPWR WBL5 stand_in_flop
xdata6 CLK D6 VGND VPWR WBL6 stand_in_flop
xdata7 CLK D7 VGND VPWR WBL7 stand_in_flop
xaddress0 CLK A0 VGND VPWR AQ0 stand_in_flop
xaddress1 CLK A1 VGND VPWR AQ1 stand_in_flop
xaddress2 CLK A2 VGND VPWR AQ2 stand_in_flop
xenable CLK WE VGND VPWR WEQ stand_in_flop
xword0 CLK EN0 SELB0 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword1 CLK EN1 SELB1 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword2 CLK EN2 SELB2 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword3 CLK EN3 SELB3 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword4 CLK EN4 SELB4 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword5 CLK EN5 SELB5 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword6 CLK EN6 SELB6 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
xword7 CLK EN7 SELB7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VPWR VGND stand_in_word
.ends inlat_rf8x8_core

* master follows D while CLK is low and Q follows master while CLK is high,
* each through 10 mS into 10 fF; 1 Tohm gives each node a path to VGND at
* the operating point, where the gated currents are zero and KLU finds the
* matrix singular
.subckt stand_in_flop CLK D VGND VPWR Q
bmaster VGND master i = 10m * max(0, min(1, 2 - 4 * v(CLK) / v(VPWR))) * (v(D) - v(master))
bslave VGND Q i = 10m * max(0, min(1, 4 * v(CLK) / v(VPWR) - 2)) * (v(master) - v(Q))
cmaster master VGND 10f
rmaster master VGND 1T
cslave Q VGND 10f
rslave Q VGND 1T
.ends stand_in_flop

* every bit drives with drive, but bit number bit drives with bit_drive and
* is stuck at stuck when that is 0 or 1
.subckt stand_in_word CLK EN SELB D0 D1 D2 D3 D4 D5 D6 D7 Z0 Z1 Z2 Z3 Z4 Z5 Z6 Z7 VPWR VGND
+ drive=8.1u bit=-1 bit_drive=8.1u stuck=-1
xbit0 CLK EN SELB D0 Z0 VPWR VGND stand_in_bit drive={bit == 0 ? bit_drive : drive} stuck={bit == 0 ? stuck : -1}
xbit1 CLK EN SELB D1 Z1 VPWR VGND stand_in_bit drive={bit == 1 ? bit_drive : drive} stuck={bit == 1 ? stuck : -1}
xbit2 CLK EN SELB D2 Z2 VPWR VGND stand_in_bit drive={bit == 2 ? bit_drive : drive} stuck={bit == 2 ? stuck : -1}
xbit3 CLK EN SELB D3 Z3 VPWR VGND stand_in_bit drive={bit == 3 ? bit_drive : drive} stuck={bit == 3 ? stuck : -1}
xbit4 CLK EN SELB D4 Z4 VPWR VGND stand_in_bit drive={bit == 4 ? bit_drive : drive} stuck={bit == 4 ? stuck : -1}
xbit5 CLK EN SELB D5 Z5 VPWR VGND stand_in_bit drive={bit == 5 ? bit_drive : drive} stuck={bit == 5 ? stuck : -1}
xbit6 CLK EN SELB D6 Z6 VPWR VGND stand_in_bit drive={bit == 6 ? bit_drive : drive} stuck={bit == 6 ? stuck : -1}
xbit7 CLK EN SELB D7 Z7 VPWR VGND stand_in_bit drive={bit == 7 ? bit_drive : drive} stuck={bit == 7 ? stuck : -1}
.ends stand_in_word

* The bit follows its write bitline while CLK is low and EN high. The drive
* turns on in proportion to SELB's fall over its whole ramp, so the charge
* that it gives is that of a step at the 50% point.
.subckt stand_in_bit CLK EN SELB D Z VPWR VGND drive=8.1u stuck=-1
bwrite VGND state i = 10m * ({stuck} < 0 ? max(0, min(1, 2 - 4 * v(CLK) / v(VPWR))) * max(0, min(1, 4 * v(EN) / v(VPWR) - 2)) * (v(D) - v(state)) : {stuck} * v(VPWR) - v(state))
cstate state VGND 10f
rstate state VGND 1T
bdrive VGND Z i = {drive} * max(0, min(1, 1 - v(SELB) / v(VPWR))) * tanh((v(VPWR) - v(state) - v(Z)) / 10m)
.ends stand_in_bit
