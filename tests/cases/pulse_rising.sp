* a 300 ps pulse for each rising CLK edge while EN is high, latches written
* in 200 ps either way
* CLK rises at 2, 12, 22 and 32 ns with EN high and falls at 7, 17 and 27 ns.
* The first falling edge owns the pulses at 2 and 12 ns, the others one pulse
* each, so the enabled count is 2. A pulse ends 300 ps after a rising edge,
* which is 5.3 ns after the falling edge that owns it. In the hold window
* CLK rises at 1022 ns while EN is high, which gives one pulse there.

* a matched line gives CLK 300 ps late
* lossless ltra lines stand in for t lines, because the t element of
* ngspice 45 reads freed memory on the bench's second transient run
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
odelay CLK VGND late VGND line_300
rlate late VGND 50
bwp WP VGND v = min(min(v(CLK), v(VPWR) - v(late)), v(EN))
bwpb WPB VGND v = v(VPWR) - v(WP)
.model line_300 ltra r=0 g=0 l=15n c=6p len=1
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
