source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__rdrv_1 5

# p row: sel |SELB| VPWR |SELB| m |A| Z
# n row: sel |SELB| VGND |sel| k |A| Z
set at [inlat::layout::columns 0.135 {
    {slot sel sel sel 0.39}
    {gate invert SELB SELB}
    {slot supply VGND VPWR}
    {gate enable sel SELB}
    {slot stack "" "" 0.43}
    {gate data A A}
    {slot z Z Z 0.39}
}]
dict with at {}

# SELB: both upper gates strapped above the row 3 lane
shape poly [expr {$invert - 0.075}] 1.305 [expr {$enable + 0.075}] 1.455
shape poly [expr {$enable - 0.075}] 1.305 [expr {$enable + 0.075}] 1.595
inlat::layout::pad $invert high
shape locali [expr {$invert - 0.085}] 1.24 [expr {$invert + 0.085}] 1.615
shape locali [expr {$invert - 0.085}] 1.445 [expr {$invert + 0.175}] 1.615

# sel reaches the lower enable gate along row 2
inlat::layout::pad $enable low
shape locali $sel 0.765 $enable 0.935

# A rises to row 5 over its own gate
inlat::layout::pad $data high
shape locali [expr {$data - 0.085}] 1.24 [expr {$data + 0.085}] 1.955

inlat::layout::pin SELB 1 4
inlat::layout::pin A 3 5
inlat::layout::pin Z 4 1 output

inlat::layout::finish
