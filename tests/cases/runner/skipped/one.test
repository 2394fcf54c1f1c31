package require tcltest
namespace import tcltest::*
testConstraint never 0
test one-a "passes" -body {expr {1 + 1}} -result 2
test one-b "is skipped, its constraint unmet" -constraints never -body {expr {1 + 1}} -result 2
cleanupTests
