inlat__dfxtp_1 and inlat__dfxtp_2 retention with CLK stopped in either phase

.option klu

* clock phases and stops, D switched 100 ps after each rising edge
.param ramp=50p phase=5n stop=24n long_stop=1u hold=100p
.param flip=500n flip_back=750n

* 50% points of CLK, with stops 1 and 2 high, 3 and 4 low, and 5 and 6 long
* and high
.param rise1=2n fall1={rise1+stop}
.param rise2={fall1+phase} fall2={rise2+stop}
.param rise3={fall2+phase} fall3={rise3+phase}
.param rise4={fall3+stop} fall4={rise4+phase}
.param rise5={fall4+stop} fall5={rise5+long_stop}
.param rise6={fall5+phase} fall6={rise6+phase}
.param rise7={fall6+phase} fall7={rise7+phase}
.param rise8={fall7+phase} fall8={rise8+long_stop}
.param rise9={fall8+phase} fall9={rise9+phase}
.param rise10={fall9+phase} run_end={rise10+3n}

* output load of the drive-1 flop, and the met2 write bitline of one bit
* column, nine rows long (see the reference manual, Retention bench)
.param qload=5f bitline=4.22f

* stops that the measurement must find
.param short_stops=4 long_stops=2

.csparam vddc={vdd} run_endc={run_end}
.csparam short_stopsc={short_stops} long_stopsc={long_stops}

vdd vpwr 0 {vdd}

vclk clk 0 pwl(0 0
+ {rise1-ramp/2} 0 {rise1} {vdd/2} {rise1+ramp/2} {vdd} {fall1-ramp/2} {vdd} {fall1} {vdd/2} {fall1+ramp/2} 0
+ {rise2-ramp/2} 0 {rise2} {vdd/2} {rise2+ramp/2} {vdd} {fall2-ramp/2} {vdd} {fall2} {vdd/2} {fall2+ramp/2} 0
+ {rise3-ramp/2} 0 {rise3} {vdd/2} {rise3+ramp/2} {vdd} {fall3-ramp/2} {vdd} {fall3} {vdd/2} {fall3+ramp/2} 0
+ {rise4-ramp/2} 0 {rise4} {vdd/2} {rise4+ramp/2} {vdd} {fall4-ramp/2} {vdd} {fall4} {vdd/2} {fall4+ramp/2} 0
+ {rise5-ramp/2} 0 {rise5} {vdd/2} {rise5+ramp/2} {vdd} {fall5-ramp/2} {vdd} {fall5} {vdd/2} {fall5+ramp/2} 0
+ {rise6-ramp/2} 0 {rise6} {vdd/2} {rise6+ramp/2} {vdd} {fall6-ramp/2} {vdd} {fall6} {vdd/2} {fall6+ramp/2} 0
+ {rise7-ramp/2} 0 {rise7} {vdd/2} {rise7+ramp/2} {vdd} {fall7-ramp/2} {vdd} {fall7} {vdd/2} {fall7+ramp/2} 0
+ {rise8-ramp/2} 0 {rise8} {vdd/2} {rise8+ramp/2} {vdd} {fall8-ramp/2} {vdd} {fall8} {vdd/2} {fall8+ramp/2} 0
+ {rise9-ramp/2} 0 {rise9} {vdd/2} {rise9+ramp/2} {vdd} {fall9-ramp/2} {vdd} {fall9} {vdd/2} {fall9+ramp/2} 0
+ {rise10-ramp/2} 0 {rise10} {vdd/2} {rise10+ramp/2} {vdd})

* every capture differs from the value held before it
vd d 0 pwl(0 0
+ {rise1+hold-ramp/2} 0 {rise1+hold} {vdd/2} {rise1+hold+ramp/2} {vdd}
+ {rise2+hold-ramp/2} {vdd} {rise2+hold} {vdd/2} {rise2+hold+ramp/2} 0
+ {rise3+hold-ramp/2} 0 {rise3+hold} {vdd/2} {rise3+hold+ramp/2} {vdd}
+ {rise4+hold-ramp/2} {vdd} {rise4+hold} {vdd/2} {rise4+hold+ramp/2} 0
+ {rise5+hold-ramp/2} 0 {rise5+hold} {vdd/2} {rise5+hold+ramp/2} {vdd}
+ {rise5+flip-ramp/2} {vdd} {rise5+flip} {vdd/2} {rise5+flip+ramp/2} 0
+ {rise5+flip_back-ramp/2} 0 {rise5+flip_back} {vdd/2} {rise5+flip_back+ramp/2} {vdd}
+ {rise6+hold-ramp/2} {vdd} {rise6+hold} {vdd/2} {rise6+hold+ramp/2} 0
+ {rise7+hold-ramp/2} 0 {rise7+hold} {vdd/2} {rise7+hold+ramp/2} {vdd}
+ {rise8+hold-ramp/2} {vdd} {rise8+hold} {vdd/2} {rise8+hold+ramp/2} 0
+ {rise8+flip-ramp/2} 0 {rise8+flip} {vdd/2} {rise8+flip+ramp/2} {vdd}
+ {rise8+flip_back-ramp/2} {vdd} {rise8+flip_back} {vdd/2} {rise8+flip_back+ramp/2} 0
+ {rise9+hold-ramp/2} 0 {rise9+hold} {vdd/2} {rise9+hold+ramp/2} {vdd}
+ {rise10+hold-ramp/2} {vdd} {rise10+hold} {vdd/2} {rise10+hold+ramp/2} 0)

x1 clk d 0 0 vpwr vpwr q1 inlat__dfxtp_1
cqload q1 0 {qload}

x2 clk d 0 0 vpwr vpwr q2 inlat__dfxtp_2
cbitline q2 0 {bitline}

* eight latch bits on the bitline, held opaque
xbit1 q2 0 vpwr 0 0 vpwr vpwr bit1 inlat__latch_1
xbit2 q2 0 vpwr 0 0 vpwr vpwr bit2 inlat__latch_1
xbit3 q2 0 vpwr 0 0 vpwr vpwr bit3 inlat__latch_1
xbit4 q2 0 vpwr 0 0 vpwr vpwr bit4 inlat__latch_1
xbit5 q2 0 vpwr 0 0 vpwr vpwr bit5 inlat__latch_1
xbit6 q2 0 vpwr 0 0 vpwr vpwr bit6 inlat__latch_1
xbit7 q2 0 vpwr 0 0 vpwr vpwr bit7 inlat__latch_1
xbit8 q2 0 vpwr 0 0 vpwr vpwr bit8 inlat__latch_1

.control
set num_threads=1
set wr_singlescale

* Every ramp end and 50% point is a corner of a source, so ngspice resolves
* each ramp and places a point on each crossing without a small step limit.
tran 10p $&run_endc 0 200p
wrdata retention_wave.txt v(clk) v(d) v(q1) v(x1.first) v(x1.second) v(x1.third) v(q2) v(x2.first) v(x2.second) v(x2.third)
echo "vdd $&vddc" > retention_run.txt
echo "stops $&short_stopsc $&long_stopsc" >> retention_run.txt
.endc
.end
