* the ideal flops of retention_ideal.sp, with first of drive 1 leaking to VGND
* through 24 Mohm and to VPWR through 72 Mohm
* first leaks toward a quarter of VDD with a time constant of 10 fF times
* 18 Mohm, 180 ns, and moves by 1 - exp(-24 / 180) = 12.48% of its distance
* to it during a stop. That is 0.75 * 12.48 = 9.36% of VDD down from VDD in
* stop 1 and 0.25 * 12.48 = 3.12% up from 0 in stop 2, so stop 1 sets the
* droop. retention_stops_21.sp swaps the two.

* Each stage node is 10 fF, charged through 10 mS while its gate is open (a
* 1 ps time constant) and floating while it is shut. The gates open from half
* VDD and are fully open a quarter of VDD further, so the phases never
* overlap. While CLK is high, second is discharged when master, a copy of
* first, is high.
.subckt inlat__dfxtp_1 CLK D VGND VNB VPB VPWR Q
blow low VGND v = max(0, min(1, 2 - 4 * v(CLK) / v(VPWR)))
bhigh high VGND v = max(0, min(1, 4 * v(CLK) / v(VPWR) - 2))
bmaster VGND master i = 10m * v(low) * (v(VPWR) - v(D) - v(master))
bfirst VGND first i = 10m * v(low) * (v(VPWR) - v(D) - v(first))
bsecond VGND second i = 10m * (v(low) * (v(VPWR) - v(second)) - v(high) * max(0, min(1, 4 * v(master) / v(VPWR) - 2)) * v(second))
bthird VGND third i = 10m * v(high) * (v(VPWR) - v(second) - v(third))
cmaster master VGND 10f
cfirst first VGND 10f
csecond second VGND 10f
cthird third VGND 10f
rmaster master VGND 1T
rfirst first VGND 1T
rsecond second VGND 1T
rthird third VGND 1T
bq Q VGND v = v(VPWR) - v(third)
rdown first VGND 24meg
rup first VPWR 72meg
.ends inlat__dfxtp_1

.subckt inlat__dfxtp_2 CLK D VGND VNB VPB VPWR Q
blow low VGND v = max(0, min(1, 2 - 4 * v(CLK) / v(VPWR)))
bhigh high VGND v = max(0, min(1, 4 * v(CLK) / v(VPWR) - 2))
bmaster VGND master i = 10m * v(low) * (v(VPWR) - v(D) - v(master))
bfirst VGND first i = 10m * v(low) * (v(VPWR) - v(D) - v(first))
bsecond VGND second i = 10m * (v(low) * (v(VPWR) - v(second)) - v(high) * max(0, min(1, 4 * v(master) / v(VPWR) - 2)) * v(second))
bthird VGND third i = 10m * v(high) * (v(VPWR) - v(second) - v(third))
cmaster master VGND 10f
cfirst first VGND 10f
csecond second VGND 10f
cthird third VGND 10f
rmaster master VGND 1T
rfirst first VGND 1T
rsecond second VGND 1T
rthird third VGND 1T
bq Q VGND v = v(VPWR) - v(third)
.ends inlat__dfxtp_2

.subckt inlat__latch_1 D WP WPB VGND VNB VPB VPWR Q
cinput D VGND 1f
rq Q VGND 1meg
.ends inlat__latch_1
