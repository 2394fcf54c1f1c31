magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect -200 1000 228 1028
use inlat_case_wire  data0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 -100 52 4000
<< labels >>
rlabel metal1 s -200 1000 -172 1028 4 WP
<< end >>
