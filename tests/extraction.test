package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases extraction]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set scratch [file join $root build tests extraction]
set kit_setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
file mkdir $scratch

source [file join $root tests bench.tcl]

# exit status and output lines of the study's reader, with the scratch and
# case folders left out of paths
proc study {args} {
    global root python scratch cases
    lassign [run_command $python [file join $root inlat extraction.py] {*}$args] status output
    set output [string map [list $scratch/ "" $cases/ ""] $output]
    return [list $status {*}[split [string trim $output] \n]]
}

# the feedback report of one cell, inlat_case_cell, whose feedback file and
# .ext come from the cases; the last line is the verdict
proc report {feedback explanations {ext case}} {
    global cases scratch
    set folder [file join $scratch $feedback]
    file delete -force $folder
    file mkdir [file join $folder feedback]
    if {$feedback ne "none"} {
        file copy [file join $cases $feedback.feedback] [file join $folder feedback inlat_case_cell.feedback]
    }
    file copy [file join $cases $ext.ext] [file join $folder inlat_case_cell.ext]
    return [study feedback --folder $folder --explanations [file join $cases $explanations.txt] --cells inlat_case_cell]
}

# the report's row of the cell and its detail lines
proc report_lines {result} {
    return [list [lindex $result 0] [lindex $result 2] {*}[lrange $result 5 end]]
}

# netgen's lvs of two buffer cases with a setup file, judged by the reader
proc compare {first second {setup ""}} {
    global cases scratch kit_setup
    if {$setup eq ""} {
        set setup $kit_setup
    }
    set out [file join $scratch ${first}_$second.out]
    file delete $out
    exec netgen -batch lvs "[file join $cases buffer_$first.spice] inlat_case_buf" \
        "[file join $cases buffer_$second.spice] inlat_case_buf" $setup $out >/dev/null 2>@1
    return [study netgen $out]
}

# feedback report
test extraction-feedback-empty "an empty feedback file passes" -body {
    report_lines [report empty none]
} -result {0 {inlat_case_cell                pass            0            0            0            0            0} {feedback: pass}}
test extraction-feedback-error "an error fails" -body {
    report_lines [report error none]
} -result {1 {inlat_case_cell                fail            1            1            0            0            0} {inlat_case_cell: error at (39 59 41 61): Label "A" attached to more than one unconnected node: li_40_60#} {feedback: FAIL}}
test extraction-feedback-explained "an explained missing terminal passes" -body {
    report_lines [report missing explained]
} -result {0 {inlat_case_cell                pass            1            0            1            0            0} {inlat_case_cell: explained at (72 0 80 20): device missing 1 terminal;  connecting remainder to node a_0_0# (the diffusion ends under the gate in this case)} {feedback: pass}}
test extraction-feedback-unexplained "an unexplained missing terminal fails, naming its device" -body {
    report_lines [report missing none]
} -result {1 {inlat_case_cell                fail            1            0            0            1            0} {inlat_case_cell: unexplained at (72 0 80 20): device missing 1 terminal;  connecting remainder to node a_0_0# (sky130_fd_pr__nfet_01v8 at 72 0)} {feedback: FAIL}}
test extraction-feedback-two-terminals "two missing terminals are an error, however explained" -body {
    lrange [report_lines [report missing_two explained]] 0 1
} -result {1 {inlat_case_cell                fail            1            1            0            0            0}}
test extraction-feedback-other-device "an explanation of a device that is not there fails" -body {
    report_lines [report empty other_device]
} -result {1 {inlat_case_cell                pass            0            0            0            0            0} {inlat_case_cell: explanation of sky130_fd_pr__nfet_01v8 at 90 0 matches no missing terminal} {feedback: FAIL}}
test extraction-feedback-strange-line "a line that is not a feedback entry fails" -body {
    report_lines [report strange_line explained]
} -result {1 {inlat_case_cell                fail            1            0            1            0            1} {inlat_case_cell: line not recognised: feedback save} {inlat_case_cell: explained at (72 0 80 20): device missing 1 terminal;  connecting remainder to node a_0_0# (the diffusion ends under the gate in this case)} {feedback: FAIL}}
test extraction-feedback-strange-message "a message that the parser does not know fails" -body {
    lrange [report_lines [report strange_message none]] 0 1
} -result {1 {inlat_case_cell                fail            1            0            0            0            1}}
test extraction-feedback-missing "a missing feedback file fails" -body {
    report_lines [report none none]
} -result {1 {inlat_case_cell             missing            0            0            0            0            0} {inlat_case_cell: FAIL, no feedback file none/feedback/inlat_case_cell.feedback} {feedback: FAIL}}
test extraction-feedback-garbled "a garbled file of explanations fails" -body {
    report empty garbled
} -result {1 {feedback: FAIL, garbled.txt:1: not CELL DEVICE X Y REASON: inlat_case_cell sky130_fd_pr__nfet_01v8 seventy-two 0 a place that is not a number}}

# netgen's result
test extraction-netgen-match "two netlists of one circuit, written apart, match" -body {
    compare a b
} -result {0 {netgen: a_b.out: match}}
test extraction-netgen-net "a netlist that differs by one net fails" -body {
    lindex [compare a net] 0
} -result 1
test extraction-netgen-net-swapped "it fails in the other order of the netlists too" -body {
    lindex [compare net a] 0
} -result 1
test extraction-netgen-parasitic "plain capacitors are ignored by the parasitic setup" -body {
    compare c a [file join $root mk netgen_parasitic.tcl]
} -result {0 {netgen: c_a.out: match}}
test extraction-netgen-parasitic-kit "the kit's setup alone fails on plain capacitors" -body {
    compare c a
} -result {1 {netgen: c_a.out: FAIL, Top level cell failed pin matching.}}
test extraction-netgen-cut "a netgen output cut short fails" -body {
    compare a b
    set data [read_text [file join $scratch a_b.out]]
    write_text [file join $scratch cut.out] [string range $data 0 [expr {[string length $data] / 2}]]
    study netgen [file join $scratch cut.out]
} -result {1 {netgen: cut.out: FAIL, no final result; the output is cut short or not netgen's}}
test extraction-netgen-missing "a missing netgen output fails" -body {
    study netgen [file join $scratch none.out]
} -result {1 {netgen: none.out: FAIL, no netgen output none.out}}

# every leaf matched as a cell: netgen's lvs of a row of two buffer leaves
# and an empty tap, with the buffer named in -noflatten unless flatten is set
proc compare_row {layout schematic {flatten 0}} {
    global cases scratch kit_setup
    set out [file join $scratch ${layout}_$schematic.out]
    file delete $out
    set options [expr {$flatten ? {} : [list -noflatten=inlat_case_buf]}]
    exec netgen -batch lvs "[file join $cases row_$layout.spice] inlat_case_row" \
        "[file join $cases row_$schematic.spice] inlat_case_row" $kit_setup $out {*}$options >/dev/null 2>@1
    return $out
}

proc judge_row {out schematic} {
    global cases
    return [study netgen --cells --empty inlat_case_tap --netlist [file join $cases row_$schematic.spice] $out]
}

test extraction-cells-match "a row whose leaves match as cells passes, with its empty tap flattened" -body {
    judge_row [compare_row layout schematic] schematic
} -result {0 {netgen: layout_schematic.out: match, every cell (flattened inlat_case_tap, which holds no device)}}
test extraction-cells-extra-port "a leaf with one extra port fails" -body {
    judge_row [compare_row port schematic] schematic
} -result {1 {netgen: port_schematic.out: FAIL, Subcell(s) failed matching.}}
test extraction-cells-altered "a leaf whose extra port netgen drops when it may flatten fails" -body {
    judge_row [compare_row port schematic 1] schematic
} -result {1 {netgen: port_schematic.out: FAIL, not every cell matched: Netlists match uniquely with port errors.; Cell pin lists for inlat_case_buf and inlat_case_buf altered to match.}}
test extraction-cells-flattened "an output in which netgen flattened a leaf fails, though the top matches" -body {
    judge_row [compare_row well bodies_tied 1] bodies_tied
} -result {1 {netgen: well_bodies_tied.out: FAIL, not every cell matched: Netlists do not match.; flattened inlat_case_buf}}
test extraction-cells-flattened-plain "the plain judge passes that output and names the flattened leaf" -body {
    study netgen [compare_row well bodies_tied 1]
} -result {0 {netgen: well_bodies_tied.out: match (netgen flattened inlat_case_buf for not matching)}}
test extraction-cells-tap-unlisted "a flattened tap that is not named empty fails" -body {
    study netgen --cells [compare_row layout schematic]
} -result {1 {netgen: layout_schematic.out: FAIL, not every cell matched: flattened inlat_case_tap}}
test extraction-cells-tap-device "a cell named empty that holds a device fails" -body {
    judge_row [compare_row layout schematic] tap_device
} -result {1 {netgen: FAIL, inlat_case_tap holds XM1 in row_tap_device.spice, so it is no empty cell}}
test extraction-cells-empty-alone "a cell named empty with no netlist to show it fails" -body {
    study netgen --cells --empty inlat_case_tap [compare_row layout schematic]
} -result {1 {netgen: FAIL, --empty needs the --netlist that shows the cells hold no device}}
test extraction-cells-cut "an output cut short fails" -body {
    set data [read_text [compare_row layout schematic]]
    write_text [file join $scratch row_cut.out] [string range $data 0 [expr {[string length $data] * 3 / 4}]]
    judge_row [file join $scratch row_cut.out] schematic
} -result {1 {netgen: row_cut.out: FAIL, no final result; the output is cut short or not netgen's}}
test extraction-cells-missing "a missing output fails" -body {
    judge_row [file join $scratch none.out] schematic
} -result {1 {netgen: none.out: FAIL, no netgen output none.out}}

unset cases python scratch kit_setup
cleanupTests
