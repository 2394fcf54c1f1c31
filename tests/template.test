package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root inlat]
package require inlat
set cases [file join $root tests cases]

# site grid
test sites-whole "a whole number of sites is accepted" -body {
    inlat::template::sites 4.14
} -result 9
test sites-off-grid "a width 0.005 um off the site grid is refused" -body {
    inlat::template::sites 4.145
} -returnCodes error -match glob -result "*not a whole number of 0.46 um sites*"
test sites-under-grid "a width 0.005 um short of the site grid is refused" -body {
    inlat::template::sites 0.455
} -returnCodes error -match glob -result "*not a whole number*"
test sites-zero "a cell of no width is refused" -body {
    inlat::template::sites 0
} -returnCodes error -match glob -result "*not a whole number*"
test sites-manufacturing-grid "a width off the 0.005 um grid is refused" -body {
    inlat::template::sites 0.4601
} -returnCodes error -match glob -result "*off the 0.005 um manufacturing grid*"
test sites-garbled "a width that is no number is refused" -body {
    inlat::template::sites 0.46um
} -returnCodes error -match glob -result "*is not a number*"

# pin rows
test pin-first-row "row 1 is the lowest pin row" -body {
    inlat::template::pin_point 0 1
} -result {0.230 0.510}
test pin-last-row "row 5 is the highest pin row" -body {
    inlat::template::pin_point 8 5
} -result {3.910 1.870}
test pin-row-zero "a pin on row 0 touches the VGND li1 rail" -body {
    inlat::template::pin_point 0 0
} -returnCodes error -match glob -result "*rows 0 and 6 touch the li1 rails*"
test pin-row-six "a pin on row 6 touches the VPWR li1 rail" -body {
    inlat::template::pin_point 2 6
} -returnCodes error -match glob -result "*rows 0 and 6 touch the li1 rails*"
test pin-column-garbled "a pin column that is no site index is refused" -body {
    inlat::template::pin_point 1.5 2
} -returnCodes error -match glob -result "*not a site index*"

# diffusion bands
test band-widest "the bands allow the template's widest devices" -body {
    lassign [inlat::template::band n] n_low n_high
    lassign [inlat::template::band p] p_low p_high
    list [format %.3f [expr {$n_high - $n_low}]] [format %.3f [expr {$p_high - $p_low}]]
} -result [list [format %.3f $inlat::template::nfet_widest] [format %.3f $inlat::template::pfet_widest]]
test band-n-limit "an n diffusion up to the band's top is accepted" -body {
    inlat::template::check_band n 0.235 0.76
} -result {}
test band-n-past "an n diffusion 0.005 um past the band's top is refused" -body {
    inlat::template::check_band n 0.235 0.765
} -returnCodes error -match glob -result "*leaves its band 0.235 to 0.760 um*"
test band-n-below "an n diffusion 0.005 um below the band is refused" -body {
    inlat::template::check_band n 0.23 0.65
} -returnCodes error -match glob -result "*leaves its band*"
test band-p-past "a p diffusion 0.005 um into the well edge margin is refused" -body {
    inlat::template::check_band p 1.275 1.70
} -returnCodes error -match glob -result "*leaves its band 1.280 to 2.145 um*"
test band-p-top "a p diffusion 0.005 um past the band's top is refused" -body {
    inlat::template::check_band p 1.725 2.15
} -returnCodes error -match glob -result "*leaves its band*"
test band-unknown "a band that is neither n nor p is refused" -body {
    inlat::template::band x
} -returnCodes error -match glob -result "*unknown diffusion band*"

# schematic netlists
test subckt-read "ports and devices are read, continuation lines included" -body {
    lassign [inlat::template::read_subckt [file join $cases probe spice test_inverter.spice] test_inverter] ports devices
    list $ports $devices
} -result {{A VGND VPWR Y} {{XM1 sky130_fd_pr__pfet_01v8 0.15 0.84} {XM2 sky130_fd_pr__nfet_01v8 0.15 0.42}}}
test subckt-missing "a missing netlist is refused" -body {
    inlat::template::read_subckt [file join $cases nothing_here.spice] test_inverter
} -returnCodes error -match glob -result "*missing or unreadable*"
test subckt-garbled "a device without W is refused" -body {
    inlat::template::read_subckt [file join $cases garbled.spice] inlat__latch_1
} -returnCodes error -match glob -result "*XM2 has no numeric L or W*"
test subckt-no-ends "a subcircuit without .ends is refused" -body {
    inlat::template::read_subckt [file join $cases no_ends.spice] inlat__rdrv_1
} -returnCodes error -match glob -result "*has no .ends*"
test subckt-other-cell "a netlist of another cell is refused" -body {
    inlat::template::read_subckt [file join $cases other_cell.spice] inlat__rdrv_1
} -returnCodes error -match glob -result "*has no .subckt inlat__rdrv_1*"

# device rules
test devices-allowed "least width and fixed length are accepted" -body {
    inlat::template::check_devices {{XM1 sky130_fd_pr__nfet_01v8 0.15 0.42} {XM2 sky130_fd_pr__pfet_01v8 0.15 0.865}}
} -result {}
test devices-narrow "a width 0.005 um under 0.42 um is refused" -body {
    inlat::template::check_devices {{XM1 sky130_fd_pr__nfet_01v8 0.15 0.415}}
} -returnCodes error -match glob -result "*under the least width 0.42 um*"
test devices-long "a length 0.005 um over 0.15 um is refused" -body {
    inlat::template::check_devices {{XM1 sky130_fd_pr__pfet_01v8 0.155 0.42}}
} -returnCodes error -match glob -result "*fixes L at 0.15 um*"
test devices-hvt "a high-threshold pfet is refused" -body {
    inlat::template::check_devices {{XM1 sky130_fd_pr__pfet_01v8_hvt 0.15 0.42}}
} -returnCodes error -match glob -result "*nfet_01v8 and pfet_01v8 only*"
test devices-nokit "a device of a kit that is not on this machine is refused" -body {
    inlat::template::check_devices {{XM1 nokit__nfet 0.15 0.42}}
} -returnCodes error -match glob -result "*nfet_01v8 and pfet_01v8 only*"

cleanupTests
