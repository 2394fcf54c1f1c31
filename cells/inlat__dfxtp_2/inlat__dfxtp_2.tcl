source [file join [file dirname [info script]] .. .. inlat setup.tcl]

set places [inlat::flop::draw inlat__dfxtp_2 2 15]

# pins as in drive 1; Q between the two output fingers
inlat::layout::pin D 2 2
inlat::layout::pin CLK 7 1
set q [inlat::layout::pin Q 13 1 output]
shape locali [dict get $places s11] 0.425 [lindex $q 0] 0.595

inlat::layout::finish
