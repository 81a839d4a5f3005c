/*------------------------------------------------------------------------
  short_rows.lib  Two value rows for three slews
------------------------------------------------------------------------*/
library (case_short_rows) {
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
                  "0.021, 0.063") ;
        }
      }
    }
  }
}
