inlat__dfxtp_1 and inlat__dfxtp_2 clock to Q into 5 fF

.option klu

* CLK rises at 2, 6 and 10 ns with 50 ps ramps; D rises at 3 ns and falls at
* 7 ns, so the second edge takes a 1 and the third a 0
.param ramp=50p period=4n
.csparam vddc={vdd}

vdd vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} {period/2-ramp} {period})
vd d 0 pwl(0 0 3n 0 {3n+ramp} {vdd} 7n {vdd} {7n+ramp} 0)

x1 clk d 0 0 vpwr vpwr q1 inlat__dfxtp_1
x2 clk d 0 0 vpwr vpwr q2 inlat__dfxtp_2
cl1 q1 0 5f
cl2 q2 0 5f

.tran 1p 12n

.control
run
let half = vddc / 2
meas tran rise1 trig v(clk) val=$&half rise=2 targ v(q1) val=$&half rise=1
meas tran fall1 trig v(clk) val=$&half rise=3 targ v(q1) val=$&half fall=1
meas tran rise2 trig v(clk) val=$&half rise=2 targ v(q2) val=$&half rise=1
meas tran fall2 trig v(clk) val=$&half rise=3 targ v(q2) val=$&half fall=1
let rise_ps = rise1 * 1e12
let fall_ps = fall1 * 1e12
let worst_ps = max(rise_ps, fall_ps)
let rise2_ps = rise2 * 1e12
let fall2_ps = fall2 * 1e12
echo "clock_q_rise_ps = $&rise_ps"
echo "clock_q_fall_ps = $&fall_ps"
echo "clock_q_ps = $&worst_ps"
echo "clock_q2_rise_ps = $&rise2_ps"
echo "clock_q2_fall_ps = $&fall2_ps"
.endc
.end
