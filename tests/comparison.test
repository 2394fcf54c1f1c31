package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases comparison]
source [file join $root tests bench.tcl]

# status and the figures of the table's rows, each row as one list
proc compare {args} {
    global root cases
    lassign [run_command [info nameofexecutable] [file join $root mk comparison.tcl] \
                 [file join $cases ours.lib] [file join $cases kit.lib] {*}$args] status output
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^   \* - (.*)$} $line -> first]} {
            lappend rows [list $first]
        } elseif {[regexp {^     - (.*)$} $line -> value] && [llength $rows]} {
            lset rows end [concat [lindex $rows end] [list $value]]
        }
    }
    return [list $status [lrange $rows 1 end] [lindex [split [string trim $output] \n] end]]
}

# ours_rise_slow: arc B is slower than A, rise slower than fall, and B's
# fall transition slower than its rise; ours_fall_slow: one arc whose fall
# is the slower delay and rise the slower transition
test comparison-rise-slower "the slowest delay over arcs and edges, rise first" -body {
    lrange [compare ours_rise_slow=kit_one] 0 1
} -result {0 {{ours_rise_slow 2.00 3.00 90 55 3.00} {kit_one 4.00 2.00 100 50 4.00} {ratio 0.50 1.50 0.90 1.10 0.75}}}
test comparison-fall-slower "the slowest delay and transition, fall first" -body {
    lrange [compare ours_fall_slow=kit_one] 0 1
} -result {0 {{ours_fall_slow 3.00 4.00 120 70 4.00} {kit_one 4.00 2.00 100 50 4.00} {ratio 0.75 2.00 1.20 1.40 1.00}}}
test comparison-garbled "a table entry that is no number fails" -body {
    lindex [compare ours_rise_slow=kit_garbled] 0
} -result 1
test comparison-missing-cell "a cell missing from its library fails" -body {
    list [lindex [compare ours_rise_slow=kit_none] 0] [lindex [compare ours_rise_slow=kit_none] 2]
} -result {1 {comparison: no cell kit_none in library kit}}
test comparison-pair "a pair without its = fails" -body {
    list [lindex [compare ours_rise_slow] 0] [lindex [compare ours_rise_slow] 2]
} -result {1 {comparison: 'ours_rise_slow' is not OUR_CELL=KIT_CELL}}
test comparison-missing-library "a missing library fails" -body {
    lindex [run_command [info nameofexecutable] [file join $root mk comparison.tcl] \
                [file join $cases none.lib] [file join $cases kit.lib] ours_rise_slow=kit_one] 0
} -result 1

unset root cases
cleanupTests
