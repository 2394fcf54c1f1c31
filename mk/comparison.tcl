# combinational cells beside their kit counterparts, from two typical
# libraries, as a reStructuredText table
#
#   tclsh mk/comparison.tcl OUR_LIBERTY KIT_LIBERTY OUR_CELL=KIT_CELL ...

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root inlat template.tcl]
source [file join $root inlat verilog.tcl]

namespace path ::tcl::mathfunc

# an input slew of 0.08 ns and a load of 5 fF, the middle of the tables
set point {3 3}

# area, largest input capacitance, and at the point the slowest delay and
# transition over every arc and edge, and the largest energy of an arc, the
# mean of its rise and fall
proc figures {library cell} {
    global point
    set group [inlat::verilog::find_cell $library $cell]
    set area [inlat::verilog::attribute $group area]
    set capacitances {}
    set delays {}
    set transitions {}
    set energies {}
    foreach pin [inlat::verilog::groups $group pin] {
        set name [inlat::verilog::name $pin]
        if {[inlat::verilog::attribute $pin direction] eq "input"} {
            lappend capacitances [inlat::verilog::attribute $pin capacitance]
            continue
        }
        foreach timing [inlat::verilog::groups $pin timing] {
            set related [inlat::verilog::attribute $timing related_pin]
            set where [list $library $cell $name $related combinational]
            foreach table {cell_rise cell_fall} {
                lappend delays [inlat::verilog::entry {*}$where $table $point]
            }
            foreach table {rise_transition fall_transition} {
                lappend transitions [inlat::verilog::entry {*}$where $table $point]
            }
        }
        foreach power [inlat::verilog::groups $pin internal_power] {
            set edges {}
            foreach table {rise_power fall_power} {
                set rows [inlat::verilog::table_values [lindex [inlat::verilog::groups $power $table] 0]]
                set value [lindex $rows {*}$point]
                if {![string is double -strict $value]} {
                    error "the $table table of pin $name of cell $cell has no number at index $point"
                }
                lappend edges $value
            }
            lappend energies [expr {([lindex $edges 0] + [lindex $edges 1]) / 2.0}]
        }
    }
    foreach {what values} [list "input pin" $capacitances "timing arc" $delays "internal power table" $energies] {
        if {![llength $values]} {
            error "cell $cell has no $what"
        }
    }
    foreach value [concat $area $capacitances] {
        if {![string is double -strict $value]} {
            error "cell $cell holds \"$value\" where an area or capacitance must be"
        }
    }
    return [dict create area $area capacitance [expr {1000 * [max {*}$capacitances]}] \
                delay [expr {1000 * [max {*}$delays]}] transition [expr {1000 * [max {*}$transitions]}] \
                energy [expr {1000 * [max {*}$energies]}]]
}

lassign $argv ours kit
set pairs [lrange $argv 2 end]
if {$kit eq "" || ![llength $pairs]} {
    puts stderr "usage: tclsh mk/comparison.tcl OUR_LIBERTY KIT_LIBERTY OUR_CELL=KIT_CELL ..."
    exit 2
}

if {[catch {
    set libraries [dict create ours [inlat::verilog::read_liberty $ours] kit [inlat::verilog::read_liberty $kit]]
    set keys {area capacitance delay transition energy}
    set formats {%.2f %.2f %.0f %.0f %.2f}
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    set heading 1
    foreach title {Cell "Area (um2)" "Input capacitance (fF)" "Delay (ps)" "Transition (ps)" "Energy (fJ)"} {
        lappend lines "[expr {$heading ? "   * - " : "     - "}]$title"
        set heading 0
    }
    foreach pair $pairs {
        if {![regexp {^(\w+)=(\w+)$} $pair -> our_cell kit_cell]} {
            error "'$pair' is not OUR_CELL=KIT_CELL"
        }
        set mine [figures [dict get $libraries ours] $our_cell]
        set theirs [figures [dict get $libraries kit] $kit_cell]
        foreach {cell values} [list $our_cell $mine $kit_cell $theirs] {
            lappend lines "   * - $cell"
            foreach key $keys format $formats {
                lappend lines "     - [format $format [dict get $values $key]]"
            }
        }
        lappend lines "   * - ratio"
        foreach key $keys {
            lappend lines "     - [format %.2f [expr {[dict get $mine $key] / [dict get $theirs $key]}]]"
        }
    }
    puts [join $lines \n]
} message]} {
    puts stderr "comparison: $message"
    exit 1
}
