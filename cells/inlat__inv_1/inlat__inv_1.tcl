source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__inv_1 3

# the VGND contact is drawn below, with its li1 held under the A pin
set at [inlat::layout::group 0.135 {0.45 0.865} {
    {"" VPWR 0 supply} {gate input} {Y Y 0 output}
}]
dict with at {}

# supplies
cut ndiffc $supply 0.445
shape locali [expr {$supply - 0.165}] 0.36 [expr {$supply + 0.165}] 0.53
shape locali [expr {$supply - 0.085}] 0 [expr {$supply + 0.085}] 0.53
shape locali [expr {$supply - 0.085}] 1.325 [expr {$supply + 0.085}] 2.38

# Y joins both drains
shape locali [expr {$output - 0.085}] 0.28 [expr {$output + 0.085}] 1.995

# A: contact between the rows, set toward the supply slot to clear the Y
# column but kept off the slot itself, whose npc would come within the npc
# space of a neighbour's
set contact [expr {$input - 0.125}]
cut pc $contact 0.96
shape poly [expr {$contact - 0.135}] 0.795 [expr {$input + 0.075}] 1.125
lassign [inlat::layout::pin A 0 2] pin_x pin_y
shape locali [expr {$pin_x - 0.085}] [expr {$pin_y - 0.085}] [expr {$contact + 0.085}] 1.125

inlat::layout::pin Y 1 3 output

inlat::layout::finish
