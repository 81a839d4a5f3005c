/*------------------------------------------------------------------------
  inv_tt.lib  Bias case: INVX1 at tt and VNB 0, flat 7 x 7 tables
------------------------------------------------------------------------*/
library (case_inv_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  nom_temperature : 25;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  voltage_map (VNB, 0.0);
  operating_conditions (tt) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
    index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
  }

  /* every delay 210 ps (rise) or 200 ps (fall), as the sweep at VNB 0 */
  cell (INVX1) {
    cell_leakage_power : 0.33045;
    leakage_power () {
      when : "!A";
      value : 0.0600;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.6009;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0062;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100", \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100", \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100", \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100", \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100", \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100", \
            "0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100, 0.2100" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000", \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000", \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000", \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000", \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000", \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000", \
            "0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000, 0.2000" \
          );
        }
      }
    }
  }
}
