# decks that sweep one arc's table in one ngspice run, and the tables
# taken from their output; all times in the decks are in seconds

namespace eval inlat::characterise {
    # time after an edge for a cell to settle: a fixed part, two ramps and
    # the load through this many ohms
    variable settle_fixed 1.0e-9
    variable settle_ohms 1.2e5

    # push-out of the output that a constraint search allows, as a share of
    # its nominal delay, and how far an output that must stand may move, as
    # a share of the swing
    variable push_out 0.1
    variable hold_share 0.35

    # slew of the edges that set a cell up before the measured one, in ns
    variable quick_slew 0.05
}

proc inlat::characterise::number {value} {
    return [format %.6g $value]
}

proc inlat::characterise::settle {ramp load} {
    variable settle_fixed
    variable settle_ohms
    return [expr {$settle_fixed + 2.0 * $ramp + $settle_ohms * $load}]
}

proc inlat::characterise::complements {cell} {
    return [expr {[dict exists $cell complement] ? [dict get $cell complement] : {}}]
}

# alter lines for every input: plan holds pin -> {level times ramp}, and a
# complement pin follows its pin with the opposite level; a search passes
# its test time, which the expressions among the times may name
proc inlat::characterise::sources {cell plan vdd stop {test 0}} {
    dict for {pin other} [complements $cell] {
        if {[dict exists $plan $other] && ![dict exists $plan $pin]} {
            lassign [dict get $plan $other] level times ramp
            dict set plan $pin [list [expr {1 - $level}] $times $ramp]
        }
    }
    foreach pin [pins $cell input] {
        if {![dict exists $plan $pin]} {
            fail "no level given for input $pin"
        }
    }
    # inputs first, then sources of the deck's own
    set order [pins $cell input]
    foreach pin [dict keys $plan] {
        if {$pin ni $order} {
            lappend order $pin
        }
    }
    set lines {}
    foreach pin $order {
        lassign [dict get $plan $pin] level times ramp
        lappend lines {*}[pwl_lets $times $ramp $test]
        lappend lines "alter @v_$pin\[pwl\] = \[ [join [pwl $level $times $ramp $vdd [expr {$stop * 2}]] " "] \]"
    }
    return $lines
}

# the netlist part of a deck: a source on every input, a capacitor on every
# output
proc inlat::characterise::fixture {cell {extra {}}} {
    set lines {}
    foreach pin [pins $cell input] {
        lappend lines "v_$pin $pin 0 pwl(0 0 1 0)"
    }
    foreach pin [pins $cell output] {
        lappend lines "c_$pin $pin 0 1f"
    }
    return [join [concat $lines $extra] \n]
}

# a transient to stop, run again with a smaller largest step where ngspice
# 45 gives up early with "timestep too small", which it does now and then
# where a PWL corner falls on a sum of its largest steps
proc inlat::characterise::transient {stop {print 1p} {steps {10p 7p 3p}}} {
    set lines [list "tran $print [number $stop] 0 [lindex $steps 0]"]
    foreach step [lrange $steps 1 end] {
        lappend lines "if time\[length(time) - 1\] < [number [expr {$stop - 1e-12}]]" \
                      "tran $print [number $stop] 0 $step" "end"
    }
    return $lines
}

proc inlat::characterise::control {lines} {
    return ".control\n[join $lines \n]\n.endc"
}

proc inlat::characterise::delay_measure {name at node edge after vdd} {
    variable output_threshold
    set level [number [expr {$output_threshold * $vdd}]]
    return "meas tran $name trig at=[number $at] targ v($node) val=$level $edge=1 td=[number $after]"
}

proc inlat::characterise::slew_measure {name node edge after vdd} {
    variable slew_lower
    variable slew_upper
    set low [number [expr {$slew_lower * $vdd}]]
    set high [number [expr {$slew_upper * $vdd}]]
    if {$edge eq "rise"} {
        return "meas tran $name trig v($node) val=$low rise=1 td=[number $after] targ v($node) val=$high rise=1 td=[number $after]"
    }
    return "meas tran $name trig v($node) val=$high fall=1 td=[number $after] targ v($node) val=$low fall=1 td=[number $after]"
}

proc inlat::characterise::echo {row column names} {
    set words "point $row $column"
    foreach name $names {
        append words " $name \$&$name"
    }
    return "echo \"$words\""
}

# energy from VPWR over a window, less the leakage at the mean of the
# currents before and after it, and less the load's C V squared when the
# output rises and VPWR charges the load
proc inlat::characterise::internal_energy {charge before after duration vdd load rising} {
    set supplied [expr {-$charge * $vdd}]
    set leakage [expr {-($before + $after) / 2.0 * $vdd * $duration}]
    set energy [expr {$supplied - $leakage}]
    if {$rising} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    return $energy
}

# sweeps over slews and loads

# timing is called with a ramp and a load and gives a dict with plan (pin ->
# {level times ramp}), stop, events ({name at node edge after ?share?}: a
# delay and a slew each, or with share the delay alone, to that share of
# VDD), windows ({name from to}: the VPWR charge in each, and the mean
# current over the last 0.15 ns before from and before to), and, if need
# be, alters for sources of its own
proc inlat::characterise::sweep {cell corner timing} {
    variable slews
    set loads $::inlat::characterise::loads
    if {[dict exists $cell loads]} {
        set loads [dict get $cell loads]
    }
    set vdd [dict get $corner vdd]
    set lines {}
    set keys {}
    set info [dict create]
    set row 0
    foreach slew $slews {
        set ramp [expr {[ramp $slew] * 1e-9}]
        set column 0
        foreach load $loads {
            set farad [expr {$load * 1e-12}]
            set point [{*}$timing $ramp $farad]
            set stop [dict get $point stop]
            lappend lines {*}[sources $cell [dict get $point plan] $vdd $stop]
            if {[dict exists $point alters]} {
                lappend lines {*}[dict get $point alters]
            }
            foreach pin [pins $cell output] {
                lappend lines "alter c_$pin $farad"
            }
            lappend lines {*}[transient $stop]
            set names {}
            foreach event [dict get $point events] {
                lassign $event name at node edge after share
                if {$share ne ""} {
                    set level [number [expr {$share * $vdd}]]
                    lappend lines "meas tran d_$name trig at=[number $at] targ v($node) val=$level $edge=1 td=[number $after]"
                    lappend names d_$name
                    continue
                }
                lappend lines [delay_measure d_$name $at $node $edge $after $vdd]
                lappend lines [slew_measure s_$name $node $edge $after $vdd]
                lappend names d_$name s_$name
            }
            foreach window [dict get $point windows] {
                lassign $window name from to
                lappend lines "meas tran q_$name integ i(v_VPWR) from=[number $from] to=[number $to]"
                lappend lines "meas tran i0_$name avg i(v_VPWR) from=[number [expr {$from - 0.15e-9}]] to=[number $from]"
                lappend lines "meas tran i1_$name avg i(v_VPWR) from=[number [expr {$to - 0.15e-9}]] to=[number $to]"
                lappend names q_$name i0_$name i1_$name
            }
            lappend lines [echo $row $column $names]
            set keys $names
            dict set info $row $column [dict merge $point [dict create ramp $ramp load $farad]]
            incr column
        }
        incr row
    }
    return [list [control $lines] $keys $info [llength $slews] [llength $loads]]
}

# delay, slew and energy tables of a sweep; each output edge is
# {event edge window}, with edge rise or fall of the output
proc inlat::characterise::sweep_tables {points info vdd edges} {
    set rows [dict size $points]
    set columns [dict size [dict get $points 0]]
    set result [dict create]
    foreach {event edge window} $edges {
        dict set result cell_$edge [table $points $rows $columns d_$event 1e9]
        if {[dict exists $points 0 0 s_$event]} {
            dict set result ${edge}_transition [table $points $rows $columns s_$event 1e9]
        }
        if {$window eq ""} {
            continue
        }
        set energies {}
        for {set row 0} {$row < $rows} {incr row} {
            set line {}
            for {set column 0} {$column < $columns} {incr column} {
                set values [dict get $points $row $column]
                set point [dict get $info $row $column]
                set span [lsearch -inline -index 0 [dict get $point windows] $window]
                lassign $span - from to
                set energy [internal_energy [dict get $values q_$window] [dict get $values i0_$window] \
                                [dict get $values i1_$window] [expr {$to - $from}] $vdd \
                                [dict get $point load] [expr {$edge eq "rise"}]]
                lappend line [number [expr {$energy * 1e12}]]
            }
            lappend energies $line
        }
        dict set result ${edge}_power $energies
    }
    return $result
}

# arc timings: each gives the dict that sweep wants

# from flips up and then down, other inputs held as when says
proc inlat::characterise::combinational_timing {from to sense when ramp load} {
    set wait [settle $ramp $load]
    set first [expr {0.3e-9 + $ramp / 2.0}]
    set second [expr {$first + $wait}]
    set stop [expr {$second + $wait}]
    set plan [dict create $from [list 0 [list $first $second] $ramp]]
    dict for {pin level} $when {
        dict set plan $pin [list $level {} $ramp]
    }
    set up [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set down [expr {$up eq "rise" ? "fall" : "rise"}]
    set early [expr {$ramp / 2.0 + 20e-12}]
    return [dict create plan $plan stop $stop \
        events [list [list first $first $to $up [expr {$first - $early}]] \
                     [list second $second $to $down [expr {$second - $early}]]] \
        windows [list [list first [expr {$first - $early}] [expr {$second - $early}]] \
                      [list second [expr {$second - $early}] [expr {$stop - 20e-12}]]]]
}

# a clock edge stores the data: first a store of 0, then the clock edge
# that stores 1 (output rises), then the one that stores 0 (output falls).
# active is the clock's level that opens or captures, and data moves while
# the clock is at the other level
proc inlat::characterise::edge_timing {clock data to active when ramp load} {
    variable quick_slew
    set quick [expr {[ramp $quick_slew] * 1e-9}]
    set half [expr {[settle $ramp $load] + $ramp}]
    set idle [expr {1 - $active}]
    set start [expr {0.3e-9 + $ramp / 2.0}]
    # clock: open at start, close, open (rise), close, open (fall), close
    set edges {}
    for {set index 0} {$index < 6} {incr index} {
        lappend edges [expr {$start + $index * $half}]
    }
    set data_times [list [expr {[lindex $edges 1] + $half / 4.0}] [expr {[lindex $edges 3] + $half / 4.0}]]
    set stop [expr {[lindex $edges 5] + $half}]
    set plan [dict create $clock [list $idle $edges $ramp] $data [list 0 $data_times $quick]]
    dict for {pin level} $when {
        dict set plan $pin [list $level {} $ramp]
    }
    set early [expr {$ramp / 2.0 + 20e-12}]
    set rise [lindex $edges 2]
    set fall [lindex $edges 4]
    return [dict create plan $plan stop $stop \
        events [list [list rise $rise $to rise [expr {$rise - $early}]] \
                     [list fall $fall $to fall [expr {$fall - $early}]]] \
        windows [list [list rise [expr {$rise - $early}] [expr {[lindex $edges 3] - $early}]] \
                      [list fall [expr {$fall - $early}] [expr {[lindex $edges 5] - $early}]]]]
}

# a falling clock edge gives a pulse on each output: rises then falls (or
# the reverse for an output that idles high)
proc inlat::characterise::pulse_timing {clock outputs when ramp load} {
    set wait [expr {[settle $ramp $load] + 2.0e-9}]
    set edge [expr {0.3e-9 + $ramp / 2.0}]
    set stop [expr {$edge + $wait}]
    set plan [dict create $clock [list 1 [list $edge] $ramp]]
    dict for {pin level} $when {
        dict set plan $pin [list $level {} $ramp]
    }
    set early [expr {$ramp / 2.0 + 20e-12}]
    set events {}
    foreach {pin first} $outputs {
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        lappend events [list ${pin}_$first $edge $pin $first [expr {$edge - $early}]]
        lappend events [list ${pin}_$second $edge $pin $second [expr {$edge - $early}]]
    }
    return [dict create plan $plan stop $stop events $events windows {}]
}

# three-state enable: the enable pin turns the output on (it rises, with
# data 0 for an inverting driver), off, the data flips, and on again (it
# falls); before each turn-on the output is held at the other rail by a
# pull of 1 S, let go as the enable's edge begins, as the sign-off starts it
proc inlat::characterise::enable_fixture {to vdd} {
    return [list "v_pull_low pull_low 0 pwl(0 0 1 0)" "v_pull_high pull_high 0 pwl(0 0 1 0)" \
                 "b_pull $to 0 i=v(pull_low)*v($to)+v(pull_high)*(v($to)-$vdd)"]
}

proc inlat::characterise::enable_timing {enable to data on ramp load} {
    variable quick_slew
    set quick [expr {[ramp $quick_slew] * 1e-9}]
    set wait [settle $ramp $load]
    set off [expr {1 - $on}]
    set first [expr {0.3e-9 + $ramp / 2.0}]
    set release [expr {$first + $wait}]
    set flip [expr {$release + $wait / 2.0}]
    set second [expr {$release + $wait}]
    set stop [expr {$second + $wait}]
    set plan [dict create $enable [list $off [list $first $release $second] $ramp] \
                          $data [list 0 [list $flip] $quick]]
    set step 1e-12
    set low_end [expr {$first - $ramp / 2.0}]
    set high_start [expr {$flip + $quick}]
    set high_end [expr {$second - $ramp / 2.0}]
    set low [list 0 1 [instant $low_end] 1 [instant [expr {$low_end + $step}]] 0 [instant [expr {2 * $stop}]] 0]
    set high [list 0 0 [instant $high_start] 0 [instant [expr {$high_start + $step}]] 1 \
                   [instant $high_end] 1 [instant [expr {$high_end + $step}]] 0 [instant [expr {2 * $stop}]] 0]
    set early [expr {$ramp / 2.0 + 20e-12}]
    return [dict create plan $plan stop $stop \
        alters [list "alter @v_pull_low\[pwl\] = \[ $low \]" "alter @v_pull_high\[pwl\] = \[ $high \]"] \
        events [list [list rise $first $to rise [expr {$first - $early}]] \
                     [list fall $second $to fall [expr {$second - $early}]]] \
        windows {}]
}

# three-state disable: the enable pin turns the output off, and the delay
# runs to the middle of the cell's inner enable node, whose edge turns off
# the last transistor of the output stack
proc inlat::characterise::disable_timing {enable data node on ramp load} {
    set wait [settle $ramp $load]
    set first [expr {0.3e-9 + $ramp / 2.0}]
    set stop [expr {$first + $wait}]
    set plan [dict create $enable [list $on [list $first] $ramp] $data [list 0 {} $ramp]]
    set edge [expr {$on ? "rise" : "fall"}]
    set early [expr {$ramp / 2.0 + 20e-12}]
    return [dict create plan $plan stop $stop \
        events [list [list release $first x1.$node $edge [expr {$first - $early}] 0.5]] windows {}]
}

# constraint searches: bisection over the offset, a fixed number of steps

# the times of one trial as Tcl expressions of the offset, for kind setup,
# hold, width_high or width_low of a flop that stores on the clock's rising
# edge (style edge) or a latch that closes on its falling edge (style
# latch); value is the level that the data must leave in the output
proc inlat::characterise::trial {style kind value clock_ramp data_ramp} {
    variable quick_slew
    set quick [expr {[ramp $quick_slew] * 1e-9}]
    set half [expr {1.2e-9 + $clock_ramp}]
    set first [expr {0.3e-9 + $clock_ramp / 2.0}]
    set other [expr {1 - $value}]
    if {$style eq "latch"} {
        # open from the start, closing at test
        set test [expr {$first + $half}]
        switch -- $kind {
            setup {
                set clock [list 1 [list $test] $clock_ramp]
                set data [list $other [list "\$test - \$off"] $data_ramp]
                set changes 1
                set reference "\$test - \$off"
            }
            hold {
                set clock [list 1 [list $test] $clock_ramp]
                set data [list $value [list "\$test + \$off"] $data_ramp]
                set changes 0
            }
            default {
                fail "a latch has no $kind search"
            }
        }
        set stop [expr {$test + $half}]
    } else {
        set test [expr {$first + 2 * $half}]
        set set_up [expr {$first + $half + 0.2e-9}]
        switch -- $kind {
            setup {
                set clock [list 0 [list $first [expr {$first + $half}] $test [expr {$test + $half}]] $clock_ramp]
                set data [list $other [list "\$test - \$off"] $data_ramp]
            }
            hold {
                set clock [list 0 [list $first [expr {$first + $half}] $test [expr {$test + $half}]] $clock_ramp]
                set data [list $other [list $set_up "\$test + \$off"] $data_ramp]
            }
            width_high {
                set clock [list 0 [list $first [expr {$first + $half}] $test "\$test + \$off"] $clock_ramp]
                set data [list $other [list $set_up] $quick]
            }
            width_low {
                set clock [list 0 [list $first "\$test - \$off" $test] $clock_ramp]
                set data [list $other [list [expr {$first + 0.5e-9}]] $quick]
            }
            default {
                fail "a flop has no $kind search"
            }
        }
        set changes 1
        set stop [expr {$test + 2 * $half}]
    }
    if {![info exists reference]} {
        set reference "\$test"
    }
    return [dict create clock $clock data $data test $test stop $stop changes $changes reference $reference]
}

# let lines that set edge times which depend on the offset
proc inlat::characterise::pwl_lets {times ramp test} {
    set lines {}
    set index 0
    foreach time $times {
        if {![string is double -strict $time]} {
            set expression [string map [list \$off off \$test [number $test]] $time]
            lappend lines "let edge${index}a = floor(($expression - [number [expr {$ramp / 2.0}]]) * 1e12 + 0.5) * 1e-12"
            lappend lines "let edge${index}b = floor(($expression + [number [expr {$ramp / 2.0}]]) * 1e12 + 0.5) * 1e-12"
        }
        incr index
    }
    return $lines
}

# control lines of one search: the least offset at which the output ends
# at value from test plus the nominal delay and push_out. The offsets are
# the 2^search_steps + 1 points of the window, and the window's upper end,
# which must work, gives the nominal delay. Without a guess the search
# bisects the whole window; with one (an ngspice expression of the points
# found before, and the vectors that it needs), it brackets the guess with
# bracket_width points and doubles the bracket away from a side that misses.
# The lower end of the window is taken to fail untried in both, so both
# find the same point where the output's pass or fail changes once.
proc inlat::characterise::search_lines {cell clock data output style kind value clock_ramp data_ramp key row column vdd {guess {}}} {
    variable search_steps
    variable search_window
    variable push_out
    variable hold_share
    variable bracket_width
    set trial [trial $style $kind $value $clock_ramp $data_ramp]
    set stop [dict get $trial stop]
    set test [dict get $trial test]
    set middle [number [expr {$vdd / 2.0}]]
    lassign $search_window low high
    set low [expr {$low * 1e-9}]
    set high [expr {$high * 1e-9}]
    if {[string match width* $kind]} {
        set low $clock_ramp
        set high [expr {$clock_ramp + 2.0e-9}]
    }
    set last [expr {2 ** $search_steps}]
    set spacing "([number $high] - ([number $low])) / $last"

    set plan [dict create $clock [dict get $trial clock] $data [dict get $trial data]]
    set alters [sources $cell $plan $vdd $stop $test]
    set reference [string map [list \$off off \$test [number $test]] [dict get $trial reference]]
    set trial_lines [concat $alters [transient $stop]]
    # an output that must stand may not move past hold_share of the swing
    set share [expr {[dict get $trial changes] ? 0.5 : $hold_share}]
    if {$value} {
        set judge "meas tran level min v($output) from=\$&check to=[number $stop]"
        set good "level > [number [expr {(1 - $share) * $vdd}]]"
    } else {
        set judge "meas tran level max v($output) from=\$&check to=[number $stop]"
        set good "level < [number [expr {$share * $vdd}]]"
    }
    if {[dict get $trial changes]} {
        set check "let check = $reference + nominal + [number $push_out] * abs(nominal)"
    } else {
        set check "let check = $reference"
    }
    set found [found $key $row $column]

    set lines [list "let off = [number $high]"]
    lappend lines {*}$trial_lines
    if {[dict get $trial changes]} {
        lappend lines "meas tran crossed when v($output)=$middle cross=last"
        lappend lines "let nominal = crossed - ($reference)"
    }
    lappend lines $check $judge "let trials = 1"
    lappend lines "if $good"
    lappend lines "let lower = 0" "let upper = $last" "let phase = 2"
    if {[llength $guess]} {
        lassign $guess expression needed
        set known {}
        foreach vector $needed {
            lappend known "($vector ge 0)"
        }
        lappend lines "if [join $known { and }]" \
            "let width = $bracket_width" "let upper = $expression" \
            "if upper lt 1" "let upper = 1" "end" "if upper gt $last" "let upper = $last" "end" \
            "let lower = upper - width" "if lower lt 0" "let lower = 0" "end" \
            "let phase = 0" "end"
    }

    # phase 0 tries the bracket's upper side, 1 its lower side, 2 bisects it
    lappend lines "while phase lt 3"
    lappend lines "if phase eq 0" "let probe = upper" "end" "if phase eq 1" "let probe = lower" "end" \
        "if phase eq 2" "let probe = floor((lower + upper) / 2)" "end"
    lappend lines "if probe eq $last" "let pass = 1" "else" \
        "let off = [number $low] + probe * $spacing"
    lappend lines {*}$trial_lines $check $judge
    lappend lines "let trials = trials + 1" "let pass = 0" "if $good" "let pass = 1" "end" "end"
    lappend lines "if phase eq 2" "if pass" "let upper = probe" "else" "let lower = probe" "end" "end"
    lappend lines "if phase eq 1" "if pass" "let upper = lower" "let width = 2 * width" "let lower = upper - width" \
        "if lower lt 0" "let lower = 0" "end" "else" "let phase = 2" "end" "end"
    lappend lines "if phase eq 0" "if pass" "let phase = 1" "else" "let lower = upper" "let width = 2 * width" \
        "let upper = upper + width" "if upper gt $last" "let upper = $last" "end" "end" "end"
    lappend lines "if (phase eq 1) and (lower eq 0)" "let phase = 2" "end"
    lappend lines "if (phase eq 2) and (upper - lower le 1)" "let phase = 3" "end"
    lappend lines "end"
    lappend lines "let $found = upper" "let result = [number $low] + upper * $spacing"
    lappend lines "echo \"point $row $column $key \$&result\""
    lappend lines "else" "echo \"point $row $column $key unreached\"" "end"
    lappend lines "echo \"trials $row $column $key \$&trials\""
    return $lines
}

proc inlat::characterise::found {key row column} {
    return found_${key}_${row}_$column
}

# the guess at a table point from the points found before it, as an ngspice
# expression and the vectors that it needs: the plane through the three
# neighbours before it where there are three, else a line through the two
# before it in its row or column, else the one before it
proc inlat::characterise::guess {key row column} {
    if {$row > 0 && $column > 0} {
        set vectors [list [found $key $row [expr {$column - 1}]] [found $key [expr {$row - 1}] $column] \
                         [found $key [expr {$row - 1}] [expr {$column - 1}]]]
        return [list "[lindex $vectors 0] + [lindex $vectors 1] - [lindex $vectors 2]" $vectors]
    }
    foreach {near far} [list [list $row [expr {$column - 1}]] [list $row [expr {$column - 2}]] \
                            [list [expr {$row - 1}] $column] [list [expr {$row - 2}] $column]] {
        if {[lindex $near 0] < 0 || [lindex $near 1] < 0} {
            continue
        }
        if {[lindex $far 0] < 0 || [lindex $far 1] < 0} {
            return [list [found $key {*}$near] [list [found $key {*}$near]]]
        }
        set vectors [list [found $key {*}$near] [found $key {*}$far]]
        return [list "2 * [lindex $vectors 0] - [lindex $vectors 1]" $vectors]
    }
    return {}
}

# a whole constraint table (clock slews by data slews) for rise and fall
proc inlat::characterise::search {cell corner clock data output style kind} {
    variable constraint_slews
    variable search_guess
    set vdd [dict get $corner vdd]
    set lines {}
    set found {}
    set row 0
    foreach clock_slew $constraint_slews {
        set column 0
        foreach data_slew $constraint_slews {
            set clock_ramp [expr {[ramp $clock_slew] * 1e-9}]
            set data_ramp [expr {[ramp $data_slew] * 1e-9}]
            foreach value {1 0} key {rise fall} {
                # hold: the late data edge is the constrained one, so rise
                # is the hold of a stored 0
                set stored [expr {$kind eq "hold" ? 1 - $value : $value}]
                if {[string match width* $kind]} {
                    set stored $value
                }
                set guess [expr {$search_guess ? [guess $key $row $column] : {}}]
                lappend lines {*}[search_lines $cell $clock $data $output $style $kind $stored \
                                      $clock_ramp $data_ramp $key $row $column $vdd $guess]
                lappend found [found $key $row $column]
            }
            incr column
            if {[string match width* $kind]} {
                break
            }
        }
        incr row
    }

    # ngspice keeps a vector made by let in the plot of the moment, and each
    # tran starts a new plot, so every vector of the loop is made before the
    # first tran, in the constant plot, where later lets change it
    set globals {}
    foreach name {off check nominal trials lower upper phase width probe pass result} {
        lappend globals "let $name = 0"
    }
    foreach name $found {
        lappend globals "let $name = -1"
    }
    for {set index 0} {$index < 6} {incr index} {
        lappend globals "let edge${index}a = 0" "let edge${index}b = 0"
    }
    return [control [concat $globals $lines]]
}

# static deck: phases of held input levels, each phase_time long with quick
# edges between, for each input's capacitance and energy from its second
# rise and fall with the other inputs at the cell's quiet levels for it;
# then the leakage of each state that the cell lists, at the DC operating
# point with the state's last input levels, as sign-off takes it
proc inlat::characterise::static_plan {cell} {
    set phases {}
    set measures {}
    dict for {pin quiet} [dict get $cell quiet] {
        foreach level {0 1 0 1 0} {
            lappend phases [dict merge $quiet [dict create $pin $level]]
        }
        set last [expr {[llength $phases] - 1}]
        lappend measures [list toggle $pin [expr {$last - 1}] $last]
    }
    return [list $phases $measures]
}

# a plan of held levels, one phase after another, edges early in a phase
proc inlat::characterise::phase_plan {cell phases ramp phase_time} {
    set complement [complements $cell]
    set plan [dict create]
    foreach pin [pins $cell input] {
        if {[dict exists $complement $pin]} {
            continue
        }
        set level [expr {[dict exists [lindex $phases 0] $pin] ? [dict get [lindex $phases 0] $pin] : 0}]
        set start $level
        set times {}
        set index 0
        foreach levels $phases {
            if {[dict exists $levels $pin] && [dict get $levels $pin] != $level} {
                lappend times [expr {$index * $phase_time + 0.2e-9}]
                set level [dict get $levels $pin]
            }
            incr index
        }
        dict set plan $pin [list $start $times $ramp]
    }
    return $plan
}

# gives the control block, its keys, the measures, the edge window and the
# netlist lines that it needs: for a storing cell, a nodeset on the stored
# output and on every inner node of nodes, which each leakage state sets
proc inlat::characterise::static_deck {cell corner {nodes {}}} {
    variable quick_slew
    set vdd [dict get $corner vdd]
    set phase_time 2.0e-9
    set ramp [expr {[ramp $quick_slew] * 1e-9}]
    lassign [static_plan $cell] phases measures
    set complement [complements $cell]

    # ngspice's default gmin of 1e-12 S on every node outweighs the leakage
    # that holds a floating node at -40 C, and draws it to mid-rail
    set stop [expr {[llength $phases] * $phase_time}]
    set lines [list "option gmin=1e-15"]
    lappend lines {*}[sources $cell [phase_plan $cell $phases $ramp $phase_time] $vdd $stop]
    foreach pin [pins $cell output] {
        lappend lines "alter c_$pin 1e-15"
    }
    lappend lines {*}[transient $stop]
    set names {}
    foreach measure $measures {
        lassign $measure - pin rise fall
        foreach index [list $rise $fall] edge {rise fall} {
            set from [expr {$index * $phase_time + 0.2e-9 - $ramp / 2.0 - 20e-12}]
            set to [expr {$from + $ramp + 0.6e-9}]
            set settled [expr {$index * $phase_time}]
            lappend lines "meas tran charge_${pin}_$edge integ i(v_$pin) from=[number $from] to=[number $to]"
            dict for {follower leader} $complement {
                if {$leader eq $pin} {
                    lappend lines "meas tran charge_${follower}_$edge integ i(v_$follower) from=[number $from] to=[number $to]"
                    lappend names charge_${follower}_$edge
                }
            }
            lappend lines "meas tran supply_${pin}_$edge integ i(v_VPWR) from=[number $from] to=[number $to]"
            lappend lines "meas tran before_${pin}_$edge avg i(v_VPWR) from=[number [expr {$from - 0.3e-9}]] to=[number $from]"
            lappend lines "meas tran after_${pin}_$edge avg i(v_VPWR) from=[number [expr {$settled + $phase_time - 0.3e-9}]] to=[number [expr {$settled + $phase_time}]]"
            lappend names charge_${pin}_$edge supply_${pin}_$edge before_${pin}_$edge after_${pin}_$edge
        }
    }
    lappend lines [echo 0 0 $names]

    set count 0
    set stored [stored_pin $cell]
    set starts {}
    if {$stored ne ""} {
        foreach node [concat [list $stored] $nodes] {
            lappend starts [expr {$node eq $stored ? $stored : "x1.$node"}]
        }
    }
    set extra {}
    set index 0
    foreach net $starts {
        lappend extra ".param start$index=0" ".nodeset v($net)={start$index}"
        incr index
    }
    foreach state [dict get $cell leakage] {
        lassign $state when sequence
        set levels [lindex $sequence end]
        set plan [dict create]
        dict for {pin level} $levels {
            dict set plan $pin [list $level {} $ramp]
        }
        # a state whose floating nodes the operating point loses is held in
        # a quiet transient instead, for the stop that the cell lists
        set stop [lsearch -inline -index 0 -exact [stops $cell] $when]
        if {$stop ne ""} {
            lassign $stop - length average
            set end [expr {[last_clock_edge $cell $sequence $phase_time] + $length * 1e-9}]
            lappend lines {*}[sources $cell [phase_plan $cell $sequence $ramp $phase_time] $vdd $end]
            # a largest step of 50 ps, as the stop has too many points for
            # the edge runs' 10 ps
            lappend lines {*}[transient $end 10p {50p 20p 7p}]
            lappend lines "meas tran leak$count avg i(v_VPWR) from=[number [expr {$end - $average * 1e-9}]] to=[number $end]"
            lappend lines "meas tran level$count find v($stored) at=[number $end]"
        } else {
            # the inputs alone do not decide a stored state, so the state is
            # reached in a transient and the operating point starts from
            # every node's level at its end
            if {$stored ne ""} {
                set reach [expr {([llength $sequence] + 1) * $phase_time}]
                lappend lines {*}[sources $cell [phase_plan $cell $sequence $ramp $phase_time] $vdd $reach]
                lappend lines {*}[transient $reach]
                set index 0
                foreach name $starts {
                    lappend lines "let start$index = v($name)\[length(v($name)) - 1\]" "alterparam start$index = \$&start$index"
                    incr index
                }
                lappend lines "reset" "option gmin=1e-15"
            }
            lappend lines {*}[sources $cell $plan $vdd 1e-9] "op" "let leak$count = i(v_VPWR)"
            if {$stored ne ""} {
                lappend lines "let level$count = v($stored)"
            }
        }
        if {$stored ne ""} {
            lappend lines [echo 0 0 [list leak$count level$count]]
            lappend names leak$count level$count
            lappend measures [list leakage $when [stored_level $cell $when $levels]]
        } else {
            lappend lines [echo 0 0 leak$count]
            lappend names leak$count
            lappend measures [list leakage $when {}]
        }
        incr count
    }
    return [list [control $lines] $names $measures [expr {$ramp + 0.62e-9}] $extra]
}

# {when length average} of the states held in a quiet transient, in ns
proc inlat::characterise::stops {cell} {
    return [expr {[dict exists $cell stops] ? [dict get $cell stops] : {}}]
}

# the time of the last edge of the clock in a sequence of phases, as
# phase_plan places it; the start of the last phase where the clock does
# not move in it
proc inlat::characterise::last_clock_edge {cell sequence phase_time} {
    set clock ""
    foreach {pin spec} [dict get $cell pins] {
        if {"clock" in [lrange $spec 1 end]} {
            set clock $pin
        }
    }
    set edge [expr {([llength $sequence] - 1) * $phase_time}]
    if {$clock eq ""} {
        return $edge
    }
    set level ""
    set index 0
    foreach levels $sequence {
        if {[dict exists $levels $clock]} {
            if {$level ne "" && [dict get $levels $clock] != $level} {
                set edge [expr {$index * $phase_time + 0.2e-9}]
            }
            set level [dict get $levels $clock]
        }
        incr index
    }
    return $edge
}

# leakage (nW by state), capacitance (pF) and energy (pJ) of each input; a
# complement pin moves with its pin, and both carry the pair's energy
proc inlat::characterise::static_figures {points measures vdd window {complement {}}} {
    set values [dict get $points 0 0]
    set leakage {}
    set inputs [dict create]
    set count 0
    foreach measure $measures {
        set kind [lindex $measure 0]
        if {$kind eq "leakage"} {
            lassign $measure - when expected
            # a figure of another state than the one named is no figure
            if {$expected ne "" && abs([dict get $values level$count] - $expected * $vdd) > 0.1 * $vdd} {
                fail "the stored output is [number [dict get $values level$count]] V in the leakage state $when, so the state is lost"
            }
            lappend leakage $when [number [expr {-[dict get $values leak$count] * $vdd * 1e9}]]
            incr count
        } else {
            set pin [lindex $measure 1]
            foreach edge {rise fall} {
                set charge [dict get $values charge_${pin}_$edge]
                dict set inputs $pin ${edge}_capacitance [number [expr {abs($charge) / $vdd * 1e12}]]
                set energy [internal_energy [dict get $values supply_${pin}_$edge] \
                                [dict get $values before_${pin}_$edge] [dict get $values after_${pin}_$edge] \
                                $window $vdd 0 0]
                dict set inputs $pin ${edge}_power [number [expr {$energy * 1e12}]]
                dict for {follower leader} $complement {
                    if {$leader eq $pin} {
                        set charge [dict get $values charge_${follower}_$edge]
                        dict set inputs $follower ${edge}_capacitance [number [expr {abs($charge) / $vdd * 1e12}]]
                        dict set inputs $follower ${edge}_power [number [expr {$energy * 1e12}]]
                    }
                }
            }
        }
    }
    return [list $leakage $inputs]
}

# the output that holds a latch's or flop's state, if any
proc inlat::characterise::stored_pin {cell} {
    if {![dict exists $cell latch] && ![dict exists $cell ff]} {
        return ""
    }
    foreach {pin spec} [dict get $cell pins] {
        if {[lindex $spec 0] eq "output" && [dict exists [lrange $spec 1 end] function]
                && [dict get [lrange $spec 1 end] function] eq "IQ"} {
            return $pin
        }
    }
    fail "a storing cell has no output whose function is IQ"
}

# the stored level of a leakage state: as its when names the output, else
# the data of an open latch, else 0
proc inlat::characterise::stored_level {cell when levels} {
    set pin [stored_pin $cell]
    foreach term [split $when &] {
        if {$term eq $pin} {
            return 1
        }
        if {$term eq "!$pin"} {
            return 0
        }
    }
    if {[dict exists $cell latch]} {
        set latch [dict get $cell latch]
        set data [dict get $latch data_in]
        set open 1
        foreach term [split [dict get $latch enable] &] {
            set name [string trimleft $term !]
            set want [expr {[string index $term 0] eq "!" ? 0 : 1}]
            set have [expr {[dict exists $levels $name] ? [dict get $levels $name] : 1 - [dict get $levels [dict get [complements $cell] $name]]}]
            if {$have != $want} {
                set open 0
            }
        }
        if {$open && [dict exists $levels $data]} {
            return [dict get $levels $data]
        }
    }
    return 0
}

# capacitance of a three-state output with its driver off: a source drives
# the pin up at 1 ns and down at 3 ns with the inputs at levels; gives the
# control block, its keys and the netlist lines that it needs
proc inlat::characterise::off_deck {cell corner pin levels} {
    variable quick_slew
    set vdd [dict get $corner vdd]
    set ramp [expr {[ramp $quick_slew] * 1e-9}]
    set plan [dict create]
    dict for {input level} $levels {
        dict set plan $input [list $level {} 0]
    }
    dict set plan drive [list 0 [list 1e-9 3e-9] $ramp]
    set lines [sources $cell $plan $vdd 5e-9]
    lappend lines "alter c_$pin 1e-18" {*}[transient 5e-9]
    lappend lines "meas tran charge_rise integ i(v_drive) from=[number [expr {1e-9 - $ramp}]] to=[number [expr {1.6e-9 + $ramp}]]"
    lappend lines "meas tran charge_fall integ i(v_drive) from=[number [expr {3e-9 - $ramp}]] to=[number [expr {3.6e-9 + $ramp}]]"
    lappend lines [echo 0 0 {charge_rise charge_fall}]
    return [list [control $lines] {charge_rise charge_fall} [list "v_drive $pin 0 pwl(0 0 1 0)"]]
}
