* one 300 ps pulse after each of the first two falling CLK edges while EN is
* high and two after the third, the second 600 ps after the first, latches
* written in 200 ps either way
* the enabled edges own 1, 1 and 2 pulses, so the enabled count is 2. The
* third edge's second pulse ends 900 ps after it, and the margin is
* 300 / 200 = 1.5. The hold window comes after 20 ns, and EN rises there 50 ps
* after CLK falls, in time for both pulses, so it has two.

* matched lines give CLK 300, 600 and 900 ps late
* lossless ltra lines stand in for t lines, because the t element of
* ngspice 45 reads freed memory on the bench's second transient run
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
ofirst CLK VGND first VGND line_300
rfirst first VGND 50
osecond CLK VGND second VGND line_600
rsecond second VGND 50
othird CLK VGND third VGND line_900
rthird third VGND 50

* the second pulse is let through from 20 ns, in a low phase where it is 0, so
* the switch never steps WP
bextra extra VGND v = time < 20n ? 0 : min(v(VPWR) - v(second), v(third))
bwp WP VGND v = min(v(EN), max(min(v(VPWR) - v(CLK), v(first)), v(extra)))
bwpb WPB VGND v = v(VPWR) - v(WP)
.model line_300 ltra r=0 g=0 l=15n c=6p len=1
.model line_600 ltra r=0 g=0 l=30n c=12p len=1
.model line_900 ltra r=0 g=0 l=45n c=18p len=1
.ends inlat__pgen_1

* the state slews by half VDD in one least write pulse (200 ps for a 1, 200 ps
* for a 0) while the write window is open, so a pulse of exactly that 50%
* width leaves Q at half VDD
* the window follows WP and WPB linearly over their swing instead of switching
* at half VDD. A time step across the crossing then cannot change the written
* charge, and with symmetric ramps the window's integral is the 50% width.
.subckt inlat__latch_1 D WP WPB VGND VNB VPB VPWR Q
bwindow window VGND v = max(0, min(1, min(v(WP), v(VPWR) - v(WPB)) / v(VPWR)))
bwrite VGND state i = 1p * v(window) * v(VPWR) / 2 * (max(tanh((v(D) - v(state)) / 10m), 0) / 200p + min(tanh((v(D) - v(state)) / 10m), 0) / 200p)
cstate state VGND 1p
rstate state VGND 1T
bq Q VGND v = v(state)
.ends inlat__latch_1

.subckt inlat__rdrv_1 A SELB VGND VNB VPB VPWR Z
cinput A VGND 2f
.ends inlat__rdrv_1
