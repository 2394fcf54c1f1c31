magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
rlabel metal1 0 428 92 524 0 VPWR
<< properties >>
string FIXED_BBOX 0 0 92 476
<< end >>
