* a 300 ps pulse for each falling CLK edge while EN is high, latches
* written in 301 ps either way
* the pulse is 1 ps short of the least write pulse, so the margin is
* 300 / 301 = 0.9967. The counts are those of a single pulse.

* a matched line gives CLK 300 ps late, and WP is high from the falling CLK
* edge to the late copy's falling edge while EN is high
* lossless ltra lines stand in for t lines, because the t element of
* ngspice 45 reads freed memory on the bench's second transient run
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
odelay CLK VGND late VGND line_300
rlate late VGND 50
bwp WP VGND v = min(min(v(VPWR) - v(CLK), v(late)), v(EN))
bwpb WPB VGND v = v(VPWR) - v(WP)
.model line_300 ltra r=0 g=0 l=15n c=6p len=1
.ends inlat__pgen_1

* the state slews by half VDD in one least write pulse (301 ps for a 1, 301 ps
* for a 0) while the write window is open, so a pulse of exactly that 50%
* width leaves Q at half VDD
* the window follows WP and WPB linearly over their swing instead of switching
* at half VDD. A time step across the crossing then cannot change the written
* charge, and with symmetric ramps the window's integral is the 50% width.
.subckt inlat__latch_1 D WP WPB VGND VNB VPB VPWR Q
bwindow window VGND v = max(0, min(1, min(v(WP), v(VPWR) - v(WPB)) / v(VPWR)))
bwrite VGND state i = 1p * v(window) * v(VPWR) / 2 * (max(tanh((v(D) - v(state)) / 10m), 0) / 301p + min(tanh((v(D) - v(state)) / 10m), 0) / 301p)
cstate state VGND 1p
rstate state VGND 1T
bq Q VGND v = v(state)
.ends inlat__latch_1

.subckt inlat__rdrv_1 A SELB VGND VNB VPB VPWR Z
cinput A VGND 2f
.ends inlat__rdrv_1
