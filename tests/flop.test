package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tests bench.tcl]
set names {clock_q_rise_ps clock_q_fall_ps clock_q_ps clock_q2_rise_ps clock_q2_fall_ps}

# the figures that ngspice echoes, or an error naming the run folder
proc simulate {case} {
    global names
    lassign [run_deck flop $case] folder log errors
    if {[llength $errors]} {
        error "ngspice failed in $folder"
    }
    set printed [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "no figure $name in $folder"
        }
        dict set printed $name $value
    }
    file delete -force $folder
    return $printed
}

proc compare {printed expected} {
    set wrong {}
    dict for {name value} $expected {
        set got [dict get $printed $name]
        if {abs($got - $value) > 2} {
            lappend wrong "$name = $got, expected $value within 2"
        }
    }
    return $wrong
}

test flop-rise-slower "a 300 ps fall and a 200 ps rise give 300 ps" -body {
    compare [simulate flop_rise_200_fall_300.sp] {
        clock_q_rise_ps 200 clock_q_fall_ps 300 clock_q_ps 300 clock_q2_rise_ps 200 clock_q2_fall_ps 300
    }
} -result {}
test flop-fall-slower "a 300 ps rise and a 200 ps fall give 300 ps" -body {
    compare [simulate flop_rise_300_fall_200.sp] {
        clock_q_rise_ps 300 clock_q_fall_ps 200 clock_q_ps 300 clock_q2_rise_ps 300 clock_q2_fall_ps 200
    }
} -result {}
test flop-stuck "a Q that never moves prints no clock to Q" -body {
    simulate flop_stuck.sp
} -returnCodes error -match glob -result {*failed in *}
test flop-missing "a flop without a netlist fails the run" -body {
    simulate flop_missing.sp
} -returnCodes error -match glob -result {*failed in *}

cleanupTests
