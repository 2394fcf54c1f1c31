* stand-in flops for the constraint search: a master that follows D with
* one time constant when D is above it and another when below, open while
* CLK is low, and a slave with 50 ps that follows the master while CLK is
* high; with a 10% push-out of Q allowed, the setup is 2.77 time constants
* of the master, so 277 ps for 100 ps and 554 ps for 200 ps
.subckt standin_rise_fast CLK D VGND VPWR Q
bmaster VGND n I=(v(D) - v(n)) * (v(D) > v(n) ? 1 / 100k : 1 / 200k) * (v(CLK) < 0.9 ? 1 : 0)
cmaster n VGND 1f
rmaster n VGND 1g
bslave VGND Q I=(v(n) - v(Q)) / 50k * (v(CLK) > 0.9 ? 1 : 0)
cslave Q VGND 1f
rslave Q VGND 1g
.ends
.subckt standin_rise_slow CLK D VGND VPWR Q
bmaster VGND n I=(v(D) - v(n)) * (v(D) > v(n) ? 1 / 200k : 1 / 100k) * (v(CLK) < 0.9 ? 1 : 0)
cmaster n VGND 1f
rmaster n VGND 1g
bslave VGND Q I=(v(n) - v(Q)) / 50k * (v(CLK) > 0.9 ? 1 : 0)
cslave Q VGND 1f
rslave Q VGND 1g
.ends
* the same with a master of 2 ns both ways, which the low phase of the
* search trials cannot charge past the middle of the rail
.subckt standin_lagging CLK D VGND VPWR Q
bmaster VGND n I=(v(D) - v(n)) / 2meg * (v(CLK) < 0.9 ? 1 : 0)
cmaster n VGND 1f
rmaster n VGND 1g
bslave VGND Q I=(v(n) - v(Q)) / 50k * (v(CLK) > 0.9 ? 1 : 0)
cslave Q VGND 1f
rslave Q VGND 1g
.ends
