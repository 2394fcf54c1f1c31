package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases characterise]
foreach part {template characterise measure} {
    source [file join $root inlat $part.tcl]
}

proc log_of {name} {
    global cases
    return [inlat::template::read_text [file join $cases $name] "test log"]
}

# measure lines
test characterise-parse "a whole log gives every key at every point" -body {
    set points [inlat::characterise::parse [log_of good.log] 1 2 {d_rise s_rise} good]
    list [dict get $points 0 0 d_rise] [dict get $points 0 1 s_rise]
} -result {7.97151E-11 1.2E-10}
test characterise-missing-line "a point without its line fails" -body {
    inlat::characterise::parse [log_of missing_point.log] 1 2 {d_rise s_rise} case
} -returnCodes error -match glob -result {case: point 0 1 has no d_rise*}
test characterise-failed-measure "an empty measure fails" -body {
    inlat::characterise::parse [log_of failed_measure.log] 1 2 {d_rise s_rise} case
} -returnCodes error -result {case: point 0 1: the measure of d_rise failed}
test characterise-garbled "a garbled line fails" -body {
    inlat::characterise::parse [log_of garbled.log] 1 2 {d_rise s_rise} case
} -returnCodes error -result {case: garbled line 'point 0 x d_rise 1e-10 s_rise 2e-10'}
test characterise-nan "a NaN fails" -body {
    inlat::characterise::parse [log_of nan.log] 1 2 {d_rise s_rise} case
} -returnCodes error -result {case: point 0 1: d_rise is 'nan', not a number}
test characterise-unreached "a search that never works fails" -body {
    inlat::characterise::parse [log_of unreached.log] 1 1 {rise fall} case
} -returnCodes error -result {case: point 0 0: rise is 'unreached', not a number}
test characterise-missing-netlist "a missing netlist fails" -body {
    inlat::characterise::ports [file join $cases absent.spice] inlat__nothing
} -returnCodes error -match glob -result {no netlist */absent.spice; run signoff extract first}

# the slowest of two tables, in both orders
test characterise-slowest-first "the slower table first" -body {
    inlat::characterise::slowest {{{2 5} {7 1}} {{1 4} {3 0}}}
} -result {{2 5} {7 1}}
test characterise-slowest-second "the slower table second" -body {
    inlat::characterise::slowest {{{1 4} {3 0}} {{2 5} {7 1}}}
} -result {{2 5} {7 1}}
test characterise-slowest-mixed "entry by entry" -body {
    inlat::characterise::slowest {{{1 9}} {{4 2}}}
} -result {{4 9}}
test characterise-slowest-size "tables of unequal size fail" -body {
    inlat::characterise::slowest {{{1 2}} {{1 2} {3 4}}}
} -returnCodes error -result {tables of unequal size}

# stimulus
test characterise-ramp "a 60 ps slew between 20 and 80% is a 100 ps ramp" -body {
    format %.4f [inlat::characterise::ramp 0.06]
} -result 0.1000
test characterise-pwl "edges centred on their times, on whole picoseconds" -body {
    inlat::characterise::pwl 0 {1e-9 3e-9} 100e-12 1.8 5e-9
} -result {0 0.0 9.5e-10 0.0 1.05e-09 1.8 2.95e-09 1.8 3.05e-09 0.0 5e-09 0.0}
test characterise-energy "supply energy less leakage, and C V squared on a rise" -body {
    # 10 fC from 1.8 V is 18 fJ, less 1.8 fJ of 1 uA leakage over 1 ns
    # and 6.48 fJ to charge 2 fF
    format %.4g [inlat::characterise::internal_energy -10e-15 -1e-6 -1e-6 1e-9 1.8 2e-15 1]
} -result 9.72e-15

# the constraint search on stand-in flops whose setup is known: the least
# working offset for D rising and for D falling, with the slower edge
# first in one cell and second in the other; gives the log, run at the
# given slews, from guesses or by plain bisection
proc standin_log {name {slews {0.02}} {guess 1}} {
    global root cases
    set cell [inlat::characterise::read_cell [file join $cases standin_flop.cell]]
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25 res typ cap typ}
    set saved [list $inlat::characterise::constraint_slews $inlat::characterise::search_guess]
    set inlat::characterise::constraint_slews $slews
    set inlat::characterise::search_guess $guess
    try {
        set control [inlat::characterise::search $cell $corner CLK D Q edge setup]
    } finally {
        lassign $saved inlat::characterise::constraint_slews inlat::characterise::search_guess
    }
    set text [inlat::characterise::deck $name "$name setup" $corner [file join $cases standin_flop.spice] \
                  "[inlat::characterise::fixture $cell]\n$control"]
    set folder [inlat::characterise::prepare [file join $root build tests characterise $name-[llength $slews]-$guess] $text]
    set here [pwd]
    cd $folder
    try {
        return [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
}

proc standin_setup {name} {
    set points [inlat::characterise::parse [standin_log $name] 1 1 {rise fall} $name]
    set result {}
    foreach key {rise fall} {
        lappend result $key [format %.0f [expr {[dict get $points 0 0 $key] * 1e12}]]
    }
    return $result
}

# found offsets in ps and transients of each point of a two by two table,
# as {row column key ps transients}
proc standin_table {name slews guess} {
    set log [standin_log $name $slews $guess]
    set points [inlat::characterise::parse $log 2 2 {rise fall} $name]
    set result {}
    foreach {- row column key count} [regexp -all -inline -line {^trials (\d) (\d) (\w+) (\d+)$} $log] {
        lappend result [list $row $column $key [format %.1f [expr {[dict get $points $row $column $key] * 1e12}]] $count]
    }
    return $result
}

proc offsets {table} {
    return [lmap point $table {lrange $point 0 3}]
}

proc transients {table} {
    return [tcl::mathop::+ {*}[lmap point $table {lindex $point 4}]]
}

# within 25%: the push-out test turns on the slave's first picoseconds,
# which the integration of the stand-in's switched currents moves by some
# 10 to 20%, while a factor of 2 or a swapped edge is far outside
proc near {value expected} {
    return [expr {abs($value - $expected) <= 0.25 * $expected}]
}

test characterise-search-rise-fast "setup 277 ps rising and 554 ps falling" -body {
    set found [standin_setup standin_rise_fast]
    list [near [dict get $found rise] 277] [near [dict get $found fall] 554] $found
} -match glob -result {1 1 *}
test characterise-search-rise-slow "setup 554 ps rising and 277 ps falling" -body {
    set found [standin_setup standin_rise_slow]
    list [near [dict get $found rise] 554] [near [dict get $found fall] 277] $found
} -match glob -result {1 1 *}

# searches from the neighbours' guesses against plain bisection over the
# window. The stand-in's switched currents make its push-out move by some
# 10 to 20% between nearby offsets (see near), so the two may settle at
# different offsets within that band. The data slew moves the setup by
# some 100 ps between the columns, so the first guess of the second column
# misses and its bracket widens, up with the slews ascending and down with
# them descending.
proc agree {table reference} {
    set result 1
    foreach point $table other $reference {
        if {[lrange $point 0 2] ne [lrange $other 0 2] || ![near [lindex $point 3] [lindex $other 3]]} {
            set result 0
        }
    }
    return $result
}

proc point {table row column key} {
    foreach point $table {
        if {[lrange $point 0 2] eq [list $row $column $key]} {
            return $point
        }
    }
    error "no point $row $column $key"
}

test characterise-guess-fewer "guesses find the setups in fewer transients than bisection" -body {
    set guessed [standin_table standin_rise_fast {0.02 0.3} 1]
    set plain [standin_table standin_rise_fast {0.02 0.3} 0]
    list [agree $guessed $plain] [transients $plain] [expr {[transients $guessed] < [transients $plain]}] \
        [expr {[lrange [point $guessed 0 0 rise] 3 4] eq [lrange [point $plain 0 0 rise] 3 4]}]
} -result {1 88 1 1}
test characterise-guess-widen-up "a bracket below the setup widens upward and finds it" -body {
    set guessed [standin_table standin_rise_fast {0.02 0.3} 1]
    set plain [standin_table standin_rise_fast {0.02 0.3} 0]
    set found [point $guessed 0 1 rise]
    list [expr {[lindex [point $guessed 0 0 rise] 3] < [lindex $found 3]}] [expr {[lindex $found 4] > 4}] \
        [near [lindex $found 3] [lindex [point $plain 0 1 rise] 3]]
} -result {1 1 1}
test characterise-guess-widen-down "a bracket above the setup widens downward and finds it" -body {
    set guessed [standin_table standin_rise_fast {0.3 0.02} 1]
    set plain [standin_table standin_rise_fast {0.3 0.02} 0]
    set found [point $guessed 0 1 rise]
    list [expr {[lindex [point $guessed 0 0 rise] 3] > [lindex $found 3]}] [expr {[lindex $found 4] > 4}] \
        [near [lindex $found 3] [lindex [point $plain 0 1 rise] 3]] [agree $guessed $plain]
} -result {1 1 1 1}
test characterise-guess-unreached "a setup past the search window fails" -body {
    catch {inlat::characterise::parse [standin_log standin_lagging {0.02 0.3} 1] 2 2 {rise fall} lagging} message
    set message
} -result {lagging: point 0 0: rise is 'unreached', not a number}

# corners of a limits file
test characterise-corners "corners with their passive corners" -body {
    set corners [inlat::characterise::read_corners [file join $cases corners.toml]]
    list [dict keys $corners] [dict get $corners ss_100C_1v60 res] [dict get $corners tt_025C_1v80 cap] \
         [dict get $corners ss_100C_1v60 vdd]
} -result {{tt_025C_1v80 ss_100C_1v60} high typ 1.60}
test characterise-no-corner "a limits file without a corner fails" -body {
    inlat::characterise::read_corners [file join $cases no_corner.toml]
} -returnCodes error -match glob -result {*no_corner.toml holds no \[\[corner\]\]}
test characterise-no-vdd "a corner without vdd fails" -body {
    inlat::characterise::read_corners [file join $cases no_vdd.toml]
} -returnCodes error -match glob -result {*no_vdd.toml: a \[\[corner\]\] has no vdd}

# description files
test characterise-cell-key "an unknown key in a description fails" -body {
    inlat::characterise::read_cell [file join $cases unknown_key.cell]
} -returnCodes error -match glob -result {*unknown_key.cell: unknown key colour}
test characterise-cell-arc "an unknown arc kind fails" -body {
    inlat::characterise::read_cell [file join $cases unknown_arc.cell]
} -returnCodes error -match glob -result {*unknown_arc.cell: 'sideways A Z' is no arc}

test characterise-stop-state "a stop of a state that is not listed fails" -body {
    inlat::characterise::read_cell [file join $cases stop_unknown_state.cell]
} -returnCodes error -match glob -result {*stop_unknown_state.cell: stop of 'CLK&D&Q', which is no leakage state}
test characterise-stop-no-state "a stop on a cell that holds no state fails" -body {
    inlat::characterise::read_cell [file join $cases stop_no_state.cell]
} -returnCodes error -match glob -result {*stop_no_state.cell: stops are for a latch or flop, which holds a state}
test characterise-stop-average "an average longer than its stop fails" -body {
    inlat::characterise::read_cell [file join $cases stop_long_average.cell]
} -returnCodes error -match glob -result {*stop_long_average.cell: stop of '!CLK&!D&Q' is not a length and a shorter average in ns}

# quiet stops
set flop {pins {CLK {input clock} D input Q {output function IQ}} ff {clocked_on CLK next_state D}}
test characterise-clock-edge-fall "the stop of a low phase runs from the falling clock edge" -body {
    # CLK falls at the start of the third 2 ns phase, 0.2 ns in
    format %.3g [inlat::characterise::last_clock_edge $flop {{CLK 0 D 1} {CLK 1 D 1} {CLK 0 D 1} {CLK 0 D 0}} 2e-9]
} -result 4.2e-09
test characterise-clock-edge-rise "the stop of a high phase runs from the rising clock edge" -body {
    format %.3g [inlat::characterise::last_clock_edge $flop {{CLK 0 D 1} {CLK 1 D 1} {CLK 1 D 0}} 2e-9]
} -result 2.2e-09
test characterise-clock-edge-none "without a clock edge, from the last phase" -body {
    format %.3g [inlat::characterise::last_clock_edge {pins {A input Z output}} {{A 0} {A 1} {A 1}} 2e-9]
} -result 4e-09

# leakage states and the stored output
test characterise-leakage-held "a state whose stored output holds gives its figure" -body {
    # -0.5 nA from 1.8 V is 0.9 nW
    lindex [inlat::characterise::static_figures {0 {0 {leak0 -0.5e-9 level0 1.75}}} {{leakage CLK&Q 1}} 1.8 1e-9] 0
} -result {CLK&Q 0.9}
test characterise-leakage-lost-high "a stored 1 that reads 1.61 V of 1.8 V is lost" -body {
    inlat::characterise::static_figures {0 {0 {leak0 -0.5e-9 level0 1.61}}} {{leakage CLK&Q 1}} 1.8 1e-9
} -returnCodes error -result {the stored output is 1.61 V in the leakage state CLK&Q, so the state is lost}
test characterise-leakage-lost-low "a stored 0 that reads 0.19 V is lost" -body {
    inlat::characterise::static_figures {0 {0 {leak0 -0.5e-9 level0 0.19}}} {{leakage CLK&!Q 0}} 1.8 1e-9
} -returnCodes error -result {the stored output is 0.19 V in the leakage state CLK&!Q, so the state is lost}
test characterise-leakage-unstored "a cell without a stored output gives its figure" -body {
    lindex [inlat::characterise::static_figures {0 {0 {leak0 -1e-9}}} {{leakage A {}}} 1.8 1e-9] 0
} -result {A 1.8}

cleanupTests
