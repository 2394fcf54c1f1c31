package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# capacitances of a middle track, per um, from magic's extraction
proc middle_track {} {
    global root rcfile
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set out [file join $base inlat_word_wire_[pid]]
    file delete -force $out
    file mkdir $out
    set ::env(WIRE_OUT) $out
    exec magic -dnull -noconsole -rcfile $rcfile [file join $root tests cases word_wire.tcl] </dev/null >/dev/null 2>@1
    set path [file join $out word_wire.spice]
    if {![file readable $path]} {
        error "magic wrote no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    file delete -force $out
    set coupling {}
    set below {}
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f$} $line -> a b value]} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {$pair eq {T2 T3} || $pair eq {T3 T4}} {
            lappend coupling [expr {$value / 50.0}]
        } elseif {$pair eq {LI T3}} {
            lappend below [expr {$value / 50.0}]
        }
    }
    if {[llength $coupling] != 2 || [llength $below] != 1} {
        error "expected two neighbour and one li1 capacitance of T3 in $path"
    }
    return [list {*}$coupling {*}$below]
}

# the benches page takes 0.0978 fF/um to each neighbour and 0.0484 fF/um to li1
test word-wire-capacitance "a middle word-wire track has the capacitance that the pulse bench uses" -body {
    lassign [middle_track] left right below
    expr {abs($left - 0.0978) < 0.002 && abs($right - 0.0978) < 0.002 && abs($below - 0.0484) < 0.001}
} -result 1

cleanupTests
