source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__nand3_1 4

# the nfets fill the n band and the pfets stop one pad lane above them,
# which columns and group cannot draw, so the rows are drawn here
lassign [inlat::template::band n] n_low n_high
lassign [inlat::template::band p] - p_high
set lane [expr {$n_high + 0.19 + 0.085}]
set p_low [expr {$lane + 0.085 + 0.235}]

# p row: VPWR |A| Y |B| VPWR |C| Y
# n row: Y |A| stack_a |B| stack_b |C| VGND
set at [inlat::layout::places 0.135 {
    {start s0} {gate a} {slot s1 0.28} {gate b} {slot s2 0.28} {gate c} {end s3}
}]
dict with at {}
inlat::layout::diffusion n 0.135 $right $n_low $n_high
inlat::layout::diffusion p 0.135 $right $p_low $p_high
foreach x [list $a $b $c] {
    shape poly [expr {$x - 0.075}] [expr {$n_low - 0.13}] [expr {$x + 0.075}] [expr {$p_high + 0.13}]
}

# supplies
cut ndiffc $s3 0.44
shape locali [expr {$s3 - 0.085}] 0 [expr {$s3 + 0.085}] 0.605
foreach x [list $s0 $s2] {
    cut pdiffc $x 1.96
    shape locali [expr {$x - 0.085}] 1.795 [expr {$x + 0.085}] 2.38
}

# Y: the p drains share a strap on row 4 below the VPWR contacts
cut pdiffc $s1 1.735
cut pdiffc $s3 1.53
shape locali [expr {$s1 - 0.085}] 1.445 [expr {$s3 + 0.165}] 1.615
shape locali [expr {$s1 - 0.085}] 1.445 [expr {$s1 + 0.085}] 1.90

# Y: the three pads fill the lane, so the n drain reaches the strap over
# a met1 bridge on column 1, which blocks word wires on rows 1 to 3 there.
# The bridge lands above the strap, because a contact under the pin label
# makes Magic write the label on met1.
cut ndiffc $s0 0.44
shape locali [expr {$s0 - 0.085}] 0.275 [expr {$s0 + 0.085}] 0.61
shape locali [expr {$s0 - 0.085}] 0.44 [expr {$s1 + 0.085}] 0.61
cut mcon $s1 0.525
cut mcon $s1 1.735
shape metal1 [expr {$s1 - 0.115}] 0.38 [expr {$s1 + 0.115}] 1.88

# A: pad left of the gate
set pad [expr {$a - 0.125}]
shape poly [expr {$a - 0.26}] [expr {$lane - 0.165}] [expr {$a + 0.075}] [expr {$lane + 0.165}]
cut pc $pad $lane
shape locali 0.145 [expr {$lane - 0.165}] [expr {$pad + 0.085}] 1.275

# B: pad in line
shape poly [expr {$b - 0.135}] [expr {$lane - 0.165}] [expr {$b + 0.135}] [expr {$lane + 0.165}]
cut pc $b $lane
shape locali [expr {$b - 0.085}] [expr {$lane - 0.165}] [expr {$b + 0.085}] 1.275
shape locali [expr {$b - 0.085}] 1.105 1.235 1.275

# C: pad right of the gate, one li1 space from the B pin
set pad [expr {$c + 0.155}]
shape poly [expr {$c - 0.075}] [expr {$lane - 0.165}] [expr {$pad + 0.135}] [expr {$lane + 0.165}]
cut pc $pad $lane
shape locali [expr {$pad - 0.085}] [expr {$lane - 0.165}] [expr {$pad + 0.085}] 1.275
shape locali [expr {$pad - 0.085}] 1.105 1.695 1.275

inlat::layout::pin A 0 3
inlat::layout::pin B 2 3
inlat::layout::pin C 3 3
inlat::layout::pin Y 1 4 output

inlat::layout::finish
