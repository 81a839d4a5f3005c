/*------------------------------------------------------------------------
  two_cells.lib  Reader case with two cells, supplies and tables
------------------------------------------------------------------------*/
library (case_two_cells) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  voltage_unit : "1V" ;
  nom_voltage : 3.3 ;
  voltage_map (VDD, 3.3) ;
  voltage_map (VSS, 0.0) ;
  voltage_map (VNB, 0.0) ;
  operating_conditions (tt) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }

  /* 3 slews by 2 loads */
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 1.0") ;
    index_2 ("0.002, 0.02") ;
  }

  cell (INVX1) {
    area : 1.365 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pg_pin (VNB) {
      pg_type : pwell ;
      physical_connection : device_layer ;
      voltage_name : VNB ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0021 ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        /* indices from the template */
        cell_rise (delay_3x2) {
          values ( "0.011, 0.052", \
                   "0.021, 0.063", \
                   "0.061, 0.104" ) ;
        }
        cell_fall (delay_3x2) {
          index_1 ("0.1, 0.4, 2.0") ;   /* own slews, template loads */
          values ("0.009, 0.041", "0.018, 0.050", "0.055, 0.088") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (scalar) {
          values ("0.25") ;
        }
      }
    }
  }

  cell (NAND2X1) {
    area : 2.73 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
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
        related_pin : "B" ;
        when : "A" ;
        cell_rise (delay_3x2) {
          index_2 ("0.001, \
                    0.01") ;
          values ("0.012, 0.041", "0.024, 0.052", "0.066, 0.095") ;
        }
        cell_fall (delay_3x2) {
          values ("0.014, 0.070", "0.026, 0.081", "0.070, 0.126") ;
        }
      }
    }
  }
}
