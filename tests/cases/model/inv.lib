/*------------------------------------------------------------------------
  inv.lib  INVX1 at tt whose linear model gives 72.5 ps at fanout of four
------------------------------------------------------------------------*/
library (case_inv) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  operating_conditions (tt) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }
  default_operating_conditions : tt ;

  /* loads 1, 5, 10, 20 and 40 fF */
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 2.0") ;
    index_2 ("0.001, 0.005, 0.010, 0.020, 0.040") ;
  }

  /* rise 20 ps + 10 ps/ns s + 3 ps/fF C, fall 15 ps + 10 ps/ns s + 2 ps/fF C,
     slews 0.05 + 0.5 s + 10 C in ns and pF, 0.5 ns at 4 x 5 fF:
     p + 4 k C_in is 25 + 60 ps rising and 20 + 40 ps falling */
  cell (INVX1) {
    pin (A) {
      direction : input ;
      capacitance : 0.005 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x5) {
          values ("0.024, 0.036, 0.051, 0.081, 0.141", \
                  "0.028, 0.040, 0.055, 0.085, 0.145", \
                  "0.043, 0.055, 0.070, 0.100, 0.160") ;
        }
        cell_fall (delay_3x5) {
          values ("0.018, 0.026, 0.036, 0.056, 0.096", \
                  "0.022, 0.030, 0.040, 0.060, 0.100", \
                  "0.037, 0.045, 0.055, 0.075, 0.115") ;
        }
        rise_transition (delay_3x5) {
          values ("0.11, 0.15, 0.20, 0.30, 0.50", \
                  "0.31, 0.35, 0.40, 0.50, 0.70", \
                  "1.06, 1.10, 1.15, 1.25, 1.45") ;
        }
        fall_transition (delay_3x5) {
          values ("0.11, 0.15, 0.20, 0.30, 0.50", \
                  "0.31, 0.35, 0.40, 0.50, 0.70", \
                  "1.06, 1.10, 1.15, 1.25, 1.45") ;
        }
      }
    }
  }
}
