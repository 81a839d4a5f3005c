/*------------------------------------------------------------------------
  one_load.lib  Model case whose tables hold a single load
------------------------------------------------------------------------*/
library (case_one_load) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x1) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 2.0") ;
    index_2 ("0.005") ;
  }
  cell (INVX1) {
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_3x1) {
          values ("0.015", "0.035", "0.065") ;
        }
        cell_fall (delay_3x1) {
          values ("0.012", "0.025", "0.050") ;
        }
      }
    }
  }
}
