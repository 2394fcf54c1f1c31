package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tests bench.tcl]
set deck_path [file join $root benches retention.sp]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set names {droop_pct droop_first_pct droop_second_pct droop_third_pct q_errors high_stop_errors}

# every line must be one figure, and every figure must come once for each
# drive, drive 1 first
proc figures {output} {
    global names
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || [lsearch -exact $names $name] < 0} {
            error "unparsed line '$line'"
        }
        dict lappend printed $name $value
    }
    foreach name $names {
        if {![dict exists $printed $name] || [llength [dict get $printed $name]] != 2} {
            error "$name is not printed once for each drive in:\n$output"
        }
    }
    return $printed
}

proc simulate {case} {
    lassign [run_deck retention $case] folder log errors
    if {[llength $errors]} {
        error "ngspice failed in $folder:\n[join $errors \n]"
    }
    lassign [measure retention $folder] code output message
    if {$code != 0} {
        error "retention.tcl exited with $code in $folder: $message"
    }
    set printed [figures $output]
    file delete -force $folder
    return $printed
}

# the figures of an ideal drive, with a tolerance in % of VDD or, for a
# count, none
set ideal {
    droop_pct {0 0.1}
    droop_first_pct {0 0.1}
    droop_second_pct {0 0.1}
    droop_third_pct {0 0.1}
    q_errors 0
    high_stop_errors 0
}

# figures off the ideal ones with the changes given for each drive
proc compare {printed one two} {
    global ideal
    set wrong {}
    foreach drive {1 2} changes [list $one $two] {
        dict for {name limits} [dict merge $ideal $changes] {
            lassign $limits value tolerance
            set got [lindex [dict get $printed $name] [expr {$drive - 1}]]
            if {$tolerance eq ""} {
                set off [expr {![string is integer -strict $got] || $got != $value}]
            } else {
                set off [expr {abs($got - $value) > $tolerance}]
            }
            if {$off} {
                lappend wrong "drive $drive $name = $got, expected $value[expr {$tolerance eq "" ? "" : " within $tolerance"}]"
            }
        }
    }
    return $wrong
}

# A node released for the 24 ns of a stop moves by 1 - exp(-24 / tau) of its
# distance to the level that it leaks to, with tau in ns.
proc moved {tau {distance 1.0}} {
    return [expr {100.0 * $distance * (1 - exp(-24.0 / $tau))}]
}

test retention-ideal "nodes that never move give no droop and Q no error" -body {
    compare [simulate retention_ideal.sp] {} {}
} -result {}
test retention-first-down "first falling from VDD through 240 ns in a high stop droops by 1 - exp(-t/RC)" -body {
    set droop [list [moved 240] 1.0]
    compare [simulate retention_first_down.sp] [list droop_pct $droop droop_first_pct $droop] {}
} -result {}
test retention-first-up "first rising from 0 through 240 ns in a high stop droops by 1 - exp(-t/RC)" -body {
    set droop [list [moved 240] 1.0]
    compare [simulate retention_first_up.sp] {} [list droop_pct $droop droop_first_pct $droop]
} -result {}
test retention-flip "Q lost in a low stop, a high stop and a long stop is counted once in each" -body {
    set droop [list [moved 10] 0.1]
    compare [simulate retention_flip.sp] \
        [list droop_pct $droop droop_third_pct $droop q_errors 1] \
        [list droop_pct $droop droop_second_pct $droop droop_third_pct $droop q_errors 1 high_stop_errors 1]
} -result {}
test retention-stuck "a flop that never captures prints full droop and every error" -body {
    compare [simulate retention_stuck.sp] {
        droop_pct {100 0.1} droop_first_pct {100 0.1} droop_second_pct {100 0.1} droop_third_pct {100 0.1}
        q_errors 4 high_stop_errors 3
    } {}
} -result {}

# the larger of two unequal values, in both orders, over stops and over nodes
test retention-stops-12 "of 9.36% in stop 1 and 3.12% in stop 2, the first is printed" -body {
    set droop [list [moved 180 0.75] 0.1]
    compare [simulate retention_stops_12.sp] [list droop_pct $droop droop_first_pct $droop] {}
} -result {}
test retention-stops-21 "of 3.12% in stop 1 and 9.36% in stop 2, the second is printed" -body {
    set droop [list [moved 180 0.75] 0.1]
    compare [simulate retention_stops_21.sp] [list droop_pct $droop droop_first_pct $droop] {}
} -result {}
test retention-nodes-13 "of 9.52% on first and 4.88% on third, first sets the droop" -body {
    set larger [list [moved 240] 0.1]
    compare [simulate retention_nodes_13.sp] \
        [list droop_pct $larger droop_first_pct $larger droop_third_pct [list [moved 480] 0.1]] {}
} -result {}
test retention-nodes-31 "of 4.88% on first and 9.52% on third, third sets the droop" -body {
    set larger [list [moved 240] 0.1]
    compare [simulate retention_nodes_31.sp] \
        [list droop_pct $larger droop_first_pct [list [moved 480] 0.1] droop_third_pct $larger] {}
} -result {}

test retention-limit "a droop just past the 20% row is printed above 20" -body {
    set printed [simulate retention_limit.sp]
    set droop [list [moved 105] 0.1]
    list [expr {[lindex [dict get $printed droop_pct] 0] > 20}] \
        [compare $printed [list droop_pct $droop droop_first_pct $droop] {}]
} -result {1 {}}

test retention-no-third "a stand-in without a third net fails the run and prints no figure" -body {
    lassign [run_deck retention retention_no_third.sp] folder log errors
    lassign [measure retention $folder] code output message
    file delete -force $folder
    list [string match -nocase "*no such vector x1.third*" $errors] [expr {$code != 0}] [figure_lines $output] $message
} -match glob -result {1 1 {} {retention: *retention_wave.txt is missing or unreadable}}

# a run folder of the ideal flops, spoiled one way at a time
proc spoiled {change} {
    global good
    if {![info exists good]} {
        lassign [run_deck retention retention_ideal.sp] good log errors
        if {[llength $errors]} {
            error "ngspice failed in $good:\n[join $errors \n]"
        }
    }
    set folder [fresh_folder]
    foreach file {retention_run.txt retention_wave.txt} {
        file copy [file join $good $file] $folder
    }
    set wave [file join $folder retention_wave.txt]
    set lines [split [read_text $wave] \n]
    set line [lindex $lines 100]
    switch -- $change {
        none {}
        no_wave {
            file delete $wave
        }
        no_run {
            file delete [file join $folder retention_run.txt]
        }
        garbled {
            write_text $wave [join [lreplace $lines 100 100 [regsub {e(\S+)\s*$} $line {O\1}]] \n]
        }
        short {
            write_text $wave [join [lreplace $lines 100 100 [regsub {\s+\S+\s*$} $line {}]] \n]
        }
        nan {
            write_text $wave [join [lreplace $lines 100 100 [regsub {\S+\s*$} $line {nan}]] \n]
        }
    }
    try {
        lassign [measure retention $folder] code output message
    } finally {
        file delete -force $folder
    }
    return [list [expr {$code != 0}] [figure_lines $output] $message]
}

test retention-folder-repaired "an unspoiled copy of the run folder is measured" -body {
    lassign [spoiled none] failed lines
    list $failed [llength $lines]
} -result {0 12}
test retention-no-wave "a run folder without the waveform file is refused" -body {
    spoiled no_wave
} -match glob -result {1 {} {retention: */retention_wave.txt is missing or unreadable}}
test retention-no-run "a run folder without the run file is refused" -body {
    spoiled no_run
} -match glob -result {1 {} {retention: */retention_run.txt is missing or unreadable}}
test retention-garbled "a garbled number in the waveform file is refused" -body {
    spoiled garbled
} -match glob -result {1 {} {retention: */retention_wave.txt: '*O*' is not a number}}
test retention-short-line "a waveform line that lacks a column is refused" -body {
    spoiled short
} -match glob -result {1 {} {retention: */retention_wave.txt: unparsed line '*'}}
test retention-nan "a NaN in the waveform file is refused" -body {
    spoiled nan
} -match glob -result {1 {} {retention: */retention_wave.txt: 'nan' is not a number}}

if {[info exists good]} {
    file delete -force $good
    unset good
}

# total capacitance of the middle track, in fF, from magic's extraction
proc middle_bitline {} {
    global root rcfile
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set out [file join $base inlat_bitline_wire_[pid]]
    file delete -force $out
    file mkdir $out
    set ::env(WIRE_OUT) $out
    try {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests cases bitline_wire.tcl] </dev/null >/dev/null 2>@1
    } finally {
        unset ::env(WIRE_OUT)
    }
    set path [file join $out bitline_wire.spice]
    if {![file readable $path]} {
        error "magic wrote no $path"
    }
    set text [read_text $path]
    file delete -force $out
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f$} $line -> a b value] && "T3" in [list $a $b]} {
            set total [expr {$total + $value}]
            incr count
        }
    }
    # two neighbours, ten rails, nine li1 strips and the substrate
    if {$count != 22} {
        error "expected 22 capacitances of T3 in $path, found $count"
    }
    return $total
}

test bitline-wire-capacitance "the deck's bitline capacitance is that of a middle met2 track nine rows long" -body {
    if {![regexp -line {^\.param .*\mbitline=([0-9.]+)f\M} [read_text $deck_path] -> bitline]} {
        error "no bitline parameter in $deck_path"
    }
    expr {abs([middle_bitline] - $bitline) < 0.02}
} -result 1

cleanupTests
