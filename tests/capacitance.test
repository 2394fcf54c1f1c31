package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases capacitance]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests capacitance]
set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
source [file join $root tests bench.tcl]

# the case: two read drivers of build/mag, the second upside down, drawn
# and extracted by the extraction script of the core
file delete -force $scratch
set case [file join $scratch case]
set out [file join $case out]
file mkdir $out
file copy [file join $root build mag inlat__rdrv_1.mag] $case
set env(INLAT_FOLDER) $case
exec {*}$magic [file join $cases pair.tcl] </dev/null >[file join $case draw.log] 2>@1
set env(INLAT_TOP) inlat_case_pair
set env(INLAT_OUT) $out
exec {*}$magic [file join $root mk extraction.tcl] </dev/null >[file join $case extraction.log] 2>@1
unset env(INLAT_FOLDER) env(INLAT_TOP) env(INLAT_OUT)

# exit status and lines of the study, with the scratch folder left out;
# options replace the hierarchical and flat netlists and the flat .ext
proc study {args} {
    global root python scratch out
    set options [dict create --hier [file join $out inlat_case_pair_hoff_c.spice] \
                     --flat-netlist [file join $out inlat_case_pair_flat_c.spice] --folder $out]
    set extra {}
    foreach {key value} $args {
        if {[dict exists $options $key]} {
            dict set options $key $value
        } else {
            lappend extra $key $value
        }
    }
    lassign [run_command $python [file join $root inlat capacitance.py] --top inlat_case_pair --flat inlat_case_pair_flat \
                 {*}$options {*}$extra] status output
    return [list $status {*}[split [string trim [string map [list $scratch/ ""] $output]] \n]]
}

proc verdict {result} {
    return [list [lindex $result 0] [lindex $result end]]
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    write_text $path $text
    return $path
}

# a hierarchical netlist that agrees with the flat one: every flat
# capacitor written again on the hierarchical names of its nets
study --pairs [file join $scratch pairs.txt]
set hier_name [dict create]
foreach {hier flat} [read_text [file join $scratch pairs.txt]] {
    dict set hier_name $flat $hier
}
set flat_text [read_text [file join $out inlat_case_pair_flat_c.spice]]
set agree {}
foreach line [split [read_text [file join $out inlat_case_pair_hoff_c.spice]] \n] {
    if {![string match {C*} $line]} {
        lappend agree $line
    }
}
set at [lsearch -regexp $agree {^\.ends}]
set capacitors {}
foreach {- first second value} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $flat_text] {
    lappend capacitors "C[llength $capacitors] [dict get $hier_name $first] [dict get $hier_name $second] $value"
}
set agree [join [linsert $agree $at {*}$capacitors] \n]

# the agreeing netlist with its lines changed by command prefix edit
proc variant {name edit} {
    global agree
    return [write_case $name.spice [join [{*}$edit [split $agree \n]] \n]]
}

# every capacitor between two nets scaled by factor
proc scale {first second factor lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)f$} $line -> name a b value]
                && [lsort [list $a $b]] eq [lsort [list $first $second]]} {
            set line "$name $a $b [format %.8g [expr {$value * $factor}]]f"
        }
        lappend result $line
    }
    return $result
}

proc append_line {line lines} {
    set at [lsearch -regexp $lines {^\.ends}]
    return [linsert $lines $at $line]
}

proc drop {first second lines} {
    return [lsearch -all -inline -not -regexp $lines "^C\\S*\\s+($first\\s+$second|$second\\s+$first)\\s"]
}

proc flat_variant {name line} {
    global flat_text
    set lines [split $flat_text \n]
    return [write_case $name.spice [join [append_line $line $lines] \n]]
}

# misses of each kind from the summary lines of a study
proc misses {result} {
    set found {}
    foreach line $result {
        if {[regexp {^(.*): (\d+) compared, (\d+) missed$} $line -> what compared missed]} {
            lappend found $missed
        }
    }
    return [lrange $found 0 2]
}

# pairing
test capacitance-flipped "the devices of the upside-down driver pair with their flat twins" -body {
    set result [study]
    list [lindex $result 0] [lindex $result end]
} -result {0 {capacitance: 12 devices, 18 nets paired; 5 of 29 compared figures missed}}
test capacitance-agree "a pair that agrees misses nothing" -body {
    verdict [study --hier [write_case agree.spice $agree]]
} -result {0 {capacitance: 12 devices, 18 nets paired; 0 of 29 compared figures missed}}
test capacitance-one-side "a net on the flat side only fails" -body {
    set result [study --hier [write_case agree.spice $agree] --flat-netlist [flat_variant extra_net "C999 extra VSUBS 1f"]]
    list [lindex $result 0] [lsearch -inline -glob $result "*extra*"]
} -result {1 {capacitance: flat net extra pairs with no hierarchical net}}
test capacitance-twice "a net paired twice fails" -body {
    # the gate of the first driver's data nfet becomes Y in the flat .ext
    set folder [file join $scratch twice]
    file delete -force $folder
    file copy $out $folder
    set path [file join $folder inlat_case_pair_flat.ext]
    set text [read_text $path]
    regsub {(device msubckt sky130_fd_pr__nfet_01v8 307 47 \S+ \S+ \S+ \S+ "\S+" )"A"} $text {\1"Y"} text
    write_text $path $text
    set result [study --folder $folder]
    list [lindex $result 0] [lsearch -inline -regexp $result {net A pairs with (Y and A|A and Y)}]
} -result {1 {capacitance: net A pairs with Y and A (sky130_fd_pr__pfet_01v8 at 307 345)}}

# tolerance of the ground capacitance: 1% on Y's 3.53 fF and the 0.02 fF
# floor on A's 1.06 fF, with the hierarchical side over and under the flat
test capacitance-ground-inside-over "1% over passes" -body {
    misses [study --hier [variant over_inside {scale Y VSUBS 1.009}]]
} -result {0 0 0}
test capacitance-ground-past-over "past 1% over misses" -body {
    misses [study --hier [variant over_past {scale Y VSUBS 1.011}]]
} -result {1 0 0}
test capacitance-ground-inside-under "1% under passes" -body {
    misses [study --hier [variant under_inside {scale Y VSUBS 0.991}]]
} -result {0 0 0}
test capacitance-ground-past-under "past 1% under misses" -body {
    misses [study --hier [variant under_past {scale Y VSUBS 0.989}]]
} -result {1 0 0}
test capacitance-floor-inside-over "0.019 fF over, 1.8%, passes on the floor" -body {
    misses [study --hier [variant floor_inside {append_line "C990 A VSUBS 0.019f"}]]
} -result {0 0 0}
test capacitance-floor-past-over "0.021 fF over misses" -body {
    misses [study --hier [variant floor_past {append_line "C990 A VSUBS 0.021f"}]]
} -result {1 0 0}
test capacitance-floor-inside-under "0.019 fF more on the flat side passes" -body {
    misses [study --hier [write_case agree.spice $agree] --flat-netlist [flat_variant floor_flat_inside "C990 A VSUBS 0.019f"]]
} -result {0 0 0}
test capacitance-floor-past-under "0.021 fF more on the flat side misses" -body {
    misses [study --hier [write_case agree.spice $agree] --flat-netlist [flat_variant floor_flat_past "C990 A VSUBS 0.021f"]]
} -result {1 0 0}

# coupling pairs: only those over 0.1 fF on either side are compared; A and
# Y couple by 0.00232 fF, and the join of first/Z and second/A couples to A
# by 0.42 fF
test capacitance-coupling-under "A and Y raised to 0.0988 fF on one side are not compared" -body {
    misses [study --hier [variant coupling_under {append_line "C991 A Y 0.0965f"}]]
} -result {0 0 0}
test capacitance-coupling-over "A and Y raised to 0.1008 fF on one side miss" -body {
    misses [study --hier [variant coupling_over {append_line "C991 A Y 0.0985f"}]]
} -result {0 0 1}
test capacitance-coupling-removed "a coupling capacitor removed misses" -body {
    misses [study --hier [variant removed {drop A first/Z}]]
} -result {0 0 1}

# the pending list
test capacitance-pending-listed "misses that stand on the pending list pass" -body {
    verdict [study --pending [write_case pending [join {"plan:miss:capacitance    listed here"} \n]]]
} -result {0 {capacitance: 12 devices, 18 nets paired; 5 of 29 compared figures missed}}
test capacitance-pending-unlisted "misses that do not stand there fail" -body {
    verdict [study --pending [write_case pending_none "plan:other    another row\n"]]
} -result {1 {capacitance: FAIL, 5 misses, and plan:miss:capacitance does not stand in pending_none}}
test capacitance-pending-stale "a row with no miss fails" -body {
    verdict [study --hier [write_case agree.spice $agree] --pending [write_case pending "plan:miss:capacitance    listed\n"]]
} -result {1 {capacitance: FAIL, plan:miss:capacitance stands in pending with no miss: remove the row}}

# the netlist written with hierarchy on, a report only
test capacitance-hierarchy-on "the hierarchy-on netlist is reported and does not change the verdict" -body {
    set summary [file join $scratch summary.txt]
    set result [study --hierarchical [file join $out inlat_case_pair_hier_c.spice] --summary $summary]
    list [lindex $result 0] [lindex $result end] [regexp {Report only} [read_text $summary]]
} -result {0 {capacitance: 12 devices, 18 nets paired; 5 of 29 compared figures missed} 1}

# inputs that cannot be read
test capacitance-missing-netlist "a missing netlist fails" -body {
    verdict [study --hier [file join $scratch none.spice]]
} -result {1 {capacitance: FAIL, no netlist none.spice}}
test capacitance-empty-netlist "an empty netlist fails" -body {
    verdict [study --flat-netlist [write_case empty.spice ""]]
} -result {1 {capacitance: FAIL, netlist empty.spice is empty}}
test capacitance-garbled-netlist "a capacitor with no number fails" -body {
    verdict [study --hier [variant garbled {append_line "C992 A Y big"}]]
} -match glob -result {1 {capacitance: FAIL, garbled.spice:*: 'big' is not a capacitance}}
test capacitance-flat-top "a flat netlist without the flat cell's subcircuit fails" -body {
    verdict [study --flat-netlist [file join $out inlat_case_pair_hoff_c.spice]]
} -result {1 {capacitance: FAIL, the netlist has no subcircuit inlat_case_pair_flat}}
test capacitance-missing-ext "a missing .ext file fails" -body {
    set folder [file join $scratch no_leaf]
    file delete -force $folder
    file copy $out $folder
    file delete [file join $folder inlat__rdrv_1.ext]
    verdict [study --folder $folder]
} -result {1 {capacitance: FAIL, no extraction no_leaf/inlat__rdrv_1.ext}}
test capacitance-garbled-ext "an .ext line that is not read fails" -body {
    set folder [file join $scratch garbled_ext]
    file delete -force $folder
    file copy $out $folder
    set path [file join $folder inlat__rdrv_1.ext]
    write_text $path "[read_text $path]wire A 12 34\n"
    verdict [study --folder $folder]
} -match glob -result {1 {capacitance: FAIL, garbled_ext/inlat__rdrv_1.ext:*: unknown line: wire A 12 34}}

unset root cases python scratch magic case out hier_name flat_text agree at capacitors
cleanupTests
