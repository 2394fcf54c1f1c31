# second simulations of the Liberty figures that the sign-off states but
# does not simulate: library entries, ngspice decks of their own on the
# netlists of signoff extract, their figures and the comparison of the two

namespace eval inlat::second {
    variable cells {inlat__rdrv_1 inlat__pgen_1 inlat__dfxtp_1 inlat__latch_1}
}

proc inlat::second::fail {message} {
    return -code error -errorcode {INLAT SECOND} $message
}

# library entries

proc inlat::second::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# a figure for a deck
proc inlat::second::decimal {value} {
    return [format %.6g $value]
}

# a timing table's entry at zero-based index positions {row column}
proc inlat::second::timing_entry {library cell pin related type table positions} {
    return [inlat::verilog::entry $library $cell $pin $related $type $table $positions]
}

# an index of a timing table, its own or its template's
proc inlat::second::timing_index {library cell pin related type table} {
    set group [inlat::verilog::find_table $library $cell $pin $related $type $table]
    return [inlat::interpolation::indices $library $group "$table of $cell/$pin related $related"]
}

# the leakage_power value of one state, by its when
proc inlat::second::leakage_entry {library cell when} {
    set found {}
    foreach group [inlat::verilog::groups [inlat::verilog::find_cell $library $cell] leakage_power] {
        if {[inlat::verilog::attribute $group when] eq $when} {
            lappend found [inlat::verilog::attribute $group value]
        }
    }
    if {[llength $found] != 1} {
        fail "$cell has [llength $found] leakage_power groups when \"$when\""
    }
    return [number [lindex $found 0] "leakage of $cell when \"$when\""]
}

# an internal_power table's entry of pin related to related, by positions
proc inlat::second::power_entry {library cell pin related table positions} {
    set found {}
    foreach group [inlat::verilog::groups [inlat::verilog::find_pin $library $cell $pin] internal_power] {
        if {$related in [inlat::verilog::attribute $group related_pin]} {
            lappend found {*}[inlat::verilog::groups $group $table]
        }
    }
    set what "$table of the internal power of $cell/$pin related $related"
    if {[llength $found] != 1} {
        fail "$cell/$pin has [llength $found] $table tables related $related"
    }
    set rows [inlat::verilog::table_values [lindex $found 0]]
    set value [lindex $rows {*}$positions]
    if {$value eq ""} {
        fail "$what has no entry at index $positions"
    }
    return [number $value $what]
}

# comparisons: each gives {ok ratio}, the ratio being stated over measured

# within a factor either way, and of the same sign
proc inlat::second::by_factor {stated measured factor} {
    number $stated "stated figure"
    number $measured "measured figure"
    if {$factor <= 1} {
        fail "a factor of $factor allows nothing"
    }
    if {$measured == 0 || $stated == 0} {
        return [list [expr {$stated == $measured}] [expr {$measured == 0 ? "inf" : 0.0}]]
    }
    set ratio [expr {double($stated) / $measured}]
    set ok [expr {$ratio > 0 && $ratio <= $factor && $ratio >= 1.0 / $factor}]
    return [list $ok $ratio]
}

# within a share of the measured figure, or within floor
proc inlat::second::by_share {stated measured share floor} {
    number $stated "stated figure"
    number $measured "measured figure"
    set allowed [expr {max($share * abs($measured), $floor)}]
    set ok [expr {abs($stated - $measured) <= $allowed}]
    set ratio [expr {$measured == 0 ? "inf" : double($stated) / $measured}]
    return [list $ok $ratio]
}

# runs

# the corners of the sign-off limits file
proc inlat::second::corners {root} {
    return [inlat::characterise::read_corners [file join $root signoff inlat_cells.limits.toml]]
}

# deck head: the kit's combined models for the corner's process, the
# extracted netlist, temperature, supplies, and the bodies tied to their
# rails as a row ties them; the extracted cells hold only transistors and
# plain capacitors, so no passive corner is needed
proc inlat::second::head {title corner netlist} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "no model library $models"
    }
    if {![file readable $netlist]} {
        fail "no netlist $netlist; run signoff extract first"
    }
    set vdd [dict get $corner vdd]
    return [join [list "* $title" ".lib $models [dict get $corner process]" ".include $netlist" \
                      ".temp [dict get $corner temp]" \
                      ".option klu method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18" \
                      "v_VPWR VPWR 0 $vdd" "v_VGND VGND 0 0" "v_VPB VPB VPWR 0" "v_VNB VNB VGND 0"] \n]
}

# runs a deck in its own folder with one thread; gives ngspice's output
proc inlat::second::simulate {folder deck} {
    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp </dev/null 2>@1} output]
    cd $here
    if {$status} {
        fail "ngspice failed on [file join $folder deck.sp]: [lindex [split [string trim $output] \n] end]"
    }
    return $output
}

# the figures that a deck echoes as "figure NAME VALUE", each of names
# once and a number
proc inlat::second::figures {output names what} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^figure\s} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 2 && [lindex $words 1] in $names} {
            fail "$what: the measure of [lindex $words 1] failed"
        }
        if {[llength $words] != 3 || [lindex $words 1] ni $names} {
            fail "$what: garbled line '$line'"
        }
        lassign $words - name value
        if {[dict exists $found $name]} {
            fail "$what: $name twice"
        }
        dict set found $name [number $value "$what: $name"]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            set error [lindex [regexp -all -inline -line -nocase {^.*error.*$} $output] 0]
            fail "$what: no $name[expr {$error ne "" ? " ($error)" : ""}]"
        }
    }
    return $found
}

# listed misses: the reason of the row plan:miss:NAME of the pending list,
# where NAME may hold * for any run of characters, or "" where there is none
proc inlat::second::listed {pending name} {
    set text [inlat::template::read_text $pending "pending list"]
    foreach line [split $text \n] {
        if {[regexp {^plan:miss:(\S+)\s+(.*)$} $line -> pattern reason] && [string match $pattern $name]} {
            return [string trim $reason]
        }
    }
    return ""
}

# rows of a comparison are dicts with name, stated, measured, unit,
# tolerance and ok; a failing row must stand on the pending list as
# plan:miss:NAME, and a listed row that passes must leave it
proc inlat::second::verdict {rows pending} {
    set problems {}
    set listed 0
    foreach row $rows {
        set name [dict get $row name]
        set reason [listed $pending $name]
        if {![dict get $row ok] && $reason eq ""} {
            lappend problems "[line $row] is not on the pending list"
        } elseif {[dict get $row ok] && $reason ne ""} {
            lappend problems "$name passes, so plan:miss:$name must leave the pending list"
        } elseif {![dict get $row ok]} {
            incr listed
        }
    }
    if {[llength $problems]} {
        fail [join $problems \n]
    }
    return [expr {$listed ? "$listed listed" : "pass"}]
}

proc inlat::second::line {row} {
    set text [format "%-4s %-44s Liberty %10.5g  second %10.5g %-3s (%s)" [expr {[dict get $row ok] ? "ok" : "miss"}] \
                  [dict get $row name] [dict get $row stated] [dict get $row measured] [dict get $row unit] [dict get $row tolerance]]
    if {[dict exists $row note]} {
        append text "; [dict get $row note]"
    }
    return $text
}
