/*------------------------------------------------------------------------
  long_row.lib  Three numbers in a row for two loads
------------------------------------------------------------------------*/
library (case_long_row) {
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 1.0") ;
    index_2 ("0.002, 0.02") ;
  }
  cell (INVX1) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_3x2) {
          values ("0.011, 0.052", \
                  "0.021, 0.063, 0.090", \
                  "0.061, 0.104") ;
        }
      }
    }
  }
}
