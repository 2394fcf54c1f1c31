inlat_rf8x8_core writes and reads back the walking one, the checkerboard and its inverse

.option klu

* clock: 10 ns period, first rising edge at 2 ns
.param period=10n edge=60p first=2n

* each pattern takes 16 cycles: words 0 to 7 are written in cycles 0 to 7 and
* read in cycles 8 to 15, word k in cycle k and k+8
.param cycles=48 run_end={first+cycles*period}

* times after the rising edge of a cycle: D, A and WE change for the next
* cycle, EN is high around the falling edge, SELB is low for a read, and the
* pull holds again after it
.param change=1n
.param enable_rise=1n enable_fall=8n
.param select=0.5n deselect=8n repull=8.5n

* load of each read bitline outside the core, as in the block's timing
.param load=5f

.csparam vddc={vdd} periodc={period} edgec={edge} firstc={first}
.csparam cyclesc={cycles} run_endc={run_end} changec={change}
.csparam selectc={select} deselectc={deselect}

vdd vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})

* write data, set from the patterns in the control block
vd0 d0 0 pwl(0 0 1 0)
vd1 d1 0 pwl(0 0 1 0)
vd2 d2 0 pwl(0 0 1 0)
vd3 d3 0 pwl(0 0 1 0)
vd4 d4 0 pwl(0 0 1 0)
vd5 d5 0 pwl(0 0 1 0)
vd6 d6 0 pwl(0 0 1 0)
vd7 d7 0 pwl(0 0 1 0)

* address of the word in each cycle, write enable in write cycles
va0 a0 0 pulse(0 {vdd} {first+change} {edge} {edge} {period-edge} {2*period})
va1 a1 0 pulse(0 {vdd} {first+period+change} {edge} {edge} {2*period-edge} {4*period})
va2 a2 0 pulse(0 {vdd} {first+3*period+change} {edge} {edge} {4*period-edge} {8*period})
vwe we 0 pulse({vdd} 0 {first+7*period+change} {edge} {edge} {8*period-edge} {16*period})

* word enables, falling 3 ns after the falling edge and so after the write
* pulse, which ends 1.6 ns after it at ss
ven0 en0 0 pulse(0 {vdd} {first+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven1 en1 0 pulse(0 {vdd} {first+period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven2 en2 0 pulse(0 {vdd} {first+2*period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven3 en3 0 pulse(0 {vdd} {first+3*period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven4 en4 0 pulse(0 {vdd} {first+4*period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven5 en5 0 pulse(0 {vdd} {first+5*period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven6 en6 0 pulse(0 {vdd} {first+6*period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})
ven7 en7 0 pulse(0 {vdd} {first+7*period+enable_rise} {edge} {edge} {enable_fall-enable_rise-edge} {16*period})

* read selects
vselb0 selb0 0 pulse({vdd} 0 {first+8*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb1 selb1 0 pulse({vdd} 0 {first+9*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb2 selb2 0 pulse({vdd} 0 {first+10*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb3 selb3 0 pulse({vdd} 0 {first+11*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb4 selb4 0 pulse({vdd} 0 {first+12*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb5 selb5 0 pulse({vdd} 0 {first+13*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb6 selb6 0 pulse({vdd} 0 {first+14*period+select} {edge} {edge} {deselect-select-edge} {16*period})
vselb7 selb7 0 pulse({vdd} 0 {first+15*period+select} {edge} {edge} {deselect-select-edge} {16*period})

xcore clk d0 d1 d2 d3 d4 d5 d6 d7 a0 a1 a2 we
+ en0 en1 en2 en3 en4 en5 en6 en7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ aq0 aq1 aq2 weq rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vpwr 0 inlat_rf8x8_core

cload0 rbl0 0 {load}
cload1 rbl1 0 {load}
cload2 rbl2 0 {load}
cload3 rbl3 0 {load}
cload4 rbl4 0 {load}
cload5 rbl5 0 {load}
cload6 rbl6 0 {load}
cload7 rbl7 0 {load}

* Between reads each bitline is pulled through 1 S to the level of its D,
* which in a read cycle carries the word being read, so every read must drive
* its bitline across the whole swing. The pull lets go in the 1 ps before
* SELB starts to fall and holds again once SELB is back high.
vpull pull 0 pulse(1 0 {first+select-1p} 1p 1p {repull-select-1p} {period})
bpull0 rbl0 0 i = v(pull) * (v(rbl0) - v(d0))
bpull1 rbl1 0 i = v(pull) * (v(rbl1) - v(d1))
bpull2 rbl2 0 i = v(pull) * (v(rbl2) - v(d2))
bpull3 rbl3 0 i = v(pull) * (v(rbl3) - v(d3))
bpull4 rbl4 0 i = v(pull) * (v(rbl4) - v(d4))
bpull5 rbl5 0 i = v(pull) * (v(rbl5) - v(d5))
bpull6 rbl6 0 i = v(pull) * (v(rbl6) - v(d6))
bpull7 rbl7 0 i = v(pull) * (v(rbl7) - v(d7))

.control
set num_threads=1
set wr_singlescale

* word of each cycle
let words = vector(cyclesc)
let n = 0
while n < cyclesc
  let pattern = floor(n / 16)
  let index = n % 8
  if pattern = 0
    let words[n] = 2 ^ index
  else
    if (index + pattern) % 2 = 1
      let words[n] = 85
    else
      let words[n] = 170
    end
  end
  let n = n + 1
end

* D of each bit, changing after the rising edge before its cycle
let bit = 0
while bit < 8
  let word = words[0]
  let level = vddc * (floor(word / 2 ^ bit) % 2)
  set points = ( 0 $&level )
  let n = 1
  while n < cyclesc
    let start = firstc + (n - 1) * periodc + changec
    let stop = start + edgec
    let word = words[n]
    let next = vddc * (floor(word / 2 ^ bit) % 2)
    set points = ( $points $&start $&level $&stop $&next )
    let level = next
    let n = n + 1
  end
  set source = vd$&bit
  alter $source pwl = [ $points ]
  let bit = bit + 1
end

* reads: word, value, and the times at which SELB starts to fall and to rise
echo "vdd $&vddc" > core_reads.txt
let n = 0
while n < cyclesc
  if n % 16 >= 8
    let index = n % 8
    let word = words[n]
    let open = firstc + n * periodc + selectc
    let close = firstc + n * periodc + deselectc
    echo "read $&index $&word $&open $&close" >> core_reads.txt
  end
  let n = n + 1
end

save v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
tran 10p $&run_endc 0 100p
wrdata core_wave.txt v(selb0) v(selb1) v(selb2) v(selb3) v(selb4) v(selb5) v(selb6) v(selb7) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7)
.endc
.end
