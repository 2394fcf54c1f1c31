#!/usr/bin/env tclsh

set bench word_wire
source [file join [file dirname [info script]] waveform.tcl]

proc read_netlist {path} {
    regsub -all {\n\+} [join [read_lines $path] \n] { } text
    return [split $text \n]
}

proc value {text path} {
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        fail "$path: '$text' is not a value"
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        fail "$path: '$text' has an unknown scale"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# a node belongs to a net when it is the net or one of its pieces (NET__*)
proc on_net {node net} {
    set node [string tolower $node]
    set net [string tolower $net]
    return [expr {$node eq $net || [string match ${net}__* $node]}]
}

# capacitance on a net: to the other net given, and to everything else
proc capacitance {lines path net other} {
    set to_other 0.0
    set to_rest 0.0
    set seen 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {[Cc]*} [lindex $words 0]] || [llength $words] < 4} {
            continue
        }
        lassign $words name a b text
        set on_a [on_net $a $net]
        set on_b [on_net $b $net]
        if {$on_a == $on_b} {
            continue
        }
        set seen 1
        set farad [value $text $path]
        set far [expr {$on_a ? $b : $a}]
        if {$other ne "" && [on_net $far $other]} {
            set to_other [expr {$to_other + $farad}]
        } else {
            set to_rest [expr {$to_rest + $farad}]
        }
    }
    if {!$seen} {
        fail "$path: no capacitance on $net"
    }
    return [list [expr {$to_other * 1e15}] [expr {$to_rest * 1e15}]]
}

# resistance between the net's transistor drains and the gate of the device
# that also touches the far data net, with every drain piece held at 0 V
proc resistance {lines path net data} {
    set drains {}
    set far {}
    set resistors {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {[string match x* $first] && [llength $words] >= 5} {
            lassign $words - drain gate source
            foreach node [list $drain $source] {
                if {[on_net $node $net]} {
                    lappend drains [string tolower $node]
                }
            }
            if {[on_net $gate $net] && ([on_net $drain $data] || [on_net $source $data])} {
                set far [string tolower $gate]
            }
        } elseif {[string match r* $first] && [llength $words] >= 4} {
            lassign $words - a b text
            if {[on_net $a $net] && [on_net $b $net]} {
                lappend resistors [list [string tolower $a] [string tolower $b] [value $text $path]]
            }
        }
    }
    if {![llength $drains]} {
        fail "$path: no transistor drain on $net"
    }
    if {$far eq ""} {
        fail "$path: no gate on $net beside $data"
    }
    if {$far in $drains} {
        return 0.0
    }

    # nodal analysis with the drains as the reference node
    set index [dict create]
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {$node ni $drains && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    if {![dict exists $index $far]} {
        fail "$path: no resistor reaches $far on $net"
    }
    set size [dict size $index]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach resistor $resistors {
        lassign $resistor a b ohm
        if {$ohm <= 0} {
            fail "$path: resistor of $ohm ohm on $net"
        }
        set g [expr {1.0 / $ohm}]
        set nodes {}
        foreach node [list $a $b] {
            lappend nodes [expr {[dict exists $index $node] ? [dict get $index $node] : -1}]
        }
        lassign $nodes i j
        if {$i >= 0} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
        }
        if {$j >= 0} {
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $g}]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $g}]
        }
    }
    set current [lrepeat $size 0.0]
    lset current [dict get $index $far] 1.0

    # gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-15} {
            fail "$path: part of $net is not joined to the drains by resistors"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $current $pivot]
            lset current $pivot [lindex $current $column]
            lset current $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} {
                continue
            }
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset current $row [expr {[lindex $current $row] - $factor * [lindex $current $column]}]
        }
    }
    set voltage [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $current $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $voltage $k]}]
        }
        lset voltage $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return [lindex $voltage [dict get $index $far]]
}

if {$argc != 5} {
    fail "usage: tclsh word_wire.tcl ROW.spice GENERATOR.spice LATCH.spice LATCHES FAR_DATA"
}
lassign $argv row_path generator_path latch_path latches data
if {![string is integer -strict $latches] || $latches < 1} {
    fail "'$latches' is not a count of latches"
}
set row [read_netlist $row_path]
set generator [read_netlist $generator_path]
set latch [read_netlist $latch_path]

set figures {}
foreach {net other} {WP WPB WPB WP} {
    set label [string tolower $net]
    lassign [capacitance $row $row_path $net $other] row_coupling row_rest
    lassign [capacitance $generator $generator_path $net $other] generator_coupling generator_rest
    lassign [capacitance $latch $latch_path $net $other] latch_coupling latch_rest
    set wire_coupling [expr {$row_coupling - $generator_coupling - $latches * $latch_coupling}]
    set wire_rest [expr {$row_rest - $generator_rest - $latches * $latch_rest}]
    lappend figures [format "%s_wire_to_%s_fF = %.4f" $label [string tolower $other] $wire_coupling]
    lappend figures [format "%s_wire_to_rest_fF = %.4f" $label $wire_rest]
    lappend figures [format "%s_resistance_ohm = %.3f" $label [resistance $row $row_path $net $data]]
}
puts [join $figures \n]
