package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tests bench.tcl]
set names {width_ps least_one_ps least_zero_ps least_write_ps margin_ratio end_ns
    count_enabled count_disabled disabled_peak_pct count_low_phase count_hold_window}

# every line must be one figure, and every figure must be there once
proc figures {output} {
    global names
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || [dict exists $printed $name]} {
            error "unparsed line '$line'"
        }
        dict set printed $name $value
    }
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "no figure $name in:\n$output"
        }
    }
    return $printed
}

# the stand-in cells have no contacts or poly of their own, so the word
# wires keep only the met1 of the row plan
set wire ".param rlead_wp=2.05 rbit_wp=5.05 rlead_wpb=2.05 rbit_wpb=5.05"

proc simulate {case} {
    global wire
    lassign [run_deck pulse $case $wire] folder log errors
    if {[llength $errors]} {
        error "ngspice failed in $folder:\n[join $errors \n]"
    }
    lassign [measure pulse $folder] code output message
    if {$code != 0} {
        error "pulse.tcl exited with $code in $folder: $message"
    }
    set printed [figures $output]
    file delete -force $folder
    return $printed
}

# figures off their expected value, where a bare value is a count that must match exactly
proc compare {printed expected} {
    set wrong {}
    dict for {name limits} $expected {
        lassign $limits value tolerance
        set got [dict get $printed $name]
        if {$tolerance eq ""} {
            set off [expr {![string is integer -strict $got] || $got != $value}]
        } else {
            set off [expr {abs($got - $value) > $tolerance}]
        }
        if {$off} {
            lappend wrong "$name = $got, expected $value[expr {$tolerance eq "" ? "" : " within $tolerance"}]"
        }
    }
    return $wrong
}

# single pulse, latches written in 200 ps
set single {
    width_ps {300 2}
    least_one_ps {200 0.3}
    least_zero_ps {200 0.3}
    least_write_ps {200 0.3}
    margin_ratio {1.5 0.01}
    end_ns {0.3 0.002}
    count_enabled 1
    count_disabled 0
    disabled_peak_pct {0 0.001}
    count_low_phase 0
    count_hold_window 1
}

test pulse-single "a 300 ps pulse on each falling edge is measured as one of 300 ps" -body {
    compare [simulate pulse_single.sp] $single
} -result {}
test pulse-none "a generator that never pulses gives no count, width, end or margin" -body {
    compare [simulate pulse_none.sp] [dict merge $single {
        width_ps {0 0} margin_ratio {0 0} end_ns {0 0} count_enabled 0 count_hold_window 0
    }]
} -result {}
test pulse-double "two pulses on each falling edge are counted as two" -body {
    compare [simulate pulse_double.sp] [dict merge $single {
        end_ns {0.9 0.002} count_enabled 2 count_hold_window 2
    }]
} -result {}
test pulse-rising "pulses on the rising edges are owned by the falling edge before them" -body {
    compare [simulate pulse_rising.sp] [dict merge $single {
        end_ns {5.3 0.002} count_enabled 2
    }]
} -result {}
test pulse-enable "a pulse on each EN rise while CLK is low is counted in the low phase" -body {
    compare [simulate pulse_enable.sp] [dict merge $single {
        count_enabled 2 count_low_phase 4
    }]
} -result {}
test pulse-short "a pulse 1 ps under the least write pulse gives a margin under 1" -body {
    compare [simulate pulse_short.sp] [dict merge $single [list \
        least_one_ps {301 0.3} least_zero_ps {301 0.3} least_write_ps {301 0.3} \
        margin_ratio [list [expr {300.0 / 301}] 0.001]]]
} -result {}
test pulse-slow-zero "the slower write of a 0 sets the margin" -body {
    compare [simulate pulse_slow_zero.sp] [dict merge $single {
        least_zero_ps {250 0.3} least_write_ps {250 0.3} margin_ratio {1.2 0.002}
    }]
} -result {}
test pulse-slow-one "the slower write of a 1 sets the margin" -body {
    compare [simulate pulse_slow_one.sp] [dict merge $single {
        least_one_ps {250 0.3} least_write_ps {250 0.3} margin_ratio {1.2 0.002}
    }]
} -result {}
test pulse-widening "of pulses that widen edge by edge, the first sets the width and the last the end" -body {
    compare [simulate pulse_widening.sp] [dict merge $single {
        width_ps {250 2} margin_ratio {1.25 0.01} end_ns {0.35 0.002}
    }]
} -result {}
test pulse-narrowing "of pulses that narrow edge by edge, the last sets the width and the first the end" -body {
    compare [simulate pulse_narrowing.sp] [dict merge $single {
        width_ps {250 2} margin_ratio {1.25 0.01} end_ns {0.35 0.002}
    }]
} -result {}
test pulse-count-112 "a second pulse on the last enabled edge alone is counted as two" -body {
    compare [simulate pulse_count_112.sp] [dict merge $single {
        end_ns {0.9 0.002} count_enabled 2 count_hold_window 2
    }]
} -result {}
test pulse-count-012 "of enabled counts 0, 1 and 2, the tie between 0 and 2 is printed as 2" -body {
    compare [simulate pulse_count_012.sp] [dict merge $single {
        end_ns {0.9 0.002} count_enabled 2 count_hold_window 2
    }]
} -result {}
test pulse-glitch-wpb "a WPB dip deeper than the WP bump sets the disabled peak" -body {
    compare [simulate pulse_glitch_wpb.sp] [dict merge $single {
        disabled_peak_pct {11.0 0.05}
    }]
} -result {}
test pulse-glitch-wp "a WP bump higher than the WPB dip sets the disabled peak" -body {
    compare [simulate pulse_glitch_wp.sp] [dict merge $single {
        disabled_peak_pct {11.0 0.05}
    }]
} -result {}

# the pulse of pulse_single.sp scaled to a peak just under and just over half VDD
test pulse-peak-49 "a pulse that peaks at 49% of VDD is no pulse" -body {
    compare [simulate pulse_peak_49.sp] [dict merge $single {
        width_ps {0 0} margin_ratio {0 0} end_ns {0 0} count_enabled 0 count_hold_window 0
    }]
} -result {}
test pulse-peak-51 "a pulse that peaks at 51% of VDD is measured between its half VDD crossings" -body {
    set width [expr {300 - 60 * 0.49 / 0.51}]
    set end [expr {(300 + 60 * 0.01 / 0.51 - 30) / 1000}]
    compare [simulate pulse_peak_51.sp] [dict merge $single [list \
        width_ps [list $width 2] margin_ratio [list [expr {$width / 200}] 0.01] end_ns [list $end 0.002]]]
} -result {}

# run folders that the measurement must refuse
test pulse-no-search "a run folder without pulse_search.txt is refused" -body {
    lassign [measure pulse [file join $cases pulse_no_search]] code output message
    list [expr {$code != 0}] [figure_lines $output] $message
} -match glob -result {1 {} {pulse: *pulse_no_search/pulse_search.txt is missing or unreadable}}
test pulse-garbled "a garbled number in pulse_wave.txt is refused" -body {
    lassign [measure pulse [file join $cases pulse_garbled]] code output message
    list [expr {$code != 0}] [figure_lines $output] $message
} -match glob -result {1 {} {pulse: *pulse_garbled/pulse_wave.txt: '1.8O000000e+00' is not a number}}

# the same folders with the fault repaired are measured, so each is refused for its fault alone
test pulse-folders-repaired "both run folders are measured once repaired" -setup {
    set repaired [fresh_folder]
} -body {
    set results {}
    foreach file {pulse_wave.txt pulse_stop.txt} {
        file copy [file join $cases pulse_no_search $file] $repaired
    }
    file copy [file join $cases pulse_garbled pulse_search.txt] $repaired
    lassign [measure pulse $repaired] code output
    lappend results $code [dict size [figures $output]]

    set wave [read_text [file join $cases pulse_garbled pulse_wave.txt]]
    write_text [file join $repaired pulse_wave.txt] [string map {1.8O000000e+00 1.80000000e+00} $wave]
    file copy -force [file join $cases pulse_garbled pulse_stop.txt] $repaired
    lassign [measure pulse $repaired] code output
    lappend results $code [dict size [figures $output]]
} -cleanup {
    file delete -force $repaired
} -result {0 11 0 11}

cleanupTests
