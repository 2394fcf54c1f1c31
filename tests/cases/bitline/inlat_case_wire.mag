magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 0 -100 52 0
<< via1 >>
rect 0 0 52 52
<< metal2 >>
rect 12 52 40 4000
<< labels >>
rlabel metal2 s 12 3900 40 3928 4 Q
port 1 nsew
<< end >>
