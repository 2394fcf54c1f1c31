# number of violations in a detailed_route -output_drc report; an error for a
# missing file or a line that is not part of a violation entry
proc route_violations {path} {
    if {![file exists $path]} {
        error "no detailed-route report $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set count 0
    set entry 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:\s*\S} $line]} {
            incr count
            set entry 1
        } elseif {$entry && [regexp {^\s+(srcs:|bbox = |comment:|layer:)} $line]} {
            continue
        } else {
            error "$path line $number is not part of a violation entry: $line"
        }
    }
    return $count
}
