library (ours) {
  time_unit : "1ns" ;
  cell (ours_rise_slow) {
    area : 2.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003 ;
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
"0.001, 0.001, 0.001, 0.08" ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.06" ) ;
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
"0.001, 0.001, 0.001, 0.04" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        cell_rise (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.09" ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.07" ) ;
        }
        rise_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.04" ) ;
        }
        fall_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.055" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.003" ) ;
        }
        fall_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.001" ) ;
        }
      }
      internal_power () {
        related_pin : "B" ;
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
"0.0001, 0.0001, 0.0001, 0.002" ) ;
        }
      }
    }
  }
  cell (ours_fall_slow) {
    area : 3.0 ;
    pin (A) {
      direction : input ;
      capacitance : 0.004 ;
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
"0.001, 0.001, 0.001, 0.05" ) ;
        }
        cell_fall (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.12" ) ;
        }
        rise_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.07" ) ;
        }
        fall_transition (delay_template) {
          values ( \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.03" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.002" ) ;
        }
        fall_power (energy_template) {
          values ( \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.0001", \
"0.0001, 0.0001, 0.0001, 0.006" ) ;
        }
      }
    }
  }
}
