/*------------------------------------------------------------------------
  tt.lib  Datasheet case at tt, three cells on 4 x 4 tables
------------------------------------------------------------------------*/
library (case_tt) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  operating_conditions (tt) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }
  default_operating_conditions : tt ;

  /* loads 1, 5, 10 and 20 fF; every slew 0.05 + 0.5 s + 10 C in ns and pF */
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 1, 2") ;
    index_2 ("0.001, 0.005, 0.01, 0.02") ;
  }

  /* rise 20 ps, plus 10 ps per ns of slew and 5 ps per fF, fall 2 ps more, each later input 10 ps more */
  cell (INVX1) {
    cell_leakage_power : 0.2 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.3 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_4x4) {
          values ("0.0260, 0.0460, 0.0710, 0.1210", \
                  "0.0300, 0.0500, 0.0750, 0.1250", \
                  "0.0350, 0.0550, 0.0800, 0.1300", \
                  "0.0450, 0.0650, 0.0900, 0.1400") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0280, 0.0480, 0.0730, 0.1230", \
                  "0.0320, 0.0520, 0.0770, 0.1270", \
                  "0.0370, 0.0570, 0.0820, 0.1320", \
                  "0.0470, 0.0670, 0.0920, 0.1420") ;
        }
        rise_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
        fall_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
      }
    }
  }
  cell (NAND2X1) {
    cell_leakage_power : 0.4 ;
    leakage_power () {
      when : "!A & !B" ;
      value : 0.2 ;
    }
    leakage_power () {
      when : "A & B" ;
      value : 0.6 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A & B)" ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_4x4) {
          values ("0.0260, 0.0460, 0.0710, 0.1210", \
                  "0.0300, 0.0500, 0.0750, 0.1250", \
                  "0.0350, 0.0550, 0.0800, 0.1300", \
                  "0.0450, 0.0650, 0.0900, 0.1400") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0280, 0.0480, 0.0730, 0.1230", \
                  "0.0320, 0.0520, 0.0770, 0.1270", \
                  "0.0370, 0.0570, 0.0820, 0.1320", \
                  "0.0470, 0.0670, 0.0920, 0.1420") ;
        }
        rise_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
        fall_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_4x4) {
          values ("0.0360, 0.0560, 0.0810, 0.1310", \
                  "0.0400, 0.0600, 0.0850, 0.1350", \
                  "0.0450, 0.0650, 0.0900, 0.1400", \
                  "0.0550, 0.0750, 0.1000, 0.1500") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0380, 0.0580, 0.0830, 0.1330", \
                  "0.0420, 0.0620, 0.0870, 0.1370", \
                  "0.0470, 0.0670, 0.0920, 0.1420", \
                  "0.0570, 0.0770, 0.1020, 0.1520") ;
        }
        rise_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
        fall_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
      }
    }
  }
  cell (AOI21X1) {
    cell_leakage_power : 0.6 ;
    leakage_power () {
      when : "!A & !B & !C" ;
      value : 0.3 ;
    }
    leakage_power () {
      when : "A & B & C" ;
      value : 0.9 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (C) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A & B | C)" ;
      timing () {
        related_pin : "A" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_4x4) {
          values ("0.0260, 0.0460, 0.0710, 0.1210", \
                  "0.0300, 0.0500, 0.0750, 0.1250", \
                  "0.0350, 0.0550, 0.0800, 0.1300", \
                  "0.0450, 0.0650, 0.0900, 0.1400") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0280, 0.0480, 0.0730, 0.1230", \
                  "0.0320, 0.0520, 0.0770, 0.1270", \
                  "0.0370, 0.0570, 0.0820, 0.1320", \
                  "0.0470, 0.0670, 0.0920, 0.1420") ;
        }
        rise_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
        fall_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_4x4) {
          values ("0.0360, 0.0560, 0.0810, 0.1310", \
                  "0.0400, 0.0600, 0.0850, 0.1350", \
                  "0.0450, 0.0650, 0.0900, 0.1400", \
                  "0.0550, 0.0750, 0.1000, 0.1500") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0380, 0.0580, 0.0830, 0.1330", \
                  "0.0420, 0.0620, 0.0870, 0.1370", \
                  "0.0470, 0.0670, 0.0920, 0.1420", \
                  "0.0570, 0.0770, 0.1020, 0.1520") ;
        }
        rise_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
        fall_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise (delay_4x4) {
          values ("0.0460, 0.0660, 0.0910, 0.1410", \
                  "0.0500, 0.0700, 0.0950, 0.1450", \
                  "0.0550, 0.0750, 0.1000, 0.1500", \
                  "0.0650, 0.0850, 0.1100, 0.1600") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0480, 0.0680, 0.0930, 0.1430", \
                  "0.0520, 0.0720, 0.0970, 0.1470", \
                  "0.0570, 0.0770, 0.1020, 0.1520", \
                  "0.0670, 0.0870, 0.1120, 0.1620") ;
        }
        rise_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
        fall_transition (delay_4x4) {
          values ("0.11, 0.15, 0.20, 0.30", \
                  "0.31, 0.35, 0.40, 0.50", \
                  "0.56, 0.60, 0.65, 0.75", \
                  "1.06, 1.10, 1.15, 1.25") ;
        }
      }
    }
  }
}
