/* Liberty cases for the arc reader of zuni.history */
library (history_cases) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, ff) ;
  cell (inv_case) {
    pin (A) { direction : input ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          index_1 ("10, 20, 40") ;
          index_2 ("1, 2, 4") ;
          values ("11, 12, 14", "21, 22, 24", "41, 42, 44") ;
        }
        rise_transition (delay_3x3) {
          index_1 ("10, 20, 40") ;
          index_2 ("1, 2, 4") ;
          values ("5, 6, 7", "15, 16, 17", "25, 26, 27") ;
        }
        cell_fall (delay_3x3) {
          index_1 ("10, 20, 40") ;
          index_2 ("1, 2, 4") ;
          values ("31, 32, 34", "51, 52, 54", "91, 92, 94") ;
        }
        fall_transition (delay_3x3) {
          index_1 ("10, 20, 40") ;
          index_2 ("1, 2, 4") ;
          values ("3, 4, 5", "13, 14, 15", "23, 24, 25") ;
        }
      }
    }
  }
  cell (inv_even) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_2x2) { index_1 ("10, 20") ; index_2 ("1, 2") ; values ("11, 12", "21, 22") ; }
        rise_transition (delay_2x2) { index_1 ("10, 20") ; index_2 ("1, 2") ; values ("5, 6", "15, 16") ; }
        cell_fall (delay_2x2) { index_1 ("10, 20") ; index_2 ("1, 2") ; values ("31, 32", "51, 52") ; }
      }
    }
  }
  cell (buf_case) {
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_1x1) { index_1 ("10") ; index_2 ("1") ; values ("11") ; }
        rise_transition (delay_1x1) { index_1 ("10") ; index_2 ("1") ; values ("5") ; }
        cell_fall (delay_1x1) { index_1 ("10") ; index_2 ("1") ; values ("31") ; }
      }
    }
  }
  cell (inv_no_fall) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_1x1) { index_1 ("10") ; index_2 ("1") ; values ("11") ; }
        rise_transition (delay_1x1) { index_1 ("10") ; index_2 ("1") ; values ("5") ; }
      }
    }
  }
}
