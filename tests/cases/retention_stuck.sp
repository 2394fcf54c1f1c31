* a drive-1 flop that never captures, with every node and Q at VGND, and an
* ideal drive 2
* Every node whose level is high is VDD away from it, so each droop is 100%.
* Q is wrong in every stop that holds a 1 and after every edge that captures
* one: in stops 2 and 4, after the edges ending stops 1 and 3, and in the long
* stop 6, after the first edge after stop 5 and the second after stop 6.
* That is 4 errors in stops 1 to 4 and 3 in the long stops.

.subckt inlat__dfxtp_1 CLK D VGND VNB VPB VPWR Q
rfirst first VGND 1k
rsecond second VGND 1k
rthird third VGND 1k
rq Q VGND 1k
.ends inlat__dfxtp_1

* Each stage node is 10 fF, charged through 10 mS while its gate is open (a
* 1 ps time constant) and floating while it is shut. The gates open from half
* VDD and are fully open a quarter of VDD further, so the phases never
* overlap. While CLK is high, second is discharged when master, a copy of
* first, is high.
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
