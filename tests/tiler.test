package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases tiler]
source [file join $root inlat template.tcl]
source [file join $root inlat tiler.tcl]

# a floorplan read and checked against the leaves in the case folder
proc row {name} {
    global cases
    set entries [inlat::tiler::read_floorplan [file join $cases $name]]
    set leaves [dict create]
    foreach entry $entries {
        set cell [lindex $entry 1]
        dict set leaves $cell [inlat::tiler::leaf $cell $cases]
    }
    return [inlat::tiler::check_row $entries $leaves]
}

test tiler-gap-56 "56 sites between taps are accepted" -body {
    row gap_56.floorplan
} -result 58
test tiler-gap-57 "57 sites between taps are refused" -body {
    row gap_57.floorplan
} -returnCodes error -result {57 sites lie between tap0 and tap1, over the 56 allowed}
test tiler-edge-57 "57 sites past the last tap are refused" -body {
    row edge_57.floorplan
} -returnCodes error -result {57 sites lie between tap0 and the row's right edge, over the 28 allowed}
test tiler-edge-29 "29 sites past the last tap are refused" -body {
    row edge_29.floorplan
} -returnCodes error -result {29 sites lie between tap0 and the row's right edge, over the 28 allowed}
test tiler-edge-28 "28 sites past the last tap are accepted" -body {
    row edge_28.floorplan
} -result 29
test tiler-edge-left-29 "29 sites before the first tap are refused" -body {
    row edge_left_29.floorplan
} -returnCodes error -result {29 sites lie between the row's left edge and tap0, over the 28 allowed}
test tiler-off-grid "a placement off the site grid is refused" -body {
    row off_grid.floorplan
} -returnCodes error -result {left at x = 0.50 um is off the 0.46 um site grid}
test tiler-ghost "a floorplan entry for a cell that does not exist is refused" -body {
    row ghost.floorplan
} -returnCodes error -match glob -result {no leaf test_ghost: */tiler/test_ghost.mag does not exist}
test tiler-garbled "a garbled coordinate is refused" -body {
    row garbled.floorplan
} -returnCodes error -match glob -result {*garbled.floorplan line 2: 'left   test_wide     0.4G6' is not 'instance cell x ?row?'}
test tiler-short-line "a line of two fields is refused" -body {
    row short_line.floorplan
} -returnCodes error -match glob -result {*short_line.floorplan line 2: 'left   test_wide' is not 'instance cell x ?row?'}
test tiler-overlap "overlapping leaves are refused" -body {
    row overlap.floorplan
} -returnCodes error -result {right at site 28 overlaps left, which ends at site 29}
test tiler-missing "a missing floorplan is refused" -body {
    row absent.floorplan
} -returnCodes error -match glob -result {floorplan */absent.floorplan is missing or unreadable}
test tiler-empty "a floorplan that places nothing is refused" -body {
    row empty.floorplan
} -returnCodes error -match glob -result {*empty.floorplan places no cell}
test tiler-unframed "a leaf without a fixed outline is refused" -body {
    row unframed.floorplan
} -returnCodes error -match glob -result {*test_unframed.mag has no FIXED_BBOX}
test tiler-pins "leaf pins are read at their centres in um" -body {
    dict get [inlat::tiler::leaf test_wide $cases] pins
} -result {A {0.230 0.510} Y {1.610 1.190}}

# pads one track apart need the metal space between their edges
test tiler-pads-apart "pads 0.14 um apart on adjacent tracks are accepted" -body {
    inlat::tiler::check_pads {{WP 2 1.00 0.145} {WPB 3 1.43 0.145}}
} -result {}
test tiler-pads-close "pads 0.135 um apart on adjacent tracks are refused" -body {
    inlat::tiler::check_pads {{WP 2 1.00 0.145} {WPB 3 1.425 0.145}}
} -returnCodes error -result {pads of WP (row 2, x = 1.00 um) and WPB (row 3, x = 1.425 um) are 0.135 um apart, under 0.14 um}
test tiler-pads-close-reversed "the same pads in the other order are refused" -body {
    inlat::tiler::check_pads {{WPB 3 1.425 0.145} {WP 2 1.00 0.145}}
} -returnCodes error -result {pads of WPB (row 3, x = 1.425 um) and WP (row 2, x = 1.00 um) are 0.135 um apart, under 0.14 um}
test tiler-pads-same-track "pads on one track are left to the drawing rules" -body {
    inlat::tiler::check_pads {{D0 1 1.00 0.16} {Z0 1 1.30 0.16}}
} -result {}

# rows of tiled rows
proc core {name} {
    global cases
    return [inlat::tiler::plan [file join $cases $name] $cases]
}
test tiler-core-width "rows of tiled rows take the widest row's width" -body {
    core core_good.floorplan
} -result 13.800
test tiler-core-flipped-pin "a leaf pin in a flipped tiled row is mirrored about the row's middle" -body {
    core core_good.floorplan
    inlat::tiler::pin row1 left/Y
} -result {2.070 3.570}
test tiler-core-missing-column "a pin of a column that the row does not hold is refused" -body {
    core core_good.floorplan
    inlat::tiler::pin row0 left9/A
} -returnCodes error -result {test_row has no instance left9}
test tiler-core-no-pin "a pin that the leaf inside does not have is refused" -body {
    core core_good.floorplan
    inlat::tiler::pin row0 tap0/VPWR
} -returnCodes error -result {inlat__tap_1 has no pin VPWR}
test tiler-core-leaf-path "a path into a leaf is refused" -body {
    core test_row.floorplan
    inlat::tiler::pin left inner/A
} -returnCodes error -result {test_wide is a leaf and holds no instance inner}
test tiler-core-overlap "two rows that overlap are refused" -body {
    core rows_overlap.floorplan
} -returnCodes error -result {rows 0 and 1 overlap: row 0 ends at y = 2.380 um and row 1 starts at y = 2.00 um}
test tiler-core-rails "two upright rows meet VPWR to VGND and are refused" -body {
    core rows_same.floorplan
} -returnCodes error -result {rows 0 and 1 meet VPWR to VGND at y = 2.38 um}
test tiler-core-row-unknown "a cell in a row that is not given is refused" -body {
    core row_unknown.floorplan
} -returnCodes error -result {row1 is placed in row 1, which the floorplan does not give}
test tiler-core-rail-list "the rails of two rows, the shared one once" -body {
    core core_good.floorplan
    inlat::tiler::rails $inlat::tiler::rows
} -result {0.000 VGND 2.380 VPWR 4.760 VGND}

# the parent's own metal, by net
proc claims {args} {
    set inlat::tiler::claims {}
    foreach claim $args {
        inlat::tiler::claim {*}$claim
    }
    return [llength $inlat::tiler::claims]
}
test tiler-claim-apart "met2 of two nets 0.14 um apart is accepted" -body {
    claims {metal2 RBL0 1.00 0 1.14 5} {metal2 WBL0 1.28 0 1.42 5}
} -result 2
test tiler-claim-close "met2 of two nets 0.13 um apart is refused" -body {
    claims {metal2 RBL0 1.00 0 1.14 5} {metal2 WBL0 1.27 0 1.41 5}
} -returnCodes error -match glob -result {metal2 of WBL0 at x = 1.340 um, * comes within 0.14 um of RBL0 at x = 1.070 um*}
test tiler-claim-close-reversed "the same two in the other order are refused" -body {
    claims {metal2 WBL0 1.27 0 1.41 5} {metal2 RBL0 1.00 0 1.14 5}
} -returnCodes error -match glob -result {metal2 of RBL0 at x = 1.070 um, * comes within 0.14 um of WBL0*}
test tiler-claim-same-net "one net may overlap itself" -body {
    claims {metal2 CLK 1.00 0 1.14 5} {metal2 CLK 0.90 2 1.30 2.3}
} -result 2
test tiler-claim-layers "shapes on two layers do not meet" -body {
    claims {metal2 CLK 1.00 0 1.14 5} {metal3 D0 0.5 2 3 2.3}
} -result 2
test tiler-claim-met3 "met3 of two nets 0.29 um apart is refused" -body {
    claims {metal3 CLK 0 2.0 5 2.3} {metal3 WBL1 0 2.59 5 2.89}
} -returnCodes error -match glob -result {metal3 of WBL1 * comes within 0.3 um of CLK*}

# stripes
test tiler-stripe-misses "a stripe whose stack would meet a bitline at a rail is refused" -body {
    core core_good.floorplan
    claims {metal2 RBL0 4.93 -0.3 5.07 1.0}
    inlat::tiler::stripe VGND 5.00 0.8
} -returnCodes error -match glob -result {stripe VGND at x = 5.00 um misses the rail at y = 0.000 um: metal2 of VGND * comes within 0.14 um of RBL0*}
test tiler-stripe-outside "a stripe past the cell's edge is refused" -body {
    core core_good.floorplan
    inlat::tiler::stripe VPWR 13.5 0.8
} -returnCodes error -result {stripe VPWR at x = 13.5 um lies outside the cell, 0 to 13.800 um}

cleanupTests
