* a 300 ps pulse for each falling CLK edge while EN is high, and for each one
* while EN is low a glitch of the same shape that lifts WP to 11% of VDD and
* pulls WPB down to 91% of VDD, latches written in 200 ps either way
* the glitches at 37, 47 and 57 ns hold their level for 240 ps, and the far
* end of the word line settles to it, so the disabled peak is the WP bump of
* 11.0% of VDD. Neither wire reaches half VDD, so no glitch is a pulse. The
* other figures are those of a single pulse.

* a matched line gives CLK 300 ps late
* lossless ltra lines stand in for t lines, because the t element of
* ngspice 45 reads freed memory on the bench's second transient run
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
odelay CLK VGND late VGND line_300
rlate late VGND 50
bpulse pulse VGND v = min(min(v(VPWR) - v(CLK), v(late)), v(EN))
bglitch glitch VGND v = min(min(v(VPWR) - v(CLK), v(late)), v(VPWR) - v(EN))
bwp WP VGND v = max(v(pulse), 0.11 * v(glitch))
bwpb WPB VGND v = v(VPWR) - max(v(pulse), 0.09 * v(glitch))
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
