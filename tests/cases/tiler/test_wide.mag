magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel locali 29 85 63 119 0 A
rlabel locali 305 221 339 255 0 Y
<< properties >>
string FIXED_BBOX 0 0 2576 476
<< end >>
