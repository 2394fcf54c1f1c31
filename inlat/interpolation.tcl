namespace eval inlat::interpolation {
    # a table holds between its points when its bilinear value lies within
    # this share of the measured one, or within floor ns
    variable share 0.05
    variable floor 0.002
    variable kinds {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
}

proc inlat::interpolation::numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what holds '$value', not a number"
        }
    }
    return $values
}

# index_1 and index_2 of a table: its own, else its template's, a group of
# the given kind
proc inlat::interpolation::indices {library table what {kind lu_table_template}} {
    set template {}
    foreach group [inlat::verilog::groups $library $kind] {
        if {[inlat::verilog::name $group] eq [inlat::verilog::name $table]} {
            set template $group
        }
    }
    set result {}
    foreach key {index_1 index_2} {
        set text [inlat::verilog::attribute $table $key]
        if {$text eq "" && $template ne ""} {
            set text [inlat::verilog::attribute $template $key]
        }
        lappend result [numbers [inlat::verilog::items_of $text] "$key of $what"]
    }
    if {![llength [lindex $result 0]]} {
        error "$what has no index_1"
    }
    return $result
}

# the position of x between neighbouring points: {index weight}
proc inlat::interpolation::locate {x points what} {
    set last [expr {[llength $points] - 2}]
    if {$last < 0} {
        error "$what has fewer than two index points"
    }
    for {set index 0} {$index <= $last} {incr index} {
        set low [lindex $points $index]
        set high [lindex $points [expr {$index + 1}]]
        if {$x >= $low - 1e-12 && $x <= $high + 1e-12} {
            return [list $index [expr {($x - $low) / ($high - $low)}]]
        }
    }
    error "$x lies outside the index points $points of $what"
}

# bilinear value of rows (rows over index_1, columns over index_2); a
# one-dimensional table is a single row over index_1
proc inlat::interpolation::bilinear {x y first second rows what} {
    lassign [locate $x $first $what] i u
    if {![llength $second]} {
        set row [lindex $rows 0]
        return [expr {(1 - $u) * [lindex $row $i] + $u * [lindex $row [expr {$i + 1}]]}]
    }
    lassign [locate $y $second $what] j v
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    foreach value [list $a $b $c $d] {
        if {$value eq ""} {
            error "$what has fewer values than index points"
        }
    }
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

proc inlat::interpolation::rows {table what} {
    set rows [inlat::verilog::table_values $table]
    foreach row $rows {
        numbers $row "values of $what"
    }
    if {![llength $rows]} {
        error "$what has no values"
    }
    return $rows
}

# for every table of between that main has too: the point where the
# bilinear value of main is furthest off, as {place error allowed table
# measured}; the furthest is the largest error over its allowance
proc inlat::interpolation::compare {main between} {
    variable share
    variable floor
    variable kinds
    set report {}
    foreach cell [inlat::verilog::groups $between cell] {
        set cell_name [inlat::verilog::name $cell]
        foreach pin [inlat::verilog::groups $cell pin] {
            set pin_name [inlat::verilog::name $pin]
            foreach timing [inlat::verilog::groups $pin timing] {
                set related [inlat::verilog::attribute $timing related_pin]
                set type [inlat::verilog::timing_type $timing]
                foreach kind $kinds {
                    set measured_table [lindex [inlat::verilog::groups $timing $kind] 0]
                    if {$measured_table eq ""} {
                        continue
                    }
                    set place "$cell_name/$pin_name/$related/$type/$kind"
                    set table [inlat::verilog::find_table $main $cell_name $pin_name $related $type $kind]
                    lassign [indices $main $table $place] first second
                    set values [rows $table $place]
                    lassign [indices $between $measured_table "$place between points"] middle_first middle_second
                    set measured [rows $measured_table "$place between points"]
                    set worst {}
                    set worst_ratio -1
                    foreach x $middle_first row $measured {
                        if {![llength $middle_second]} {
                            set pairs [list $x {} [lindex $measured 0 [lsearch $middle_first $x]]]
                        } else {
                            set pairs {}
                            foreach y $middle_second value $row {
                                lappend pairs $x $y $value
                            }
                        }
                        foreach {px py value} $pairs {
                            set estimate [bilinear $px $py $first $second $values $place]
                            set error [expr {abs($estimate - $value)}]
                            set allowed [expr {max($share * abs($value), $floor)}]
                            if {$error / $allowed > $worst_ratio} {
                                set worst_ratio [expr {$error / $allowed}]
                                set worst [list $place $error $allowed $estimate $value]
                            }
                        }
                    }
                    lappend report $worst
                }
            }
        }
    }
    if {![llength $report]} {
        error "no table of the midpoint library is found in the library"
    }
    return $report
}
