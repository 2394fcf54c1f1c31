source [file join [file dirname [info script]] views.tcl]
set period 10.0
set rules [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]

if {![file exists $rules]} {
    fail "no extraction rules $rules"
}

read_db [file join $output $design.odb]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rules
set spef [file join $output $design.spef]
write_spef $spef
read_spef $spef

# constraints
create_clock -name clock -period $period [get_ports CLK]
# Each write pulse is a clock of the latches of its word. Both of its edges
# follow the falling edge of CLK (master edge 2), so the ideal pulse has no
# width and the pulse generator's two arcs give the real edges once the clock
# is propagated. WPB has the same edges, as the library gives them.
foreach word {0 1} {
    create_generated_clock -name write_pulse$word -source [get_ports CLK] -edges {2 2 4} \
        [get_pins word${word}_pulse/WP]
    create_generated_clock -name write_pulse_bar$word -source [get_ports CLK] -edges {2 2 4} \
        [get_pins word${word}_pulse/WPB]
}
set_propagated_clock [all_clocks]
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_input_delay [expr {0.2 * $period}] -clock clock $inputs
set_output_delay [expr {0.2 * $period}] -clock clock [all_outputs]
set_input_transition 0.08 [all_inputs]
set_load 0.005 [all_outputs]

# reports
report_clock_properties
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins}
foreach word {0 1} {
    report_checks -path_delay max -to [get_pins word${word}_latch*/D] -format full_clock_expanded
    report_checks -path_delay min -to [get_pins word${word}_latch*/D] -format full_clock_expanded
}
report_checks -unconstrained -to [get_pins word*_pulse/EN]
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
