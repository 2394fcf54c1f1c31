package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set names {clock_q_rise_ps clock_q_fall_ps clock_q_ps clock_q2_rise_ps clock_q2_fall_ps}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# the case's cells ahead of the bench, as sign-off composes the deck; the
# figures that ngspice echoes, or an error naming the run folder
proc simulate {case} {
    global root cases names
    close [file tempfile folder inlat_flop]
    file delete $folder
    file mkdir $folder
    set bench_lines [split [read_text [file join $root benches flop.sp]] \n]
    set deck "clock to Q bench on the stand-in flops of $case\n.param vdd=1.8\n.temp 25\n"
    append deck [read_text [file join $cases $case]] \n [join [lrange $bench_lines 1 end] \n]
    write_text [file join $folder deck.sp] $deck
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"

    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b deck.sp </dev/null 2>@1} log]
    } finally {
        cd $here
    }
    set errors [regexp -all -inline -line -nocase {^\s*error.*$} $log]
    if {$failed || [llength $errors]} {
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
