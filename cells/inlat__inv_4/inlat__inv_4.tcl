source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__inv_4 4

# three fingers; the first slot's VGND contact is drawn below, with its li1
# held under the A pin
set at [inlat::layout::group 0.135 {0.45 0.865} {
    {"" VPWR 0 supply_left} {gate first} {Y Y 0 output_left} {gate second}
    {VGND VPWR 0 supply_middle} {gate third} {Y Y 0 output_right}
}]
dict with at {}

# supplies
cut ndiffc $supply_left 0.445
shape locali [expr {$supply_left - 0.165}] 0.36 [expr {$supply_left + 0.165}] 0.53
shape locali [expr {$supply_left - 0.085}] 0 [expr {$supply_left + 0.085}] 0.53
shape locali [expr {$supply_middle - 0.085}] 0 [expr {$supply_middle + 0.085}] 0.61
foreach x [list $supply_left $supply_middle] {
    shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 2.38
}

# Y: both drain columns, joined between the rows
foreach x [list $output_left $output_right] {
    shape locali [expr {$x - 0.085}] 0.28 [expr {$x + 0.085}] 1.995
}
shape locali [expr {$output_left - 0.085}] 0.78 [expr {$output_right + 0.085}] 0.95

# A: one contact between the rows, set toward the first slot to clear the
# Y column but kept off the slot itself, whose npc would come within the npc
# space of a neighbour's; poly along the gap joins every gate
set contact [expr {$first - 0.125}]
cut pc $contact 0.96
shape poly [expr {$contact - 0.135}] 0.795 [expr {$first + 0.075}] 1.125
shape poly $contact 0.885 [expr {$third + 0.075}] 1.035
lassign [inlat::layout::pin A 0 2] pin_x pin_y
shape locali [expr {$pin_x - 0.085}] [expr {$pin_y - 0.085}] [expr {$contact + 0.085}] 1.125

inlat::layout::pin Y 3 3 output

inlat::layout::finish
