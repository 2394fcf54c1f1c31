* two ideal flops that capture on the rising CLK edge and hold every node
* exactly, and latch bits that only load the bitline
* no node moves during a stop and Q always holds the captured value, so every
* droop is 0 and neither drive has an error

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
