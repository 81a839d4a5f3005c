/*------------------------------------------------------------------------
  fit.lib  Model case: slews at fanout of four, exact and noisy rows
------------------------------------------------------------------------*/
library (case_fit) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  voltage_map (VDD, 3.3) ;
  voltage_map (VSS, 0.0) ;

  /* loads 1, 5, 10 and 20 fF */
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 2.0") ;
    index_2 ("0.001, 0.005, 0.010, 0.020") ;
  }
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.1, 0.5, 2.0") ;
    index_2 ("0.001, 0.005, 0.010, 0.020") ;
  }

  /* middle rows 20 + 3 C and 15 + 2 C; outer rows 10 + C and 40 + 5 C;
     rise slew 0.1 and fall slew 0.5 at any input slew and load */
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
        timing_sense : negative_unate ;
        cell_rise (delay_3x4) {
          values ("0.011, 0.015, 0.020, 0.030", \
                  "0.023, 0.035, 0.050, 0.080", \
                  "0.045, 0.065, 0.090, 0.140") ;
        }
        cell_fall (delay_3x4) {
          values ("0.045, 0.065, 0.090, 0.140", \
                  "0.017, 0.025, 0.035, 0.055", \
                  "0.011, 0.015, 0.020, 0.030") ;
        }
        rise_transition (delay_3x4) {
          values ("0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1") ;
        }
        fall_transition (delay_3x4) {
          values ("0.5, 0.5, 0.5, 0.5", "0.5, 0.5, 0.5, 0.5", "0.5, 0.5, 0.5, 0.5") ;
        }
      }
    }
  }

  /* rise from A: middle row off any line, over loads 1 to 4 fF; both
     slews 0.154 + 0.5 s + 10 C, 0.5 ns at 4 x 2.4 fF */
  cell (NAND2X1) {
    pin (A) {
      direction : input ;
      capacitance : 0.0024 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0023 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A & B)" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x4) {
          index_2 ("0.001, 0.002, 0.003, 0.004") ;
          values ("0.008, 0.009, 0.012, 0.013", \
                  "0.010, 0.013, 0.015, 0.019", \
                  "0.030, 0.034, 0.035, 0.041") ;
        }
        cell_fall (delay_3x4) {
          values ("0.011, 0.015, 0.020, 0.030", \
                  "0.016, 0.032, 0.052, 0.092", \
                  "0.045, 0.065, 0.090, 0.140") ;
        }
        rise_transition (delay_3x4) {
          values ("0.214, 0.254, 0.304, 0.404", \
                  "0.414, 0.454, 0.504, 0.604", \
                  "1.164, 1.204, 1.254, 1.354") ;
        }
        fall_transition (delay_3x4) {
          values ("0.214, 0.254, 0.304, 0.404", \
                  "0.414, 0.454, 0.504, 0.604", \
                  "1.164, 1.204, 1.254, 1.354") ;
        }
      }
    }
  }

  /* four slews: rows 10 + C, 20 + 3 C, 15 + 2 C, 40 + 5 C for the rise
     and 40 + 5 C, 15 + 2 C, 20 + 3 C, 10 + C for the fall; slews
     -0.0026 + 0.2 s + 2 C rising and 0.2674 + 0.2 s + 2 C falling meet
     at 0.075 and 0.3 ns at 4 x 2.2 fF */
  cell (AOI21X1) {
    pin (A) {
      direction : input ;
      capacitance : 0.0025 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.0025 ;
    }
    pin (C) {
      direction : input ;
      capacitance : 0.0022 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A & B | C)" ;
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        when : "!A & !B" ;
        cell_rise (delay_4x4) {
          values ("0.011, 0.015, 0.020, 0.030", \
                  "0.023, 0.035, 0.050, 0.080", \
                  "0.017, 0.025, 0.035, 0.055", \
                  "0.045, 0.065, 0.090, 0.140") ;
        }
        cell_fall (delay_4x4) {
          values ("0.045, 0.065, 0.090, 0.140", \
                  "0.017, 0.025, 0.035, 0.055", \
                  "0.023, 0.035, 0.050, 0.080", \
                  "0.011, 0.015, 0.020, 0.030") ;
        }
        rise_transition (delay_4x4) {
          values ("0.0094, 0.0174, 0.0274, 0.0474", \
                  "0.0194, 0.0274, 0.0374, 0.0574", \
                  "0.0994, 0.1074, 0.1174, 0.1374", \
                  "0.3994, 0.4074, 0.4174, 0.4374") ;
        }
        fall_transition (delay_4x4) {
          values ("0.2794, 0.2874, 0.2974, 0.3174", \
                  "0.2894, 0.2974, 0.3074, 0.3274", \
                  "0.3694, 0.3774, 0.3874, 0.4074", \
                  "0.6694, 0.6774, 0.6874, 0.7074") ;
        }
      }
    }
  }
}
