package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# each probe runs one script in a fresh batch magic
proc probe {script} {
    global root cases rcfile
    set ::env(PROBE_SCRIPT) $script
    set ::env(PROBE_BUILD) [file join $cases probe]
    set output [exec magic -dnull -noconsole -rcfile $rcfile [file join $cases layout_probe.tcl] </dev/null 2>@1]
    if {![regexp -line {^PROBE (OK|ERROR): (.*)$} $output -> outcome message]} {
        return "no outcome from magic"
    }
    return "$outcome: $message"
}

test frame-inverter "a cell whose schematic keeps the device rules is framed" -body {
    probe {inlat::layout::frame test_inverter 3}
} -result {OK: }
test frame-missing "a cell without a schematic netlist is refused" -body {
    probe {inlat::layout::frame test_absent 3}
} -match glob -result {ERROR: *test_absent.spice is missing or unreadable}
test frame-hvt "a schematic with a high-threshold pfet is refused" -body {
    probe {inlat::layout::frame test_hvt 3}
} -match glob -result {ERROR: XM1 is a sky130_fd_pr__pfet_01v8_hvt*}
test pin-row-six "a pin on row 6 is refused in the layout" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::pin A 0 6}
} -match glob -result {ERROR: *rows 0 and 6 touch the li1 rails}
test pin-row-zero "a pin on row 0 is refused in the layout" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::pin Y 2 0 output}
} -match glob -result {ERROR: *rows 0 and 6 touch the li1 rails}
test pin-foreign "a pin that is no port of the schematic is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::pin B 1 2}
} -match glob -result {ERROR: B is not a port of the schematic (A VGND VPWR Y)}
test pin-outside "a pin past the cell's right edge is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::pin A 3 2}
} -match glob -result {ERROR: pin A at column 3 lies outside the 1.380 um cell}
test diffusion-band "a diffusion 0.005 um past its band is refused in the layout" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::diffusion n 0.135 1.0 0.235 0.765}
} -match glob -result {ERROR: n diffusion 0.235 to 0.765 um leaves its band*}
test shape-off-grid "a shape off the manufacturing grid is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::paint locali 0.1 0.5 0.2721 0.7}
} -match glob -result {ERROR: x1 0.2721 um is off the 0.005 um manufacturing grid}
test shape-empty "an empty shape is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::paint locali 0.3 0.5 0.2 0.7}
} -match glob -result {ERROR: empty locali rectangle*}

test group-pitch "a contacted slot sets gates 0.43 um apart and an inner one 0.36 um" -body {
    probe {
        inlat::layout::frame test_inverter 4
        set places [inlat::layout::group 0.135 {0.42 0.42} {{A A} {gate first} {"" ""} {gate second} {Y Y 0 out} {gate third} {B B}}]
        list [dict get $places first] [dict get $places second] [dict get $places third] [dict get $places out] [dict get $places right]
    }
} -result {OK: 0.475 0.835 1.265 1.050 1.605}
test group-gate-first "a diffusion group that starts with a gate is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::group 0.135 {0.42 0.42} {{gate first} {A A}}}
} -result {ERROR: a diffusion group starts and ends with a slot}
test group-band "a group wider than the n band is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::group 0.135 {0.53 0.42} {{A A} {gate first} {Y Y}}}
} -match glob -result {ERROR: n diffusion 0.235 to 0.765 um leaves its band*}

test places "a start slot, a contacted slot and an end slot set the gate centres" -body {
    probe {inlat::layout::places 0.135 {{start a} {gate g1} {slot b 0.28} {gate g2} {end c} {space gap 0.27} {start d}}}
} -result {OK: a 0.260 g1 0.475 b 0.690 g2 0.905 c 1.120 d 1.640 right 1.780}
test places-kind "an unknown item kind is refused" -body {
    probe {inlat::layout::places 0.135 {{start a} {column g1}}}
} -result {ERROR: unknown item kind 'column'}

test columns-pitch "a wide end slot moves its contact off the gate, and a wide inner slot spreads the gates" -body {
    probe {
        inlat::layout::frame test_inverter 4
        set places [inlat::layout::columns 0.135 {{slot a A A 0.39} {gate first A A} {slot y Y Y 0.66} {gate second A A} {slot b VGND VPWR}}]
        list [dict get $places a] [dict get $places first] [dict get $places y] [dict get $places second] [dict get $places b] [dict get $places p_low]
    }
} -result {OK: 0.260 0.600 1.005 1.410 1.625 1.725}
test columns-gate-last "a column list that ends with a gate is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::columns 0.135 {{slot a A A} {gate first A A}}}
} -result {ERROR: a column list starts and ends with a slot}
test columns-narrow "a contacted inner slot under 0.28 um is refused" -body {
    probe {inlat::layout::frame test_inverter 4; inlat::layout::columns 0.135 {{slot a A A} {gate first A A} {slot y Y Y 0.275} {gate second A A} {slot b VGND VPWR}}}
} -result {ERROR: slot y is narrower than 0.28 um}
test columns-narrow-end "an end slot under 0.265 um is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::columns 0.135 {{slot a A A 0.26} {gate first A A} {slot b Y Y}}}
} -result {ERROR: end slot a is narrower than 0.265 um}
test columns-kind "an unknown column item is refused" -body {
    probe {inlat::layout::frame test_inverter 3; inlat::layout::columns 0.135 {{slot a A A} {pad first A A} {slot b Y Y}}}
} -result {ERROR: unknown column item kind 'pad'}

unset ::env(PROBE_SCRIPT) ::env(PROBE_BUILD)
cleanupTests
