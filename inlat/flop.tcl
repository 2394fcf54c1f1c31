namespace eval inlat::flop {}

# gate pad in the gap between the rows with its licon at (x, 0.945)
proc inlat::flop::gap_pad {column x} {
    shape poly [expr {min($column - 0.075, $x - 0.135)}] 0.78 [expr {max($column + 0.075, $x + 0.135)}] 1.11
    cut pc $x 0.945
    shape locali [expr {$x - 0.085}] 0.78 [expr {$x + 0.085}] 1.11
}

# gate pad in the upper lane, above a 0.42 um pfet
proc inlat::flop::upper_pad {column x} {
    shape poly [expr {$column - 0.075}] 1.70 [expr {$column + 0.075}] 2.185
    shape poly [expr {min($column - 0.075, $x - 0.135)}] 1.855 [expr {max($column + 0.075, $x + 0.135)}] 2.185
    cut pc $x 2.02
    shape locali [expr {$x - 0.165}] 1.935 [expr {$x + 0.165}] 2.105
}

proc inlat::flop::strap {x y0 y1} {
    shape locali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
}

# TSPC flip-flop whose first stage is held by a clocked keeper; drive 2 has
# a second finger in the output inverter
proc inlat::flop::draw {cell drive sites} {
    inlat::layout::frame $cell $sites

    # n: fb |first| VGND |D| fd |second| first |CLK| keep |fb| VGND |first| sd |CLK| second
    #    third |CLK| td |second| VGND |third| Q (|third| VGND)
    # p: fb |first| VPWR |D| fu  ...fu |CLK| first              VPWR |CLK| second
    #    third |second| VPWR |third| Q (|third| VPWR)
    set items {
        {start s0} {gate c1} {slot s1 0.33} {gate c2} {slot s2 0.395} {gate c3}
        {slot s3 0.28} {gate c4} {slot s4 0.28} {gate c5} {slot s5 0.34} {gate c6}
        {slot s6 0.46} {gate c7} {end s7} {space break 0.27}
        {start s8} {gate c8} {slot s9 0.40} {gate c9} {slot s10 0.43} {gate c10}
    }
    if {$drive == 1} {
        lappend items {end s11}
    } else {
        lappend items {slot s11 0.46} {gate c11} {end s12}
    }
    set places [inlat::layout::places 0.325 $items]
    dict for {name value} $places {
        set $name $value
    }
    if {$right + 0.135 > $sites * 0.46 + 1e-6} {
        error "the flop's diffusion ends at $right um, past the $sites-site cell"
    }
    set last [expr {$drive == 1 ? $s11 : $s12}]

    # diffusions
    lassign [inlat::template::band n] n_low
    lassign [inlat::template::band p] p_low
    set n_high [expr {$n_low + 0.42}]
    set p_high [expr {$p_low + 0.42}]
    inlat::layout::diffusion n [expr {$s0 - 0.125}] [expr {$s7 + 0.125}] $n_low $n_high
    inlat::layout::diffusion n [expr {$s8 - 0.125}] [expr {$last + 0.125}] $n_low $n_high
    inlat::layout::diffusion p [expr {$s0 - 0.125}] [expr {$s4 + 0.125}] $p_low $p_high
    inlat::layout::diffusion p [expr {$s6 - 0.125}] [expr {$s7 + 0.125}] $p_low $p_high
    inlat::layout::diffusion p [expr {$s9 - 0.125}] [expr {$last + 0.125}] $p_low $p_high

    # diffusion contacts
    set n_slots [list $s0 $s1 $s3 $s5 $s7 $s8 $s10 $s11]
    set p_slots [list $s0 $s1 $s4 $s6 $s7 $s9 $s10 $s11]
    if {$drive == 2} {
        lappend n_slots $s12
        lappend p_slots $s12
    }
    foreach slot $n_slots {
        cut ndiffc $slot 0.445
        strap $slot 0.28 0.61
    }
    foreach slot $p_slots {
        cut pdiffc $slot 1.49
        strap $slot 1.325 1.655
    }

    # supplies; the first VPWR contact leaves in met1 to keep the upper lane
    # free for the first node
    set grounds [list $s1 $s5 $s10]
    set powers [list $s6 $s10]
    if {$drive == 2} {
        lappend grounds $s12
        lappend powers $s12
    }
    foreach slot $grounds {
        strap $slot 0 0.61
    }
    foreach slot $powers {
        strap $slot 1.325 2.38
    }
    cut mcon $s1 1.49
    shape metal1 [expr {$s1 - 0.145}] 1.375 [expr {$s1 + 0.145}] 2.38

    # gates: full columns, and n-only columns that end at their pads
    set bottom [expr {$n_low - 0.13}]
    set top [expr {$p_high + 0.13}]
    set full [list $c1 $c2 $c9 $c10]
    if {$drive == 2} {
        lappend full $c11
    }
    foreach column $full {
        shape poly [expr {$column - 0.075}] $bottom [expr {$column + 0.075}] $top
    }
    foreach column [list $c3 $c5 $c6] {
        shape poly [expr {$column - 0.075}] $bottom [expr {$column + 0.075}] 0.93
    }

    # CLK: three columns rise into a poly lane above the p row
    foreach column [list $c4 $c7 $c8] {
        shape poly [expr {$column - 0.075}] $bottom [expr {$column + 0.075}] 2.19
    }
    shape poly [expr {$c4 - 0.075}] 2.04 [expr {$c8 + 0.075}] 2.19

    # first_bar: drains joined, met1 along the n row to the keeper's gate
    strap $s0 0.28 1.655
    gap_pad $c5 $c5
    shape locali [expr {$c5 - 0.21}] 0.415 [expr {$c5 - 0.04}] 1.03
    inlat::layout::mcon_pad $s0 0.5
    inlat::layout::mcon_pad [expr {$c5 - 0.125}] 0.5
    inlat::layout::wire $s0 [expr {$c5 - 0.125}] 0.5

    # first: n drain up and across the clock column to the p drain, li1 in
    # the upper lane to the inverter, met1 in the gap to the second stage
    strap $s3 0.28 1.575
    shape locali [expr {$s3 - 0.085}] 1.405 [expr {$s4 + 0.085}] 1.575
    strap $s4 1.325 2.105
    upper_pad $c1 $c1
    shape locali $c1 1.935 [expr {$s4 + 0.085}] 2.105
    gap_pad $c6 $c6
    inlat::layout::mcon_pad $s3 0.945
    inlat::layout::mcon_pad $c6 0.945
    inlat::layout::wire $s3 $c6 0.945

    # second: met1 above the p contacts from the conditional nfet's gate to
    # the drains, then li1 in the upper lane to the third stage
    gap_pad $c3 [expr {$c3 - 0.125}]
    shape locali [expr {$c3 - 0.21}] 0.78 [expr {$c3 - 0.04}] 1.765
    strap $s7 0.28 2.105
    foreach point [list [expr {$c3 - 0.125}] $s7] {
        inlat::layout::mcon_pad $point 1.68
    }
    inlat::layout::wire [expr {$c3 - 0.125}] $s7 1.68
    upper_pad $c9 [expr {$c9 - 0.13}]
    shape locali [expr {$s7 - 0.085}] 1.935 [expr {$c9 - 0.13}] 2.105

    # third: drains joined across the clock column, li1 in the gap to the
    # output inverter
    strap $s8 0.28 1.575
    shape locali [expr {$s8 - 0.085}] 1.405 [expr {$s9 + 0.085}] 1.575
    gap_pad $c10 [expr {$c10 - 0.125}]
    shape locali [expr {$s8 - 0.085}] 0.86 [expr {$c10 - 0.125}] 1.03
    if {$drive == 2} {
        shape poly $c10 0.78 [expr {$c11 + 0.075}] 0.93
    }

    # Q
    strap $s11 0.28 1.655

    # D: pad in the gap, left of its column to clear the conditional nfet's pad
    gap_pad $c2 [expr {$c2 - 0.06}]

    # CLK: a pad on the seventh column, led down to a pin on row 1
    gap_pad $c7 [expr {$c7 - 0.125}]
    shape locali [expr {$c7 - 0.21}] 0.425 [expr {$c7 - 0.04}] 1.11

    return $places
}
