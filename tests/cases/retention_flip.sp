* the ideal flops of retention_ideal.sp, with third of drive 1 leaking to VPWR
* and second of drive 2 leaking to VGND, each through 1 Mohm (10 ns)
* Drive 1: in stop 4 the captured 1 leaves third at 0 when CLK falls at 94 ns.
* third rises by 1 - exp(-24 / 10) = 90.93% of VDD before CLK rises, and Q
* falls through half VDD 10 ns * ln 2 = 6.9 ns after the fall, one error. Q
* is driven while CLK is high, so the long stops hold.
* Drive 2: in stop 2 the captured 1 leaves second floating at VDD from 31 ns.
* second falls by 90.93% of VDD, third follows it while CLK is high and rises
* by as much, and Q falls through half VDD 6.9 ns after the edge, one error.
* The same happens in the long stop 6, one more error there. After the 5 ns
* high phases of stop 4 and of the edges that follow the long stops, Q is
* still at exp(-5 / 10) = 61% of VDD or more, above half VDD.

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
rleak third VPWR 1meg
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
rleak second VGND 1meg
.ends inlat__dfxtp_2

.subckt inlat__latch_1 D WP WPB VGND VNB VPB VPWR Q
cinput D VGND 1f
rq Q VGND 1meg
.ends inlat__latch_1
