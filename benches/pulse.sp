inlat__pgen_1 write pulse on the word line of one core row

.option klu

* clock: 10 ns period, first rising edge at 2 ns
.param period=10n edge=60p first=2n

* word wires of one row, per bit pitch (see the reference manual, Benches);
* the resistances are the extracted row's, which include the contacts and
* poly inside the leaves, and the capacitances are the row plan's
.param rbit_wp=4.95 rlead_wp=449.6 rbit_wpb=4.95 rlead_wpb=781.2
.param cgbit=0.90f ccbit=0.55f cglead=0.34f cclead=0.23f

* least write pulse search
.param ramp=20p preset=0.5n probe=3n settle=7.4n widest=2n search_end=7.5n search_step=10p

* first run: seven cycles, EN high for three falling edges, low for three,
* then a pulse on EN inside the last low phase
.param enabled_end={first+3*period+1n} disabled_end={first+6*period+1n}
.param wave_end={first+7*period+1n} wave_step=10p

* second run: CLK falls, stays low for 1 us while EN toggles, and restarts;
* two cycles later EN rises 50 ps after a falling edge, inside the pulse window
.param stop_fall=2n stop_rise={stop_fall+1u} hold_fall={stop_rise+1.5*period}
.param hold_start={stop_rise+period} stop_end={stop_rise+2.5*period-0.5n} stop_step=100p

.csparam vddc={vdd} edgec={edge} periodc={period}
.csparam rampc={ramp} presetc={preset} probec={probe}
.csparam settlec={settle} widestc={widest} search_endc={search_end} search_stepc={search_step}
.csparam enabled_endc={enabled_end} disabled_endc={disabled_end}
.csparam wave_endc={wave_end} wave_stepc={wave_step}
.csparam stop_fallc={stop_fall} stop_risec={stop_rise} hold_fallc={hold_fall}
.csparam hold_startc={hold_start} stop_endc={stop_end} stop_stepc={stop_step}

vdd vpwr 0 {vdd}

vclk clk 0 pwl(0 0
+ {first} 0 {first+edge} {vdd} {first+period/2} {vdd} {first+period/2+edge} 0
+ {first+period} 0 {first+period+edge} {vdd} {first+1.5*period} {vdd} {first+1.5*period+edge} 0
+ {first+2*period} 0 {first+2*period+edge} {vdd} {first+2.5*period} {vdd} {first+2.5*period+edge} 0
+ {first+3*period} 0 {first+3*period+edge} {vdd} {first+3.5*period} {vdd} {first+3.5*period+edge} 0
+ {first+4*period} 0 {first+4*period+edge} {vdd} {first+4.5*period} {vdd} {first+4.5*period+edge} 0
+ {first+5*period} 0 {first+5*period+edge} {vdd} {first+5.5*period} {vdd} {first+5.5*period+edge} 0
+ {first+6*period} 0 {first+6*period+edge} {vdd} {first+6.5*period} {vdd} {first+6.5*period+edge} 0
+ {first+7*period} 0 {first+7*period+edge} {vdd})
ven en 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd}
+ {first+3*period+1n} {vdd} {first+3*period+1n+edge} 0
+ {first+6.5*period+2n} 0 {first+6.5*period+2n+edge} {vdd}
+ {first+6.5*period+3n} {vdd} {first+6.5*period+3n+edge} 0)

* write bitline, changing 1 ns after each rising edge
vdata data 0 pulse(0 {vdd} {first+1n} {edge} {edge} {period-edge} {2*period})

xgen clk en 0 0 vpwr vpwr wp0 wpb0 inlat__pgen_1

* word line: lead to the first bit, then one section a bit
rp1 wp0 wp1 {rlead_wp}
rn1 wpb0 wpb1 {rlead_wpb}
cp1 wp1 0 {cglead}
cn1 wpb1 0 {cglead}
cc1 wp1 wpb1 {cclead}
rp2 wp1 wp2 {rbit_wp}
rn2 wpb1 wpb2 {rbit_wpb}
rp3 wp2 wp3 {rbit_wp}
rn3 wpb2 wpb3 {rbit_wpb}
rp4 wp3 wp4 {rbit_wp}
rn4 wpb3 wpb4 {rbit_wpb}
rp5 wp4 wp5 {rbit_wp}
rn5 wpb4 wpb5 {rbit_wpb}
rp6 wp5 wp6 {rbit_wp}
rn6 wpb5 wpb6 {rbit_wpb}
rp7 wp6 wp7 {rbit_wp}
rn7 wpb6 wpb7 {rbit_wpb}
rp8 wp7 wp8 {rbit_wp}
rn8 wpb7 wpb8 {rbit_wpb}

* eight bits, each a latch with its read driver switched off
xbit1 data wp1 wpb1 0 vpwr q1 row_bit
xbit2 data wp2 wpb2 0 vpwr q2 row_bit
xbit3 data wp3 wpb3 0 vpwr q3 row_bit
xbit4 data wp4 wpb4 0 vpwr q4 row_bit
xbit5 data wp5 wpb5 0 vpwr q5 row_bit
xbit6 data wp6 wpb6 0 vpwr q6 row_bit
xbit7 data wp7 wpb7 0 vpwr q7 row_bit
xbit8 data wp8 wpb8 0 vpwr q8 row_bit

* one bit of the row with the wire over its pitch
.subckt row_bit d wp wpb vgnd vpwr q
xlatch d wp wpb vgnd vgnd vpwr vpwr q inlat__latch_1
xread q vpwr vgnd vgnd vpwr vpwr z inlat__rdrv_1
cwire_p wp vgnd {cgbit}
cwire_n wpb vgnd {cgbit}
cwire_c wp wpb {ccbit}
.ends row_bit

* least write pulse: one latch stores 0 and is written with 1, the other
* stores 1 and is written with 0, each loaded by its read driver
vd1 d1 0 pwl(0 0 {probe-1n} 0 {probe-1n+edge} {vdd})
vd0 d0 0 pwl(0 {vdd} {probe-1n} {vdd} {probe-1n+edge} 0)
vw1 w1 0 pwl(0 0 1 0)
vw0 w0 0 pwl(0 0 1 0)
vwb1 wb1 0 pwl(0 {vdd} 1 {vdd})
vwb0 wb0 0 pwl(0 {vdd} 1 {vdd})
xone d1 w1 wb1 0 0 vpwr vpwr q_one inlat__latch_1
xone_read q_one vpwr 0 0 vpwr vpwr z_one inlat__rdrv_1
xzero d0 w0 wb0 0 0 vpwr vpwr q_zero inlat__latch_1
xzero_read q_zero vpwr 0 0 vpwr vpwr z_zero inlat__rdrv_1

.control
set num_threads=1

* first run
tran 10p $&wave_endc 0 $&wave_stepc
wrdata pulse_wave.txt v(clk) v(en) v(wp8) v(wpb8)
destroy all

* second run, with CLK starting high
let fall_end = stop_fallc + edgec
let restart_end = stop_risec + edgec
let fall_two = stop_risec + periodc / 2
let fall_two_end = fall_two + edgec
let rise_two = stop_risec + periodc
let rise_two_end = rise_two + edgec
let hold_fall_end = hold_fallc + edgec
let rise_three = stop_risec + 2 * periodc
let rise_three_end = rise_three + edgec
alter @vclk[pwl] = [ 0 $&vddc $&stop_fallc $&vddc $&fall_end 0 $&stop_risec 0 $&restart_end $&vddc $&fall_two $&vddc $&fall_two_end 0 $&rise_two 0 $&rise_two_end $&vddc $&hold_fallc $&vddc $&hold_fall_end 0 $&rise_three 0 $&rise_three_end $&vddc ]
let t0 = stop_fallc + 100e-9
let t1 = stop_fallc + 200e-9
let t2 = stop_fallc + 400e-9
let t3 = stop_fallc + 500e-9
let t4 = stop_fallc + 700e-9
let t5 = stop_fallc + 800e-9
let e0 = t0 + edgec
let e1 = t1 + edgec
let e2 = t2 + edgec
let e3 = t3 + edgec
let e4 = t4 + edgec
let e5 = t5 + edgec
let late = hold_fallc + 50e-12
let late_end = late + edgec
let drop = rise_three + 1e-9
let drop_end = drop + edgec
alter @ven[pwl] = [ 0 0 $&t0 0 $&e0 $&vddc $&t1 $&vddc $&e1 0 $&t2 0 $&e2 $&vddc $&t3 $&vddc $&e3 0 $&t4 0 $&e4 $&vddc $&t5 $&vddc $&e5 0 $&late 0 $&late_end $&vddc $&drop $&vddc $&drop_end 0 ]
tran 100p $&stop_endc 0 $&stop_stepc
wrdata pulse_stop.txt v(clk) v(en) v(wp8) v(wpb8)
destroy all
echo "vdd $&vddc" > pulse_search.txt
echo "segment enabled pulse_wave.txt 0 $&enabled_endc" >> pulse_search.txt
echo "segment disabled pulse_wave.txt $&enabled_endc $&disabled_endc" >> pulse_search.txt
echo "segment low_phase pulse_wave.txt $&disabled_endc $&wave_endc" >> pulse_search.txt
echo "segment low_phase pulse_stop.txt 0 $&hold_startc" >> pulse_search.txt
echo "segment hold_window pulse_stop.txt $&hold_startc $&stop_endc" >> pulse_search.txt
let half = vddc / 2

* the word line stands still while the latches are searched
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vdata[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]

* bisection over a fixed count of steps, from a known stored value
let steps = 14
let low_one = 0
let high_one = widestc
let low_zero = 0
let high_zero = widestc
let written_one = 0
let written_zero = 0
let step = -1
while step < steps
  if step < 0
    let width_one = high_one
    let width_zero = high_zero
  else
    let width_one = (low_one + high_one) / 2
    let width_zero = (low_zero + high_zero) / 2
  end
  * a pulse under one ramp wide is drawn one ramp wide
  if width_one < rampc
    let width_one = rampc
  end
  if width_zero < rampc
    let width_zero = rampc
  end
  let preset_top = presetc + rampc
  let preset_fall = presetc + 1e-9
  let preset_end = preset_fall + rampc
  let rise_end = probec + rampc
  let fall_one = probec + width_one
  let end_one = fall_one + rampc
  let fall_zero = probec + width_zero
  let end_zero = fall_zero + rampc
  alter @vw1[pwl] = [ 0 0 $&presetc 0 $&preset_top $&vddc $&preset_fall $&vddc $&preset_end 0 $&probec 0 $&rise_end $&vddc $&fall_one $&vddc $&end_one 0 ]
  alter @vwb1[pwl] = [ 0 $&vddc $&presetc $&vddc $&preset_top 0 $&preset_fall 0 $&preset_end $&vddc $&probec $&vddc $&rise_end 0 $&fall_one 0 $&end_one $&vddc ]
  alter @vw0[pwl] = [ 0 0 $&presetc 0 $&preset_top $&vddc $&preset_fall $&vddc $&preset_end 0 $&probec 0 $&rise_end $&vddc $&fall_zero $&vddc $&end_zero 0 ]
  alter @vwb0[pwl] = [ 0 $&vddc $&presetc $&vddc $&preset_top 0 $&preset_fall 0 $&preset_end $&vddc $&probec $&vddc $&rise_end 0 $&fall_zero 0 $&end_zero $&vddc ]
  tran 10p $&search_endc 0 $&search_stepc
  meas tran q_one_end find v(q_one) at=$&settlec
  meas tran q_zero_end find v(q_zero) at=$&settlec
  if step < 0
    if q_one_end > half
      let written_one = 1
    end
    if q_zero_end < half
      let written_zero = 1
    end
  else
    if q_one_end > half
      let high_one = width_one
    else
      let low_one = width_one
    end
    if q_zero_end < half
      let high_zero = width_zero
    else
      let low_zero = width_zero
    end
  end
  destroy all
  let step = step + 1
end
echo "least_one $&high_one $&written_one" >> pulse_search.txt
echo "least_zero $&high_zero $&written_zero" >> pulse_search.txt
.endc
.end
