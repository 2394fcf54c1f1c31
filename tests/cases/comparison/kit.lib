library (kit) {
  time_unit : "1ns" ;
  cell (kit_one) {
    area : 4.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.1" ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.08" ) ;
        }
        rise_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.05" ) ;
        }
        fall_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.05" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.004" ) ;
        }
        fall_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.004" ) ;
        }
      }
    }
  }
  cell (kit_garbled) {
    area : 4.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, fast" ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.08" ) ;
        }
        rise_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.05" ) ;
        }
        fall_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.05" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.004" ) ;
        }
        fall_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.004" ) ;
        }
      }
    }
  }
}
