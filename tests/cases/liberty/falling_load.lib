/*------------------------------------------------------------------------
  falling_load.lib  Model case whose load index turns back
------------------------------------------------------------------------*/
library (case_falling_load) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 2.0") ;
    index_2 ("0.001, 0.020, 0.010") ;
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
        cell_rise (delay_3x3) {
          values ("0.011, 0.030, 0.020", "0.023, 0.080, 0.050", "0.045, 0.140, 0.090") ;
        }
        cell_fall (delay_3x3) {
          values ("0.010, 0.060, 0.040", "0.020, 0.070, 0.050", "0.040, 0.100, 0.080") ;
        }
      }
    }
  }
}
