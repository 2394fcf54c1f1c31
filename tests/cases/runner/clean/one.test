package require tcltest
namespace import tcltest::*
test one-a "passes" -body {expr {1 + 1}} -result 2
test one-b "passes" -body {string length abc} -result 3
cleanupTests
