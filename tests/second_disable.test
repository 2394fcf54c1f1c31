package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases second]
foreach part {template characterise verilog interpolation second second_disable} {
    source [file join $root inlat $part.tcl]
}
source [file join $root tests bench.tcl]

set corners [inlat::second::corners $root]
set scratch [fresh_folder]

proc library {name} {
    global root cases
    if {[string match inlat__* $name]} {
        return [inlat::verilog::read_liberty [file join $root lib $name.lib]]
    }
    return [inlat::verilog::read_liberty [file join $cases $name]]
}

proc disable {corner_name {library_name ""} {netlist ""}} {
    global root corners scratch
    if {$library_name eq ""} {
        set library_name inlat__$corner_name
    }
    set folder [file join $scratch $corner_name[file rootname [file tail $netlist]]]
    return [inlat::second::disable::compare $root [library $library_name] $corner_name \
                [dict get $corners $corner_name] $folder $netlist]
}

# the library against Z's current
test second-disable-tt "the typical library's disable arc against Z's current" -body {
    inlat::second::verdict [disable tt_025C_1v80] [file join $root signoff pending]
} -result pass
test second-disable-ss "the slow library's disable arc against Z's current" -body {
    inlat::second::verdict [disable ss_100C_1v60] [file join $root signoff pending]
} -result pass

# the factor of 1.6, either way
test second-disable-inside-high "1.59 times the second simulation holds" -body {
    lindex [inlat::second::disable::judge 0.0795 0.05] 0
} -result 1
test second-disable-past-high "1.61 times fails" -body {
    lindex [inlat::second::disable::judge 0.0805 0.05] 0
} -result 0
test second-disable-inside-low "1.59 times under holds" -body {
    lindex [inlat::second::disable::judge 0.05 0.0795] 0
} -result 1
test second-disable-past-low "1.61 times under fails" -body {
    lindex [inlat::second::disable::judge 0.05 0.0805] 0
} -result 0
test second-disable-sign "a negative figure against a positive one fails" -body {
    lindex [inlat::second::disable::judge -0.03 0.03] 0
} -result 0

# library entries
test second-disable-missing "a disable arc without cell_fall fails" -body {
    disable tt_025C_1v80 disable_missing.lib
} -returnCodes error -match glob -result {no table cell_fall in the three_state_disable timing group*}
test second-disable-garbled "a non-number in the compared entry fails" -body {
    disable tt_025C_1v80 disable_garbled.lib
} -returnCodes error -match glob -result {*holds "0.0x35" at index 3 3, which is not a number}

# stand-in drivers
test second-disable-open "a driver that holds no current fails" -body {
    disable tt_025C_1v80 "" [file join $cases rdrv_open.spice]
} -returnCodes error -match glob -result {*holds Z low with * A, no current}
test second-disable-stuck "a driver that never lets go fails" -body {
    disable tt_025C_1v80 "" [file join $cases rdrv_stuck.spice]
} -returnCodes error -match glob -result {inlat__rdrv_1 disable at tt_025C_1v80: the measure of low_delay failed}
test second-disable-no-netlist "a missing netlist fails" -body {
    disable tt_025C_1v80 "" [file join $cases absent.spice]
} -returnCodes error -match glob -result {no netlist *absent.spice*}
test second-disable-figure-lost "a deck output without a figure fails" -body {
    inlat::second::figures "figure low_held 1e-5\nfigure low_delay 5e-11\n" {low_held low_delay high_held high_delay} case
} -returnCodes error -result {case: no high_held}
test second-disable-figure-garbled "a garbled figure line fails" -body {
    inlat::second::figures "figure low_held 1e-5 A\n" {low_held} case
} -returnCodes error -result {case: garbled line 'figure low_held 1e-5 A'}

file delete -force $scratch
cleanupTests
