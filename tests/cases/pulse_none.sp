* a generator that never pulses, latches written in 200 ps either way
* no edge owns a pulse, so the enabled count is 0, and width, end and margin
* are printed as 0

* WP stays low and WPB high
.subckt inlat__pgen_1 CLK EN VGND VNB VPB VPWR WP WPB
bwp WP VGND v = 0
bwpb WPB VGND v = v(VPWR)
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
