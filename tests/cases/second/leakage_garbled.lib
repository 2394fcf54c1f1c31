/* stand-in for the leakage tests: the state CLK&D&Q holds a non-number */
library (leakage_garbled) {
  leakage_power_unit : "1nW" ;
  cell (inlat__dfxtp_1) {
    leakage_power () {
      when : "!CLK&!D&Q" ;
      value : 2.0 ;
    }
    leakage_power () {
      when : "!CLK&D&Q" ;
      value : 0.03 ;
    }
    leakage_power () {
      when : "CLK&!D&!Q" ;
      value : 0.3 ;
    }
    leakage_power () {
      when : "CLK&D&!Q" ;
      value : 0.3 ;
    }
    leakage_power () {
      when : "CLK&!D&Q" ;
      value : 0.15 ;
    }
    leakage_power () {
      when : "CLK&D&Q" ;
      value : 0.1n ;
    }
  }
}
