magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel locali 29 85 63 119 0 A
<< end >>
