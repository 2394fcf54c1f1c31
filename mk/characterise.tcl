# characterises the cells at every corner of the sign-off limits and writes
# one Liberty library per corner; with --kit, kit cells described in
# benches/kit, for the datasheets
#
#   tclsh mk/characterise.tcl OUTPUT_FOLDER [--kit] CELL ...

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {template characterise measure liberty} {
    source [file join $root inlat $part.tcl]
}
namespace eval inlat::characterise {namespace export *}
namespace import inlat::characterise::*

# appends value to the list at a path of keys
proc push {name path value} {
    upvar 1 $name dictionary
    set list {}
    if {[dict exists $dictionary {*}$path]} {
        set list [dict get $dictionary {*}$path]
    }
    lappend list $value
    dict set dictionary {*}$path $list
}

set output [lindex $argv 0]
set cells [lrange $argv 1 end]
set kit 0
set midpoints 0
while {[string match --* [lindex $cells 0]]} {
    switch -- [lindex $cells 0] {
        --kit {set kit 1}
        --midpoints {set midpoints 1}
        default {
            puts stderr "unknown option [lindex $cells 0]"
            exit 2
        }
    }
    set cells [lrange $cells 1 end]
}
if {$output eq "" || ![llength $cells]} {
    puts stderr "usage: tclsh mk/characterise.tcl OUTPUT_FOLDER \[--kit\] \[--midpoints\] CELL ..."
    exit 2
}

proc description_path {name} {
    global root kit
    if {$kit} {
        return [file join $root benches kit $name.cell]
    }
    return [file join $root cells $name $name.cell]
}

# geometric means of neighbouring index points
proc between {points} {
    set result {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lappend result [format %.6g [expr {sqrt($low * $high)}]]
    }
    return $result
}

# a cell's description, with its tables moved between the usual points for
# the check of interpolation
proc describe {name} {
    global midpoints
    set description [read_cell [description_path $name]]
    if {$midpoints && [dict exists $description loads]} {
        dict set description loads [between [dict get $description loads]]
    }
    return $description
}
if {$midpoints} {
    foreach name {slews loads constraint_slews} {
        set inlat::characterise::$name [between [set inlat::characterise::$name]]
    }
}
set corners [read_corners [file join $root signoff inlat_cells.limits.toml]]
if {[info exists env(INLAT_CORNERS)]} {
    set corners [dict filter $corners key {*}$env(INLAT_CORNERS)]
}
set work [file join $root build [expr {$kit ? "characterise_kit" : "characterise"}][expr {$midpoints ? "_midpoints" : ""}]]
set workers [exec nproc]

proc cell_area {name} {
    global root kit env
    if {$kit} {
        set path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
        set text [inlat::template::read_text $path LEF]
        if {![regexp "MACRO $name\n(.*?)\nEND $name" $text -> text]} {
            error "$path has no MACRO $name"
        }
    } else {
        set path [file join $root build lef $name.lef]
        set text [inlat::template::read_text $path LEF]
    }
    if {![regexp {SIZE\s+([\d.]+)\s+BY\s+([\d.]+)} $text -> width height]} {
        error "$path has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# jobs: name -> {folder kind arc rows columns keys info corner cell part}
set jobs [dict create]
proc add_job {corner_name corner name kind arc part control extra rows columns keys info} {
    global jobs work count description netlist
    set text [deck $name "$name $part $corner_name" $corner $netlist "[fixture $description $extra]\n$control"]
    set job "$corner_name/$name/$count"
    dict set jobs $job [list [prepare [file join $work $job] $text] $kind $arc $rows $columns $keys $info \
                            $corner_name $name $part]
    incr count
}

foreach {corner_name corner} $corners {
    foreach name $cells {
        set description [describe $name]
        set netlist [file join $root build extracted $name.spice]
        if {![llength [dict get $description pins]]} {
            continue
        }
        set count 0
        set size [llength $inlat::characterise::constraint_slews]
        set arcs [expr {[dict exists $description arcs] ? [dict get $description arcs] : {}}]
        lappend arcs static
        if {[dict exists $description off]} {
            lappend arcs [list off {*}[dict get $description off]]
        }
        foreach arc $arcs {
            set kind [lindex $arc 0]
            set extra {}
            switch -- $kind {
                combinational {
                    lassign $arc - from to sense when
                    set timing [list combinational_timing $from $to $sense $when]
                }
                three_state_enable {
                    lassign $arc - enable to data on
                    set timing [list enable_timing $enable $to $data $on]
                    set extra [enable_fixture $to [dict get $corner vdd]]
                }
                three_state_disable {
                    lassign $arc - enable to data on node
                    set timing [list disable_timing $enable $data $node $on]
                }
                edge {
                    lassign $arc - clock data to active when
                    set timing [list edge_timing $clock $data $to $active $when]
                }
                pulse {
                    lassign $arc - clock outputs when
                    set timing [list pulse_timing $clock $outputs $when]
                }
                setup - hold {
                    lassign $arc - data clock to style
                    add_job $corner_name $corner $name $kind $arc $kind \
                        [search $description $corner $clock $data $to $style $kind] {} $size $size {rise fall} {}
                    continue
                }
                width {
                    lassign $arc - clock to
                    foreach part {width_high width_low} {
                        add_job $corner_name $corner $name $kind $arc $part \
                            [search $description $corner $clock [dict get $description ff next_state] $to edge $part] \
                            {} $size 1 {rise fall} {}
                    }
                    continue
                }
                static {
                    lassign [static_deck $description $corner [inner_nodes $netlist $name]] control keys measures window extra
                    add_job $corner_name $corner $name $kind $arc $kind $control $extra 1 1 $keys [list $measures $window]
                    continue
                }
                off {
                    lassign $arc - pin levels
                    lassign [off_deck $description $corner $pin $levels] control keys extra
                    add_job $corner_name $corner $name $kind $arc $kind $control $extra 1 1 $keys {}
                    continue
                }
                default {
                    error "$name: arc kind $kind is not characterised"
                }
            }
            lassign [sweep $description $corner $timing] control keys info rows columns
            add_job $corner_name $corner $name $kind $arc $kind $control $extra $rows $columns $keys $info
        }
    }
}

set started [clock milliseconds]
set runs {}
dict for {job spec} $jobs {
    lappend runs [list $job [lindex $spec 0]]
}
set logs [pool $runs $workers]
set trials 0
dict for {job log} $logs {
    foreach {- count} [regexp -all -inline -line {^trials \d+ \d+ \w+ (\d+)\s*$} $log] {
        incr trials $count
    }
}
puts "characterise: [dict size $jobs] ngspice runs on $workers workers in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s,\
    $trials transients in the constraint searches"

# figures by corner and cell
set figures [dict create]
dict for {job spec} $jobs {
    lassign $spec folder kind arc rows columns keys info corner_name name part
    set corner [dict get $corners $corner_name]
    set vdd [dict get $corner vdd]
    set points [parse [dict get $logs $job] $rows $columns $keys "$name $part at $corner_name"]
    switch -- $kind {
        combinational {
            lassign $arc - from to sense when
            set up [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
            set down [expr {$up eq "rise" ? "fall" : "rise"}]
            set tables [sweep_tables $points $info $vdd [list first $up first second $down second]]
            set timing [dict create related $from timing_sense $sense template delay_template]
            foreach key {cell_rise rise_transition cell_fall fall_transition} {
                dict set timing $key [dict get $tables $key]
            }
            push figures [list $corner_name $name timings $to] $timing
            push figures [list $corner_name $name powers $to] [dict create related $from \
                rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power]]
        }
        three_state_enable - edge {
            if {$kind eq "edge"} {
                lassign $arc - clock data to active
                set timing [dict create related $clock timing_type [expr {$active ? "rising_edge" : "falling_edge"}] template delay_template]
                set tables [sweep_tables $points $info $vdd {rise rise rise fall fall fall}]
                push figures [list $corner_name $name powers $to] [dict create related $clock \
                    rise_power [dict get $tables rise_power] fall_power [dict get $tables fall_power]]
            } else {
                lassign $arc - clock to
                set timing [dict create related $clock timing_type three_state_enable timing_sense negative_unate template delay_template]
                set tables [sweep_tables $points $info $vdd {rise rise "" fall fall ""}]
            }
            foreach key {cell_rise rise_transition cell_fall fall_transition} {
                dict set timing $key [dict get $tables $key]
            }
            push figures [list $corner_name $name timings $to] $timing
        }
        three_state_disable {
            lassign $arc - clock to
            set delays [table $points $rows $columns d_release 1e9]
            set timing [dict create related $clock timing_type three_state_disable timing_sense positive_unate template delay_template \
                            cell_rise $delays cell_fall $delays]
            push figures [list $corner_name $name timings $to] $timing
        }
        pulse {
            lassign $arc - clock outputs
            set description [describe $name]
            foreach {pin first} $outputs {
                set second [expr {$first eq "rise" ? "fall" : "rise"}]
                set tables [sweep_tables $points $info $vdd [list ${pin}_$first $first "" ${pin}_$second $second ""]]
                set timing [dict create related $clock timing_type falling_edge template delay_template]
                if {[dict exists $description loads]} {
                    dict set timing index_1 $inlat::characterise::slews
                    dict set timing index_2 [dict get $description loads]
                }
                foreach key {cell_rise rise_transition cell_fall fall_transition} {
                    dict set timing $key [dict get $tables $key]
                }
                push figures [list $corner_name $name timings $pin] $timing
            }
        }
        setup - hold {
            lassign $arc - data clock to style
            set type [expr {$style eq "latch" ? "${kind}_falling" : "${kind}_rising"}]
            push figures [list $corner_name $name constraints $data] [dict create related $clock timing_type $type \
                template constraint_template \
                rise_constraint [table $points $rows $columns rise 1e9] \
                fall_constraint [table $points $rows $columns fall 1e9]]
        }
        width {
            lassign $arc - clock
            set worst [slowest [list [table $points $rows $columns rise 1e9] [table $points $rows $columns fall 1e9]]]
            set flat {}
            foreach row $worst {
                lappend flat [lindex $row 0]
            }
            dict set figures $corner_name $name width $part [list $flat]
        }
        static {
            lassign $info measures window
            lassign [static_figures $points $measures $vdd $window [complements [describe $name]]] leakage inputs
            dict set figures $corner_name $name leakage $leakage
            dict set figures $corner_name $name inputs $inputs
        }
        off {
            lassign $arc - pin
            set values [dict get $points 0 0]
            set capacitance [expr {(abs([dict get $values charge_rise]) + abs([dict get $values charge_fall])) / 2.0 / $vdd * 1e12}]
            dict set figures $corner_name $name off $pin [number $capacitance]
        }
    }
}

# libraries
file mkdir $output
foreach {corner_name corner} $corners {
    set library [expr {$kit ? "kit__$corner_name" : "inlat__$corner_name"}]
    set thresholds [dict create input $inlat::characterise::input_threshold output $inlat::characterise::output_threshold \
                        lower $inlat::characterise::slew_lower upper $inlat::characterise::slew_upper \
                        derate $inlat::characterise::slew_derate]
    set lines [list "/* written by mk/characterise.tcl from ngspice runs on the netlists of signoff extract */"]
    lappend lines {*}[inlat::liberty::header $library [dict merge $corner [dict create name $corner_name]] $thresholds \
                          $inlat::characterise::slews $inlat::characterise::loads $inlat::characterise::constraint_slews]
    foreach name $cells {
        set description [describe $name]
        set cell_figures [expr {[dict exists $figures $corner_name $name] ? [dict get $figures $corner_name $name] : {}}]
        dict set cell_figures area [cell_area $name]
        set ports [inlat::characterise::ports [file join $root build extracted $name.spice] $name]
        dict set cell_figures bodies [lsearch -all -inline -regexp $ports {^(VPB|VNB)$}]
        foreach key {leakage inputs timings powers constraints off} {
            if {![dict exists $cell_figures $key]} {
                dict set cell_figures $key {}
            }
        }
        # a released output takes the transitions of its enabled driver
        if {[dict exists $cell_figures timings]} {
            dict for {pin timings} [dict get $cell_figures timings] {
                set enable [lsearch -inline -regexp $timings {timing_type three_state_enable}]
                set updated {}
                foreach timing $timings {
                    if {[dict exists $timing timing_type] && [dict get $timing timing_type] eq "three_state_disable" && $enable ne ""} {
                        dict set timing rise_transition [dict get $enable rise_transition]
                        dict set timing fall_transition [dict get $enable fall_transition]
                    }
                    lappend updated $timing
                }
                dict set cell_figures timings $pin $updated
            }
        }
        if {[dict exists $cell_figures width]} {
            set clock [lindex [lsearch -inline -index 0 [dict get $description arcs] width] 1]
            push cell_figures [list constraints $clock] [dict create related $clock timing_type min_pulse_width \
                template width_template \
                rise_constraint [dict get $cell_figures width width_high] \
                fall_constraint [dict get $cell_figures width width_low]]
        }
        lappend lines {*}[inlat::liberty::cell $name $description $cell_figures]
    }
    lappend lines "\}"
    inlat::characterise::write [file join $output $library.lib] [join $lines \n]\n
    puts "characterise: wrote [file join $output $library.lib]"
}
