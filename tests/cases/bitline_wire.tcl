# five met2 bitline tracks, 0.14 um wide at the 0.46 um pitch, across nine
# rows of 2.38 um (21.42 um), over the met1 rails at every row edge and li1
# between them; run in batch magic, writes bitline_wire.spice in the folder
# given by WIRE_OUT
cd $::env(WIRE_OUT)
cellname create bitline_wire
load bitline_wire

foreach edge {0 1 2 3 4 5 6 7 8 9} {
    set y [expr {2.38 * $edge}]
    box -0.5um [expr {$y - 0.24}]um 2.34um [expr {$y + 0.24}]um
    paint metal1
    label RAIL$edge c metal1
}
foreach row {0 1 2 3 4 5 6 7 8} {
    set y [expr {2.38 * $row}]
    box -0.5um [expr {$y + 0.40}]um 2.34um [expr {$y + 1.98}]um
    paint locali
    label LI$row c locali
}
foreach track {1 2 3 4 5} {
    set x [expr {0.46 * ($track - 1)}]
    box [expr {$x - 0.07}]um 0um [expr {$x + 0.07}]um 21.42um
    paint metal2
    label T$track c metal2
}

extract style ngspice(si)
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
