namespace eval inlat::layout {
    variable cell {}
    variable width 0
    variable ports {}
    variable build build
}

proc inlat::layout::box {x0 y0 x1 y1} {
    set values {}
    foreach value [list $x0 $y0 $x1 $y1] name {x0 y0 x1 y1} {
        lappend values [inlat::template::on_grid $value $name]um
    }
    magic::box values {*}$values
}

proc inlat::layout::paint {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle ($x0 $y0 $x1 $y1)"
    }
    box $x0 $y0 $x1 $y1
    magic::paint $layer
}

# ports are numbered in the schematic's order, which LVS and LEF follow
proc inlat::layout::port {name x0 y0 x1 y1 layer class use} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "$name is not a port of the schematic ([join $ports { }])"
    }
    box $x0 $y0 $x1 $y1
    magic::label $name c $layer
    magic::select clear
    magic::select area label
    magic::port make [expr {$index + 1}]
    magic::port class $class
    magic::port use $use
    magic::select clear
}

# new cell with rails, well and outline
proc inlat::layout::frame {name sites_wanted {class CORE}} {
    variable cell $name
    variable width
    variable ports
    variable build
    namespace upvar ::inlat::template site_width site_width height height \
        rail_width rail_width li_rail_width li_rail_width nwell_edge nwell_edge nwell_reach reach

    set schematic [file join $build spice $name.spice]
    lassign [inlat::template::read_subckt $schematic $name] ports devices
    inlat::template::check_devices $devices
    set width [format %.3f [expr {$sites_wanted * $site_width}]]
    inlat::template::sites $width

    if {$name ni [magic::cellname list allcells]} {
        magic::cellname create $name
    }
    magic::load $name

    set half [expr {$rail_width / 2.0}]
    set li_half [expr {$li_rail_width / 2.0}]
    paint metal1 0 -$half $width $half
    paint metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    paint locali 0 -$li_half $width $li_half
    paint locali 0 [expr {$height - $li_half}] $width [expr {$height + $li_half}]
    paint nwell -$reach $nwell_edge [expr {$width + $reach}] [expr {$height + $reach}]

    # li1 to met1 on every site
    for {set site 0} {$site < $sites_wanted} {incr site} {
        set x [expr {($site + 0.5) * $site_width}]
        contact mcon $x 0
        contact mcon $x $height
    }

    port VGND 0 -$half $width $half metal1 inout ground
    port VPWR 0 [expr {$height - $half}] $width [expr {$height + $half}] metal1 inout power

    # body pins, labelled where the kit's cells label theirs: VPB on the
    # n-well at the top rail and VNB on a pwell square at the bottom rail
    if {"VPB" in $ports} {
        port VPB 0.145 [expr {$height - 0.085}] 0.315 [expr {$height + 0.085}] nwell inout power
    }
    if {"VNB" in $ports} {
        paint pwell 0.145 -0.085 0.315 0.085
        port VNB 0.145 -0.085 0.315 0.085 pwell inout ground
    }

    variable exchanged [expr {"WELLTAP" in $class}]
    magic::property LEFclass $class
    magic::property LEFsite inlat7t
    magic::property LEFsymmetry "X Y"
}

proc inlat::layout::lambda {value} {
    return [expr {round($value * 100)}]
}

# nsdm below the well edge and psdm above it, over the full cell and no
# further, so that a tap in the next row can exchange them up to its edge
proc inlat::layout::implants {edge height} {
    variable width
    variable exchanged
    namespace upvar ::inlat::template implant_space space
    set top [lambda $height]
    set right [lambda $width]
    if {$exchanged} {
        # the tap exchanges them from its lower edge up to one implant space
        # above the row's edge, clear of the neighbours' own nsdm
        set middle [lambda [expr {$edge + $space}]]
        magic::property MASKHINTS_PSDM 0 0 $right $middle
        magic::property MASKHINTS_NSDM 0 $middle $right $top
    } else {
        magic::property MASKHINTS_NSDM 0 0 $right [lambda $edge]
        magic::property MASKHINTS_PSDM 0 [lambda $edge] $right $top
    }
}

# li1 pin square on the template grid
proc inlat::layout::pin {name column row {class input}} {
    variable width
    namespace upvar ::inlat::template pin_size size
    lassign [inlat::template::pin_point $column $row] x y
    if {$x + $size / 2.0 > $width} {
        error "pin $name at column $column lies outside the [format %.3f $width] um cell"
    }
    set half [expr {$size / 2.0}]
    paint locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    port $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] locali $class signal
    return [list $x $y]
}

# diffusion strips held to the template's bands
proc inlat::layout::diffusion {type x0 x1 y0 y1} {
    inlat::template::check_band $type $y0 $y1
    paint [dict get {n ndiff p pdiff} $type] $x0 $y0 $x1 $y1
}

proc inlat::layout::finish {} {
    variable cell
    variable width
    variable build
    set directory [file join $build mag]
    set lef_directory [file join $build lef]
    namespace upvar ::inlat::template implant_edge edge height height
    file mkdir $directory $lef_directory
    magic::select clear

    # set last, in lambda (0.01 um): magic rescales them when its grid changes
    magic::property FIXED_BBOX 0 0 [lambda $width] [lambda $height]
    implants $edge $height

    # save with a path renames the cell, so the LEF goes first
    magic::lef write [file join $lef_directory $cell.lef]
    magic::save [file join $directory $cell.mag]
}

# one licon, mcon or via of the least size centred on a point
proc inlat::layout::contact {type x y} {
    paint $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li1 to met1, with the met1 pad that an mcon needs
proc inlat::layout::mcon_pad {x y} {
    contact mcon $x $y
    paint metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# met1 wire of the least width along y
proc inlat::layout::wire {x0 x1 y} {
    paint metal1 [expr {min($x0, $x1)}] [expr {$y - 0.07}] [expr {max($x0, $x1)}] [expr {$y + 0.07}]
}

# centres of slots and gates from {kind name ?width?}: a slot's width runs
# from gate edge to gate edge, and an end slot holds its contact 0.14 um from
# the gate and 0.125 um from the diffusion's edge
proc inlat::layout::places {left items} {
    namespace upvar ::inlat::template length length
    set places [dict create]
    set edge $left
    foreach item $items {
        lassign $item kind name width
        switch -- $kind {
            gate {
                dict set places $name [format %.3f [expr {$edge + $length / 2.0}]]
                set edge [expr {$edge + $length}]
            }
            start {
                dict set places $name [format %.3f [expr {$edge + 0.125}]]
                set edge [expr {$edge + 0.265}]
            }
            slot {
                dict set places $name [format %.3f [expr {$edge + $width / 2.0}]]
                set edge [expr {$edge + $width}]
            }
            end {
                dict set places $name [format %.3f [expr {$edge + 0.14}]]
                set edge [expr {$edge + 0.265}]
            }
            space {
                set edge [expr {$edge + $width}]
            }
            default {
                error "unknown item kind '$kind'"
            }
        }
    }
    dict set places right [format %.3f $edge]
    return $places
}

# places items of one slot: an end slot holds its contact at the diffusion's
# edge with any extra width toward the gate, an inner one is 0.28 um wide
# when contacted and 0.21 um otherwise, plus the extra
proc inlat::layout::slot_items {name position contacted extra} {
    switch -- $position {
        first {return [list [list start $name] [list space - $extra]]}
        last {return [list [list space - $extra] [list end $name]]}
        default {return [list [list slot $name [expr {($contacted ? 0.28 : 0.21) + $extra}]]]}
    }
}

# gate columns of one diffusion group, left to right; each slot is
# {n p ?extra? ?name?} with the net contacted in each row ("" for a node
# between two gates), and each gate is {gate name} with the group's widths
proc inlat::layout::group {left widths items} {
    namespace upvar ::inlat::template length length
    lassign $widths n_width p_width
    lassign [inlat::template::band n] n_low
    lassign [inlat::template::band p] p_low
    set n_high [expr {$n_low + $n_width}]
    set p_high [expr {$p_low + $p_width}]
    if {[lindex $items 0 0] eq "gate" || [lindex $items end 0] eq "gate"} {
        error "a diffusion group starts and ends with a slot"
    }

    # slot and gate centres; the first and last slots are diffusion ends,
    # with any extra width between their contact and the gate
    set sequence {}
    set slots {}
    set slot 0
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "gate"} {
            lappend sequence $item
            continue
        }
        lassign $item n p extra name
        if {$extra eq ""} {
            set extra 0
        }
        if {$name eq ""} {
            set name slot$slot
        }
        lappend sequence {*}[slot_items $name [expr {$i == 0 ? "first" : ($i == $count - 1 ? "last" : "inner")}] \
            [expr {$n ne "" || $p ne ""}] $extra]
        lappend slots [list $name $n $p]
        incr slot
    }
    set places [places $left $sequence]
    set right [dict get $places right]
    dict set places left [format %.3f $left]

    # diffusion, gates and contacts
    diffusion n $left $right $n_low $n_high
    diffusion p $left $right $p_low $p_high
    foreach item $items {
        if {[lindex $item 0] ne "gate"} {
            continue
        }
        set x [dict get $places [lindex $item 1]]
        paint poly [expr {$x - $length / 2.0}] [expr {$n_low - 0.13}] \
            [expr {$x + $length / 2.0}] [expr {$p_high + 0.13}]
    }
    foreach entry $slots {
        lassign $entry name n p
        set x [dict get $places $name]
        if {$n ne ""} {
            contact ndiffc $x [expr {$n_low + 0.21}]
            paint locali [expr {$x - 0.085}] [expr {$n_low + 0.045}] [expr {$x + 0.085}] [expr {$n_low + 0.375}]
        }
        if {$p ne ""} {
            set y [expr {$p_low + 0.21}]
            while {$y + 0.085 <= $p_high - 0.04 + 1e-6} {
                contact pdiffc $x $y
                set top [expr {$y + 0.165}]
                set y [expr {$y + 0.34}]
            }
            paint locali [expr {$x - 0.085}] [expr {$p_low + 0.045}] [expr {$x + 0.085}] $top
        }
    }
    dict set places n_top [format %.3f $n_high]
    dict set places p_top [format %.3f $p_high]
    return $places
}

# contact heights of the word-row leaves, whose pfets sit at the top of the
# p band so that the gap holds three li1 lanes on pin rows 2 to 4; a signal
# contact's li1 stays one li1 space clear of the rail and of the lanes
proc inlat::layout::rows {} {
    lassign [inlat::template::band n] n_low
    lassign [inlat::template::band p] p_band_low p_band_high
    namespace upvar ::inlat::template least_width width
    set n_high [expr {$n_low + $width}]
    set p_low [expr {$p_band_high - $width}]
    return [dict create n_low $n_low n_high [format %.3f $n_high] \
        p_low [format %.3f $p_low] p_high $p_band_high \
        n_contact 0.42 p_contact 1.96 low_pad 0.93 high_pad 1.405]
}

# gate columns, diffusion and contacts from a stick list, left to right;
# a slot is {slot name n p ?width?} with the net contacted in each row ("" for
# a node between two gates), and a gate is {gate name n p}, one poly column
# when both rows carry the same net and two parts otherwise. A slot whose
# rows carry the same signal is joined by one li1 column, and VGND and VPWR
# contacts reach their rails.
proc inlat::layout::columns {left items} {
    namespace upvar ::inlat::template length length height height
    set rows [rows]
    dict with rows {}
    if {[lindex $items 0 0] ne "slot" || [lindex $items end 0] ne "slot"} {
        error "a column list starts and ends with a slot"
    }

    set sequence {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind name n p width
        switch -- $kind {
            gate {
                lappend sequence [list gate $name]
                continue
            }
            slot {}
            default {
                error "unknown column item kind '$kind'"
            }
        }
        set contacted [expr {$n ne "" || $p ne ""}]
        set position [expr {$i == 0 ? "first" : ($i == $count - 1 ? "last" : "inner")}]
        set least [expr {$position ne "inner" ? 0.265 : ($contacted ? 0.28 : 0.21)}]
        if {$width eq ""} {
            set width $least
        }
        if {$width < $least - 1e-6} {
            error "[expr {$position eq "inner" ? "slot" : "end slot"}] $name is narrower than $least um"
        }
        lappend sequence {*}[slot_items $name $position $contacted [expr {$width - $least}]]
    }
    set places [places $left $sequence]
    set right [dict get $places right]
    diffusion n $left $right $n_low $n_high
    diffusion p $left $right $p_low $p_high

    foreach item $items {
        lassign $item kind name n p
        set x [dict get $places $name]
        set x0 [expr {$x - $length / 2.0}]
        set x1 [expr {$x + $length / 2.0}]
        if {$kind eq "gate"} {
            if {$n eq $p} {
                paint poly $x0 [expr {$n_low - 0.13}] $x1 [expr {$p_high + 0.13}]
            } else {
                paint poly $x0 [expr {$n_low - 0.13}] $x1 [expr {$n_high + 0.13}]
                paint poly $x0 [expr {$p_low - 0.13}] $x1 [expr {$p_high + 0.13}]
            }
            continue
        }
        foreach net [list $n $p] type {ndiffc pdiffc} y [list $n_contact $p_contact] {
            if {$net ne ""} {
                contact $type $x $y
                paint locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
            }
        }
        if {$n eq "VGND"} {
            paint locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $n_contact
        }
        if {$p eq "VPWR"} {
            paint locali [expr {$x - 0.085}] $p_contact [expr {$x + 0.085}] $height
        }
        if {$n eq $p && $n ne ""} {
            paint locali [expr {$x - 0.085}] $n_contact [expr {$x + 0.085}] $p_contact
        }
    }
    return [dict merge $rows $places]
}

# gate contact of a word-row leaf at its low or high pad; a wide pad has
# 0.08 um of poly beside its cut and a narrow one above and below, and a low
# pad reaches down to the end of the column's n part
proc inlat::layout::pad {x which {wide 0}} {
    set rows [rows]
    set y [dict get $rows ${which}_pad]
    lassign [expr {$wide ? {0.165 0.135} : {0.135 0.165}}] half_x half_y
    set bottom [expr {$y - $half_y}]
    if {$which eq "low"} {
        set bottom [expr {min($bottom, [dict get $rows n_high] + 0.13)}]
    }
    paint poly [expr {$x - $half_x}] $bottom [expr {$x + $half_x}] [expr {$y + $half_y}]
    contact pc $x $y
    paint locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}
