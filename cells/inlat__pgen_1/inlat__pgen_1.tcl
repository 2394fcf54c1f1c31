source [file join [file dirname [info script]] .. .. inlat setup.tcl]

set sites 20
inlat::layout::frame inlat__pgen_1 $sites

# three diffusion groups: clock inverter and first stage, second stage and
# the pulse gate, word line drivers
set first [inlat::layout::group 0.40 {0.42 0.42} {
    {ckb ckb 0 ckb} {gate clock}
    {VGND VPWR 0 supply} {gate s1a} {"" ""} {gate s1b} {"" ""} {gate s1c} {"" ""} {gate s1d}
    {c1 c1 0 c1}
}]
set second [inlat::layout::group [expr {[dict get $first right] + 0.30}] {0.42 0.42} {
    {dly dly 0 dly}
    {gate s2a} {"" ""} {gate s2b} {"" ""} {gate s2c} {"" ""} {gate s2d} {"" ""} {gate s2e}
    {VGND VPWR 0.12 supply} {gate delayed} {"" x 0 x_middle} {gate clock_bar}
    {"" VPWR 0 supply_middle} {gate enable} {x x 0 x}
}]

# EN pin on row 5 past the x strap; the drivers start where WP lands 0.10 um
# left of a grid column, so that both output pins sit on the grid
set enable [dict get $second enable]
set enable_column [expr {int(ceil(($enable + 0.555 - 0.23) / 0.46 - 1e-6))}]
set enable_x [expr {0.23 + 0.46 * $enable_column}]
set start [expr {max($enable_x + 0.34, [dict get $second right] + 0.27 + 0.125)}]
set start [expr {0.16 + 0.46 * ceil(($start - 0.16) / 0.46 - 1e-6)}]
set third [inlat::layout::group [expr {$start - 0.125}] {0.45 0.865} {
    {VGND VPWR 0 supply_left} {gate drive_a} {WP WP 0 wp} {gate drive_b}
    {VGND VPWR 0.12 supply_middle} {gate buffer_a} {WPB WPB 0 wpb} {gate buffer_b}
    {VGND VPWR 0 supply_right}
}]
if {[dict get $third right] + 0.135 > $sites * 0.46 + 1e-6} {
    error "the drivers end at [dict get $third right] um, past the $sites-site cell"
}

# supplies
foreach {group slot} {first supply second supply third supply_left third supply_middle third supply_right} {
    set x [dict get [set $group] $slot]
    shape locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.61
    shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 2.38
}
set x [dict get $second supply_middle]
shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 2.38

# n and p drains joined
foreach {group slot top} {first ckb 1.655 first c1 1.655 second dly 1.655 second x 1.655 third wp 1.995 third wpb 1.995} {
    set x [dict get [set $group] $slot]
    shape locali [expr {$x - 0.085}] 0.28 [expr {$x + 0.085}] $top
}

# CLK: one poly bridge in the gap joins the inverter and the first stage
set clock [dict get $first clock]
set s1a [dict get $first s1a]
set s1d [dict get $first s1d]
set bridge [dict get $first supply]
shape poly [expr {$clock - 0.075}] 0.78 [expr {$s1a + 0.075}] 1.11
shape poly [expr {$clock - 0.075}] 0.78 [expr {$s1d + 0.075}] 0.93
cut pc $bridge 0.945
shape locali [expr {$bridge - 0.085}] 0.78 [expr {$bridge + 0.085}] 1.11

# the pin keeps 0.17 um from the supply tap and from the c1 strap
set clock_x [expr {0.23 + 0.46 * ceil(($s1a + 0.125 - 0.23) / 0.46 - 1e-6)}]
if {$clock_x > $s1d - 0.125 + 1e-6} {
    error "no pin column for CLK over the first stage"
}
shape locali $bridge 0.86 [expr {$clock_x + 0.085}] 1.03
inlat::layout::pin CLK [expr {int(round(($clock_x - 0.23) / 0.46))}] 2

# ckb: from the inverter's drain up into the upper lane and along the
# poly lane above every column to the pulse gate
set ckb [dict get $first ckb]
shape locali [expr {$ckb - 0.085}] 1.655 [expr {$ckb + 0.085}] 2.105
shape locali [expr {$ckb - 0.37}] 1.935 [expr {$ckb + 0.085}] 2.105
cut pc [expr {$ckb - 0.205}] 2.02
shape poly [expr {$ckb - 0.34}] 1.855 [expr {$ckb - 0.07}] 2.185
set clock_bar [dict get $second clock_bar]
shape poly [expr {$ckb - 0.34}] 2.04 [expr {$clock_bar + 0.075}] 2.19
shape poly [expr {$clock_bar - 0.075}] 1.70 [expr {$clock_bar + 0.075}] 2.19

# c1: a poly contact beside the first stage's drain, then poly under the
# dly strap to the second stage's gates
set c1 [dict get $first c1]
set s2e [dict get $second s2e]
shape locali [expr {$c1 - 0.085}] 0.78 [expr {$c1 + 0.29}] 1.11
cut pc [expr {$c1 + 0.205}] 0.945
shape poly [expr {$c1 + 0.07}] 0.78 [expr {$c1 + 0.34}] 1.11
shape poly [expr {$c1 + 0.07}] 0.78 [expr {$s2e + 0.075}] 0.93

# li1 along the gap from a strap to a gate pad set left of its column, clear
# of the strap on the column's right; a second column of the net is joined
# in poly under that strap
proc gate_pad {from column y {partner ""}} {
    shape locali $from [expr {$y - 0.085}] [expr {$column - 0.04}] [expr {$y + 0.085}]
    shape locali [expr {$column - 0.21}] [expr {$y - 0.165}] [expr {$column - 0.04}] [expr {$y + 0.165}]
    cut pc [expr {$column - 0.125}] $y
    shape poly [expr {$column - 0.26}] [expr {$y - 0.165}] [expr {$column + 0.075}] [expr {$y + 0.165}]
    if {$partner ne ""} {
        shape poly [expr {$column - 0.075}] [expr {$y - 0.165}] [expr {$partner + 0.075}] [expr {$y - 0.015}]
    }
}

# dly: to the pulse gate's first column
gate_pad [dict get $second dly] [dict get $second delayed] 0.945

# x: middle p drain down into the gap, past the x strap to the drivers
set middle [dict get $second x_middle]
shape locali [expr {$middle - 0.085}] 0.875 [expr {$middle + 0.085}] 1.655
gate_pad $middle [dict get $third drive_a] 0.96 [dict get $third drive_b]

# EN: pad above the pulse gate's last column, set right over the x strap
shape poly [expr {$enable - 0.075}] 1.70 [expr {$enable + 0.075}] 2.185
shape poly [expr {$enable - 0.075}] 1.855 [expr {$enable + 0.34}] 2.185
cut pc [expr {$enable + 0.205}] 2.02
shape locali [expr {$enable + 0.04}] 1.935 [expr {$enable_x + 0.085}] 2.105
inlat::layout::pin EN $enable_column 5

# WP: to the second driver pair
set wp [dict get $third wp]
gate_pad $wp [dict get $third buffer_a] 0.96 [dict get $third buffer_b]

# output pins on their word-wire tracks, rows 2 and 3, each on its strap
set wp_column [expr {int(round(($wp + 0.10 - 0.23) / 0.46))}]
shape locali [expr {$wp - 0.085}] 0.765 [expr {0.23 + 0.46 * $wp_column + 0.085}] 0.935
inlat::layout::pin WP $wp_column 2 output
set wpb [dict get $third wpb]
set wpb_column [expr {int(round(($wpb + 0.04 - 0.23) / 0.46))}]
shape locali [expr {$wpb - 0.085}] 1.105 [expr {0.23 + 0.46 * $wpb_column + 0.085}] 1.275
inlat::layout::pin WPB $wpb_column 3 output

inlat::layout::finish
