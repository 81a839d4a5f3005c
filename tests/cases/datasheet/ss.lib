/*------------------------------------------------------------------------
  ss.lib  Datasheet case at ss, three cells on 4 x 4 tables
------------------------------------------------------------------------*/
library (case_ss) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  operating_conditions (ss) {
    process : 1 ;
    voltage : 3.0 ;
    temperature : 125 ;
  }
  default_operating_conditions : ss ;

  /* loads 1, 5, 10 and 20 fF; every slew 0.05 + 0.5 s + 10 C in ns and pF */
  lu_table_template (delay_4x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.5, 1, 2") ;
    index_2 ("0.001, 0.005, 0.01, 0.02") ;
  }

  /* the tt times, each 1.5 times as long */
  cell (INVX1) {
    cell_leakage_power : 40 ;
    leakage_power () {
      when : "!A" ;
      value : 20 ;
    }
    leakage_power () {
      when : "A" ;
      value : 60 ;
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
          values ("0.0390, 0.0690, 0.1065, 0.1815", \
                  "0.0450, 0.0750, 0.1125, 0.1875", \
                  "0.0525, 0.0825, 0.1200, 0.1950", \
                  "0.0675, 0.0975, 0.1350, 0.2100") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0420, 0.0720, 0.1095, 0.1845", \
                  "0.0480, 0.0780, 0.1155, 0.1905", \
                  "0.0555, 0.0855, 0.1230, 0.1980", \
                  "0.0705, 0.1005, 0.1380, 0.2130") ;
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
    cell_leakage_power : 80 ;
    leakage_power () {
      when : "!A & !B" ;
      value : 40 ;
    }
    leakage_power () {
      when : "A & B" ;
      value : 120 ;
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
          values ("0.0390, 0.0690, 0.1065, 0.1815", \
                  "0.0450, 0.0750, 0.1125, 0.1875", \
                  "0.0525, 0.0825, 0.1200, 0.1950", \
                  "0.0675, 0.0975, 0.1350, 0.2100") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0420, 0.0720, 0.1095, 0.1845", \
                  "0.0480, 0.0780, 0.1155, 0.1905", \
                  "0.0555, 0.0855, 0.1230, 0.1980", \
                  "0.0705, 0.1005, 0.1380, 0.2130") ;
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
          values ("0.0540, 0.0840, 0.1215, 0.1965", \
                  "0.0600, 0.0900, 0.1275, 0.2025", \
                  "0.0675, 0.0975, 0.1350, 0.2100", \
                  "0.0825, 0.1125, 0.1500, 0.2250") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0570, 0.0870, 0.1245, 0.1995", \
                  "0.0630, 0.0930, 0.1305, 0.2055", \
                  "0.0705, 0.1005, 0.1380, 0.2130", \
                  "0.0855, 0.1155, 0.1530, 0.2280") ;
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
    cell_leakage_power : 120 ;
    leakage_power () {
      when : "!A & !B & !C" ;
      value : 60 ;
    }
    leakage_power () {
      when : "A & B & C" ;
      value : 180 ;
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
          values ("0.0390, 0.0690, 0.1065, 0.1815", \
                  "0.0450, 0.0750, 0.1125, 0.1875", \
                  "0.0525, 0.0825, 0.1200, 0.1950", \
                  "0.0675, 0.0975, 0.1350, 0.2100") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0420, 0.0720, 0.1095, 0.1845", \
                  "0.0480, 0.0780, 0.1155, 0.1905", \
                  "0.0555, 0.0855, 0.1230, 0.1980", \
                  "0.0705, 0.1005, 0.1380, 0.2130") ;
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
          values ("0.0540, 0.0840, 0.1215, 0.1965", \
                  "0.0600, 0.0900, 0.1275, 0.2025", \
                  "0.0675, 0.0975, 0.1350, 0.2100", \
                  "0.0825, 0.1125, 0.1500, 0.2250") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0570, 0.0870, 0.1245, 0.1995", \
                  "0.0630, 0.0930, 0.1305, 0.2055", \
                  "0.0705, 0.1005, 0.1380, 0.2130", \
                  "0.0855, 0.1155, 0.1530, 0.2280") ;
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
          values ("0.0690, 0.0990, 0.1365, 0.2115", \
                  "0.0750, 0.1050, 0.1425, 0.2175", \
                  "0.0825, 0.1125, 0.1500, 0.2250", \
                  "0.0975, 0.1275, 0.1650, 0.2400") ;
        }
        cell_fall (delay_4x4) {
          values ("0.0720, 0.1020, 0.1395, 0.2145", \
                  "0.0780, 0.1080, 0.1455, 0.2205", \
                  "0.0855, 0.1155, 0.1530, 0.2280", \
                  "0.1005, 0.1305, 0.1680, 0.2430") ;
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
