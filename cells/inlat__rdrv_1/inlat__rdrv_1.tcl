source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__rdrv_1 5

# p row: sel |SELB| VPWR |SELB| m |A| Z
# n row: sel |SELB| VGND |sel| k |A| Z
lassign [inlat::template::band n] n_low n_top
lassign [inlat::template::band p] p_low p_top
set n_high [expr {$n_low + 0.42}]
set p_high [expr {$p_low + 0.42}]
inlat::layout::diffusion n 0.135 2.085 $n_low $n_high
inlat::layout::diffusion p 0.135 2.085 $p_low $p_high
set n_contact [expr {($n_low + $n_high) / 2.0}]
set p_contact [expr {($p_low + $p_high) / 2.0}]
set gate_bottom [expr {$n_low - 0.13}]
set gate_top [expr {$p_high + 0.13}]

foreach x {0.26 0.69 1.96} {
    cut ndiffc $x $n_contact
    cut pdiffc $x $p_contact
    shape locali [expr {$x - 0.085}] 0.28 [expr {$x + 0.085}] 0.61
    shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 1.655
}

# supplies: VPWR leaves its contact in met1 to keep the upper lane free
shape locali 0.605 0 0.775 0.61
cut mcon 0.69 1.49
shape metal1 0.545 1.375 0.835 2.38

# SELB: both upper gates joined above the p row
shape poly 0.40 $gate_bottom 0.55 2.185
shape poly 0.83 [expr {$p_low - 0.13}] 0.98 2.185
shape poly 0.40 1.855 0.98 2.185
cut pc 0.69 2.02
shape locali 0.525 1.935 1.235 2.105

# sel: lower gate of the second column, pad set aside from the upper gate's end
shape poly 0.83 $gate_bottom 0.98 0.93
shape poly 0.83 0.78 1.46 0.93
shape poly 1.19 0.78 1.46 1.11
cut pc 1.325 0.945
shape locali 1.24 0.78 1.41 1.11
shape locali 0.175 0.28 0.345 1.655
shape locali 0.175 0.86 1.41 1.03

# A
shape poly 1.67 $gate_bottom 1.82 2.185
shape poly 1.61 1.855 1.88 2.185
cut pc 1.745 2.02
shape locali 1.525 1.935 1.91 2.105

# Z
shape locali 1.875 0.28 2.045 1.655

inlat::layout::pin SELB 2 5
inlat::layout::pin A 3 5
inlat::layout::pin Z 4 1 output

inlat::layout::finish
