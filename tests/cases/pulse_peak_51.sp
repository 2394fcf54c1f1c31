* the generator of pulse_single.sp with WP scaled to a peak of 51% of VDD and
* WPB its complement, latches written in 200 ps either way
* WP rises on the 60 ps ramp of CLK that starts at the falling edge (7.00 ns)
* and crosses half VDD 60 * 0.50 / 0.51 = 58.82 ps into it. It falls on the
* late copy's ramp that starts 300 ps later and crosses half VDD
* 60 * 0.01 / 0.51 = 1.18 ps into it. The pulse is therefore 300 + 1.18 - 58.82
* = 242.35 ps wide, and it ends 301.18 - 30 = 271.18 ps after the edge's 50%
* point. The margin is 242.35 / 200 = 1.2118. Every enabled edge owns one
* pulse, and EN rising 50 ps after CLK falls gives one in the hold window.

* a matched line gives CLK 300 ps late
* lossless ltra lines stand in for t lines, because the t element of
* ngspice 45 reads freed memory on the bench's second transient run
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
odelay CLK VGND late VGND line_300
rlate late VGND 50

* ngspice places no time point on the corners of a delay line's output, and
* the falling crossing lies 1.18 ps past one. A source with corners at 7.3,
* 17.3 and 27.3 ns places them, so the crossing is interpolated on the ramp.
vmark mark VGND pwl(0 0 7.3n 0 17.3n 0 27.3n 0)

bwp WP VGND v = 0.51 * min(min(v(VPWR) - v(CLK), v(late)), v(EN))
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
