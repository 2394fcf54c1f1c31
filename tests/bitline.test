package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases bitline]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests bitline]
set kit_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set kit_tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
file mkdir $scratch

source [file join $root tests bench.tcl]

# exit status and output lines of the measurement on data0/Q of the wire
# case, with the scratch and case folders left out of paths; later
# arguments replace the defaults
proc bitline {netlist args} {
    global root python scratch cases kit_lef kit_tech
    lassign [run_command $python [file join $root inlat bitline.py] --folder $cases --top inlat_case_top \
                 --net data0/Q --netlist $netlist --lef $kit_lef --tech $kit_tech \
                 --scratch [file join $scratch run] {*}$args] status output
    set output [string map [list $scratch/ "" $cases/ ""] $output]
    return [list $status {*}[split [string trim $output] \n]]
}

# status and last line
proc verdict {result} {
    return [list [lindex $result 0] [lindex $result end]]
}

# part name and quantity of each line of the hand calculation
proc quantities {result} {
    set found {}
    foreach line [lrange $result 2 end] {
        if {[regexp {^  (\S+(?: \S+)*?)\s{2,}(.*?)\s+x } $line -> name quantity]} {
            lappend found [list $name [string trim $quantity]]
        }
    }
    return $found
}

# the hand figure of the wire case, from a run on the case's own netlist
proc hand_total {} {
    global cases
    set result [bitline [file join $cases case.spice]]
    if {![regexp {^hand total = ([0-9.]+) fF$} [lsearch -inline [lrange $result 1 end] {hand total*}] -> figure]} {
        error "no hand total in: $result"
    }
    return $figure
}

# a netlist with one capacitor on data0/Q of FACTOR times the hand figure
proc scaled_netlist {name factor} {
    global scratch
    set path [file join $scratch $name.spice]
    write_text $path [format "* %s times the hand figure\nC1 data0/Q VGND %.6ff\n" $factor [expr {[hand_total] * $factor}]]
    return $path
}

test bitline-geometry "the wire case gives its drawn areas, perimeters, cut and crossing" -body {
    quantities [bitline [file join $cases case.spice]]
} -result {{{met1 area} {0.1976 um2}} {{met1 perimeter} {2.040 um}} {{met2 area} {2.8312 um2}} {{met2 perimeter} {40.520 um}} {{via cuts} {1 via1}} {{met2 over met1} {1 crossing, 0.0196 um2}}}
test bitline-extracted "every capacitor on the net is summed, and those to VGND apart" -body {
    set result [bitline [file join $cases case.spice]]
    list [lindex $result 0] {*}[lsearch -all -inline [lrange $result 1 end] extracted*]
} -result {0 {extracted total = 2.0000 fF (4 capacitors on data0/Q in case.spice)} {extracted to VGND = 1.2000 fF}}

# the factor of 2
test bitline-above-inside "an extracted figure 1.99 times the hand figure passes" -body {
    verdict [bitline [scaled_netlist above_inside 1.99]]
} -result {0 {bitline: pass, within a factor of 2}}
test bitline-above-past "an extracted figure 2.01 times the hand figure fails" -body {
    verdict [bitline [scaled_netlist above_past 2.01]]
} -result {1 {bitline: FAIL, hand and extracted figures are a factor of 2 or more apart}}
test bitline-below-inside "an extracted figure of the hand figure over 1.99 passes" -body {
    verdict [bitline [scaled_netlist below_inside [expr {1 / 1.99}]]]
} -result {0 {bitline: pass, within a factor of 2}}
test bitline-below-past "an extracted figure of the hand figure over 2.01 fails" -body {
    verdict [bitline [scaled_netlist below_past [expr {1 / 2.01}]]]
} -result {1 {bitline: FAIL, hand and extracted figures are a factor of 2 or more apart}}

# inputs
test bitline-netlist-missing "a missing netlist fails" -body {
    bitline [file join $cases none.spice]
} -result {1 {bitline: FAIL, no netlist none.spice}}
test bitline-netlist-garbled "a garbled capacitor line fails" -body {
    bitline [file join $cases garbled.spice]
} -result {1 {bitline: FAIL, garbled.spice:4: not 'Cn NODE NODE VALUE': C2 WP data0/Q 0.5x **FLOATING}}
test bitline-netlist-net "a net with no capacitor in the netlist fails" -body {
    bitline [file join $cases other.spice]
} -result {1 {bitline: FAIL, net data0/Q not found in other.spice: no capacitor on it}}
test bitline-layout-net "a net with no label in the layout fails" -body {
    bitline [file join $cases other.spice] --net data1/Q
} -result {1 {bitline: FAIL, net data1/Q not found in the layout: no label data1.Q in run/inlat_case_top_flat.mag}}
test bitline-layout-missing "a missing top cell fails" -body {
    bitline [file join $cases case.spice] --top inlat_case_none
} -result {1 {bitline: FAIL, no layout inlat_case_none.mag}}
test bitline-lef-key "a tech LEF whose met2 has no EDGECAPACITANCE fails" -body {
    set inside 0
    set kept {}
    foreach line [split [read_text $kit_lef] \n] {
        if {[regexp {^LAYER met2\s*$} $line]} {
            set inside 1
        } elseif {[regexp {^END met2\s*$} $line]} {
            set inside 0
        }
        if {!($inside && [regexp {^\s*EDGECAPACITANCE} $line])} {
            lappend kept $line
        }
    }
    write_text [file join $scratch no_edge.tlef] [join $kept \n]
    bitline [file join $cases case.spice] --lef [file join $scratch no_edge.tlef]
} -result {1 {bitline: FAIL, no_edge.tlef: LAYER met2 has no EDGECAPACITANCE}}
test bitline-tech-missing "a missing magic technology file fails" -body {
    bitline [file join $cases case.spice] --tech [file join $scratch nokit.tech]
} -result {1 {bitline: FAIL, no magic technology file nokit.tech}}

unset cases python scratch kit_lef kit_tech
cleanupTests
