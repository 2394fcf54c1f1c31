# leakage of inlat__dfxtp_1 in its dynamic states against a quiet transient

namespace eval inlat::second::leakage {
    variable cell inlat__dfxtp_1

    # state: clock level held, captured level, data level, stop and the
    # averaged end of it in ns; the longest low phase is 20 ns, and a high
    # one may last any time
    variable states {
        !CLK&!D&Q {0 1 0 20 10}
        !CLK&D&Q {0 1 1 20 10}
        CLK&!D&!Q {1 0 0 300 100}
        CLK&D&!Q {1 0 1 300 100}
        CLK&!D&Q {1 1 0 300 100}
        CLK&D&Q {1 1 1 300 100}
    }

    variable factor 1.5
    variable ramp 0.1e-9
}

proc inlat::second::leakage::judge {stated measured} {
    variable factor
    return [inlat::second::by_factor $stated $measured $factor]
}

# one flop for each state, each on its own supply; D starts at the level to
# capture, CLK rises at 1 ns and, for a low stop, falls at 3 ns, and D then
# moves to its level 0.5 ns after the last clock edge
proc inlat::second::leakage::deck {corner netlist} {
    variable cell
    variable states
    variable ramp
    set vdd [dict get $corner vdd]
    # ngspice's default gmin of 1e-12 S on every node passes some tens of
    # pA, as much as the leakage of some of these states
    set lines [list [inlat::second::head "second simulation of the dynamic leakage of $cell" $corner $netlist] ".option gmin=1e-15"]
    set ports [inlat::characterise::ports $netlist $cell]
    set end 0
    set index 0
    set measures {}
    foreach {when spec} $states {
        lassign $spec clock captured data stop average
        set edge [expr {$clock ? 1.0e-9 : 3.0e-9}]
        set finish [expr {$edge + $stop * 1e-9}]
        set end [expr {max($end, $finish)}]
        set clock_points [list 0 0 [edge_start 1.0e-9] 0 [edge_end 1.0e-9] $vdd]
        if {!$clock} {
            lappend clock_points [edge_start 3.0e-9] $vdd [edge_end 3.0e-9] 0
        }
        set data_points [list 0 [expr {$captured * $vdd}]]
        if {$data != $captured} {
            set moved [expr {$edge + 0.5e-9}]
            lappend data_points [edge_start $moved] [expr {$captured * $vdd}] [edge_end $moved] [expr {$data * $vdd}]
        }
        set nets {}
        foreach port $ports {
            switch -- $port {
                CLK - D - Q - VPWR {lappend nets ${port}_$index}
                VPB {lappend nets VPWR_$index}
                default {lappend nets $port}
            }
        }
        lappend lines "v_VPWR_$index VPWR_$index 0 $vdd" "v_CLK_$index CLK_$index 0 pwl([join $clock_points])" \
            "v_D_$index D_$index 0 pwl([join $data_points])" "c_Q_$index Q_$index 0 1f" "x_$index $nets $cell"
        lappend measures \
            "meas tran current_$index avg i(v_VPWR_$index) from=[inlat::second::decimal [expr {$finish - $average * 1e-9}]] to=[inlat::second::decimal $finish]" \
            "let power_$index = -current_$index * $vdd" \
            "meas tran output_$index find v(Q_$index) at=[inlat::second::decimal $finish]" \
            "meas tran first_$index find v(x_$index.first) at=[inlat::second::decimal $finish]" \
            "meas tran second_$index find v(x_$index.second) at=[inlat::second::decimal $finish]"
        foreach figure {power output first second} {
            lappend measures "echo \"figure ${figure}_$index \$&${figure}_$index\""
        }
        incr index
    }
    lappend lines .control "tran 10p [inlat::second::decimal [expr {$end + 1e-9}]] 0 50p" {*}$measures .endc .end
    return [join $lines \n]\n
}

proc inlat::second::leakage::edge_start {time} {
    variable ramp
    return [inlat::second::decimal [expr {$time - $ramp / 2.0}]]
}

proc inlat::second::leakage::edge_end {time} {
    variable ramp
    return [inlat::second::decimal [expr {$time + $ramp / 2.0}]]
}

# the library gives nW
proc inlat::second::leakage::compare {root library corner_name corner folder {netlist ""}} {
    variable cell
    variable states
    variable factor
    set stated [dict create]
    foreach {when spec} $states {
        dict set stated $when [inlat::second::leakage_entry $library $cell $when]
    }
    if {$netlist eq ""} {
        set netlist [file join $root build extracted $cell.spice]
    }
    set what "$cell leakage at $corner_name"
    set names {}
    for {set index 0} {$index < [dict size $states]} {incr index} {
        lappend names power_$index output_$index first_$index second_$index
    }
    set figures [inlat::second::figures [inlat::second::simulate $folder [deck $corner $netlist]] $names $what]

    set vdd [dict get $corner vdd]
    set rows {}
    set index 0
    foreach {when spec} $states {
        lassign $spec clock captured data stop average
        set output [dict get $figures output_$index]
        if {abs($output - $captured * $vdd) > 0.1 * $vdd} {
            inlat::second::fail "$what: Q is [format %.3g $output] V at the end of the stop of $when, so the state is lost"
        }
        set measured [expr {[dict get $figures power_$index] * 1e9}]
        lassign [judge [dict get $stated $when] $measured] ok
        set name leakage_[string map {! not & _} $when]_$corner_name
        lappend rows [dict create name $name stated [dict get $stated $when] measured $measured unit nW \
                          tolerance "factor $factor, mean of the last $average of $stop ns" ok $ok \
                          note [format "first %.3f V, second %.3f V at the end" [dict get $figures first_$index] [dict get $figures second_$index]]]
        incr index
    }
    return $rows
}
