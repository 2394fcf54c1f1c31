source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__nor2_1 3

# the nfets fill the n band and the pfets stop one pad lane above them,
# which columns and group cannot draw, so the rows are drawn here
lassign [inlat::template::band n] n_low n_high
lassign [inlat::template::band p] - p_high
set lane [expr {$n_high + 0.19 + 0.085}]
set p_low [expr {$lane + 0.085 + 0.235}]

# p row: VPWR |A| stack |B| Y
# n row: VGND |A| Y |B| VGND
set at [inlat::layout::places 0.135 {
    {start s0} {gate a} {slot s1 0.28} {gate b} {end s2}
}]
dict with at {}
inlat::layout::diffusion n 0.135 $right $n_low $n_high
inlat::layout::diffusion p 0.135 $right $p_low $p_high
foreach x [list $a $b] {
    shape poly [expr {$x - 0.075}] [expr {$n_low - 0.13}] [expr {$x + 0.075}] [expr {$p_high + 0.13}]
}

# supplies
foreach x [list $s0 $s2] {
    cut ndiffc $x 0.44
    shape locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.605
}
cut pdiffc $s0 1.96
shape locali [expr {$s0 - 0.085}] 1.795 [expr {$s0 + 0.085}] 2.38

# Y: the n drain rises between the pads and over the stack node to a strap
# along row 5 to the p drain
cut ndiffc $s1 0.44
cut pdiffc $s2 1.53
cut pdiffc $s2 1.87
shape locali [expr {$s1 - 0.085}] 0.275 [expr {$s1 + 0.085}] 1.955
shape locali [expr {$s1 - 0.085}] 1.785 [expr {$s2 + 0.165}] 1.955
shape locali [expr {$s2 - 0.165}] 1.445 [expr {$s2 + 0.165}] 1.955

# A: pad left of the gate, up to the pin on row 4
set pad [expr {$a - 0.125}]
shape poly [expr {$a - 0.26}] [expr {$lane - 0.165}] [expr {$a + 0.075}] [expr {$lane + 0.165}]
cut pc $pad $lane
shape locali 0.145 [expr {$lane - 0.165}] [expr {$pad + 0.085}] 1.615

# B: pad right of the gate
set pad [expr {$b + 0.125}]
shape poly [expr {$b - 0.075}] [expr {$lane - 0.165}] [expr {$b + 0.26}] [expr {$lane + 0.165}]
cut pc $pad $lane
shape locali [expr {$pad - 0.085}] [expr {$lane - 0.165}] 1.235 1.275

inlat::layout::pin A 0 4
inlat::layout::pin B 2 3
inlat::layout::pin Y 1 5 output

inlat::layout::finish
