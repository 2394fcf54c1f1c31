/* stand-in for the disable tests: cell_fall holds a non-number at slew 0.08 ns and load 5 fF */
library (disable_garbled) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.04, 0.08") ;
    index_2 ("0.0005, 0.0012, 0.0025, 0.005") ;
  }
  cell (inlat__rdrv_1) {
    pin (Z) {
      direction : output ;
      function : "!A" ;
      three_state : "SELB" ;
      timing () {
        related_pin : "SELB" ;
        timing_type : three_state_disable ;
        timing_sense : positive_unate ;
        cell_rise (delay_template) {
          values ( \
"0.03, 0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03, 0.035" \
          ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.03, 0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03, 0.0x35" \
          ) ;
        }
      }
    }
  }
}
