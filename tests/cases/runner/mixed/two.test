package require tcltest
namespace import tcltest::*
test two-a "fails" -body {expr {2 * 2}} -result 5
test two-b "passes" -body {expr {2 * 3}} -result 6
cleanupTests
