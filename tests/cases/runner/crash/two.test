package require tcltest
namespace import tcltest::*
test two-a "passes" -body {expr {2 * 2}} -result 4
error "the file stops before its counts"
cleanupTests
