/* stand-in for the energy tests: fall_power of Q related D holds a non-number at slew 0.04 ns and load 0.0005 pF */
library (energy_garbled) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  power_lut_template (energy_template) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.04") ;
    index_2 ("0.0005, 0.0012") ;
  }
  cell (inlat__latch_1) {
    pin (D) {
      direction : input ;
    }
    pin (WP) {
      direction : input ;
      clock : true ;
    }
    pin (WPB) {
      direction : input ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      internal_power () {
        related_pin : "D" ;
        related_pg_pin : VPWR ;
        rise_power (energy_template) {
          values ( \
"-0.0017, -0.0038", \
"-0.0018, -0.0039", \
"-0.0019, -0.0040" \
          ) ;
        }
        fall_power (energy_template) {
          values ( \
"0.0150, 0.0151", \
"0.0151, 0.0152", \
"0.0x154, 0.0155" \
          ) ;
        }
      }
    }
  }
}
