package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases second]
foreach part {template characterise verilog interpolation second second_energy} {
    source [file join $root inlat $part.tcl]
}
source [file join $root tests bench.tcl]

set corners [inlat::second::corners $root]
set typical [dict get $corners tt_025C_1v80]
set scratch [fresh_folder]

proc library {name} {
    global root cases
    if {[string match inlat__* $name]} {
        return [inlat::verilog::read_liberty [file join $root lib $name.lib]]
    }
    return [inlat::verilog::read_liberty [file join $cases $name]]
}

proc energy {corner_name {library_name ""}} {
    global root corners scratch
    if {$library_name eq ""} {
        set library_name inlat__$corner_name
    }
    set folder [file join $scratch $corner_name[file rootname $library_name]]
    return [inlat::second::energy::compare $root [library $library_name] $corner_name \
                [dict get $corners $corner_name] $folder]
}

# femtofarads by kind, to four places
proc femtofarads {kinds} {
    set result {}
    dict for {kind farad} $kinds {
        lappend result $kind [format %.4f [expr {$farad * 1e15}]]
    }
    return $result
}

proc standin {cell} {
    global cases typical
    return [inlat::second::energy::capacitors [file join $cases energy_standin.spice] $cell $typical]
}

# the library against the calculation
test second-energy-tt "the typical library's D cycle of Q against the extracted capacitances" -body {
    inlat::second::verdict [energy tt_025C_1v80] [file join $root signoff pending]
} -result pass
test second-energy-row "one row, in pJ, named for the corner" -body {
    set row [lindex [energy tt_025C_1v80] 0]
    list [dict get $row name] [dict get $row unit] [format %.6f [dict get $row stated]]
} -result {energy_hand_check_tt_025C_1v80 pJ 0.013518}

# the factor of 1.5, either way
test second-energy-inside-high "1.49 times the calculation holds" -body {
    lindex [inlat::second::energy::judge 0.0149 0.01] 0
} -result 1
test second-energy-past-high "1.51 times fails" -body {
    lindex [inlat::second::energy::judge 0.0151 0.01] 0
} -result 0
test second-energy-inside-low "1.49 times under holds" -body {
    lindex [inlat::second::energy::judge 0.01 0.0149] 0
} -result 1
test second-energy-past-low "1.51 times under fails" -body {
    lindex [inlat::second::energy::judge 0.01 0.0151] 0
} -result 0
test second-energy-sign "a negative figure against a positive one fails" -body {
    lindex [inlat::second::energy::judge -0.01 0.01] 0
} -result 0

# node a of the stand-in at tt, nfet bin nshort_model.48, VDD 1.8 V:
#   wiring C0 + C1 = 1.0 + 0.5 = 1.5 fF
#   gate, drain overlap of X0 to g: cgdo W = 2.449068e-10 F/m * 0.42 um = 0.1029 fF
#   junction of the drain to VGND, averaged over 0 to 1.8 V reverse bias
#   (Q(V) / V with Q = C0 pb / (1 - m) ((1 + V / pb)^(1 - m) - 1)):
#     area 0.1638 um2 * 1.35e-3 F/m2 = 0.22113 fF, pb 0.729, m 0.44, times 0.72820 = 0.16103 fF
#     sidewall (1.62 - 0.42) um * 3.67354e-11 F/m = 0.04408 fF, pb 0.2, m 0.0009, times 0.99860 = 0.04402 fF
#     gate edge 0.42 um * 2.38233e-10 F/m = 0.10006 fF, pb 0.95578, m 0.8, times 0.62626 = 0.06266 fF
#     sum 0.26771 fF
#   total 1.5 + 0.1029 + 0.2677 = 1.8706 fF
test second-energy-node-sum "the node sum of a stand-in node" -body {
    femtofarads [inlat::second::energy::node_total [standin energy_standin] a]
} -result {wiring 1.5000 gate 0.1029 junction 0.2677}
test second-energy-node-far "the same node by far node" -body {
    set result {}
    dict for {far kinds} [inlat::second::energy::node_sum [standin energy_standin] a] {
        lappend result $far [femtofarads $kinds]
    }
    lsort -stride 2 $result
} -result {VGND {wiring 1.0000 gate 0.0000 junction 0.2677} b {wiring 0.5000 gate 0.0000 junction 0.0000} g {wiring 0.0000 gate 0.1029 junction 0.0000}}
# the gate of X0 over its whole area to the body: epsrox e0 / toxe W L =
# 3.9 * 8.8542e-12 / 4.148e-9 F/m2 * 0.063 um2 = 0.5245 fF, and both overlaps
# of 0.1029 fF
test second-energy-gate "the gate node of the stand-in" -body {
    femtofarads [inlat::second::energy::node_total [standin energy_standin] g]
} -result {wiring 0.0000 gate 0.7302 junction 0.0000}
# a rising by VDD while b falls by VDD: 1.0 + 0.2677 to VGND, 0.5 twice
# to b and 0.1029 to g, 2.3706 fF, times 1.8 V squared 7.681 fJ
test second-energy-calculate "a capacitor to a node that falls counts twice" -body {
    set result [inlat::second::energy::calculate [standin energy_standin] {a} {a 1 b -1} 1.8]
    list [format %.4f [expr {[dict get $result capacitance] * 1e15}]] [format %.3f [expr {[dict get $result energy] * 1e15}]]
} -result {2.3706 7.681}

# library entries fail before anything else
test second-energy-missing "a D arc without fall_power fails" -body {
    list [catch {energy tt_025C_1v80 energy_missing.lib} message] $message \
        [file exists [file join $scratch tt_025C_1v80energy_missing]]
} -result {1 {inlat__latch_1/Q has 0 fall_power tables related D} 0}
test second-energy-garbled "a non-number in the compared entry fails" -body {
    list [catch {energy tt_025C_1v80 energy_garbled.lib} message] $message \
        [file exists [file join $scratch tt_025C_1v80energy_garbled]]
} -result {1 {fall_power of the internal power of inlat__latch_1/Q related D is '0.0x154', not a number} 0}

# netlist and kit
test second-energy-no-area "a device without AD fails" -body {
    standin energy_no_area
} -returnCodes error -match glob -result {*energy_standin.spice: device X0 has no AD}
test second-energy-no-section "a process that the kit's library lacks fails" -body {
    inlat::second::energy::kit {process zz vdd 1.8 temp 25}
} -returnCodes error -match glob -result {*sky130.lib.spice has no section .lib zz}
test second-energy-no-parameter "an expression on an undefined parameter fails" -body {
    inlat::second::energy::evaluate {{1e-9*no_such}} {} case
} -returnCodes error -result {case: parameter no_such is not defined in the kit's model files}

file delete -force $scratch
cleanupTests
