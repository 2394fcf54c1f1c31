package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases word_wire]

# exit code, figures and message of benches/word_wire.tcl
proc measure {row {latch latch.spice} {data D7}} {
    global root cases
    set command [list tclsh [file join $root benches word_wire.tcl] [file join $cases $row] \
        [file join $cases generator.spice] [file join $cases $latch] 2 $data]
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code [string trim $output]]
}

test word-wire-figures "the stand-in row gives its hand-computed loads" -body {
    measure row.spice
} -result {0 {wp_wire_to_wpb_fF = 1.9600
wp_wire_to_rest_fF = 3.3000
wp_resistance_ohm = 80.000
wpb_wire_to_wp_fF = 1.9600
wpb_wire_to_rest_fF = 4.6500
wpb_resistance_ohm = 70.000}}
test word-wire-garbled "a garbled resistance is refused" -body {
    measure garbled.spice
} -match glob -result {1 {word_wire: *garbled.spice: '4O' has an unknown scale}}
test word-wire-open "a far gate that no resistor reaches is refused" -body {
    measure open.spice
} -match glob -result {1 {word_wire: *open.spice: no resistor reaches wp__g on WP}}
test word-wire-missing "a missing latch netlist is refused" -body {
    measure row.spice absent.spice
} -match glob -result {1 {word_wire: *absent.spice is missing or unreadable}}
test word-wire-far-data "a far data net that no gate touches is refused" -body {
    measure row.spice latch.spice D9
} -match glob -result {1 {word_wire: *row.spice: no gate on WP beside D9}}

cleanupTests
