package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases runner]
source [file join $root tests bench.tcl]

# exit status and last line of the runner on a folder of cases
proc run_folder {name} {
    global root cases
    lassign [run_command [info nameofexecutable] [file join $root tests all.tcl] [file join $cases $name]] status output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test runner-clean "two passing files give their summed counts" -body {
    run_folder clean
} -result {0 {3 passed, 0 failed}}
test runner-failure "a failing test fails the run" -body {
    run_folder mixed
} -result {1 {3 passed, 1 failed}}
test runner-crash "a file that stops before its counts is a failure" -body {
    run_folder crash
} -result {1 {2 passed, 1 failed}}
test runner-skipped "a skipped test counts as a failed one" -body {
    run_folder skipped
} -result {1 {1 passed, 1 failed}}
test runner-empty "a folder without a test file fails" -body {
    run_folder none
} -match glob -result {1 {all.tcl: no test file in *}}

unset root cases
cleanupTests
