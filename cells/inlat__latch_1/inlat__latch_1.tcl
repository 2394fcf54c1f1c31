source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__latch_1 9

# p row: VPWR |D| input_up |WPB| xb |WP| hold_up |Q| VPWR |xb| Q
# n row: VGND |Q| hold_down |WPB| xb |WP| input_down |D| VGND |xb| Q
# the clocked pair shares columns, so D and Q each change rows between
# the first and fourth gate; met1 carries them over the xb contact
lassign [inlat::template::band n] n_low n_top
lassign [inlat::template::band p] p_low p_top
set n_high [expr {$n_low + 0.42}]
set p_high [expr {$p_low + 0.42}]
inlat::layout::diffusion n 0.135 3.815 $n_low $n_high
inlat::layout::diffusion p 0.135 3.815 $p_low $p_high
set n_contact [expr {($n_low + $n_high) / 2.0}]
set p_contact [expr {($p_low + $p_high) / 2.0}]
set gate_bottom [expr {$n_low - 0.13}]
set gate_top [expr {$p_high + 0.13}]
set split_bottom [expr {$p_low - 0.13}]

# diffusion contacts
foreach x {0.26 1.715 2.79 3.69} {
    cut ndiffc $x $n_contact
    cut pdiffc $x $p_contact
    shape locali [expr {$x - 0.085}] 0.28 [expr {$x + 0.085}] 0.61
    shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 1.655
}

# supplies
foreach x {0.26 2.79} {
    shape locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.61
    shape locali [expr {$x - 0.085}] 1.325 [expr {$x + 0.085}] 2.38
}

# first column: D above, Q below
shape poly 0.40 $split_bottom 0.55 1.855
shape poly 0.40 1.855 0.815 2.185
cut pc 0.68 2.02
shape locali 0.515 1.935 0.845 2.105
shape poly 0.40 $gate_bottom 0.55 0.93
shape poly 0.40 0.78 1.03 0.93
shape poly 0.76 0.78 1.03 1.11
cut pc 0.895 0.945
shape locali 0.81 0.78 0.98 1.11

# shared WPB and WP columns
shape poly 1.425 $gate_bottom 1.575 $gate_top
shape poly 1.24 0.78 1.51 1.11
cut pc 1.375 0.945
shape locali 1.29 0.78 1.46 1.11
shape poly 1.855 $gate_bottom 2.005 $gate_top
shape poly 1.92 0.78 2.19 1.11
cut pc 2.055 0.945
shape locali 1.97 0.78 2.14 1.11

# fourth column: Q above, D below
shape poly 2.50 $split_bottom 2.65 1.855
shape poly 2.235 1.855 2.65 2.185
cut pc 2.37 2.02
shape locali 2.205 1.935 2.535 2.105
shape locali 2.285 1.765 2.455 2.105
shape poly 2.50 $gate_bottom 2.65 0.93
shape poly 2.50 0.78 3.13 0.93
shape poly 2.86 0.78 3.13 1.11
cut pc 2.995 0.945
shape locali 2.91 0.78 3.08 1.11

# output inverter gate
shape poly 3.40 $gate_bottom 3.55 $gate_top
shape poly 3.34 0.78 3.61 1.11
cut pc 3.475 0.945
shape locali 3.39 0.78 3.56 1.11

# xb: drains joined in li1, gate reached in met1 along the n row
shape locali 1.63 0.28 1.80 1.655
cut mcon 1.715 0.50
cut mcon 3.475 0.945
shape metal1 1.57 0.385 1.86 0.615
shape metal1 1.60 0.43 3.545 0.57
shape metal1 3.405 0.43 3.545 1.06
shape metal1 3.33 0.83 3.62 1.06

# Q: drains joined in li1, both gates reached in met1
shape locali 3.73 0.28 3.90 1.935
cut mcon 3.815 1.85
cut mcon 2.37 1.85
cut mcon 0.895 0.945
shape metal1 3.67 1.735 3.96 1.965
shape metal1 2.225 1.735 2.515 1.965
shape metal1 0.30 1.78 3.96 1.92
shape metal1 0.30 0.875 0.44 1.92
shape metal1 0.30 0.875 1.04 1.015
shape metal1 0.75 0.83 1.04 1.06

# D: leg down beside the first gate, then met1 to the fourth gate
shape locali 0.675 1.405 0.845 2.105
cut mcon 0.76 1.49
cut mcon 2.995 0.945
shape metal1 0.615 1.375 0.905 1.605
shape metal1 0.615 1.42 2.52 1.56
shape metal1 2.38 0.875 2.52 1.56
shape metal1 2.38 0.875 3.14 1.015
shape metal1 2.85 0.83 3.14 1.06

# pins
shape locali 1.065 0.425 1.46 0.595
shape locali 1.29 0.425 1.46 1.11
shape locali 1.97 0.78 2.155 1.275
inlat::layout::pin D 1 5
inlat::layout::pin WPB 2 1
inlat::layout::pin WP 4 3
inlat::layout::pin Q 8 3 output

inlat::layout::finish
