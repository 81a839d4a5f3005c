/*------------------------------------------------------------------------
  no_cell_fall.lib  Model case whose arc lacks its cell_fall
------------------------------------------------------------------------*/
library (case_no_cell_fall) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 2.0") ;
    index_2 ("0.001, 0.020") ;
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
        cell_rise (delay_3x2) {
          values ("0.011, 0.030", "0.023, 0.080", "0.045, 0.140") ;
        }
        fall_transition (delay_3x2) {
          values ("0.010, 0.060", "0.020, 0.070", "0.040, 0.100") ;
        }
      }
    }
  }
}
