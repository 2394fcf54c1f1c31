package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases second]
foreach part {template characterise verilog interpolation second second_leakage} {
    source [file join $root inlat $part.tcl]
}
source [file join $root tests bench.tcl]

set corners [inlat::second::corners $root]
set scratch [fresh_folder]

proc leakage {corner_name {library_path ""} {netlist ""}} {
    global root corners scratch
    if {$library_path eq ""} {
        set library_path [file join $root lib inlat__$corner_name.lib]
    }
    set folder [file join $scratch $corner_name[file rootname [file tail $netlist]]]
    return [inlat::second::leakage::compare $root [inlat::verilog::read_liberty $library_path] $corner_name \
                [dict get $corners $corner_name] $folder $netlist]
}

# the library against quiet transients; the four states with CLK high
# stand on the pending list, their library figure being the settled one
test second-leakage-tt "the typical library's dynamic states against quiet transients" -body {
    inlat::second::verdict [leakage tt_025C_1v80] [file join $root signoff pending]
} -result {4 listed}
test second-leakage-ss "the slow library's dynamic states against quiet transients" -body {
    inlat::second::verdict [leakage ss_100C_1v60] [file join $root signoff pending]
} -result {4 listed}

# the factor of 1.5, either way
test second-leakage-inside-high "1.49 times the transient holds" -body {
    lindex [inlat::second::leakage::judge 1.49 1.0] 0
} -result 1
test second-leakage-past-high "1.51 times fails" -body {
    lindex [inlat::second::leakage::judge 1.51 1.0] 0
} -result 0
test second-leakage-inside-low "1.49 times under holds" -body {
    lindex [inlat::second::leakage::judge 1.0 1.49] 0
} -result 1
test second-leakage-past-low "1.51 times under fails" -body {
    lindex [inlat::second::leakage::judge 1.0 1.51] 0
} -result 0
test second-leakage-negative "a negative transient mean fails" -body {
    lindex [inlat::second::leakage::judge 0.2 -0.2] 0
} -result 0

# library entries
test second-leakage-missing "a state without leakage_power fails" -body {
    leakage tt_025C_1v80 [file join $cases leakage_missing.lib]
} -returnCodes error -result {inlat__dfxtp_1 has 0 leakage_power groups when "CLK&D&Q"}
test second-leakage-garbled "a non-number in a state's value fails" -body {
    leakage tt_025C_1v80 [file join $cases leakage_garbled.lib]
} -returnCodes error -result {leakage of inlat__dfxtp_1 when "CLK&D&Q" is '0.1n', not a number}

# stand-in flops
test second-leakage-lost "a flop that loses its state fails" -body {
    leakage tt_025C_1v80 "" [file join $cases flop_stuck.spice]
} -returnCodes error -match glob -result {inlat__dfxtp_1 leakage at tt_025C_1v80: Q is * V at the end of the stop of !CLK&!D&Q, so the state is lost}
test second-leakage-figure-lost "a deck output without a figure fails" -body {
    inlat::second::figures "figure power_0 1e-10\n" {power_0 output_0} case
} -returnCodes error -result {case: no output_0}

file delete -force $scratch
cleanupTests
