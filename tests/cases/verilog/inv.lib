/* Liberty case for the specify test: INVX1 with a 4 x 3 delay table */
library (case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.3, 0.4");
    index_2 ("0.01, 0.02, 0.03");
  }
  cell (INVX1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          values ("1.0, 1.1, 1.2", "2.0, 2.1, 2.2", "3.0, 3.1, 3.2", "4.0, 4.1, 4.25");
        }
        cell_fall (delay_7x7) {
          values ("5.0, 5.1, 5.2", "6.0, 6.1, 6.2", "7.0, 7.1, 7.2", "8.0, 8.1, 8.125");
        }
      }
    }
  }
}
