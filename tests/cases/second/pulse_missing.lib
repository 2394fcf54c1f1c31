/* stand-in for the pulse tests: WPB has no fall_transition */
library (pulse_missing) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.04, 0.08") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008") ;
  }
  cell (inlat__pgen_1) {
    pin (CLK) {
      direction : input ;
      clock : true ;
    }
    pin (EN) {
      direction : input ;
    }
    pin (WP) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : falling_edge ;
        cell_rise (delay_template) {
          values ( \
"0.26, 0.26, 0.26, 0.26, 0.26", \
"0.26, 0.26, 0.26, 0.26, 0.26", \
"0.26, 0.26, 0.26, 0.26, 0.26", \
"0.26, 0.26, 0.26, 0.26, 0.26" \
          ) ;
        }
        rise_transition (delay_template) {
          values ( \
"0.079, 0.079, 0.079, 0.079, 0.079", \
"0.079, 0.079, 0.079, 0.079, 0.079", \
"0.079, 0.079, 0.079, 0.079, 0.079", \
"0.079, 0.079, 0.079, 0.079, 0.079" \
          ) ;
        }
        cell_fall (delay_template) {
          values ( \
"1.03, 1.03, 1.03, 1.03, 1.03", \
"1.03, 1.03, 1.03, 1.03, 1.03", \
"1.03, 1.03, 1.03, 1.03, 1.03", \
"1.03, 1.03, 1.03, 1.03, 1.03" \
          ) ;
        }
        fall_transition (delay_template) {
          values ( \
"0.064, 0.064, 0.064, 0.064, 0.064", \
"0.064, 0.064, 0.064, 0.064, 0.064", \
"0.064, 0.064, 0.064, 0.064, 0.064", \
"0.064, 0.064, 0.064, 0.064, 0.064" \
          ) ;
        }
      }
    }
    pin (WPB) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : falling_edge ;
        cell_rise (delay_template) {
          values ( \
"1.09, 1.09, 1.09, 1.09, 1.09", \
"1.09, 1.09, 1.09, 1.09, 1.09", \
"1.09, 1.09, 1.09, 1.09, 1.09", \
"1.09, 1.09, 1.09, 1.09, 1.09" \
          ) ;
        }
        rise_transition (delay_template) {
          values ( \
"0.051, 0.051, 0.051, 0.051, 0.051", \
"0.051, 0.051, 0.051, 0.051, 0.051", \
"0.051, 0.051, 0.051, 0.051, 0.051", \
"0.051, 0.051, 0.051, 0.051, 0.051" \
          ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.32, 0.32, 0.32, 0.32, 0.32", \
"0.32, 0.32, 0.32, 0.32, 0.32", \
"0.32, 0.32, 0.32, 0.32, 0.32", \
"0.32, 0.32, 0.32, 0.32, 0.32" \
          ) ;
        }
      }
    }
  }
}
