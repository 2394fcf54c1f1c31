source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__buf_2 4

# input inverter and two output fingers in one diffusion; the left VGND
# contact is drawn below, with its li1 held under the A pin
set at [inlat::layout::group 0.135 {0.45 0.865} {
    {inverse inverse 0 inverse} {gate input} {"" VPWR 0 supply_left} {gate drive_a}
    {X X 0 output} {gate drive_b} {VGND VPWR 0 supply_right}
}]
dict with at {}

# supplies
cut ndiffc $supply_left 0.445
shape locali [expr {$supply_left - 0.165}] 0.36 [expr {$supply_left + 0.165}] 0.53
shape locali [expr {$supply_left - 0.085}] 0 [expr {$supply_left + 0.085}] 0.53
shape locali [expr {$supply_right - 0.085}] 0 [expr {$supply_right + 0.085}] 0.61
foreach x [list $supply_left $supply_right] {
    shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 2.38
}

# X joins its drains
shape locali [expr {$output - 0.085}] 0.28 [expr {$output + 0.085}] 1.995

# A: contact on its gate between the rows, and li1 right to the pin
cut pc $input 0.96
shape poly [expr {$input - 0.135}] 0.795 [expr {$input + 0.135}] 1.125
shape locali [expr {$input - 0.085}] 0.795 [expr {$input + 0.085}] 1.125
shape locali [expr {$input - 0.085}] 0.795 [expr {$supply_left + 0.085}] 0.965
inlat::layout::pin A 1 2

# inverse: the A contact takes the gap of the first column, so the drains
# are joined in met1 over the X column. Its contact sits beside the last
# gate rather than over the end slot, whose npc would come within the npc
# space of a neighbour's, and poly along the gap joins both output gates.
foreach y {0.525 1.41} {
    cut mcon $inverse $y
}
shape metal1 [expr {$inverse - 0.115}] 0.38 [expr {$inverse + 0.115}] 1.555
set contact [expr {$drive_b + 0.125}]
cut pc $contact 0.96
shape poly [expr {$drive_b - 0.075}] 0.795 [expr {$contact + 0.135}] 1.125
shape poly [expr {$drive_a - 0.075}] 0.885 $contact 1.035
shape locali [expr {$contact - 0.085}] 0.795 [expr {$contact + 0.085}] 1.125
inlat::layout::mcon_pad $contact 0.96
inlat::layout::wire $inverse $contact 0.96

inlat::layout::pin X 2 4 output

inlat::layout::finish
