package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases deck]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests deck]
file mkdir $scratch

source [file join $root tests bench.tcl]

# exit status and output of the deck on the given files
proc deck {args} {
    global root python
    return [run_command $python [file join $root inlat template_deck.py] {*}$args]
}

# GDS of a case, written by tests/deck_case.py
proc case_gds {name} {
    global root python cases scratch
    set path [file join $scratch $name.gds]
    exec $python [file join $root tests deck_case.py] [file join $cases $name.case] $path
    return $path
}

# exit status and the rules named in the violations of one case
proc rules {name} {
    lassign [deck [case_gds $name]] status output
    set found {}
    foreach {- rule} [regexp -all -inline -line {^\S+ \S+ ([a-z]+\.[a-z0-9_]+) \(} $output] {
        if {$rule ni $found} {
            lappend found $rule
        }
    }
    return [list $status [lsort $found]]
}

# exactly at a limit
test deck-leaf "a leaf drawn to the template is clean" -body {
    rules leaf
} -result {0 {}}
test deck-rail-048 "rails 0.48 um wide pass" -body {
    rules rail_048
} -result {0 {}}
test deck-pin-row-1 "a pin on row 1 passes" -body {
    rules pin_row_1
} -result {0 {}}
test deck-pin-row-5 "a pin on row 5 passes" -body {
    rules pin_row_5
} -result {0 {}}
test deck-stub-046 "a met1 stub one site wide and 0.14 um long leaves the rail" -body {
    rules stub_046
} -result {0 {}}
test deck-taps-56 "56 sites between taps pass" -body {
    rules taps_56
} -result {0 {}}
test deck-flipped-56 "a flipped row of 56 mirrored sites between taps passes" -body {
    rules flipped_56
} -result {0 {}}
test deck-end-left-28 "28 sites before the first tap pass" -body {
    rules end_left_28
} -result {0 {}}
test deck-end-right-28 "28 sites after the last tap pass" -body {
    rules end_right_28
} -result {0 {}}
test deck-nested "a row cell placed whole, upright and flipped, passes" -body {
    rules nested
} -result {0 {}}

# just past a limit
test deck-rail-047 "a rail 0.47 um wide fails" -body {
    rules rail_047
} -result {1 rail.width}
test deck-rail-049 "a rail 0.49 um wide fails" -body {
    rules rail_049
} -result {1 rail.width}
test deck-stub-047 "a stub 0.47 um wide widens the rail" -body {
    rules stub_047
} -result {1 rail.width}
test deck-stub-ledge "a ledge 0.135 um deep widens the rail" -body {
    rules stub_ledge
} -result {1 rail.width}
test deck-nwell-1105 "an n-well edge at 1.105 um fails" -body {
    rules nwell_1105
} -result {1 nwell.edge}
test deck-nwell-1095 "an n-well edge at 1.095 um fails" -body {
    rules nwell_1095
} -result {1 nwell.edge}
test deck-nwell-reach "an n-well reaching 0.185 um past the edges fails" -body {
    rules nwell_reach_0185
} -result {1 nwell.reach}
test deck-nsdm-1105 "nsdm reaching 0.005 um above the well edge fails" -body {
    rules nsdm_1105
} -result {1 {implant.nsdm implant.overlap}}
test deck-psdm-1095 "psdm reaching 0.005 um below the well edge fails" -body {
    rules psdm_1095
} -result {1 {implant.overlap implant.psdm}}
test deck-bridge "psdm of the row's own cell below the edge beside a tap fails" -body {
    rules bridge_psdm
} -result {1 {implant.overlap implant.psdm}}
test deck-exchange "a tap exchanging nsdm over no well tap fails" -body {
    rules tap_no_ntap
} -result {1 implant.exchange}
test deck-pin-row-0 "a pin on row 0 fails" -body {
    rules pin_row_0
} -result {1 pin.row}
test deck-pin-row-6 "a pin on row 6 fails" -body {
    rules pin_row_6
} -result {1 pin.row}
test deck-pin-off-grid "a pin 0.005 um off the grid fails" -body {
    rules pin_off_grid
} -result {1 pin.grid}
test deck-marker "an 81/4 shape fails" -body {
    rules marker
} -result {1 marker.81_4}
test deck-height "a cell 2.385 um high fails" -body {
    lassign [rules height_2385] status found
    list $status [expr {"outline.height" in $found}]
} -result {1 1}
test deck-width "a cell 0.005 um off the site grid in width fails" -body {
    rules width_off_site
} -result {1 outline.sites}
test deck-taps-57 "57 sites between taps fail" -body {
    rules taps_57
} -result {1 tap.spacing}
test deck-taps-57-10 "57 then 10 sites between taps fail" -body {
    rules taps_57_10
} -result {1 tap.spacing}
test deck-taps-10-57 "10 then 57 sites between taps fail" -body {
    rules taps_10_57
} -result {1 tap.spacing}
test deck-flipped-57 "57 sites between taps in a flipped row fail" -body {
    lassign [deck [case_gds flipped_57]] status output
    list $status [regexp {tap.spacing .*57 sites between taps in the row at y = 2.380 um} $output]
} -result {1 1}
test deck-end-left-29 "29 sites before the first tap fail" -body {
    rules end_left_29
} -result {1 tap.end}
test deck-end-right-29 "29 sites after the last tap fail" -body {
    rules end_right_29
} -result {1 tap.end}
test deck-nested-deep "a row cell inside a cell inside the top cell fails" -body {
    rules nested_deep
} -result {1 row.nested}
test deck-no-tap "a row without a tap fails" -body {
    rules no_tap
} -result {1 tap.end}
test deck-gap "an empty site in a row fails" -body {
    lassign [rules row_gap] status found
    list $status [expr {"row.grid" in $found}]
} -result {1 1}
test deck-place "a violation gives its place in um" -body {
    lassign [deck [case_gds rail_047]] status output
    regexp -line {^\S+ test_leaf rail.width \(0.000, -0.240; 1.840, -0.235\): VGND rail} $output
} -result 1

# inputs that cannot be read
test deck-missing "a missing GDS fails" -body {
    deck [file join $scratch absent.gds]
} -match glob -result {2 {template deck: error: */absent.gds: no such file}}
test deck-garbled "a file that is not GDS fails" -body {
    set path [file join $scratch garbled.gds]
    set stream [open $path w]
    puts $stream "HEADER 600 BGNLIB"
    close $stream
    deck $path
} -match glob -result {2 {template deck: error: */garbled.gds: not a GDS file*}}
test deck-truncated "a GDS cut short fails" -body {
    set whole [case_gds leaf]
    set stream [open $whole rb]
    set bytes [read $stream]
    close $stream
    set path [file join $scratch truncated.gds]
    set stream [open $path wb]
    puts -nonewline $stream [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $stream
    deck $path
} -match glob -result {2 {template deck: error: */truncated.gds: cannot be read*}}
test deck-empty "a GDS without a cell fails" -body {
    set path [file join $scratch empty.gds]
    exec $python -c "import klayout.db as db; db.Layout().write('$path')"
    deck $path
} -match glob -result {2 {template deck: error: */empty.gds: holds no cell}}
test deck-no-arguments "the deck with no file fails" -body {
    lindex [deck] 0
} -result 2
test deck-bad-case "a case line with an unknown key is refused" -body {
    catch {case_gds bad_key} message
    set message
} -match glob -result {*bad_key.case line 1: 'color=red' is not a known KEY=VALUE*}

cleanupTests
