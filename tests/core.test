package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tests bench.tcl]

# every line must be one figure or the place of the slowest read, and both
# figures must be there once
proc figures {output} {
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^slowest read: (word [0-7], RBL[0-7] (rising|falling))$} $line -> where]} {
            dict set printed where $where
            continue
        }
        if {![regexp {^(errors|read_ns) = (\S+)$} $line -> name value]
                || ![string is double -strict $value] || [dict exists $printed $name]} {
            error "unparsed line '$line'"
        }
        dict set printed $name $value
    }
    foreach name {errors read_ns} {
        if {![dict exists $printed $name]} {
            error "no figure $name in:\n$output"
        }
    }
    return $printed
}

proc run_case {case} {
    lassign [run_deck core $case] folder log errors
    if {[llength $errors]} {
        error "ngspice failed in $folder:\n[join $errors \n]"
    }
    return $folder
}

proc measured {folder} {
    lassign [measure core $folder] code output message
    if {$code != 0} {
        error "core.tcl exited with $code in $folder: $message"
    }
    return [figures $output]
}

# the error count must match exactly and the read time lie within 1 ps
proc compare {printed errors read_ns} {
    set wrong {}
    set got [dict get $printed errors]
    if {![string is integer -strict $got] || $got != $errors} {
        lappend wrong "errors = $got, expected $errors"
    }
    set got [dict get $printed read_ns]
    if {abs($got - $read_ns) > 0.001} {
        lappend wrong "read_ns = $got, expected $read_ns within 0.001"
    }
    return $wrong
}

proc simulate {case errors read_ns} {
    set folder [run_case $case]
    set printed [measured $folder]
    file delete -force $folder
    return [compare $printed $errors $read_ns]
}

# the ideal run is kept for the spoiled copies below
set good [run_case core_ideal.sp]

test core-ideal "an ideal core reads every bit right in 1.000 ns" -body {
    compare [measured $good] 0 1.000
} -result {}
test core-stuck "a stuck bit in the first and in the last word gives two wrong bits" -body {
    simulate core_stuck.sp 2 7.470
} -result {}
test core-weak "a bitline that never settles is wrong in each read of its word and takes the whole window" -body {
    simulate core_weak.sp 3 7.470
} -result {}
test core-silent "a word that never drives is wrong in all eight bits of its three reads" -body {
    simulate core_silent.sp 24 7.470
} -result {}
test core-slow "a bit that enters its band 1.500 ns after SELB sets the read time" -body {
    simulate core_slow.sp 0 1.500
} -result {}
test core-slow-place "the slowest read names the word and bitline of the slow bit" -body {
    set folder [run_case core_slow.sp]
    set printed [measured $folder]
    file delete -force $folder
    dict get $printed where
} -match glob -result {word 6, RBL2 *}

# waveform lines with one column set to value from one time to another
proc hold {lines column from to value} {
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set t [lindex $words 0]
        if {$t > $from && $t < $to} {
            lset words $column $value
            set line [join $words " "]
        }
        lappend result $line
    }
    return $result
}

# a copy of the ideal run folder, spoiled one way at a time
proc spoiled {change} {
    global good
    set folder [fresh_folder]
    foreach file {core_reads.txt core_wave.txt} {
        file copy [file join $good $file] $folder
    }
    set wave [file join $folder core_wave.txt]
    set lines [split [string trimright [read_text $wave] \n] \n]
    set line [lindex $lines 100]
    switch -- $change {
        none {}
        no_wave {
            file delete $wave
        }
        no_reads {
            file delete [file join $folder core_reads.txt]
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
        no_select {
            # SELB3 held high through the read of word 3 at 112.5 ns
            write_text $wave [join [hold $lines 4 112.4e-9 120.1e-9 1.80000000e+00] \n]
        }
        no_pull {
            # RBL3 low before the read of word 3 (0x08) at 112.5 ns
            write_text $wave [join [hold $lines 12 110e-9 120.1e-9 0.00000000e+00] \n]
        }
        cut {
            set kept {}
            foreach line $lines {
                if {[lindex [regexp -all -inline {\S+} $line] 0] < 479e-9} {
                    lappend kept $line
                }
            }
            write_text $wave [join $kept \n]
        }
    }
    try {
        lassign [measure core $folder] code output message
    } finally {
        file delete -force $folder
    }
    return [list [expr {$code != 0}] [figure_lines $output] $message]
}

test core-folder-repaired "an unspoiled copy of the run folder is measured" -body {
    lassign [spoiled none] failed lines
    list $failed [llength $lines]
} -result {0 2}
test core-no-wave "a run folder without the waveform file is refused" -body {
    spoiled no_wave
} -match glob -result {1 {} {core: */core_wave.txt is missing or unreadable}}
test core-no-reads "a run folder without the read file is refused" -body {
    spoiled no_reads
} -match glob -result {1 {} {core: */core_reads.txt is missing or unreadable}}
test core-garbled "a garbled number in the waveform file is refused" -body {
    spoiled garbled
} -match glob -result {1 {} {core: */core_wave.txt: '*O*' is not a number}}
test core-short-line "a waveform line that lacks a column is refused" -body {
    spoiled short
} -match glob -result {1 {} {core: */core_wave.txt: unparsed line '*'}}
test core-nan "a NaN in the waveform file is refused" -body {
    spoiled nan
} -match glob -result {1 {} {core: */core_wave.txt: 'nan' is not a number}}
test core-no-select "a read whose SELB never falls in the waves is refused" -body {
    spoiled no_select
} -result {1 {} {core: SELB3 falls 0 times in its read from 112.500 to 120.000 ns}}
test core-no-pull "a bitline already at its read level when the pull lets go is refused" -body {
    spoiled no_pull
} -result {1 {} {core: RBL3 is at its level when the pull lets go at 112.500 ns, so the read of word 3 shows no drive}}
test core-cut "waves that end before the last read closes are refused" -body {
    spoiled cut
} -match glob -result {1 {} {core: the waves end at 47*.* ns, before the last read closes at 480.000 ns}}

# the tests share one interpreter, where retention.test keeps a good run
# of its own under the same name
file delete -force $good
unset good

cleanupTests
