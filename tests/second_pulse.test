package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases second]
foreach part {template characterise verilog interpolation second second_pulse} {
    source [file join $root inlat $part.tcl]
}
source [file join $root tests bench.tcl]

set corners [inlat::second::corners $root]
set scratch [fresh_folder]

proc library {name} {
    global root cases
    if {[string match inlat__* $name]} {
        return [inlat::verilog::read_liberty [file join $root lib $name.lib]]
    }
    return [inlat::verilog::read_liberty [file join $cases $name]]
}

proc pulse {corner_name {library_name ""}} {
    global root corners scratch
    if {$library_name eq ""} {
        set library_name inlat__$corner_name
    }
    set folder [file join $scratch $corner_name[file rootname $library_name]]
    return [inlat::second::pulse::compare $root [library $library_name] $corner_name \
                [dict get $corners $corner_name] $folder]
}

# the library against the extracted cell
test second-pulse-tt "the typical library's pulse arcs against the extracted cell" -body {
    inlat::second::verdict [pulse tt_025C_1v80] [file join $root signoff pending]
} -result pass
test second-pulse-ss "the slow library's pulse arcs against the extracted cell" -body {
    inlat::second::verdict [pulse ss_100C_1v60] [file join $root signoff pending]
} -result pass

# edges of the deck
test second-pulse-edges "the start of the pulse is the first rise of WP and the first fall of WPB" -body {
    set deck [inlat::second::pulse::deck [dict get $corners tt_025C_1v80] \
                  [file join $root build extracted inlat__pgen_1.spice] 1.33333e-10 8e-15]
    list [regexp {meas tran wp_rise_start_delay trig v\(CLK\) val=0.9 fall=1 \S+ targ v\(WP\) val=0.9 rise=1} $deck] \
         [regexp {meas tran wpb_fall_start_delay trig v\(CLK\) val=0.9 fall=1 \S+ targ v\(WPB\) val=0.9 fall=1} $deck] \
         [regexp {meas tran wp_fall_end_slew trig v\(WP\) val=1.44 fall=1 \S+ targ v\(WP\) val=0.36 fall=1} $deck]
} -result {1 1 1}

# 5% of the second simulation, or 2 ps
test second-pulse-inside-high "4.9% over holds" -body {
    lindex [inlat::second::pulse::judge 1.049 1.0] 0
} -result 1
test second-pulse-past-high "5.1% over fails" -body {
    lindex [inlat::second::pulse::judge 1.051 1.0] 0
} -result 0
test second-pulse-inside-low "4.9% under holds" -body {
    lindex [inlat::second::pulse::judge 0.951 1.0] 0
} -result 1
test second-pulse-past-low "5.1% under fails" -body {
    lindex [inlat::second::pulse::judge 0.949 1.0] 0
} -result 0
test second-pulse-floor-inside-high "1.9 ps over a 20 ps figure holds" -body {
    lindex [inlat::second::pulse::judge 0.0219 0.02] 0
} -result 1
test second-pulse-floor-past-high "2.1 ps over fails" -body {
    lindex [inlat::second::pulse::judge 0.0221 0.02] 0
} -result 0
test second-pulse-floor-inside-low "1.9 ps under holds" -body {
    lindex [inlat::second::pulse::judge 0.0181 0.02] 0
} -result 1
test second-pulse-floor-past-low "2.1 ps under fails" -body {
    lindex [inlat::second::pulse::judge 0.0179 0.02] 0
} -result 0

# library entries fail before any run
test second-pulse-missing "a pulse arc without fall_transition on WPB fails" -body {
    list [catch {pulse tt_025C_1v80 pulse_missing.lib} message] $message \
        [file exists [file join $scratch tt_025C_1v80pulse_missing]]
} -result {1 {no table fall_transition in the falling_edge timing group related CLK on pin WPB of cell inlat__pgen_1} 0}
test second-pulse-garbled "a non-number in the compared entry fails" -body {
    list [catch {pulse tt_025C_1v80 pulse_garbled.lib} message] $message \
        [file exists [file join $scratch tt_025C_1v80pulse_garbled]]
} -result {1 {cell_fall of pin WP of cell inlat__pgen_1, related CLK, falling_edge holds "0.1x3" at index 3 4, which is not a number} 0}

# deck output
test second-pulse-figure-lost "a deck output without a figure fails" -body {
    inlat::second::figures "figure wp_rise_start_delay 2.6e-10\nfigure wp_rise_start_slew 7.9e-11\n" \
        [inlat::second::pulse::names] case
} -returnCodes error -result {case: no wp_fall_end_delay}

file delete -force $scratch
cleanupTests
