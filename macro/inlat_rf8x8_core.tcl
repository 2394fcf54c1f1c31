source [file join [file dirname [info script]] .. inlat setup.tcl]

set here [file dirname [info script]]
inlat::tiler::begin inlat_rf8x8_core [file join $here inlat_rf8x8_core.floorplan]
set words {0 1 2 3 4 5 6 7}
set bits {0 1 2 3 4 5 6 7}
set top [inlat::tiler::height]
# the clock spine runs over the first site, clear of every pin column
set spine $inlat::template::pin_x0

# met3 tracks: the write-bitline jogs in the middle of the top word row,
# and a clock bus in each flop row on the side of its pins away from VGND,
# clear of the pins and of the rails' stacks
set jog [expr {[lindex [inlat::tiler::pin word7 latch0/D] 1] - 0.68}]
set data_bus [expr {[lindex [inlat::tiler::pin data0 D] 1] - 0.65}]
set address_bus [expr {[lindex [inlat::tiler::pin address0 D] 1] + 0.67}]

# write bitlines: data flop Q down its own column, across on met3 and down
# the bit's column to the latch of word 0
foreach bit $bits {
    lassign [inlat::tiler::pin word0 latch$bit/D] column low
    lassign [inlat::tiler::stack WBL$bit data$bit Q] flop_x flop_y
    if {$flop_x == $column} {
        inlat::tiler::vertical WBL$bit $column $low $flop_y
        continue
    }
    inlat::tiler::vertical WBL$bit $flop_x $flop_y $jog
    inlat::tiler::jog WBL$bit $flop_x $column $jog
    inlat::tiler::vertical WBL$bit $column $low $jog
}

# read bitlines from the read driver of word 7 to the bottom edge
foreach bit $bits {
    lassign [inlat::tiler::pin word7 read$bit/Z] column high
    inlat::tiler::vertical RBL$bit $column 0 $high
    inlat::tiler::edge_pin RBL$bit $column bottom output
}

# data and address inputs and the captured address to the top edge
foreach bit $bits {
    lassign [inlat::tiler::stack D$bit data$bit D] x y
    inlat::tiler::vertical D$bit $x $y $top
    inlat::tiler::edge_pin D$bit $x top
}
foreach flop {address0 address1 address2 enable} input {A0 A1 A2 WE} output {AQ0 AQ1 AQ2 WEQ} {
    lassign [inlat::tiler::stack $input $flop D] x y
    inlat::tiler::vertical $input $x $y $top
    inlat::tiler::edge_pin $input $x top
    lassign [inlat::tiler::stack $output $flop Q] x y
    inlat::tiler::vertical $output $x $y $top
    inlat::tiler::edge_pin $output $x top output
}

# clock: a met2 spine over the left taps from the top edge to word 0, with
# a via1 onto each word row's own clock entry and a met3 bus in each flop row
inlat::tiler::vertical CLK $spine [lindex [inlat::tiler::pin word0 pulse/CLK] 1] $top
inlat::tiler::edge_pin CLK $spine top
foreach word $words {
    set y [lindex [inlat::tiler::pin word$word pulse/CLK] 1]
    inlat::tiler::via1 CLK $spine $y
}
foreach bus [list $data_bus $address_bus] flops {{data0 data1 data2 data3 data4 data5 data6 data7} {address0 address1 address2 enable}} {
    set last [lindex [inlat::tiler::pin [lindex $flops end] CLK] 0]
    inlat::tiler::jog CLK $spine $last $bus
    foreach flop $flops {
        lassign [inlat::tiler::stack CLK $flop CLK] x y
        inlat::tiler::vertical CLK $x $y $bus
        if {$flop ne [lindex $flops end]} {
            inlat::tiler::via2 CLK $x $bus
        }
    }
}

# word enables and read selects from the decoders at the left edge
foreach word $words {
    inlat::tiler::side_pin EN$word [lindex [inlat::tiler::pin word$word pulse/EN] 1]
    inlat::tiler::side_pin SELB$word [lindex [inlat::tiler::pin word$word read7/SELB] 1]
}

# power: met4 stripes on columns that no bitline or flop pin uses
set stripes {VPWR 5.29 0.8 VGND 18.63 0.8 VPWR 30.13 0.8 VGND 45.31 0.8}
foreach {net x half} $stripes {
    inlat::tiler::stripe $net $x $half
}

inlat::tiler::finish_rows $stripes
