# the script that sources these sets bench, which names it in messages

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

# the run folder: the first argument, or SIGNOFF_DIR as the sign-off sets it
proc run_folder {arguments} {
    if {[llength $arguments] && [lindex $arguments 0] ne ""} {
        return [lindex $arguments 0]
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "no run folder: give it as the argument or in SIGNOFF_DIR"
    }
    return $::env(SIGNOFF_DIR)
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "$path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

proc number {word where} {
    if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
        fail "$where: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# times at which a waveform crosses a level, by linear interpolation
proc crossings {time values level sense} {
    set found {}
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set before [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set after [expr {[lindex $values $i] - $level}]
        if {($sense eq "rise" && $before < 0 && $after >= 0)
                || ($sense eq "fall" && $before >= 0 && $after < 0)} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            lappend found [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
        }
    }
    return $found
}

# index of the last point at or before t
proc point_before {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $time $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc value_at {time values t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        fail [format "%.4f ns lies outside the simulated time" [expr {$t * 1e9}]]
    }
    set i [point_before $time $t]
    if {$i == [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc ns {t} {
    return [format %.3f [expr {$t * 1e9}]]
}

# a line of a run file, which must hold count words
proc fields {path line count} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != $count} {
        fail "$path: unparsed line '$line'"
    }
    return $words
}

# the supply of a run file's vdd line
proc supply {path line} {
    set value [number [lindex [fields $path $line 2] 1] $path]
    if {$value <= 0} {
        fail "$path: supply $value V is not positive"
    }
    return $value
}
