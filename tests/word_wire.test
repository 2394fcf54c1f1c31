package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases word_wire]

source [file join $root tests bench.tcl]

# exit code, figures and message of benches/word_wire.tcl on a stand-in row
# of two latches
proc wire {row {latch latch.spice} {data D7}} {
    global cases
    lassign [measure word_wire [file join $cases $row] [file join $cases generator.spice] \
        [file join $cases $latch] 2 $data] code output message
    return [list $code [string trim $output] $message]
}

test word-wire-figures "the stand-in row gives its hand-computed loads" -body {
    wire row.spice
} -result {0 {wp_wire_to_wpb_fF = 1.9600
wp_wire_to_rest_fF = 3.3000
wp_resistance_ohm = 80.000
wpb_wire_to_wp_fF = 1.9600
wpb_wire_to_rest_fF = 4.6500
wpb_resistance_ohm = 70.000} {}}
test word-wire-garbled "a garbled resistance is refused" -body {
    wire garbled.spice
} -match glob -result {1 {} {word_wire: *garbled.spice: '4O' has an unknown scale}}
test word-wire-open "a far gate that no resistor reaches is refused" -body {
    wire open.spice
} -match glob -result {1 {} {word_wire: *open.spice: no resistor reaches wp__g on WP}}
test word-wire-missing "a missing latch netlist is refused" -body {
    wire row.spice absent.spice
} -match glob -result {1 {} {word_wire: *absent.spice is missing or unreadable}}
test word-wire-far-data "a far data net that no gate touches is refused" -body {
    wire row.spice latch.spice D9
} -match glob -result {1 {} {word_wire: *row.spice: no gate on WP beside D9}}

cleanupTests
