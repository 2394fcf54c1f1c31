namespace eval inlat::tiler {
    variable tap_cell inlat__tap_1
    variable track_width 0.14
    variable pad_gap 0.14

    # least spacing of the parent's own met2 and met3, between nets
    variable spacing {metal2 0.14 metal3 0.3 metal4 0.3}

    # set by begin
    variable cell {}
    variable leaves {}
    variable placed {}
    variable rows {}
    variable width 0
    variable pads {}
    variable claims {}
}

# size and li1 pin squares of a leaf, from its .mag
proc inlat::tiler::leaf {cell folder} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "'$cell' is not a cell name"
    }
    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        error "no leaf $cell: $path does not exist"
    }
    set text [inlat::template::read_text $path "leaf layout"]
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        error "$path has no magscale line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
        error "$path has no FIXED_BBOX"
    }
    set pins [dict create]
    foreach {line layer a b c d name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        if {$layer ne "locali"} {
            continue
        }
        dict set pins $name [list [format %.3f [expr {($a + $c) * $unit / 2.0}]] \
                                  [format %.3f [expr {($b + $d) * $unit / 2.0}]]]
    }
    return [dict create width [format %.3f [expr {($x1 - $x0) * $unit}]] \
                        height [format %.3f [expr {($y1 - $y0) * $unit}]] pins $pins]
}

# floorplan lines are "instance cell x", x in um from the row's left edge
proc inlat::tiler::read_floorplan {path} {
    set entries {}
    set names {}
    set number 0
    foreach line [split [inlat::template::read_text $path floorplan] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "row"} {
            continue
        }
        lassign $words instance cell x row
        if {$row eq ""} {
            set row 0
        }
        if {[llength $words] ni {3 4} || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $instance]
                || ![string is double -strict $x] || ![string is integer -strict $row]} {
            error "$path line $number: '$line' is not 'instance cell x ?row?'"
        }
        if {$instance in $names} {
            error "$path line $number: instance $instance is placed twice"
        }
        lappend names $instance
        lappend entries [list $instance $cell $x $row]
    }
    if {![llength $entries]} {
        error "$path places no cell"
    }
    return $entries
}

# row lines are "row index y orientation", y in um and N or FS; a floorplan
# without them is one row at y = 0; rows may not overlap, and two rows that
# meet must meet rail on rail of one net
proc inlat::tiler::read_rows {path} {
    namespace upvar ::inlat::template height height
    set rows [dict create]
    set number 0
    foreach line [split [inlat::template::read_text $path floorplan] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "row"} {
            continue
        }
        lassign $words - index y orientation
        if {[llength $words] != 4 || ![string is integer -strict $index] || ![string is double -strict $y]
                || $orientation ni {N FS}} {
            error "$path line $number: '[string trim $line]' is not 'row index y N|FS'"
        }
        if {[dict exists $rows $index]} {
            error "$path line $number: row $index is given twice"
        }
        dict set rows $index [list $y $orientation]
    }
    if {![dict size $rows]} {
        dict set rows 0 {0 N}
    }
    set order [lsort -real -stride 2 -index {1 0} $rows]
    foreach {index spec} $order {
        lappend sorted $index $spec
    }
    set previous {}
    foreach {index spec} $sorted {
        lassign $spec y orientation
        if {$previous ne ""} {
            lassign $previous below below_y below_orientation
            set top [expr {$below_y + $height}]
            if {$y < $top - 1e-6} {
                error "rows $below and $index overlap: row $below ends at y = [format %.3f $top] um and row $index starts at y = $y um"
            }
            if {abs($y - $top) < 1e-6} {
                set upper [expr {$below_orientation eq "N" ? "VPWR" : "VGND"}]
                set lower [expr {$orientation eq "N" ? "VGND" : "VPWR"}]
                if {$upper ne $lower} {
                    error "rows $below and $index meet $upper to $lower at y = $y um"
                }
            }
        }
        set previous [list $index $y $orientation]
    }
    return $rows
}

# the rails of a set of rows: {y net}, each once, in rising y
proc inlat::tiler::rails {rows} {
    namespace upvar ::inlat::template height height
    set found [dict create]
    dict for {index spec} $rows {
        lassign $spec y orientation
        set bottom [expr {$orientation eq "N" ? "VGND" : "VPWR"}]
        set top [expr {$orientation eq "N" ? "VPWR" : "VGND"}]
        dict set found [format %.3f $y] $bottom
        dict set found [format %.3f [expr {$y + $height}]] $top
    }
    set rails {}
    foreach y [lsort -real [dict keys $found]] {
        lappend rails $y [dict get $found $y]
    }
    return $rails
}

# site grid, overlaps and tap spacing of one row; gives the row's width in sites
proc inlat::tiler::check_row {entries leaves} {
    variable tap_cell
    namespace upvar ::inlat::template site_width site tap_sites most tap_end_sites end_most
    set spans {}
    foreach entry $entries {
        lassign $entry instance cell x
        set first [expr {$x / $site}]
        if {$x < -1e-9 || abs($first - round($first)) > 1e-6} {
            error "$instance at x = $x um is off the $site um site grid"
        }
        set first [expr {int(round($first))}]
        set sites [inlat::template::sites [dict get $leaves $cell width]]
        lappend spans [list $first [expr {$first + $sites}] $instance $cell]
    }
    set spans [lsort -integer -index 0 $spans]

    set end 0
    set previous {}
    foreach span $spans {
        lassign $span first last instance
        if {$first < $end} {
            error "$instance at site $first overlaps $previous, which ends at site $end"
        }
        set end $last
        set previous $instance
    }

    # sites from each row end to the nearest tap, and between taps; a row of
    # tiled rows takes its taps from them, which their own tiling checked
    set tiled 1
    foreach span $spans {
        if {![dict exists $leaves [lindex $span 3] floorplan]} {
            set tiled 0
        }
    }
    if {$tiled} {
        return $end
    }
    set taps [lsearch -all -inline -index 3 $spans $tap_cell]
    if {![llength $taps]} {
        error "the row has no $tap_cell"
    }
    set edge 0
    set from "the row's left edge"
    set allowed $end_most
    foreach tap $taps {
        lassign $tap first last instance
        if {$first - $edge > $allowed} {
            error "[expr {$first - $edge}] sites lie between $from and $instance, over the $allowed allowed"
        }
        set edge $last
        set from $instance
        set allowed $most
    }
    if {$end - $edge > $end_most} {
        error "[expr {$end - $edge}] sites lie between $from and the row's right edge, over the $end_most allowed"
    }
    return $end
}

# pads on adjacent tracks must leave the metal space between their edges
proc inlat::tiler::check_pads {pads} {
    variable pad_gap
    set count [llength $pads]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pads $i] net row x half
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $pads $j] other other_row other_x other_half
            if {abs($row - $other_row) != 1} {
                continue
            }
            set gap [expr {abs($x - $other_x) - $half - $other_half}]
            if {$gap < $pad_gap - 1e-6} {
                error "pads of $net (row $row, x = $x um) and $other (row $other_row, x = $other_x um) are [format %.3f $gap] um apart, under $pad_gap um"
            }
        }
    }
}

# drawing, in magic: the parent cell gets metal, contacts and labels only

proc inlat::tiler::begin {name floorplan} {
    variable cell $name
    variable placed
    variable rows
    variable pads {}
    variable claims {}
    namespace upvar ::inlat::template height height
    set build $::inlat::layout::build
    set folder [file join $build mag]

    set ::inlat::layout::ports [lindex [inlat::template::subckt [file join $build spice $name.spice] $name] 0]
    set ::inlat::layout::cell $name
    set width [plan $floorplan $folder]

    magic::addpath $folder
    if {$name ni [magic::cellname list allcells]} {
        magic::cellname create $name
    }
    magic::load $name
    dict for {instance spec} $placed {
        lassign $spec leaf x row
        lassign [dict get $rows $row] y orientation
        if {$orientation eq "N"} {
            magic::getcell $leaf child 0 0 parent ${x}um ${y}um
        } else {
            magic::getcell $leaf v child 0 0 parent ${x}um [expr {$y + $height}]um
        }
        magic::identify $instance
        magic::select clear
    }
    return $width
}

# reads and checks a floorplan against the leaves in folder, and keeps its
# rows, leaves and placements; gives the width in um
proc inlat::tiler::plan {floorplan folder} {
    variable leaves
    variable placed [dict create]
    variable rows
    variable width
    set entries [read_floorplan $floorplan]
    set rows [read_rows $floorplan]
    set leaves [load_leaves $entries $folder [file dirname $floorplan]]
    set sites 0
    dict for {index spec} $rows {
        set members {}
        foreach entry $entries {
            if {[lindex $entry 3] == $index} {
                lappend members $entry
            }
        }
        if {![llength $members]} {
            error "row $index holds no cell"
        }
        set sites [expr {max($sites, [check_row $members $leaves])}]
    }
    foreach entry $entries {
        lassign $entry instance leaf x row
        if {![dict exists $rows $row]} {
            error "$instance is placed in row $row, which the floorplan does not give"
        }
        dict set placed $instance [list $leaf $x $row]
    }
    set width [format %.3f [expr {$sites * $::inlat::template::site_width}]]
    return $width
}

# leaves of a floorplan, and of the tiled rows in it: a cell whose own
# floorplan lies beside this one is a tiled row, whose pins are its leaves'
proc inlat::tiler::load_leaves {entries folder plans} {
    set leaves [dict create]
    foreach entry $entries {
        set name [lindex $entry 1]
        if {[dict exists $leaves $name]} {
            continue
        }
        set leaf [leaf $name $folder]
        set plan [file join $plans $name.floorplan]
        if {[file exists $plan]} {
            set inner [read_floorplan $plan]
            dict set leaf floorplan $inner
            foreach {inner_name inner_leaf} [load_leaves $inner $folder $plans] {
                dict set leaves $inner_name $inner_leaf
            }
        }
        dict set leaves $name $leaf
    }
    return $leaves
}

# a pin's centre in the parent: PIN of a leaf instance, or INNER/PIN of a
# leaf inside a tiled row
proc inlat::tiler::pin {instance name} {
    variable placed
    variable leaves
    variable rows
    namespace upvar ::inlat::template height height
    if {![dict exists $placed $instance]} {
        error "no instance $instance in the cell"
    }
    lassign [dict get $placed $instance] leaf x row
    set offset 0
    if {[string first / $name] >= 0} {
        lassign [split $name /] inner name
        if {![dict exists $leaves $leaf floorplan]} {
            error "$leaf is a leaf and holds no instance $inner"
        }
        set entry [lsearch -inline -index 0 -exact [dict get $leaves $leaf floorplan] $inner]
        if {$entry eq ""} {
            error "$leaf has no instance $inner"
        }
        set offset [lindex $entry 2]
        set leaf [lindex $entry 1]
    }
    set pins [dict get $leaves $leaf pins]
    if {![dict exists $pins $name]} {
        error "$leaf has no pin $name"
    }
    lassign [dict get $pins $name] pin_x pin_y
    set row_y 0
    set orientation N
    if {[dict exists $rows $row]} {
        lassign [dict get $rows $row] row_y orientation
    }
    set y [expr {$orientation eq "N" ? $row_y + $pin_y : $row_y + $height - $pin_y}]
    return [list [format %.3f [expr {$x + $offset + $pin_x}]] [format %.3f $y]]
}

# tracks are counted from the bottom row's first; the row height is seven
# pitches, so a flipped row's tracks lie on the same grid
proc inlat::tiler::row_of {y} {
    namespace upvar ::inlat::template pin_y0 y0 track_pitch pitch
    set row [expr {($y - $y0) / $pitch}]
    if {abs($row - round($row)) > 1e-6} {
        error "y = $y um is not on a track"
    }
    return [expr {int(round($row))}]
}

# met1 word wire along one track
proc inlat::tiler::track {row x0 x1} {
    lassign [inlat::template::pin_point 0 $row] - y
    inlat::layout::wire $x0 $x1 $y
}

# mcon from a track down to a leaf pin
proc inlat::tiler::drop {net instance name} {
    variable pads
    lassign [pin $instance $name] x y
    set row [row_of $y]
    inlat::layout::mcon_pad $x $y
    lappend pads [list $net $row $x 0.145]
    return [list $x $y]
}

# via stack from a leaf pin to a met2 bitline that runs to the top edge,
# labelled there; the via1 pad lies with its short side vertical
proc inlat::tiler::bitline {net instance name {class input}} {
    variable track_width
    namespace upvar ::inlat::template height height
    lassign [stack $net $instance $name] x y
    vertical $net $x $y $height
    set half [expr {$track_width / 2.0}]
    inlat::layout::port $net [expr {$x - $half}] [expr {$height - 0.14}] [expr {$x + $half}] $height metal2 $class signal
    return [list $x $y]
}

# a net that enters at the row's left edge on a track
proc inlat::tiler::entry {net row x {class input}} {
    variable track_width
    track $row 0 $x
    lassign [inlat::template::pin_point 0 $row] - y
    set half [expr {$track_width / 2.0}]
    inlat::layout::port $net 0 [expr {$y - $half}] 0.14 [expr {$y + $half}] metal1 $class signal
}

# the parent's own met2, met3 and met4 are claimed by net, and a shape that
# comes closer than the layer's spacing to one of another net is refused
proc inlat::tiler::claim {layer net x0 y0 x1 y1} {
    variable claims
    variable spacing
    set space [dict get $spacing $layer]
    foreach other $claims {
        lassign $other other_layer other_net a0 b0 a1 b1
        if {$other_layer ne $layer || $other_net eq $net} {
            continue
        }
        set dx [expr {max($a0 - $x1, $x0 - $a1)}]
        set dy [expr {max($b0 - $y1, $y0 - $b1)}]
        if {$dx < $space - 1e-6 && $dy < $space - 1e-6} {
            error "$layer of $net at x = [format %.3f [expr {($x0 + $x1) / 2.0}]] um, y = [format %.3f $y0] to [format %.3f $y1] um comes within $space um of $other_net at x = [format %.3f [expr {($a0 + $a1) / 2.0}]] um, y = [format %.3f $b0] to [format %.3f $b1] um"
        }
    }
    lappend claims [list $layer $net $x0 $y0 $x1 $y1]
}

proc inlat::tiler::draw {layer net x0 y0 x1 y1} {
    if {$layer in {metal2 metal3 metal4}} {
        claim $layer $net $x0 $y0 $x1 $y1
    }
    inlat::layout::paint $layer $x0 $y0 $x1 $y1
}

# a leaf pin taken up to met2: mcon, met1 pad, via1 and met2 pad, the via1
# pad with its short side vertical
proc inlat::tiler::stack {net instance name} {
    lassign [pin $instance $name] x y
    inlat::layout::contact mcon $x $y
    via1 $net $x $y
    return [list $x $y]
}

# met1 to met2 on a track
proc inlat::tiler::via1 {net x y} {
    variable pads
    draw metal2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    inlat::layout::paint metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    # magic draws via1 with its 0.055 um border, so the cut is 0.15 um
    inlat::layout::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    lappend pads [list $net [row_of $y] $x 0.16]
}

# met2 of the least width up a column
proc inlat::tiler::vertical {net x y0 y1} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    draw metal2 $net [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# met2 to met3: magic draws via2 with a 0.04 um border around its 0.2 um
# cut, and met2 must enclose the cut by 0.085 um on two opposite sides
proc inlat::tiler::via2 {net x y} {
    draw metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw metal3 $net [expr {$x - 0.185}] [expr {$y - 0.165}] [expr {$x + 0.185}] [expr {$y + 0.165}]
    inlat::layout::paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met3 to met4 in the same way, a 0.2 um cut in a 0.06 um border; its met3
# pad is 0.5 um square, because a lone pad must cover 0.24 um2
proc inlat::tiler::via3 {net x y} {
    draw metal3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    inlat::layout::paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met3 along y from one via2 to another, as high as their pads so that no
# notch is left between two pads close together
proc inlat::tiler::jog {net x0 x1 y} {
    draw metal3 $net [expr {min($x0, $x1) - 0.185}] [expr {$y - 0.165}] [expr {max($x0, $x1) + 0.185}] [expr {$y + 0.165}]
    via2 $net $x0 $y
    via2 $net $x1 $y
}

# a met4 stripe over the cell's full height, joined to every rail of its
# net by a stack of via1, via2 and via3
proc inlat::tiler::stripe {net x half} {
    variable rows
    variable width
    set top [height]
    if {$x - $half < 0 || $x + $half > $width} {
        error "stripe $net at x = $x um lies outside the cell, 0 to $width um"
    }
    set joined 0
    set previous {}
    foreach {y rail} [rails $rows] {
        if {$rail ne $net} {
            continue
        }
        # two rails of one net closer than a met3 pad and its spacing share
        # one met3 bar
        if {$previous ne "" && $y - $previous < 1.0} {
            draw metal3 $net [expr {$x - 0.25}] [expr {$previous - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
        set previous $y
        if {[catch {
            draw metal2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            via2 $net $x $y
            via3 $net $x $y
        } message]} {
            error "stripe $net at x = $x um misses the rail at y = $y um: $message"
        }
        inlat::layout::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        incr joined
    }
    if {!$joined} {
        error "stripe $net at x = $x um meets no rail of $net"
    }
    # over the rails' own reach past the cell's edges, to cover each via3
    set reach [expr {$::inlat::template::rail_width / 2.0}]
    draw metal4 $net [expr {$x - $half}] -$reach [expr {$x + $half}] [expr {$top + $reach}]
    return $joined
}

# the cell's height: the top of its highest row
proc inlat::tiler::height {} {
    variable rows
    namespace upvar ::inlat::template height row_height
    set top 0
    dict for {index spec} $rows {
        set top [expr {max($top, [lindex $spec 0] + $row_height)}]
    }
    return [format %.3f $top]
}

# a met2 pin on the top or bottom edge, over a column's wire
proc inlat::tiler::edge_pin {net x edge {class input}} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    set y1 [expr {$edge eq "top" ? [height] : 0.14}]
    set y0 [expr {$y1 - 0.14}]
    inlat::layout::port $net [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 metal2 $class signal
}

# a met1 pin on the left edge, over a tiled row's own entry on a track
proc inlat::tiler::side_pin {net y {class input}} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    inlat::layout::paint metal1 0 [expr {$y - $half}] 0.14 [expr {$y + $half}]
    inlat::layout::port $net 0 [expr {$y - $half}] 0.14 [expr {$y + $half}] metal1 $class signal
}

# rails of every row across the full width, and the stripes' pin labels
proc inlat::tiler::finish_rows {stripes} {
    variable rows
    variable width
    variable pads
    namespace upvar ::inlat::template rail_width rail
    check_pads $pads
    set half [expr {$rail / 2.0}]
    foreach {y net} [rails $rows] {
        inlat::layout::paint metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    # one label a net, on its first stripe; the rails join the others
    set top [height]
    set labelled {}
    foreach {net x stripe_half} $stripes {
        if {$net in $labelled} {
            continue
        }
        set use [expr {$net eq "VPWR" ? "power" : "ground"}]
        inlat::layout::port $net [expr {$x - $stripe_half}] [expr {$top - 0.4}] [expr {$x + $stripe_half}] $top metal4 inout $use
        lappend labelled $net
    }
    save $top
}

proc inlat::tiler::save {top} {
    variable cell
    variable width
    magic::select clear
    magic::property FIXED_BBOX 0 0 [inlat::layout::lambda $width] [inlat::layout::lambda $top]
    magic::save [file join $::inlat::layout::build mag $cell.mag]
}

proc inlat::tiler::finish {} {
    variable width
    variable pads
    namespace upvar ::inlat::template height height rail_width rail
    check_pads $pads

    # rails: the leaves' own, labelled in the parent
    set half [expr {$rail / 2.0}]
    inlat::layout::paint metal1 0 -$half $width $half
    inlat::layout::paint metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    # rail labels at the left end, clear of the bitline labels on the top edge
    inlat::layout::port VGND 0 -$half 0.14 $half metal1 inout ground
    inlat::layout::port VPWR 0 [expr {$height - $half}] 0.14 [expr {$height + $half}] metal1 inout power
    save $height
}

# GDS of a tiled cell with its contacts as via cells, as a drawing tool
# writes it, and its leaves as a library of their own beside it; the holder
# cell of the library is left out of its GDS
proc inlat::tiler::stream {top leaves folder} {
    file mkdir $folder
    set contacts [magic::gds contacts]
    magic::gds contacts yes
    magic::load $top
    magic::gds write [file join $folder $top.gds]

    set library inlat_leaves
    magic::cellname create $library
    magic::load $library
    set x 0
    foreach leaf $leaves {
        magic::box values ${x}um 0um ${x}um 0um
        magic::getcell $leaf child 0 0 parent ${x}um 0um
        set x [expr {$x + 20}]
    }
    magic::select clear
    magic::gds library true
    magic::gds write [file join $folder $library.gds]
    magic::gds library false
    magic::gds contacts $contacts
}
