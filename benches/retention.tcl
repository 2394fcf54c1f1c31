#!/usr/bin/env tclsh

set bench retention
source [file join [file dirname [info script]] waveform.tcl]

# supply and the stops that the deck holds
proc read_run {path} {
    set run [dict create]
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            vdd {
                dict set run vdd [supply $path $line]
            }
            stops {
                fields $path $line 3
                foreach key {short long} word [lrange $words 1 2] {
                    set count [number $word $path]
                    if {$count != int($count) || $count < 1} {
                        fail "$path: '$line' has no stop count of 1 or more"
                    }
                    dict set run $key [expr {int($count)}]
                }
            }
            default {
                fail "$path: unparsed line '$line'"
            }
        }
    }
    foreach {key name} {vdd vdd short stops} {
        if {![dict exists $run $key]} {
            fail "$path has no $name line"
        }
    }
    return $run
}

# one time column, then CLK, D, and Q, first, second and third of each drive
set columns {clock data q1 first1 second1 third1 q2 first2 second2 third2}

proc read_wave {path} {
    global columns
    set width [expr {[llength $columns] + 1}]
    set wave [dict create time {}]
    foreach column $columns {
        dict set wave $column {}
    }
    set last -inf
    foreach line [read_lines $path] {
        set words [fields $path $line $width]
        set now [number [lindex $words 0] $path]
        if {$now < $last} {
            fail "$path: time runs back at $now s"
        }
        set last $now
        dict lappend wave time $now
        foreach column $columns word [lrange $words 1 end] {
            dict lappend wave $column [number $word $path]
        }
    }
    if {[llength [dict get $wave time]] < 2} {
        fail "$path holds fewer than two points"
    }
    return $wave
}

# least and greatest value from start to end, ends interpolated
proc extremes {time values start end} {
    set inside [list [value_at $time $values $start] [value_at $time $values $end]]
    set first [expr {[point_before $time $start] + 1}]
    set last [point_before $time $end]
    if {$last >= $first} {
        lappend inside {*}[lrange $values $first $last]
    }
    return [list [tcl::mathfunc::min {*}$inside] [tcl::mathfunc::max {*}$inside]]
}

proc first_after {times t} {
    foreach candidate $times {
        if {$candidate > $t} {
            return $candidate
        }
    }
    return ""
}

proc last_before {times t} {
    set found ""
    foreach candidate $times {
        if {$candidate < $t} {
            set found $candidate
        }
    }
    return $found
}

set directory [run_folder $argv]

set run [read_run [file join $directory retention_run.txt]]
set vdd [dict get $run vdd]
set half [expr {$vdd / 2.0}]
set wave [read_wave [file join $directory retention_wave.txt]]
set time [dict get $wave time]
set clock [dict get $wave clock]
set data [dict get $wave data]

# stops from the CLK phases, over 15 ns a stop and over 500 ns a long stop
set rises [crossings $time $clock $half rise]
set falls [crossings $time $clock $half fall]
set edges {}
foreach t $rises {
    lappend edges [list $t rise]
}
foreach t $falls {
    lappend edges [list $t fall]
}
set edges [lsort -real -index 0 $edges]

set stops {}
set long_stops {}
for {set i 1} {$i < [llength $edges]} {incr i} {
    lassign [lindex $edges [expr {$i - 1}]] start kind
    set end [lindex $edges $i 0]
    set length [expr {$end - $start}]
    if {$length <= 15e-9} {
        continue
    }
    if {$kind eq "rise"} {
        set capture $start
        set next [first_after $rises $end]
    } else {
        set capture [last_before $rises $start]
        set next $end
    }
    if {$capture eq "" || $next eq ""} {
        fail "the stop from [ns $start] ns lacks a rising CLK edge before or after it"
    }
    set stop [dict create phase [expr {$kind eq "rise" ? "high" : "low"}] \
        capture $capture start $start end $end next $next]
    if {$length > 500e-9} {
        if {$kind ne "rise"} {
            fail "the long stop from [ns $start] ns has CLK low"
        }
        lappend long_stops $stop
    } else {
        lappend stops $stop
    }
}
if {[llength $stops] != [dict get $run short] || [llength $long_stops] != [dict get $run long]} {
    fail "found [llength $stops] stops and [llength $long_stops] long stops, the deck holds\
        [dict get $run short] and [dict get $run long]"
}

proc captured {t} {
    global time data half
    return [expr {[value_at $time $data $t] > $half}]
}

# Q on the side of half VDD that the captured value gives
proc q_wrong {q from to value} {
    global time half
    lassign [extremes $time $q $from $to] low high
    return [expr {$value ? $low <= $half : $high >= $half}]
}

proc q_wrong_after {q edge} {
    set t [expr {$edge + 2e-9}]
    return [q_wrong $q $t $t [captured $edge]]
}

# Each window starts 1 ns after the edge that begins the stopped phase, not at
# the edge or the D switch, because the stage that the edge drives is still
# settling there. second is precharged from the falling edge on, and third of
# drive 2 takes about 200 ps to fall at ss.
set settle 1e-9

set figures {}
foreach drive {1 2} {
    set q [dict get $wave q$drive]
    # a node that stays beyond its level, as CLK can lift a precharged one,
    # counts as 0
    set worst [dict create first 0.0 second 0.0 third 0.0]
    set q_errors 0
    foreach stop $stops {
        dict with stop {}
        set value [captured $capture]
        if {$phase eq "high"} {
            set levels [list first [expr {!$value}] second $value third [expr {!$value}]]
        } else {
            set levels [list second 1 third [expr {!$value}]]
        }
        dict for {node level} $levels {
            lassign [extremes $time [dict get $wave $node$drive] [expr {$start + $settle}] $end] low high
            set excursion [expr {$level ? $vdd - $low : $high}]
            if {$excursion > [dict get $worst $node]} {
                dict set worst $node $excursion
            }
        }
        incr q_errors [q_wrong $q [expr {$capture + $settle}] $end $value]
        incr q_errors [q_wrong_after $q $next]
    }

    set high_stop_errors 0
    foreach stop $long_stops {
        dict with stop {}
        incr high_stop_errors [q_wrong $q [expr {$capture + $settle}] $end [captured $capture]]
        set edge $end
        foreach count {1 2} {
            set edge [first_after $rises $edge]
            if {$edge eq ""} {
                fail "fewer than two rising CLK edges follow the long stop from [ns $start] ns"
            }
            incr high_stop_errors [q_wrong_after $q $edge]
        }
    }

    lappend figures [format "droop_pct = %.3f" [expr {100.0 * [tcl::mathfunc::max {*}[dict values $worst]] / $vdd}]]
    foreach node {first second third} {
        lappend figures [format "droop_%s_pct = %.3f" $node [expr {100.0 * [dict get $worst $node] / $vdd}]]
    }
    lappend figures "q_errors = $q_errors" "high_stop_errors = $high_stop_errors"
}
puts [join $figures \n]
