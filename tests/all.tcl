package require tcltest

set directory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $directory -singleproc 1 -verbose e

# the hook runs last for the whole run, so its counts are the totals
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
