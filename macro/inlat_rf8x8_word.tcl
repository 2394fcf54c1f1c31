source [file join [file dirname [info script]] .. inlat setup.tcl]

set here [file dirname [info script]]
inlat::tiler::begin inlat_rf8x8_word [file join $here inlat_rf8x8_word.floorplan]
set bits {0 1 2 3 4 5 6 7}
set last [lindex $bits end]

# CLK, EN and SELB enter from the decoders at the left edge
inlat::tiler::entry CLK 2 [lindex [inlat::tiler::pin pulse CLK] 0]
inlat::tiler::drop CLK pulse CLK
inlat::tiler::entry EN 5 [lindex [inlat::tiler::pin pulse EN] 0]
inlat::tiler::drop EN pulse EN
inlat::tiler::entry SELB 4 [lindex [inlat::tiler::pin read$last SELB] 0]

# word wires from the pulse generator
inlat::tiler::track 2 [lindex [inlat::tiler::pin pulse WP] 0] [lindex [inlat::tiler::pin latch$last WP] 0]
inlat::tiler::track 3 [lindex [inlat::tiler::pin pulse WPB] 0] [lindex [inlat::tiler::pin latch$last WPB] 0]
inlat::tiler::drop WP pulse WP
inlat::tiler::drop WPB pulse WPB

# bits
foreach bit $bits {
    inlat::tiler::drop WP latch$bit WP
    inlat::tiler::drop WPB latch$bit WPB
    inlat::tiler::drop SELB read$bit SELB
    inlat::tiler::track 5 [lindex [inlat::tiler::pin latch$bit Q] 0] [lindex [inlat::tiler::pin read$bit A] 0]
    inlat::tiler::drop Q$bit latch$bit Q
    inlat::tiler::drop Q$bit read$bit A
    inlat::tiler::bitline D$bit latch$bit D
    inlat::tiler::bitline Z$bit read$bit Z output
}

inlat::tiler::finish
