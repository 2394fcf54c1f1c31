package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases block]
set fixtures [file join $root tests fixtures block]
source [file join $root block violations.tcl]

test block-violations-clean "an empty detailed-route report has no violation" -body {
    route_violations [file join $cases route_clean.drc]
} -result 0

test block-violations-one "one violation is counted" -body {
    route_violations [file join $cases route_1_violation.drc]
} -result 1

test block-violations-router "the report of a detailed route stopped after one iteration" -body {
    route_violations [file join $fixtures route_12_violations.drc]
} -result 12

test block-violations-missing "a missing report is an error" -body {
    route_violations [file join $cases no_such_report.drc]
} -returnCodes error -match glob -result "no detailed-route report *"

test block-violations-garbled "a line outside any violation entry is an error" -body {
    route_violations [file join $cases route_garbled.drc]
} -returnCodes error -match glob -result "*line 3 is not part of a violation entry: Number of violations = 1"

cleanupTests
