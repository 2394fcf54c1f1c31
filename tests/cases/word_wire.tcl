# five met1 word-wire tracks, 0.14 um wide at the 0.34 um pitch, between the
# rails and over li1, 50 um long; run in batch magic, writes word_wire.spice
# in the folder given by WIRE_OUT
cd $::env(WIRE_OUT)
cellname create word_wire
load word_wire

box 0um -0.24um 50um 0.24um
paint metal1
label VGND c metal1
box 0um 2.14um 50um 2.62um
paint metal1
label VPWR c metal1
foreach track {1 2 3 4 5} {
    set y [expr {0.34 * $track}]
    box 0um [expr {$y - 0.07}]um 50um [expr {$y + 0.07}]um
    paint metal1
    label T$track c metal1
}
box 0um 0.40um 50um 1.98um
paint locali
label LI c locali

extract style ngspice(si)
extract all
ext2spice cthresh 0
ext2spice
quit -noprompt
