# three-state disable of inlat__rdrv_1 against the current through Z

namespace eval inlat::second::disable {
    variable cell inlat__rdrv_1

    # the compared point: slew 0.08 ns, load 5 fF
    variable positions {3 3}

    # Z is held this share of VDD off the rail that it is driven to, and the
    # driver counts as off once its current is this share of the held one
    variable hold_share 0.1
    variable current_share 0.1

    # the library measures to the middle of sel, another definition, so
    # the two may differ by this factor either way
    variable factor 1.6
}

proc inlat::second::disable::judge {stated measured} {
    variable factor
    return [inlat::second::by_factor $stated $measured $factor]
}

# the deck: one driver pulls Z low (A high), one pulls it high, and SELB
# rises under both at ramp; each Z is held by a source, so that neither the
# load nor the cell's own capacitance on Z takes current as the driver lets
# go, and the source's current is the driver's own
proc inlat::second::disable::deck {corner netlist ramp load} {
    variable cell
    variable hold_share
    variable current_share
    set vdd [dict get $corner vdd]
    set start 1.0e-9
    set middle [expr {$start + $ramp / 2.0}]
    set stop [expr {$start + $ramp + 2.0e-9}]
    set lines [list [inlat::second::head "second simulation of the three-state disable of $cell" $corner $netlist]]
    lappend lines "v_SELB SELB 0 pwl(0 0 [inlat::characterise::instant $start] 0 [inlat::characterise::instant [expr {$start + $ramp}]] $vdd 1 $vdd)"
    set ports [inlat::characterise::ports $netlist $cell]
    foreach {level data held} [list low $vdd [expr {$hold_share * $vdd}] high 0 [expr {(1 - $hold_share) * $vdd}]] {
        set nets {}
        foreach port $ports {
            switch -- $port {
                A {lappend nets ${level}_A}
                Z {lappend nets ${level}_Z}
                default {lappend nets $port}
            }
        }
        lappend lines "v_${level}_A ${level}_A 0 $data" "v_${level}_Z ${level}_Z 0 $held" "c_${level}_Z ${level}_Z 0 $load" \
            "x_$level $nets $cell"
    }
    lappend lines .control "tran 1p [inlat::second::decimal $stop] 0 2p"
    foreach level {low high} {
        lappend lines "let ${level}_current = abs(i(v_${level}_Z))" \
            "meas tran ${level}_held avg ${level}_current from=[inlat::second::decimal [expr {$start - 0.3e-9}]] to=[inlat::second::decimal $start]" \
            "let ${level}_level = $current_share * ${level}_held" \
            "meas tran ${level}_off when ${level}_current=${level}_level fall=1 td=[inlat::second::decimal $start]" \
            "let ${level}_delay = ${level}_off - [inlat::second::decimal $middle]" \
            "echo \"figure ${level}_held \$&${level}_held\"" "echo \"figure ${level}_delay \$&${level}_delay\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Z held low lets go as its 0 to Z transition (cell_rise of the disable
# arc), and Z held high as its 1 to Z transition (cell_fall)
proc inlat::second::disable::compare {root library corner_name corner folder {netlist ""}} {
    variable cell
    variable positions
    variable factor
    set stated [dict create]
    foreach table {cell_rise cell_fall} {
        dict set stated $table [inlat::second::timing_entry $library $cell Z SELB three_state_disable $table $positions]
    }
    lassign [inlat::second::timing_index $library $cell Z SELB three_state_disable cell_rise] slews loads
    set slew [lindex $slews [lindex $positions 0]]
    set load [lindex $loads [lindex $positions 1]]
    set ramp [expr {[inlat::characterise::ramp $slew] * 1e-9}]

    if {$netlist eq ""} {
        set netlist [file join $root build extracted $cell.spice]
    }
    set output [inlat::second::simulate $folder [deck $corner $netlist $ramp [expr {$load * 1e-12}]]]
    set what "$cell disable at $corner_name"
    set held [inlat::second::figures [join [regexp -all -inline -line {^figure \S+_held .*$} $output] \n] {low_held high_held} $what]
    foreach level {low high} {
        if {[dict get $held ${level}_held] < 1e-7} {
            inlat::second::fail "$what: the driver holds Z $level with [dict get $held ${level}_held] A, no current"
        }
    }
    set figures [inlat::second::figures $output {low_held low_delay high_held high_delay} $what]

    set rows {}
    foreach table {cell_rise cell_fall} level {low high} {
        set measured [expr {[dict get $figures ${level}_delay] * 1e9}]
        lassign [judge [dict get $stated $table] $measured] ok
        lappend rows [dict create name disable_${table}_$corner_name stated [dict get $stated $table] measured $measured \
                          unit ns tolerance "factor $factor, slew $slew ns, load $load pF" ok $ok]
    }
    return $rows
}
