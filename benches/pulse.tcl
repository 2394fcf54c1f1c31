#!/usr/bin/env tclsh

set bench pulse
source [file join [file dirname [info script]] waveform.tcl]

# supply, segments and search results
proc read_search {path} {
    set search [dict create segments {}]
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            vdd {
                dict set search vdd [supply $path $line]
            }
            segment {
                fields $path $line 5
                lassign $words - name file start end
                if {![regexp {^[A-Za-z0-9_.]+$} $file]} {
                    fail "$path: '$file' is no file of the run folder"
                }
                set segment [list $file [number $start $path] [number $end $path]]
                if {[dict exists $search segments $name]} {
                    dict set search segments $name [concat [dict get $search segments $name] [list $segment]]
                } else {
                    dict set search segments $name [list $segment]
                }
            }
            least_one - least_zero {
                fields $path $line 3
                set written [number [lindex $words 2] $path]
                if {$written != 0 && $written != 1} {
                    fail "$path: '$line' has no written flag of 0 or 1"
                }
                dict set search [lindex $words 0] [list [number [lindex $words 1] $path] [expr {int($written)}]]
            }
            default {
                fail "$path: unparsed line '$line'"
            }
        }
    }
    foreach key {vdd least_one least_zero} {
        if {![dict exists $search $key]} {
            fail "$path has no $key line"
        }
    }
    foreach name {enabled disabled low_phase hold_window} {
        if {![dict exists $search segments $name]} {
            fail "$path has no segment $name"
        }
    }
    return $search
}

# columns of wrdata: time and value for each of CLK, EN, WP and WPB
proc read_wave {path} {
    set time {}
    set clock {}
    set enable {}
    set wp {}
    set wpb {}
    set last -inf
    foreach line [read_lines $path] {
        set words [fields $path $line 8]
        set now [number [lindex $words 0] $path]
        if {$now < $last} {
            fail "$path: time runs back at $now s"
        }
        set last $now
        lappend time $now
        foreach column {clock enable wp wpb} index {1 3 5 7} {
            lappend $column [number [lindex $words $index] $path]
        }
    }
    if {[llength $time] < 2} {
        fail "$path holds fewer than two points"
    }
    return [list $time $clock $enable $wp $wpb]
}

# intervals in which a waveform lies above (or below) a level
proc intervals {time values level side} {
    set start_sense [expr {$side eq "above" ? "rise" : "fall"}]
    set end_sense [expr {$side eq "above" ? "fall" : "rise"}]
    set first [lindex $values 0]
    set inside [expr {$side eq "above" ? $first >= $level : $first < $level}]
    set edges {}
    foreach t [crossings $time $values $level $start_sense] {
        lappend edges [list $t start]
    }
    foreach t [crossings $time $values $level $end_sense] {
        lappend edges [list $t end]
    }
    set result {}
    set open [expr {$inside ? [lindex $time 0] : ""}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge t kind
        if {$kind eq "start" && $open eq ""} {
            set open $t
        } elseif {$kind eq "end" && $open ne ""} {
            lappend result [list $open $t]
            set open ""
        }
    }
    if {$open ne ""} {
        lappend result [list $open [lindex $time end]]
    }
    return $result
}

proc overlap {first second} {
    set result {}
    foreach a $first {
        foreach b $second {
            set start [expr {max([lindex $a 0], [lindex $b 0])}]
            set end [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$end > $start} {
                lappend result [list $start $end]
            }
        }
    }
    return [lsort -real -index 0 $result]
}

proc within {pulses start end} {
    set result {}
    foreach pulse $pulses {
        set t [lindex $pulse 0]
        if {$t >= $start && $t < $end} {
            lappend result $pulse
        }
    }
    return $result
}

set directory [run_folder $argv]

set search [read_search [file join $directory pulse_search.txt]]
set vdd [dict get $search vdd]
set half [expr {$vdd / 2.0}]

# a pulse is the time in which WP is above half VDD and WPB below it
set waves [dict create]
dict for {name segments} [dict get $search segments] {
    foreach segment $segments {
        set file [lindex $segment 0]
        if {[dict exists $waves $file]} {
            continue
        }
        lassign [read_wave [file join $directory $file]] time clock - wp wpb
        dict set waves $file time $time
        dict set waves $file wp $wp
        dict set waves $file wpb $wpb
        dict set waves $file falls [crossings $time $clock $half fall]
        dict set waves $file pulses [overlap [intervals $time $wp $half above] [intervals $time $wpb $half below]]
    }
}

proc count_in {name} {
    global search waves
    set count 0
    foreach segment [dict get $search segments $name] {
        lassign $segment file start end
        incr count [llength [within [dict get $waves $file pulses] $start $end]]
    }
    return $count
}

# enabled: each falling edge owns the pulses that start from it to the next
# one; pulses before the first edge count against the first
if {[llength [dict get $search segments enabled]] != 1} {
    fail "the enabled segment must lie in one run"
}
lassign [lindex [dict get $search segments enabled] 0] file start end
set pulses [dict get $waves $file pulses]
set edges [within [lmap t [dict get $waves $file falls] {list $t}] $start $end]
if {![llength $edges]} {
    fail "no falling CLK edge in the enabled segment"
}
set counts {}
set widths {}
set late 0.0
set edge_count [llength $edges]
for {set i 0} {$i < $edge_count} {incr i} {
    set fall [lindex $edges $i 0]
    set from [expr {$i == 0 ? $start : $fall}]
    set to [expr {$i + 1 < $edge_count ? [lindex $edges [expr {$i + 1}] 0] : $end}]
    set own [within $pulses $from $to]
    lappend counts [llength $own]
    foreach pulse $own {
        lappend widths [expr {[lindex $pulse 1] - [lindex $pulse 0]}]
        set late [expr {max($late, [lindex $pulse 1] - $fall)}]
    }
}

# the count furthest from one, the larger on a tie
set count_enabled [lindex $counts 0]
foreach count $counts {
    set distance [expr {abs($count - 1)}]
    set worst [expr {abs($count_enabled - 1)}]
    if {$distance > $worst || ($distance == $worst && $count > $count_enabled)} {
        set count_enabled $count
    }
}
set width [expr {[llength $widths] ? [tcl::mathfunc::min {*}$widths] : 0.0}]

set count_disabled [count_in disabled]
set peak 0.0
foreach segment [dict get $search segments disabled] {
    lassign $segment file start end
    foreach t [dict get $waves $file time] high [dict get $waves $file wp] low [dict get $waves $file wpb] {
        if {$t >= $start && $t < $end} {
            set peak [expr {max($peak, abs($high), abs($vdd - $low))}]
        }
    }
}
set count_low_phase [count_in low_phase]
set count_hold_window [count_in hold_window]

# least write pulse: the larger of the two, and none if either latch was
# not written by the widest pulse tried
lassign [dict get $search least_one] least_one written_one
lassign [dict get $search least_zero] least_zero written_zero
set least [expr {max($least_one, $least_zero)}]
if {$written_one && $written_zero && $least > 0} {
    set margin [expr {$width / $least}]
} else {
    set margin 0.0
}

puts [format "width_ps = %.2f" [expr {$width * 1e12}]]
puts [format "least_one_ps = %.2f" [expr {$least_one * 1e12}]]
puts [format "least_zero_ps = %.2f" [expr {$least_zero * 1e12}]]
puts [format "least_write_ps = %.2f" [expr {$least * 1e12}]]
puts [format "margin_ratio = %.4f" $margin]
puts [format "end_ns = %.4f" [expr {$late * 1e9}]]
puts "count_enabled = $count_enabled"
puts "count_disabled = $count_disabled"
puts [format "disabled_peak_pct = %.3f" [expr {100.0 * $peak / $vdd}]]
puts "count_low_phase = $count_low_phase"
puts "count_hold_window = $count_hold_window"
