* pulses of 250, 300 and 350 ps after the three falling CLK edges while EN is
* high, latches written in 200 ps either way
* each pulse runs from the falling CLK edge to the late copy's falling edge, so
* both crossings lie on ramps of CLK or its delayed copies. The first pulse is
* the narrowest, which gives a width of 250 ps and a margin of 250 / 200 = 1.25,
* and the last ends 350 ps after its own edge. Every enabled edge owns one
* pulse. The hold window comes after 20 ns and has one pulse.

* matched lines give CLK 250, 300 and 350 ps late
* lossless ltra lines stand in for t lines, because the t element of
* ngspice 45 reads freed memory on the bench's second transient run
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
onarrow CLK VGND narrow VGND line_250
rnarrow narrow VGND 50
omiddle CLK VGND middle VGND line_300
rmiddle middle VGND 50
owide CLK VGND wide VGND line_350
rwide wide VGND 50

* the copy is switched at 10 and 20 ns, in the low phases where every copy is
* low, so the switch never steps WP
blate late VGND v = time < 10n ? v(narrow) : (time < 20n ? v(middle) : v(wide))
bwp WP VGND v = min(min(v(VPWR) - v(CLK), v(late)), v(EN))
bwpb WPB VGND v = v(VPWR) - v(WP)
.model line_250 ltra r=0 g=0 l=12.5n c=5p len=1
.model line_300 ltra r=0 g=0 l=15n c=6p len=1
.model line_350 ltra r=0 g=0 l=17.5n c=7p len=1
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
