# write pulse of inlat__pgen_1 after a falling CLK edge with EN high

namespace eval inlat::second::pulse {
    variable cell inlat__pgen_1

    # the compared point: slew 0.08 ns, load 0.008 pF on both outputs
    variable positions {3 4}

    # the characteriser's own accuracy target for delays and slews, in ns
    variable share 0.05
    variable floor 0.002

    # CLK stays high this long before its falling edge begins, and the run
    # goes on this long after the edge ends
    variable lead 2.0e-9
    variable tail 4.0e-9

    # each compared figure: pin, Liberty table, the edge of the pulse that
    # it describes, and the figure of the deck; WP idles low and WPB high
    variable figures {
        WP  cell_rise       start wp_rise_start_delay
        WP  rise_transition start wp_rise_start_slew
        WP  cell_fall       end   wp_fall_end_delay
        WP  fall_transition end   wp_fall_end_slew
        WPB cell_fall       start wpb_fall_start_delay
        WPB fall_transition start wpb_fall_start_slew
        WPB cell_rise       end   wpb_rise_end_delay
        WPB rise_transition end   wpb_rise_end_slew
    }

    # the pulse must reach within this share of VDD of the far rail
    variable swing_share 0.1
}

proc inlat::second::pulse::judge {stated measured} {
    variable share
    variable floor
    return [inlat::second::by_share $stated $measured $share $floor]
}

# the deck: CLK falls once after a long high phase, EN is high throughout,
# and WP and WPB carry the same load
proc inlat::second::pulse::deck {corner netlist ramp load} {
    variable cell
    variable lead
    variable tail
    set vdd [dict get $corner vdd]
    set half [inlat::second::decimal [expr {$vdd / 2.0}]]
    set low [inlat::second::decimal [expr {0.2 * $vdd}]]
    set high [inlat::second::decimal [expr {0.8 * $vdd}]]
    set start [inlat::second::decimal $lead]
    set end [inlat::second::decimal [expr {$lead + $ramp}]]
    set stop [inlat::second::decimal [expr {$lead + $ramp + $tail}]]

    set lines [list [inlat::second::head "second simulation of the write pulse of $cell" $corner $netlist]]
    lappend lines "v_CLK CLK 0 pwl(0 $vdd $start $vdd $end 0 $stop 0)" "v_EN EN 0 $vdd" \
        "c_WP WP 0 $load" "c_WPB WPB 0 $load" \
        "x_cell [inlat::characterise::ports $netlist $cell] $cell"

    lappend lines .control "tran 1p $stop 0 5p"

    # edges of the pulse
    set after "td=$start"
    foreach {name node edge} {rise_start WP rise fall_end WP fall fall_start WPB fall rise_end WPB rise} {
        set prefix [string tolower $node]_$name
        lappend lines "meas tran ${prefix}_delay trig v(CLK) val=$half fall=1 $after targ v($node) val=$half $edge=1 $after"
        if {$edge eq "rise"} {
            lappend lines "meas tran ${prefix}_slew trig v($node) val=$low rise=1 $after targ v($node) val=$high rise=1 $after"
        } else {
            lappend lines "meas tran ${prefix}_slew trig v($node) val=$high fall=1 $after targ v($node) val=$low fall=1 $after"
        }
    }

    # swing and rest
    lappend lines "meas tran wp_peak max v(WP) from=$start to=$stop" \
        "meas tran wpb_trough min v(WPB) from=$start to=$stop" \
        "meas tran wp_rest max v(WP) from=0 to=$start" \
        "meas tran wpb_rest min v(WPB) from=0 to=$start"

    foreach name [names] {
        lappend lines "echo \"figure $name \$&$name\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc inlat::second::pulse::names {} {
    variable figures
    set names {}
    foreach {pin table edge figure} $figures {
        lappend names $figure
    }
    return [concat $names {wp_peak wpb_trough wp_rest wpb_rest}]
}

proc inlat::second::pulse::compare {root library corner_name corner folder} {
    variable cell
    variable positions
    variable figures
    variable share
    variable floor
    variable swing_share

    # library entries and their index
    set stated [dict create]
    set point {}
    foreach {pin table edge figure} $figures {
        dict set stated $figure [inlat::second::timing_entry $library $cell $pin CLK falling_edge $table $positions]
        lassign [inlat::second::timing_index $library $cell $pin CLK falling_edge $table] slews loads
        set here [list [lindex $slews [lindex $positions 0]] [lindex $loads [lindex $positions 1]]]
        if {"" in $here} {
            inlat::second::fail "$table of $cell/$pin has no index at positions $positions"
        }
        if {$point eq ""} {
            set point $here
        } elseif {$here ne $point} {
            inlat::second::fail "$table of $cell/$pin is indexed at slew and load $here, not $point as the other tables"
        }
    }
    lassign $point slew load

    # run
    set what "$cell pulse at $corner_name"
    # a straight ramp whose 20 to 80% part lasts the slew
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set netlist [file join $root build extracted $cell.spice]
    set output [inlat::second::simulate $folder [deck $corner $netlist $ramp [inlat::second::decimal [expr {$load * 1e-12}]]]]
    set measured [inlat::second::figures $output [names] $what]

    # a whole pulse on both outputs, each resting at its rail before it
    set vdd [dict get $corner vdd]
    set margin [expr {$swing_share * $vdd}]
    foreach {name relation limit} [list wp_peak >= [expr {$vdd - $margin}] wp_rest <= $margin \
                                        wpb_trough <= $margin wpb_rest >= [expr {$vdd - $margin}]] {
        set value [dict get $measured $name]
        if {![::tcl::mathop::$relation $value $limit]} {
            inlat::second::fail "$what: $name is $value V, not $relation [inlat::second::decimal $limit] V"
        }
    }

    set rows {}
    foreach {pin table edge figure} $figures {
        set value [expr {[dict get $measured $figure] * 1e9}]
        lassign [judge [dict get $stated $figure] $value] ok
        lappend rows [dict create name pulse_[string tolower $pin]_${edge}_${table}_$corner_name \
                          stated [dict get $stated $figure] measured $value unit ns \
                          tolerance "[expr {round($share * 100)}]% or [expr {round($floor * 1000)}] ps, slew $slew ns, load $load pF" \
                          ok $ok]
    }
    return $rows
}
