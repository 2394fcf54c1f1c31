source [file join [file dirname [info script]] .. .. inlat setup.tcl]

set places [inlat::flop::draw inlat__dfxtp_1 1 14]

# pins: D beside its pad, CLK below the seventh column's pad, Q right of its strap
inlat::layout::pin D 2 2
inlat::layout::pin CLK 7 1
set q [inlat::layout::pin Q 13 1 output]
shape locali [dict get $places s11] 0.425 [lindex $q 0] 0.595

inlat::layout::finish
