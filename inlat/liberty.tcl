# Liberty text of a library from characterised cells

namespace eval inlat::liberty {}

proc inlat::liberty::values {table} {
    set rows {}
    foreach row $table {
        lappend rows "\"[join $row {, }]\""
    }
    return [join $rows ", \\\n"]
}

proc inlat::liberty::index {list} {
    return "\"[join $list {, }]\""
}

proc inlat::liberty::table {indent name template table {index_1 {}} {index_2 {}}} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    if {[llength $index_1]} {
        lappend lines "$pad  index_1 ([index $index_1]) ;"
    }
    if {[llength $index_2]} {
        lappend lines "$pad  index_2 ([index $index_2]) ;"
    }
    lappend lines "$pad  values ( \\" "[values $table] \\" "$pad  ) ;" "$pad\}"
    return $lines
}

proc inlat::liberty::header {name corner thresholds slews loads constraint_slews} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set corner_name [dict get $corner name]
    dict with thresholds {}
    set lines [list \
        "library ($name) \{" \
        "  delay_model : table_lookup ;" \
        "  time_unit : \"1ns\" ;" \
        "  voltage_unit : \"1V\" ;" \
        "  current_unit : \"1mA\" ;" \
        "  pulling_resistance_unit : \"1kohm\" ;" \
        "  leakage_power_unit : \"1nW\" ;" \
        "  capacitive_load_unit (1, pf) ;" \
        "  nom_process : 1.0 ;" \
        "  nom_voltage : $vdd ;" \
        "  nom_temperature : $temp ;" \
        "  operating_conditions ($corner_name) \{" \
        "    process : 1.0 ;" \
        "    voltage : $vdd ;" \
        "    temperature : $temp ;" \
        "  \}" \
        "  default_operating_conditions : $corner_name ;" \
        "  voltage_map (VPWR, $vdd) ;" \
        "  voltage_map (VGND, 0.0) ;" \
        "  voltage_map (VPB, $vdd) ;" \
        "  voltage_map (VNB, 0.0) ;" \
        "  input_threshold_pct_rise : [expr {100 * $input}] ;" \
        "  input_threshold_pct_fall : [expr {100 * $input}] ;" \
        "  output_threshold_pct_rise : [expr {100 * $output}] ;" \
        "  output_threshold_pct_fall : [expr {100 * $output}] ;" \
        "  slew_lower_threshold_pct_rise : [expr {100 * $lower}] ;" \
        "  slew_lower_threshold_pct_fall : [expr {100 * $lower}] ;" \
        "  slew_upper_threshold_pct_rise : [expr {100 * $upper}] ;" \
        "  slew_upper_threshold_pct_fall : [expr {100 * $upper}] ;" \
        "  slew_derate_from_library : $derate ;" \
        "  default_cell_leakage_power : 0.0 ;" \
        "  default_fanout_load : 1.0 ;" \
        "  default_inout_pin_cap : 0.0 ;" \
        "  default_input_pin_cap : 0.0 ;" \
        "  default_output_pin_cap : 0.0 ;" \
        "  default_leakage_power_density : 0.0 ;" \
        "  lu_table_template (delay_template) \{" \
        "    variable_1 : input_net_transition ;" \
        "    variable_2 : total_output_net_capacitance ;" \
        "    index_1 ([index $slews]) ;" \
        "    index_2 ([index $loads]) ;" \
        "  \}" \
        "  power_lut_template (energy_template) \{" \
        "    variable_1 : input_transition_time ;" \
        "    variable_2 : total_output_net_capacitance ;" \
        "    index_1 ([index $slews]) ;" \
        "    index_2 ([index $loads]) ;" \
        "  \}" \
        "  lu_table_template (constraint_template) \{" \
        "    variable_1 : related_pin_transition ;" \
        "    variable_2 : constrained_pin_transition ;" \
        "    index_1 ([index $constraint_slews]) ;" \
        "    index_2 ([index $constraint_slews]) ;" \
        "  \}" \
        "  lu_table_template (width_template) \{" \
        "    variable_1 : related_pin_transition ;" \
        "    index_1 ([index $constraint_slews]) ;" \
        "  \}"]
    return $lines
}

# one cell; figures holds area, leakage ({when nW ...}), inputs (pin ->
# capacitances and energies), capacitance of off outputs, timings (output
# pin -> list of timing dicts) and the body pins among VPB and VNB
proc inlat::liberty::cell {name description figures} {
    set lines [list "  cell ($name) \{" "    area : [dict get $figures area] ;"]
    set bodies [expr {[dict exists $figures bodies] ? [dict get $figures bodies] : {}}]
    foreach {pin type body} {VPWR primary_power VPB VGND primary_ground VNB} {
        lappend lines "    pg_pin ($pin) \{" "      voltage_name : $pin ;" "      pg_type : $type ;"
        if {$body in $bodies} {
            lappend lines "      related_bias_pin : $body ;"
        }
        lappend lines "    \}"
    }
    foreach {pin type} {VPB nwell VNB pwell} {
        if {$pin in $bodies} {
            lappend lines "    pg_pin ($pin) \{" "      voltage_name : $pin ;" "      pg_type : $type ;" \
                          "      physical_connection : device_layer ;" "    \}"
        }
    }
    if {[dict exists $description ff]} {
        set ff [dict get $description ff]
        lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"[dict get $ff clocked_on]\" ;" \
                      "      next_state : \"[dict get $ff next_state]\" ;" "    \}"
    }
    if {[dict exists $description latch]} {
        set latch [dict get $description latch]
        lappend lines "    latch (IQ, IQN) \{" "      enable : \"[dict get $latch enable]\" ;" \
                      "      data_in : \"[dict get $latch data_in]\" ;" "    \}"
    }
    set leakage [dict get $figures leakage]
    if {[llength $leakage]} {
        set total 0.0
        foreach {when value} $leakage {
            set total [expr {$total + $value}]
        }
        lappend lines "    cell_leakage_power : [format %.6g [expr {$total / ([llength $leakage] / 2)}]] ;"
        foreach {when value} $leakage {
            lappend lines "    leakage_power () \{" "      when : \"$when\" ;" "      value : $value ;" \
                          "      related_pg_pin : VPWR ;" "    \}"
        }
    }
    foreach {pin spec} [dict get $description pins] {
        set direction [lindex $spec 0]
        set attributes [lrange $spec 1 end]
        lappend lines "    pin ($pin) \{" "      direction : $direction ;" \
                      "      related_power_pin : VPWR ;" "      related_ground_pin : VGND ;"
        if {$direction eq "input"} {
            if {"clock" in $attributes} {
                lappend lines "      clock : true ;"
            }
            set pin_figures [dict get $figures inputs $pin]
            set rise [dict get $pin_figures rise_capacitance]
            set fall [dict get $pin_figures fall_capacitance]
            lappend lines "      capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]] ;" \
                          "      rise_capacitance : $rise ;" "      fall_capacitance : $fall ;"
            lappend lines "      internal_power () \{"
            if {[dict exists $pin_figures when]} {
                lappend lines "        when : \"[dict get $pin_figures when]\" ;"
            }
            lappend lines "        related_pg_pin : VPWR ;" \
                          "        rise_power (scalar) \{" "          values (\"[dict get $pin_figures rise_power]\") ;" "        \}" \
                          "        fall_power (scalar) \{" "          values (\"[dict get $pin_figures fall_power]\") ;" "        \}" \
                          "      \}"
        } else {
            set function [expr {[dict exists $attributes function] ? [dict get $attributes function] : ""}]
            if {$function ne ""} {
                lappend lines "      function : \"$function\" ;"
            }
            if {[dict exists $attributes three_state]} {
                lappend lines "      three_state : \"[dict get $attributes three_state]\" ;"
                lappend lines "      capacitance : [dict get $figures off $pin] ;"
            }
            foreach timing [expr {[dict exists $figures timings $pin] ? [dict get $figures timings $pin] : {}}] {
                lappend lines {*}[timing_group $timing]
            }
            foreach power [expr {[dict exists $figures powers $pin] ? [dict get $figures powers $pin] : {}}] {
                lappend lines "      internal_power () \{" "        related_pin : \"[dict get $power related]\" ;" \
                              "        related_pg_pin : VPWR ;"
                foreach key {rise_power fall_power} {
                    if {[dict exists $power $key]} {
                        lappend lines {*}[table 8 $key energy_template [dict get $power $key]]
                    }
                }
                lappend lines "      \}"
            }
        }
        foreach constraint [expr {[dict exists $figures constraints $pin] ? [dict get $figures constraints $pin] : {}}] {
            lappend lines {*}[timing_group $constraint]
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc inlat::liberty::timing_group {timing} {
    set lines [list "      timing () \{" "        related_pin : \"[dict get $timing related]\" ;"]
    foreach key {timing_type timing_sense} {
        if {[dict exists $timing $key]} {
            lappend lines "        $key : [dict get $timing $key] ;"
        }
    }
    set template [dict get $timing template]
    set indices {}
    if {[dict exists $timing index_2]} {
        set indices [list [dict get $timing index_1] [dict get $timing index_2]]
    }
    foreach key {cell_rise rise_transition cell_fall fall_transition rise_constraint fall_constraint} {
        if {[dict exists $timing $key]} {
            lappend lines {*}[table 8 $key $template [dict get $timing $key] {*}$indices]
        }
    }
    lappend lines "      \}"
    return $lines
}
