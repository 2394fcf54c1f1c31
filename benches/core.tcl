#!/usr/bin/env tclsh

set bench core
source [file join [file dirname [info script]] waveform.tcl]

# supply and the reads that the deck made
proc read_plan {path} {
    set plan [dict create reads {}]
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            vdd {
                dict set plan vdd [supply $path $line]
            }
            read {
                fields $path $line 5
                lassign $words - word value open close
                if {![regexp {^[0-7]$} $word] || ![string is integer -strict $value]
                        || $value < 0 || $value > 255} {
                    fail "$path: '$line' has no word of 0 to 7 and value of 0 to 255"
                }
                set open [number $open $path]
                set close [number $close $path]
                if {$close <= $open} {
                    fail "$path: '$line' closes before it opens"
                }
                dict lappend plan reads [list $word $value $open $close]
            }
            default {
                fail "$path: unparsed line '$line'"
            }
        }
    }
    if {![dict exists $plan vdd]} {
        fail "$path has no vdd line"
    }
    if {![llength [dict get $plan reads]]} {
        fail "$path holds no read"
    }
    return $plan
}

# one time column, then SELB0 to SELB7 and RBL0 to RBL7
proc read_wave {path} {
    set wave [dict create time {}]
    for {set i 0} {$i < 8} {incr i} {
        dict set wave selb$i {}
        dict set wave rbl$i {}
    }
    set last -inf
    foreach line [read_lines $path] {
        set words [fields $path $line 17]
        set now [number [lindex $words 0] $path]
        if {$now < $last} {
            fail "$path: time runs back at $now s"
        }
        set last $now
        dict lappend wave time $now
        for {set i 0} {$i < 8} {incr i} {
            dict lappend wave selb$i [number [lindex $words [expr {$i + 1}]] $path]
            dict lappend wave rbl$i [number [lindex $words [expr {$i + 9}]] $path]
        }
    }
    if {[llength [dict get $wave time]] < 2} {
        fail "$path holds fewer than two points"
    }
    return $wave
}

# Time at which a bitline last enters the band around level before close,
# searched back to open, or "" if it lies outside the band at close. A bitline
# already inside the band at open was not held by the pull, so that read
# shows no drive and the run fails.
proc settled {time values level band open close} {
    if {abs([value_at $time $values $close] - $level) > $band} {
        return ""
    }
    set i [point_before $time $close]
    while {[lindex $time $i] >= $open} {
        set v0 [lindex $values $i]
        if {abs($v0 - $level) > $band} {
            set t0 [lindex $time $i]
            set t1 [lindex $time [expr {$i + 1}]]
            set v1 [lindex $values [expr {$i + 1}]]
            set edge [expr {$v0 > $level ? $level + $band : $level - $band}]
            return [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
        }
        incr i -1
        if {$i < 0} {
            break
        }
    }
    return open
}

set directory [run_folder $argv]

set plan [read_plan [file join $directory core_reads.txt]]
set vdd [dict get $plan vdd]
set half [expr {$vdd / 2.0}]
set band [expr {0.1 * $vdd}]
set wave [read_wave [file join $directory core_wave.txt]]
set time [dict get $wave time]

set last_close [tcl::mathfunc::max {*}[lmap read [dict get $plan reads] {lindex $read 3}]]
if {[lindex $time end] < $last_close} {
    fail "the waves end at [ns [lindex $time end]] ns, before the last read closes at [ns $last_close] ns"
}

# SELB must fall exactly once in each read; a read that the waves lack is a
# fault of the run, not of the core
set falls [dict create]
for {set word 0} {$word < 8} {incr word} {
    dict set falls $word [crossings $time [dict get $wave selb$word] $half fall]
}
set errors 0
set slowest 0.0
set where ""
foreach read [dict get $plan reads] {
    lassign $read word value open close
    set inside {}
    foreach t [dict get $falls $word] {
        if {$t >= $open && $t <= $close} {
            lappend inside $t
        }
    }
    if {[llength $inside] != 1} {
        fail "SELB$word falls [llength $inside] times in its read from [ns $open] to [ns $close] ns"
    }
    set start [lindex $inside 0]

    # a wrong bit counts as read in the whole window
    for {set bit 0} {$bit < 8} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? 0.0 : $vdd}]
        set entry [settled $time [dict get $wave rbl$bit] $level $band $open $close]
        if {$entry eq "open"} {
            fail "RBL$bit is at its level when the pull lets go at [ns $open] ns, so the read of word $word shows no drive"
        }
        if {$entry eq ""} {
            incr errors
            set entry $close
        }
        if {$entry - $start > $slowest} {
            set slowest [expr {$entry - $start}]
            set where "word $word, RBL$bit [expr {$level > 0 ? "rising" : "falling"}]"
        }
    }
}

puts "errors = $errors"
puts [format "read_ns = %.4f" [expr {$slowest * 1e9}]]
puts "slowest read: $where"
