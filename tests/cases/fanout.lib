/* Liberty cases for the max_fanout reader of zuni.fanout */
library (fanout_cases) {
  delay_model : table_lookup ;
  default_max_fanout : 20 ;
  cell (inv_other) {
    pin (Y) { direction : output ; max_fanout : 7 ; }
  }
  cell (inv_dtp_1) {
    area : 27.53 ;
    pin (A) { direction : input ; capacitance : 0.0066 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      /* max_fanout : 99 ; */
      max_fanout : 13 ;
      timing () { related_pin : "A" ; }
    }
  }
  cell (inv_bare) {
    pin (A) { direction : input ; max_fanout : 4 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () { related_pin : "A" ; max_fanout : 5 ; }
    }
  }
  cell ("inv_half") {
    pin ("Y") { direction : output ; max_fanout : 2.5 ; }
  }
}
