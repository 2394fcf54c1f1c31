package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases stream]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests stream]
file mkdir $scratch

source [file join $root tests bench.tcl]

set tech [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set lefs [list $tech [file join $root lef inlat7t.lef] [file join $root lef inlat__tap_1.lef] [file join $root lef inlat__rdrv_1.lef]]
set leaves [list [file join $root build gds inlat__tap_1.gds] [file join $root build gds inlat__rdrv_1.gds]]

# exit status and output of block/stream.py on a DEF, LEF and GDS files
proc stream {def lef_paths gds_paths out} {
    global root python
    set command [list $python [file join $root block stream.py] --def $def --out $out]
    foreach path $lef_paths {
        lappend command --lef $path
    }
    foreach path $gds_paths {
        lappend command --gds $path
    }
    return [run_command {*}$command]
}

# a failing run, over a stale output that must be gone afterwards
proc fails {name def {lef_paths ""} {gds_paths ""}} {
    global scratch lefs leaves
    if {$lef_paths eq ""} {
        set lef_paths $lefs
    }
    if {$gds_paths eq ""} {
        set gds_paths $leaves
    }
    set out [file join $scratch $name.gds]
    write_text $out stale
    lassign [stream $def $lef_paths $gds_paths $out] status output
    return [list $status $output [file exists $out]]
}

# facts about the good case's output, from tests/stream_check.py
proc good_case {args} {
    global root cases scratch lefs leaves python
    set out [file join $scratch pair.gds]
    file delete $out
    lassign [stream [file join $cases pair.def] $lefs $leaves $out] status output
    if {$status != 0} {
        error "stream.py failed: $output"
    }
    return [split [exec $python [file join $root tests stream_check.py] $out {*}$args] \n]
}

test stream-inputs "the leaf GDS of the cases are built (make gds)" -body {
    set missing {}
    foreach path $leaves {
        if {![file isfile $path]} {
            lappend missing $path
        }
    }
    set missing
} -result {}

# a good case
test stream-good "a routed pair of cells streams out" -body {
    set out [file join $scratch good.gds]
    file delete $out
    lassign [stream [file join $cases pair.def] $lefs $leaves $out] status output
    list $status $output [file isfile $out]
} -result {0 {} 1}
test stream-top "the top cell is named after the design" -body {
    lsearch -inline [good_case] {top *}
} -result {top stream_pair}
test stream-cells "the leaf cells are the only children, and no via cell is left" -body {
    lsearch -all -inline -regexp [good_case] {^(cells|children) }
} -result {{cells inlat__rdrv_1 inlat__tap_1 stream_pair} {children inlat__rdrv_1 inlat__tap_1}}
test stream-placement "components are placed N and FS as in the DEF" -body {
    lsearch -all -inline [good_case] {instance *}
} -result {{instance inlat__rdrv_1 m0 0.46,4.76} {instance inlat__rdrv_1 r0 0.46,0} {instance inlat__tap_1 r0 0,0}}
test stream-leaves "each leaf equals its GDS on every layer" -body {
    lsearch -all -inline [good_case {*}[lmap path $leaves {string cat leaf= $path}]] {leaf *}
} -result {{leaf inlat__tap_1 equal} {leaf inlat__rdrv_1 equal}}
test stream-routing "the met1 and met2 wires and both via cuts are in the top cell" -body {
    lsearch -all -inline [good_case covers=68/20:2.41,0.95,2.53,1.05 covers=69/20:2.50,1.00,2.56,4.06 \
        covers=68/44:2.46,0.93,2.60,1.07 covers=68/44:2.46,3.13,2.60,3.27] {covers *}
} -result {{covers 68/20 2.41,0.95,2.53,1.05 yes} {covers 69/20 2.50,1.00,2.56,4.06 yes} {covers 68/44 2.46,0.93,2.60,1.07 yes} {covers 68/44 2.46,3.13,2.60,3.27 yes}}
test stream-power "the power via, met2 stripe and met1 rails are in the top cell" -body {
    lsearch -all -inline [good_case covers=68/44:1.31,-0.07,1.45,0.07 covers=69/20:1.15,0.00,1.61,4.76 \
        covers=68/20:0.00,-0.24,2.76,0.24 covers=68/20:0.00,2.14,2.76,2.62] {covers *}
} -result {{covers 68/44 1.31,-0.07,1.45,0.07 yes} {covers 69/20 1.15,0.00,1.61,4.76 yes} {covers 68/20 0.00,-0.24,2.76,0.24 yes} {covers 68/20 0.00,2.14,2.76,2.62 yes}}
test stream-pins "pins are metal and carry their names on the label purpose" -body {
    lsearch -all -inline -regexp [good_case covers=69/20:2.39,3.36,2.67,4.76 \
        text=69/5:RBL text=68/5:VPWR text=69/5:VGND] {^(covers|text) }
} -result {{covers 69/20 2.39,3.36,2.67,4.76 yes} {text 69/5 RBL yes} {text 68/5 VPWR yes} {text 69/5 VGND yes}}
test stream-die "the die area is on 235/4" -body {
    lsearch -inline [good_case covers=235/4:0,0,2.76,4.76] {covers *}
} -result {covers 235/4 0,0,2.76,4.76 yes}

# a component without a leaf GDS
test stream-no-leaf "a component whose master has no GDS given fails" -body {
    fails no_leaf [file join $cases pair.def] $lefs [lrange $leaves 0 0]
} -match glob -result {1 {stream.py: */pair.def: no GDS given for inlat__rdrv_1} 0}

# inputs that cannot be read
test stream-missing-def "a missing DEF fails" -body {
    fails missing_def [file join $scratch absent.def]
} -match glob -result {1 {stream.py: */absent.def: no such file} 0}
test stream-cut-def "a DEF cut short halfway fails" -body {
    set text [read_text [file join $cases pair.def]]
    set path [file join $scratch cut.def]
    write_text $path [string range $text 0 [expr {[string length $text] / 2}]]
    fails cut_def $path
} -match glob -result {1 {stream.py: */cut.def: cut short (no END DESIGN statement)} 0}
test stream-cut-section "a DEF cut short between two sections fails" -body {
    set text [read_text [file join $cases pair.def]]
    set path [file join $scratch cut_section.def]
    write_text $path [string range $text 0 [string first "PINS 3 ;" $text]-1]
    fails cut_section $path
} -match glob -result {1 {stream.py: */cut_section.def: cut short (no END DESIGN statement)} 0}
test stream-cut-inside "a DEF missing the middle of a section fails in the reader" -body {
    set text [read_text [file join $cases pair.def]]
    set path [file join $scratch cut_inside.def]
    set at [string first "SPECIALNETS" $text]
    write_text $path "[string range $text 0 $at+40]\nEND DESIGN\n"
    fails cut_inside $path
} -match glob -result {1 {stream.py: */cut_inside.def: cannot be read: *} 0}
test stream-not-def "a file that is not DEF fails" -body {
    set path [file join $scratch garbled.def]
    write_text $path "HEADER 600 BGNLIB\n"
    fails not_def $path
} -match glob -result {1 {stream.py: */garbled.def: not a DEF file (no DESIGN statement)} 0}
test stream-no-components "a DEF without components fails" -body {
    fails no_components [file join $cases no_components.def]
} -match glob -result {1 {stream.py: */no_components.def: no components} 0}
test stream-missing-lef "a missing LEF fails" -body {
    fails missing_lef [file join $cases pair.def] [concat $lefs [list [file join $scratch absent.lef]]]
} -match glob -result {1 {stream.py: */absent.lef: no such file} 0}
test stream-missing-gds "a missing GDS fails" -body {
    fails missing_gds [file join $cases pair.def] $lefs [concat $leaves [list [file join $scratch absent.gds]]]
} -match glob -result {1 {stream.py: */absent.gds: no such file} 0}
test stream-not-gds "a file that is not GDS fails" -body {
    fails not_gds [file join $cases pair.def] $lefs [concat $leaves [list [file join $cases pair.def]]]
} -match glob -result {1 {stream.py: */pair.def: not a GDS file (no GDS header record)} 0}

cleanupTests
