# internal energy of inlat__latch_1 worked out from the capacitances of its
# extracted netlist, against the Liberty

namespace eval inlat::second::energy {
    variable cell inlat__latch_1

    # the compared point: Q related D, slew 0.04 ns, load 0.0005 pF
    variable pin Q
    variable related D
    variable positions {2 0}

    # the full D cycle with the latch open: VPWR charges inverse through X5
    # while D and Q fall, and inverse falls to VGND in the other half; swings
    # in parts of VDD, nodes not named stay put
    variable charged {inverse}
    variable swings {inverse 1 Q -1 D -1}

    variable factor 1.5
    variable vacuum 8.8541878128e-12

    # what the calculation needs of every device model bin
    variable needed {toxe epsrox permod cgso cgdo cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs}

    # kit files, read once
    variable texts {}
    variable kits {}
    variable bins {}
}
namespace eval inlat::second::energy::tcl::mathfunc {}

proc inlat::second::energy::judge {stated measured} {
    variable factor
    return [inlat::second::by_factor $stated $measured $factor]
}

# numbers

proc inlat::second::energy::spice_number {text what} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        inlat::second::fail "$what is '$text', not a number"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {prefix value} $scales {
            if {[string match $prefix* $suffix]} {
                set scale $value
                set found 1
                break
            }
        }
        if {!$found} {
            inlat::second::fail "$what is '$text', not a number"
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# the Monte Carlo draws of the kit's expressions, at their nominal values
proc inlat::second::energy::tcl::mathfunc::gauss {nominal args} {
    return $nominal
}
proc inlat::second::energy::tcl::mathfunc::agauss {nominal args} {
    return $nominal
}

# a kit expression, its parameters looked up in params (name -> text)
proc inlat::second::energy::evaluate {text params what {depth 0}} {
    if {$depth > 40} {
        inlat::second::fail "$what: parameters refer to each other without end"
    }
    set text [string map {\{ " " \} " " ' " "} [string tolower $text]]
    set tokens [regexp -all -inline {[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*|[a-z_][a-z0-9_]*|\*\*|\S} $text]
    set result {}
    set index 0
    foreach token $tokens {
        set next [lindex $tokens [expr {$index + 1}]]
        incr index
        if {[regexp {^[0-9.]} $token]} {
            append result [format %.17e [spice_number $token "a number in $what"]]
        } elseif {[regexp {^[a-z_]} $token] && $next eq "("} {
            append result $token
        } elseif {[regexp {^[a-z_]} $token]} {
            if {![dict exists $params $token]} {
                inlat::second::fail "$what: parameter $token is not defined in the kit's model files"
            }
            append result ([evaluate [dict get $params $token] $params "$token of $what" [expr {$depth + 1}]])
        } else {
            append result $token
        }
    }
    if {[catch {expr $result} value]} {
        inlat::second::fail "$what: '$text' does not evaluate ($value)"
    }
    return [inlat::second::number $value $what]
}

# kit files

proc inlat::second::energy::kit_text {path what} {
    variable texts
    if {![dict exists $texts $path]} {
        if {![file readable $path]} {
            inlat::second::fail "$what $path is missing"
        }
        dict set texts $path [inlat::template::read_text $path $what]
    }
    return [dict get $texts $path]
}

# lines of a SPICE text with comments dropped and continuations joined
proc inlat::second::energy::statements {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {[;$].*$} $line {} line
        lappend kept $line
    }
    regsub -all {\n\s*\+} [join $kept \n] { } joined
    return [split $joined \n]
}

# name = value pairs of a .param statement, values running to the next name
proc inlat::second::energy::assignments {text} {
    set pairs {}
    set marks [regexp -all -inline -indices {([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text]
    set count [expr {[llength $marks] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $marks [expr {2 * $index}]] start end
        lassign [lindex $marks [expr {2 * $index + 1}]] name_start name_end
        set stop [expr {$index + 1 < $count ? [lindex $marks [expr {2 * $index + 2}] 0] - 1 : "end"}]
        lappend pairs [string tolower [string range $text $name_start $name_end]] \
            [string trim [string range $text [expr {$end + 1}] $stop]]
    }
    return $pairs
}

# the corner's section of the kit's combined library: its global
# parameters, the scale of its geometry and its included files in order
proc inlat::second::energy::kit {corner} {
    global env
    variable kits
    set process [dict get $corner process]
    if {[dict exists $kits $process]} {
        return [dict get $kits $process]
    }
    if {![info exists env(PDK_ROOT)]} {
        inlat::second::fail "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set library [file join $folder sky130.lib.spice]
    set lines [statements [kit_text $library "model library"]]
    set first [lsearch -regexp $lines "^\\.lib\\s+$process\\s*\$"]
    set last [lsearch -regexp $lines "^\\.endl\\s+$process\\s*\$"]
    if {$first < 0 || $last < $first} {
        inlat::second::fail "$library has no section .lib $process"
    }

    set params [dict create]
    set scale ""
    set files {}
    set sources [list [list $library [lrange $lines $first $last]]]
    foreach line [lrange $lines $first $last] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set path [file join $folder $name]
            lappend files $path
            lappend sources [list $path [statements [kit_text $path "model file"]]]
        }
    }
    foreach source $sources {
        lassign $source path statements
        set depth 0
        foreach line $statements {
            set word [string tolower [lindex [regexp -inline {^\S*} $line] 0]]
            switch -- $word {
                .subckt {incr depth}
                .ends {incr depth -1}
                .param {
                    if {!$depth} {
                        set params [dict merge $params [assignments [string range $line 6 end]]]
                    }
                }
                .option - .options {
                    if {[regexp -nocase {\mscale\s*=\s*(\S+)} $line -> text]} {
                        set scale [spice_number $text "scale option of $path"]
                    }
                }
            }
        }
    }
    if {$scale eq ""} {
        inlat::second::fail "the kit's section .lib $process sets no scale option for the device geometry"
    }
    set result [dict create params $params scale $scale files $files]
    dict set kits $process $result
    return $result
}

# the needed parameters, as numbers, of the model bin for a device of width
# w and length l (metres) at the corner
proc inlat::second::energy::model_parameters {corner model w l} {
    variable needed
    variable bins
    set key [list [dict get $corner process] $model $w $l]
    if {[dict exists $bins $key]} {
        return [dict get $bins $key]
    }
    set kit [kit $corner]
    set body {}
    foreach path [dict get $kit files] {
        set text [kit_text $path "model file"]
        if {[regexp -nocase -indices "\\.subckt\\s+$model\\s" $text place]} {
            set start [lindex $place 0]
            set stop [string first ".ends" $text $start]
            set body [string range $text $start $stop]
            set file $path
            break
        }
    }
    if {$body eq ""} {
        inlat::second::fail "no .subckt $model in the kit's files of .lib [dict get $corner process]"
    }

    set found {}
    foreach line [statements $body] {
        if {![regexp -nocase {^\.model\s+(\S+)\s+[np]mos\s+(.*)$} $line -> name rest]} {
            continue
        }
        set values [dict create]
        foreach {- word value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|\S+)} $rest] {
            dict set values [string tolower $word] $value
        }
        set limits {}
        foreach bound {lmin lmax wmin wmax} {
            if {![dict exists $values $bound]} {
                inlat::second::fail "$file: model $name has no $bound"
            }
            lappend limits [evaluate [dict get $values $bound] {} "$bound of $name"]
        }
        lassign $limits lmin lmax wmin wmax
        set margin 1e-9
        if {$l >= $lmin * (1 - $margin) && $l < $lmax * (1 - $margin)
                && $w >= $wmin * (1 - $margin) && $w < $wmax * (1 - $margin)} {
            lappend found $name $values
        }
    }
    if {[llength $found] != 2} {
        inlat::second::fail "$model has [expr {[llength $found] / 2}] model bins for W = $w m, L = $l m in $file"
    }
    lassign $found name values

    set result [dict create bin $name file $file]
    foreach parameter $needed {
        if {![dict exists $values $parameter]} {
            inlat::second::fail "$file: model $name has no $parameter"
        }
        dict set result $parameter [evaluate [dict get $values $parameter] [dict get $kit params] "$parameter of $name"]
    }
    dict set bins $key $result
    return $result
}

# junction capacitance averaged over a reverse bias from 0 to swing: the
# charge that the swing moves, over the swing
proc inlat::second::energy::junction {zero potential grading swing} {
    set ratio [expr {$swing / $potential}]
    if {abs(1.0 - $grading) < 1e-9} {
        return [expr {$zero / $ratio * log(1.0 + $ratio)}]
    }
    return [expr {$zero / ((1.0 - $grading) * $ratio) * (pow(1.0 + $ratio, 1.0 - $grading) - 1.0)}]
}

# the extracted netlist

# capacitors of a cell as a list of {node far kind farad element}: the
# wiring capacitors, and of every device the gate over its whole area to
# the body, the overlap to drain and source, and the drain and source
# junctions to the body, averaged over a swing of VDD
proc inlat::second::energy::capacitors {netlist cell corner} {
    set vdd [dict get $corner vdd]
    set scale [dict get [kit $corner] scale]
    if {![file readable $netlist]} {
        inlat::second::fail "no netlist $netlist; run signoff extract first"
    }
    set body [lindex [inlat::template::subckt $netlist $cell] 1]
    set result {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        switch -glob -- [string tolower $name] {
            c* {
                if {[llength $words] != 4} {
                    inlat::second::fail "$netlist: capacitor line '$line' is not 'name node node value'"
                }
                lassign $words - node far value
                lappend result [list $node $far wiring [spice_number $value "capacitor $name"] $name]
            }
            x* {
                set terminals [lrange $words 1 4]
                set model [lindex $words 5]
                if {[llength $terminals] != 4 || [string first = $model] >= 0} {
                    inlat::second::fail "$netlist: device line '$line' has no drain, gate, source, body and model"
                }
                set sizes [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                        inlat::second::fail "$netlist: device $name has a garbled word '$word'"
                    }
                    dict set sizes [string tolower $key] [spice_number $value "$key of device $name"]
                }
                foreach key {w l ad as pd ps} {
                    if {![dict exists $sizes $key]} {
                        inlat::second::fail "$netlist: device $name has no [string toupper $key]"
                    }
                }
                foreach key [dict keys $sizes] {
                    if {$key ni {w l ad as pd ps nf m mult}} {
                        inlat::second::fail "$netlist: device $name has [string toupper $key], which the calculation does not handle"
                    }
                }
                foreach key {nf m mult} {
                    if {[dict exists $sizes $key] && [dict get $sizes $key] != 1} {
                        inlat::second::fail "$netlist: device $name has [string toupper $key] = [dict get $sizes $key]; only 1 is handled"
                    }
                }
                lappend result {*}[device $name $terminals $model $sizes $scale $corner $vdd]
            }
            default {
                inlat::second::fail "$netlist: element $name is neither a capacitor nor a device"
            }
        }
    }
    return $result
}

proc inlat::second::energy::device {name terminals model sizes scale corner vdd} {
    variable vacuum
    lassign $terminals drain gate source bulk
    set w [expr {[dict get $sizes w] * $scale}]
    set l [expr {[dict get $sizes l] * $scale}]
    set parameters [model_parameters $corner $model $w $l]
    dict with parameters {}

    set oxide [expr {$epsrox * $vacuum / $toxe}]
    set result [list [list $gate $bulk gate [expr {$oxide * $w * $l}] $name] \
                     [list $gate $drain gate [expr {$cgdo * $w}] $name] \
                     [list $gate $source gate [expr {$cgso * $w}] $name]]

    # the drain takes the source's junction parameters, as BSIM4 does when
    # the model gives none of its own
    foreach side {d s} node [list $drain $source] {
        set area [expr {[dict get $sizes a$side] * $scale * $scale}]
        set perimeter [expr {[dict get $sizes p$side] * $scale}]
        set edge 0.0
        if {$permod == 1} {
            set edge $w
            set perimeter [expr {$perimeter - $w}]
        }
        if {$perimeter < -1e-15} {
            inlat::second::fail "device $name: P[string toupper $side] is less than W, which includes the gate edge"
        }
        set farad [expr {[junction [expr {$cjs * $area}] $pbs $mjs $vdd]
                         + [junction [expr {$cjsws * max($perimeter, 0.0)}] $pbsws $mjsws $vdd]
                         + [junction [expr {$cjswgs * $edge}] $pbswgs $mjswgs $vdd]}]
        lappend result [list $node $bulk junction $farad $name]
    }

    set kept {}
    foreach capacitor $result {
        if {[lindex $capacitor 0] ne [lindex $capacitor 1]} {
            lappend kept $capacitor
        }
    }
    return $kept
}

# the capacitance on node by far node and kind: a dict far -> {wiring gate
# junction}, in farads
proc inlat::second::energy::node_sum {capacitors node} {
    set result [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor one two kind farad
        if {$one eq $node} {
            set far $two
        } elseif {$two eq $node} {
            set far $one
        } else {
            continue
        }
        if {![dict exists $result $far]} {
            dict set result $far {wiring 0.0 gate 0.0 junction 0.0}
        }
        dict set result $far $kind [expr {[dict get $result $far $kind] + $farad}]
    }
    return $result
}

# a node's total by kind, over every far node
proc inlat::second::energy::node_total {capacitors node} {
    set total {wiring 0.0 gate 0.0 junction 0.0}
    dict for {far kinds} [node_sum $capacitors $node] {
        dict for {kind farad} $kinds {
            dict set total $kind [expr {[dict get $total $kind] + $farad}]
        }
    }
    return $total
}

# energy drawn from VPWR over the cycle: each charged node takes from VPWR,
# through its pull-up, the charge of every capacitor on it times the
# voltage across that capacitor as the node rises; gives the energy in J
# and rows {node far wiring gate junction across effective}, across in parts
# of VDD and the rest in farads
proc inlat::second::energy::calculate {capacitors charged swings vdd} {
    set rows {}
    set total 0.0
    foreach node $charged {
        if {![dict exists $swings $node]} {
            inlat::second::fail "charged node $node has no swing"
        }
        set own [dict get $swings $node]
        dict for {far kinds} [node_sum $capacitors $node] {
            set across [expr {$own - ([dict exists $swings $far] ? [dict get $swings $far] : 0.0)}]
            set sum [expr {[dict get $kinds wiring] + [dict get $kinds gate] + [dict get $kinds junction]}]
            set effective [expr {$sum * $across}]
            set total [expr {$total + $effective}]
            lappend rows [list $node $far [dict get $kinds wiring] [dict get $kinds gate] [dict get $kinds junction] $across $effective]
        }
    }
    return [dict create energy [expr {$total * $vdd * $vdd}] capacitance $total rows $rows]
}

# index_1 and index_2 of the compared rise_power table, its own or its
# power template's
proc inlat::second::energy::indices {library} {
    variable cell
    variable pin
    variable related
    set what "rise_power of $cell/$pin related $related"
    set table {}
    foreach group [inlat::verilog::groups [inlat::verilog::find_pin $library $cell $pin] internal_power] {
        if {$related in [inlat::verilog::attribute $group related_pin]} {
            set table [lindex [inlat::verilog::groups $group rise_power] 0]
        }
    }
    if {$table eq ""} {
        inlat::second::fail "$what: no such table"
    }
    return [inlat::interpolation::indices $library $table $what power_lut_template]
}

# the library's rise_power plus fall_power of the cycle at the point,
# against the calculation less the load's C V squared, which the library
# takes off the output's rise
proc inlat::second::energy::compare {root library corner_name corner folder {netlist ""}} {
    variable cell
    variable pin
    variable related
    variable positions
    variable charged
    variable swings
    variable factor
    set rise [inlat::second::power_entry $library $cell $pin $related rise_power $positions]
    set fall [inlat::second::power_entry $library $cell $pin $related fall_power $positions]
    set stated [expr {$rise + $fall}]

    lassign [indices $library] slews loads
    set slew [lindex $slews [lindex $positions 0]]
    set load [lindex $loads [lindex $positions 1]]
    if {$slew eq "" || $load eq ""} {
        inlat::second::fail "rise_power of $cell/$pin related $related has no index point $positions"
    }

    if {$netlist eq ""} {
        set netlist [file join $root build extracted $cell.spice]
    }
    set vdd [dict get $corner vdd]
    set result [calculate [capacitors $netlist $cell $corner] $charged $swings $vdd]
    set measured [expr {([dict get $result energy] - $load * 1e-12 * $vdd * $vdd) * 1e12}]

    file mkdir $folder
    set handle [open [file join $folder energy.txt] w]
    puts $handle [report $result $vdd $load $stated $measured]
    close $handle

    lassign [judge $stated $measured] ok
    return [list [dict create name energy_hand_check_$corner_name stated $stated measured $measured unit pJ \
                      tolerance "factor $factor, D cycle of Q, slew $slew ns, load $load pF" ok $ok]]
}

# the breakdown as text, capacitances in fF
proc inlat::second::energy::report {result vdd load stated measured} {
    set lines [list [format "%-8s %-10s %8s %8s %8s %7s %9s" node far wiring gate junction across effective]]
    foreach row [dict get $result rows] {
        lassign $row node far wiring gate junction across effective
        lappend lines [format "%-8s %-10s %8.4f %8.4f %8.4f %7.2f %9.4f" $node $far \
                           [expr {$wiring * 1e15}] [expr {$gate * 1e15}] [expr {$junction * 1e15}] $across [expr {$effective * 1e15}]]
    }
    lappend lines [format "effective capacitance %.4f fF, times VDD squared (%.4g V) %.6f pJ" \
                       [expr {[dict get $result capacitance] * 1e15}] $vdd [expr {[dict get $result energy] * 1e12}]]
    lappend lines [format "less the load's C V squared (%g pF) %.6f pJ, Liberty rise plus fall %.6f pJ, ratio %.4f" \
                       $load $measured $stated [expr {$stated / $measured}]]
    return [join $lines \n]
}
