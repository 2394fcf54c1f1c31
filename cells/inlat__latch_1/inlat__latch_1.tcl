source [file join [file dirname [info script]] .. .. inlat setup.tcl]

inlat::layout::frame inlat__latch_1 7

# p row: D |WPB| Q |inverse| keep_up |inverse| VPWR |Q| inverse
# n row: D |WP| Q |WPB| keep_down |inverse| VGND |Q| inverse
set at [inlat::layout::columns 0.225 {
    {slot d D D 0.39}
    {gate write WP WPB}
    {slot q Q Q 0.66}
    {gate hold WPB inverse}
    {slot keep "" "" 0.36}
    {gate keep inverse inverse}
    {slot supply VGND VPWR}
    {gate store Q Q}
    {slot inverse inverse inverse 0.39}
}]
dict with at {}

# WP: the write gate's n part, contacted below its p part
inlat::layout::pad $write low 1

# WPB: the write gate's p part steps down under the Q column to the hold
# gate's n part, clear of both gates' other parts
set step [expr {$write + 0.375}]
shape poly [expr {$write - 0.075}] 1.275 [expr {$write + 0.075}] 1.595
shape poly [expr {$write - 0.075}] 1.275 [expr {$step + 0.15}] 1.425
shape poly $step 0.995 [expr {$step + 0.15}] 1.425
shape poly $step 0.995 [expr {$hold + 0.075}] 1.145
shape poly [expr {$hold - 0.075}] 0.785 [expr {$hold + 0.075}] 1.145
inlat::layout::pad $hold low 1
shape locali [expr {$hold - 0.085}] 0.765 [expr {$hold + 0.085}] 1.275
shape locali [expr {$hold - 0.085}] 1.105 [expr {$hold + 0.195}] 1.275

# inverse: the hold gate's p part strapped to the keep gate above the lanes,
# and the drains reach the keep gate along row 2
shape poly [expr {$hold - 0.075}] 1.445 [expr {$hold + 0.075}] 1.595
shape poly [expr {$hold - 0.075}] 1.445 [expr {$keep + 0.075}] 1.595
inlat::layout::pad $keep low
shape locali [expr {$keep - 0.085}] 0.765 $inverse 0.935

# Q: the column reaches the store gate along row 4
inlat::layout::pad $store high
shape locali [expr {$store - 0.085}] 1.24 [expr {$store + 0.085}] 1.615
shape locali $q 1.445 $store 1.615

inlat::layout::pin D 0 1
inlat::layout::pin WP 1 2
inlat::layout::pin WPB 3 3
inlat::layout::pin Q 2 5 output

inlat::layout::finish
