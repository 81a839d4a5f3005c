/* tubsmith_ss_3p00V_125C_0p00VNB.lib  tub-smith cells at ss */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_ss_3p00V_125C_0p00VNB) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.0;
  nom_temperature : 125;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_capacitance : 0.3;
  default_max_transition : 4.0;
  voltage_map (VDD, 3.0);
  voltage_map (VSS, 0);
  voltage_map (VNB, 0.0);
  operating_conditions (ss) {
    process : 1;
    voltage : 3.0;
    temperature : 125;
  }
  default_operating_conditions : ss;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
    index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
    index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
  }
  cell (INVX1) {
    area : 8.19;
    cell_leakage_power : 51.3654;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!A";
      value : 9.2271;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 93.5037;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00595093;
      rise_capacitance : 0.00595073;
      fall_capacitance : 0.00595113;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.056317, 0.081043, 0.135521, 0.271723, 0.572058, 1.17176, 2.29584", \
            "0.071608, 0.095581, 0.150143, 0.286982, 0.587831, 1.18781, 2.31202", \
            "0.096557, 0.130512, 0.18958, 0.32575, 0.626627, 1.22676, 2.35108", \
            "0.128603, 0.175252, 0.258, 0.410992, 0.7102, 1.30934, 2.43317", \
            "0.17413, 0.23917, 0.35325, 0.56508, 0.90043, 1.49604, 2.6169", \
            "0.22805, 0.31579, 0.46893, 0.74965, 1.19457, 1.84394, 2.9588", \
            "0.29916, 0.41758, 0.62449, 1.00169, 1.59088, 2.45032, 3.65665" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.044481, 0.076468, 0.151207, 0.343486, 0.770731, 1.62528, 3.22751", \
            "0.048944, 0.076935, 0.151225, 0.343488, 0.770759, 1.62529, 3.22752", \
            "0.075198, 0.101535, 0.161106, 0.343473, 0.770727, 1.62532, 3.22759", \
            "0.111696, 0.147839, 0.215658, 0.368791, 0.770752, 1.62529, 3.2276", \
            "0.17654, 0.22582, 0.31314, 0.48609, 0.82912, 1.62672, 3.22763", \
            "0.27085, 0.33937, 0.4557, 0.67146, 1.03779, 1.73334, 3.23132", \
            "0.42461, 0.52216, 0.68489, 0.97097, 1.42734, 2.13989, 3.44909" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.059107, 0.084148, 0.139407, 0.277087, 0.580166, 1.18511, 2.31891", \
            "0.072948, 0.097336, 0.152692, 0.291121, 0.594817, 1.20009, 2.33406", \
            "0.098335, 0.131469, 0.19003, 0.327568, 0.631206, 1.23653, 2.37055", \
            "0.128781, 0.175002, 0.257144, 0.409488, 0.71078, 1.3148, 2.44786", \
            "0.17039, 0.23485, 0.34843, 0.55971, 0.89471, 1.49344, 2.62284", \
            "0.21709, 0.30402, 0.45634, 0.73653, 1.18089, 1.83062, 2.95079", \
            "0.27344, 0.39097, 0.59664, 0.97251, 1.56135, 2.42029, 3.62802" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.040736, 0.071644, 0.143911, 0.329858, 0.743165, 1.56977, 3.11964", \
            "0.04363, 0.071639, 0.143912, 0.329869, 0.743148, 1.56971, 3.11966", \
            "0.068859, 0.094297, 0.152406, 0.329873, 0.743172, 1.56976, 3.11967", \
            "0.106555, 0.14235, 0.20681, 0.354004, 0.743152, 1.56979, 3.11969", \
            "0.1709, 0.22122, 0.30828, 0.47399, 0.80121, 1.57116, 3.11968", \
            "0.26407, 0.33448, 0.45249, 0.6663, 1.01682, 1.67909, 3.12382", \
            "0.41562, 0.516, 0.68205, 0.9707, 1.42022, 2.10026, 3.34574" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0407721, 0.0421185, 0.043332, 0.0441239, 0.0444869, 0.0446398, 0.0447026", \
            "0.0400167, 0.0409101, 0.0421914, 0.0434189, 0.0441149, 0.0444448, 0.0445946", \
            "0.0427965, 0.042492, 0.0425727, 0.0432059, 0.0438779, 0.0442858, 0.0444986", \
            "0.0518475, 0.0502191, 0.0481812, 0.0463259, 0.0453779, 0.0449878, 0.0448376", \
            "0.0745146, 0.0714525, 0.066644, 0.0601319, 0.0542819, 0.0502738, 0.0477775", \
            "0.11776, 0.113414, 0.105855, 0.0936839, 0.0798899, 0.0679107, 0.0591235", \
            "0.206067, 0.200397, 0.189949, 0.171066, 0.145779, 0.119274, 0.0960265" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.013766, -0.0123852, -0.010989, -0.0100196, -0.00956558, -0.00936996, -0.00928072", \
            "-0.014846, -0.0138328, -0.0123518, -0.0108735, -0.0100051, -0.0095914, -0.00939578", \
            "-0.012307, -0.0124252, -0.012108, -0.0111999, -0.0103173, -0.0097818, -0.00950379", \
            "-0.00321798, -0.00459176, -0.00636431, -0.00794278, -0.00867315, -0.00893863, -0.0090511", \
            "0.0196822, 0.017076, 0.0127737, 0.0066348, 0.000962047, -0.00300904, -0.00551191", \
            "0.0632293, 0.0595935, 0.0530102, 0.0417792, 0.0283493, 0.0163178, 0.00727492", \
            "0.151918, 0.147258, 0.138394, 0.121637, 0.097806, 0.0715876, 0.0478846" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 102.977;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!A & !B";
      value : 6.49431;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 18.4542;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 16.1897;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 370.771;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0121756;
      rise_capacitance : 0.0121754;
      fall_capacitance : 0.0121758;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.011586;
      rise_capacitance : 0.0115977;
      fall_capacitance : 0.0115743;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.054277, 0.067357, 0.095845, 0.165235, 0.316111, 0.616326, 1.17851", \
            "0.069843, 0.08229, 0.11055, 0.1804, 0.331946, 0.632574, 1.19505", \
            "0.090569, 0.11026, 0.147219, 0.218945, 0.37055, 0.671423, 1.23412", \
            "0.111909, 0.139794, 0.192242, 0.292603, 0.45381, 0.75402, 1.31629", \
            "0.13236, 0.17203, 0.24648, 0.38846, 0.61393, 0.94019, 1.50051", \
            "0.13991, 0.19394, 0.29534, 0.48855, 0.7937, 1.23297, 1.84157", \
            "0.11739, 0.19084, 0.32898, 0.59247, 1.00837, 1.60302, 2.42306" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.038523, 0.054524, 0.091861, 0.188016, 0.401666, 0.829093, 1.63042", \
            "0.042546, 0.056069, 0.091836, 0.188013, 0.401648, 0.829068, 1.63029", \
            "0.067927, 0.083228, 0.110841, 0.192708, 0.401702, 0.829005, 1.6304", \
            "0.105675, 0.125673, 0.164305, 0.242626, 0.41905, 0.829106, 1.63044", \
            "0.17334, 0.20249, 0.25569, 0.35805, 0.53423, 0.88029, 1.63156", \
            "0.27162, 0.31396, 0.38977, 0.52749, 0.74746, 1.09283, 1.7409", \
            "0.43115, 0.49315, 0.60407, 0.80153, 1.09651, 1.52594, 2.17042" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.085341, 0.107598, 0.156994, 0.277751, 0.539656, 1.05994, 2.03401", \
            "0.094153, 0.115649, 0.164682, 0.2865, 0.550012, 1.07141, 2.04605", \
            "0.123507, 0.148377, 0.196922, 0.316067, 0.579059, 1.10094, 2.07618", \
            "0.165855, 0.198194, 0.261617, 0.391736, 0.64942, 1.16833, 2.142", \
            "0.23604, 0.27953, 0.36328, 0.53191, 0.82261, 1.33161, 2.29751", \
            "0.33512, 0.39294, 0.50309, 0.7196, 1.08342, 1.65206, 2.60158", \
            "0.49498, 0.57262, 0.71993, 1.00592, 1.47337, 2.1853, 3.24691" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.067792, 0.094892, 0.158034, 0.320245, 0.680617, 1.40122, 2.75246", \
            "0.067742, 0.094907, 0.158022, 0.320237, 0.680591, 1.40127, 2.75247", \
            "0.090538, 0.110979, 0.165012, 0.320263, 0.680615, 1.40128, 2.75243", \
            "0.122183, 0.151574, 0.212356, 0.3455, 0.681817, 1.40128, 2.75248", \
            "0.18247, 0.21953, 0.29205, 0.44702, 0.74634, 1.40935, 2.7524", \
            "0.27265, 0.32183, 0.41429, 0.59865, 0.93218, 1.53123, 2.77244", \
            "0.41923, 0.4873, 0.61284, 0.85106, 1.24782, 1.9014, 3.02335" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0872901, 0.0895079, 0.0922553, 0.0945749, 0.0957538, 0.0962545, 0.0964581", \
            "0.0860157, 0.0875183, 0.090008, 0.0930119, 0.0950728, 0.0961225, 0.0966141", \
            "0.0898076, 0.089921, 0.0906248, 0.0924179, 0.0944038, 0.0957355, 0.0964551", \
            "0.104638, 0.103088, 0.100898, 0.0987449, 0.0977158, 0.0974575, 0.0973791", \
            "0.143536, 0.140348, 0.134624, 0.1257, 0.116682, 0.109695, 0.104852", \
            "0.218366, 0.213848, 0.205101, 0.188958, 0.16812, 0.148034, 0.131495", \
            "0.371304, 0.365505, 0.353841, 0.330369, 0.294567, 0.252626, 0.212309" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0233485, -0.0214882, -0.0188193, -0.0161464, -0.0145921, -0.0138561, -0.0135096", \
            "-0.0263062, -0.0249729, -0.0225213, -0.0190608, -0.0163167, -0.0147779, -0.0139999", \
            "-0.022126, -0.0221968, -0.0218476, -0.0202632, -0.0178415, -0.015865, -0.0146538", \
            "-0.00633679, -0.00769682, -0.0099161, -0.0126635, -0.0141764, -0.0143102, -0.0139727", \
            "0.0333852, 0.030832, 0.0260341, 0.0176869, 0.0078757, -0.000156283, -0.00543633", \
            "0.108814, 0.105281, 0.0982923, 0.08474, 0.0652255, 0.0439207, 0.0254739", \
            "0.262325, 0.257812, 0.248642, 0.229791, 0.199461, 0.16005, 0.117788" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.06908, 0.081474, 0.109166, 0.178024, 0.32878, 0.629017, 1.1913", \
            "0.083862, 0.09628, 0.124142, 0.193327, 0.344364, 0.644768, 1.2071", \
            "0.115294, 0.131526, 0.163757, 0.232663, 0.383521, 0.683833, 1.24618", \
            "0.152593, 0.17507, 0.220087, 0.311781, 0.46793, 0.7672, 1.32876", \
            "0.20258, 0.23363, 0.29582, 0.4228, 0.63582, 0.95512, 1.51413", \
            "0.25889, 0.30023, 0.38304, 0.55189, 0.83422, 1.25747, 1.85763", \
            "0.32858, 0.38372, 0.49428, 0.71966, 1.09558, 1.65613, 2.45358" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.057744, 0.073775, 0.111162, 0.207319, 0.420994, 0.848446, 1.64976", \
            "0.059077, 0.073942, 0.111088, 0.207334, 0.421, 0.848421, 1.64963", \
            "0.085841, 0.098135, 0.126624, 0.211169, 0.421054, 0.848336, 1.64968", \
            "0.128766, 0.146452, 0.18222, 0.257677, 0.437149, 0.848472, 1.64958", \
            "0.20546, 0.23026, 0.27813, 0.37563, 0.54829, 0.89786, 1.65115", \
            "0.31904, 0.35454, 0.42117, 0.54866, 0.7624, 1.10509, 1.75781", \
            "0.5077, 0.55984, 0.65662, 0.83587, 1.11428, 1.53552, 2.17868" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.100533, 0.123063, 0.172534, 0.292901, 0.554492, 1.07464, 2.04861", \
            "0.106043, 0.127963, 0.1775, 0.299634, 0.563187, 1.08454, 2.05914", \
            "0.122725, 0.146663, 0.196374, 0.316777, 0.580735, 1.10317, 2.07862", \
            "0.149358, 0.17838, 0.236995, 0.365632, 0.62536, 1.14538, 2.11991", \
            "0.19376, 0.23161, 0.30581, 0.45914, 0.7413, 1.25411, 2.22087", \
            "0.24937, 0.29908, 0.39553, 0.58834, 0.91993, 1.47323, 2.42769", \
            "0.32411, 0.39027, 0.51843, 0.77148, 1.19039, 1.84078, 2.87197" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.067816, 0.094897, 0.158029, 0.320231, 0.6806, 1.40127, 2.75247", \
            "0.068217, 0.095005, 0.15803, 0.320255, 0.680619, 1.40127, 2.75245", \
            "0.087251, 0.108568, 0.1646, 0.320399, 0.680609, 1.40127, 2.75243", \
            "0.126374, 0.149935, 0.203901, 0.34238, 0.68365, 1.40122, 2.75235", \
            "0.19806, 0.22613, 0.2859, 0.42735, 0.73596, 1.41274, 2.75247", \
            "0.30268, 0.33906, 0.4134, 0.57349, 0.88888, 1.50923, 2.77799", \
            "0.47184, 0.52122, 0.6207, 0.82432, 1.18155, 1.81149, 2.97477" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.116597, 0.117091, 0.117714, 0.118298, 0.118662, 0.11885, 0.118928", \
            "0.114552, 0.115089, 0.115935, 0.11695, 0.11768, 0.118085, 0.118277", \
            "0.117657, 0.11744, 0.117302, 0.117436, 0.117736, 0.117976, 0.118096", \
            "0.132682, 0.131163, 0.128679, 0.125354, 0.122554, 0.120666, 0.119548", \
            "0.174245, 0.171199, 0.165409, 0.155536, 0.1444, 0.135114, 0.128432", \
            "0.255909, 0.251579, 0.242799, 0.225657, 0.201981, 0.177975, 0.158093", \
            "0.424511, 0.418715, 0.407065, 0.382465, 0.343144, 0.294787, 0.247226" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0228155, -0.0207551, -0.0180067, -0.0156028, -0.0142781, -0.0136486, -0.0133528", \
            "-0.0269962, -0.0253661, -0.022555, -0.0188613, -0.0161079, -0.0146049, -0.0138563", \
            "-0.0251921, -0.0248361, -0.0237924, -0.0213467, -0.0183177, -0.016037, -0.0146878", \
            "-0.00975772, -0.0109289, -0.0127069, -0.0145971, -0.0152189, -0.0147854, -0.0141801", \
            "0.0334821, 0.0308143, 0.0258413, 0.0174265, 0.00793702, 0.000276897, -0.00488691", \
            "0.116787, 0.113015, 0.105524, 0.09101, 0.070441, 0.0484456, 0.0293635", \
            "0.286711, 0.281875, 0.271978, 0.251524, 0.218646, 0.176408, 0.131645" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 40.95;
    cell_leakage_power : 203.009;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      when : "!A & !B & !C";
      value : 24.6197;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 278.889;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 35.4474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 278.888;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 35.4474;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 278.888;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 497.082;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 194.809;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0119187;
      rise_capacitance : 0.0119126;
      fall_capacitance : 0.0119248;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0127078;
      rise_capacitance : 0.0127014;
      fall_capacitance : 0.0127142;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.015004;
      rise_capacitance : 0.0150041;
      fall_capacitance : 0.0150039;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B | C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.147213, 0.167505, 0.212991, 0.326667, 0.576184, 1.07336, 2.00467", \
            "0.157404, 0.17806, 0.224413, 0.339374, 0.589875, 1.08759, 2.01918", \
            "0.179337, 0.200475, 0.247068, 0.362822, 0.614551, 1.11323, 2.0454", \
            "0.204046, 0.230645, 0.286466, 0.410731, 0.66138, 1.15978, 2.09198", \
            "0.23976, 0.27458, 0.34556, 0.49616, 0.77398, 1.26936, 2.19738", \
            "0.28409, 0.32881, 0.4196, 0.60848, 0.93818, 1.48393, 2.40563", \
            "0.3343, 0.39298, 0.51201, 0.75749, 1.17472, 1.82451, 2.84224" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.114982, 0.140754, 0.201075, 0.356034, 0.6996, 1.38599, 2.67261", \
            "0.115327, 0.140945, 0.201137, 0.356053, 0.6996, 1.38599, 2.6726", \
            "0.125819, 0.148577, 0.204208, 0.356251, 0.699643, 1.38603, 2.67261", \
            "0.172857, 0.194139, 0.242556, 0.376104, 0.701886, 1.38605, 2.67259", \
            "0.27339, 0.29407, 0.34279, 0.47017, 0.75834, 1.39868, 2.67257", \
            "0.42754, 0.453, 0.50954, 0.64372, 0.92978, 1.50739, 2.70299", \
            "0.67262, 0.70752, 0.78345, 0.95256, 1.2677, 1.8461, 2.9289" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.195977, 0.217627, 0.266545, 0.387993, 0.651572, 1.17341, 2.14849", \
            "0.203342, 0.225244, 0.274623, 0.396753, 0.660924, 1.18312, 2.15839", \
            "0.226963, 0.248711, 0.297969, 0.420225, 0.684833, 1.20746, 2.18303", \
            "0.283733, 0.307398, 0.358775, 0.47884, 0.74104, 1.26208, 2.23673", \
            "0.37286, 0.40229, 0.4656, 0.60879, 0.88117, 1.39455, 2.3631", \
            "0.48916, 0.52631, 0.60557, 0.78158, 1.10777, 1.65759, 2.61172", \
            "0.65673, 0.70507, 0.8078, 1.03329, 1.43982, 2.10028, 3.14266" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.158058, 0.185829, 0.24983, 0.412724, 0.773363, 1.49408, 2.84542", \
            "0.158037, 0.18583, 0.249818, 0.412738, 0.773366, 1.4941, 2.84542", \
            "0.159754, 0.186604, 0.249527, 0.412735, 0.773379, 1.4941, 2.8454", \
            "0.197387, 0.220929, 0.275572, 0.42373, 0.773363, 1.49405, 2.84541", \
            "0.27763, 0.30626, 0.36781, 0.51124, 0.82132, 1.50038, 2.84542", \
            "0.40236, 0.43806, 0.51234, 0.67579, 0.99326, 1.60633, 2.86637", \
            "0.60718, 0.65559, 0.75426, 0.95981, 1.32488, 1.9568, 3.09742" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.1686, 0.169422, 0.170367, 0.171221, 0.171727, 0.171982, 0.172115", \
            "0.165109, 0.166186, 0.167802, 0.16963, 0.170878, 0.17155, 0.17189", \
            "0.16245, 0.163214, 0.1647, 0.16707, 0.169242, 0.170629, 0.171389", \
            "0.168762, 0.168459, 0.168194, 0.168478, 0.169499, 0.170577, 0.171319", \
            "0.201196, 0.19901, 0.195117, 0.189167, 0.183384, 0.179225, 0.176566", \
            "0.275641, 0.271714, 0.263939, 0.24951, 0.231057, 0.213647, 0.199892", \
            "0.43285, 0.427556, 0.41653, 0.393656, 0.3583, 0.316868, 0.277686" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0140673, 0.0143296, 0.0147263, 0.0152235, 0.0156606, 0.0160216, 0.0163256", \
            "0.0107147, 0.011159, 0.0118918, 0.0128914, 0.0137634, 0.0143894, 0.0148319", \
            "0.00960444, 0.00988834, 0.0100642, 0.0111421, 0.0123269, 0.0132645, 0.0139177", \
            "0.0177163, 0.0173186, 0.0162352, 0.0153942, 0.0147928, 0.0145405, 0.0145191", \
            "0.0500961, 0.0485607, 0.0454737, 0.0397658, 0.0327767, 0.0266183, 0.0221256", \
            "0.122172, 0.119519, 0.113862, 0.102098, 0.0847318, 0.0660182, 0.0498225", \
            "0.276348, 0.272643, 0.264511, 0.246336, 0.215611, 0.176013, 0.13525" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.150926, 0.171746, 0.217665, 0.331649, 0.581312, 1.07856, 2.00988", \
            "0.160571, 0.181561, 0.22842, 0.343937, 0.59479, 1.09268, 2.02436", \
            "0.182181, 0.203374, 0.25032, 0.366712, 0.619033, 1.11808, 2.05044", \
            "0.206152, 0.232952, 0.289228, 0.414099, 0.66532, 1.16423, 2.09676", \
            "0.24161, 0.2765, 0.34763, 0.49867, 0.77744, 1.27332, 2.20179", \
            "0.28588, 0.33063, 0.42149, 0.61056, 0.94069, 1.48735, 2.40962", \
            "0.33603, 0.39474, 0.5138, 0.75938, 1.17682, 1.82702, 2.84559" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.114908, 0.140696, 0.201072, 0.356065, 0.699639, 1.38601, 2.67255", \
            "0.115205, 0.140879, 0.201123, 0.356057, 0.699637, 1.386, 2.67261", \
            "0.12551, 0.148158, 0.203625, 0.356227, 0.69962, 1.38604, 2.67263", \
            "0.173592, 0.195007, 0.243011, 0.376268, 0.701679, 1.386, 2.67261", \
            "0.27345, 0.29419, 0.34308, 0.4709, 0.75878, 1.39877, 2.67249", \
            "0.4273, 0.45278, 0.50939, 0.64381, 0.93045, 1.50802, 2.70316", \
            "0.67225, 0.70718, 0.78312, 0.95235, 1.26772, 1.84681, 2.92949" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.201054, 0.222764, 0.27177, 0.39332, 0.65697, 1.17885, 2.15395", \
            "0.207761, 0.229777, 0.279353, 0.401749, 0.666136, 1.18846, 2.16379", \
            "0.230599, 0.252463, 0.30195, 0.424602, 0.689633, 1.21256, 2.18831", \
            "0.286838, 0.310651, 0.362367, 0.48259, 0.74527, 1.26677, 2.24173", \
            "0.37525, 0.40475, 0.46821, 0.61181, 0.88485, 1.39869, 2.36769", \
            "0.49126, 0.52842, 0.60776, 0.78397, 1.11065, 1.66129, 2.61582", \
            "0.6586, 0.70698, 0.80976, 1.03536, 1.44214, 2.10307, 3.14625" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.158062, 0.185834, 0.249831, 0.412734, 0.773373, 1.49408, 2.84541", \
            "0.158047, 0.185828, 0.249827, 0.412726, 0.773343, 1.49404, 2.8454", \
            "0.159511, 0.186295, 0.249493, 0.412732, 0.773349, 1.49404, 2.84539", \
            "0.198102, 0.221218, 0.275725, 0.423799, 0.773351, 1.49411, 2.8454", \
            "0.27767, 0.30639, 0.36814, 0.51191, 0.82157, 1.50051, 2.84543", \
            "0.40211, 0.43786, 0.51222, 0.67594, 0.99398, 1.60671, 2.8665", \
            "0.60682, 0.65525, 0.75396, 0.95963, 1.32498, 1.95749, 3.09788" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.171367, 0.172576, 0.173846, 0.174913, 0.175522, 0.175828, 0.175988", \
            "0.167455, 0.168784, 0.170769, 0.173008, 0.174517, 0.175309, 0.175718", \
            "0.164386, 0.165305, 0.167093, 0.169938, 0.172554, 0.17421, 0.175114", \
            "0.17065, 0.170411, 0.170301, 0.170923, 0.1724, 0.173871, 0.174865", \
            "0.203138, 0.200973, 0.197138, 0.191347, 0.185882, 0.182131, 0.179823", \
            "0.277597, 0.273684, 0.26594, 0.251583, 0.233307, 0.216206, 0.202817", \
            "0.434805, 0.429517, 0.418509, 0.395675, 0.360405, 0.319157, 0.28025" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0138248, 0.01413, 0.014589, 0.0151602, 0.0156536, 0.0160368, 0.0163515", \
            "0.00999458, 0.0105163, 0.0113882, 0.0125773, 0.0136061, 0.0143215, 0.0148112", \
            "0.00831063, 0.00821879, 0.00901788, 0.0103805, 0.0118602, 0.0130151, 0.0137932", \
            "0.0160739, 0.0157285, 0.014761, 0.0141682, 0.0139208, 0.0140028, 0.0142069", \
            "0.0482757, 0.0467664, 0.0437369, 0.038175, 0.0314641, 0.0256687, 0.021508", \
            "0.120277, 0.117638, 0.112012, 0.100322, 0.083119, 0.0646882, 0.0488474", \
            "0.274415, 0.270717, 0.262601, 0.244466, 0.213822, 0.174389, 0.133897" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.102812, 0.123737, 0.170434, 0.285607, 0.53612, 1.03381, 1.9654", \
            "0.111207, 0.131653, 0.178274, 0.294317, 0.546052, 1.0446, 1.97661", \
            "0.142189, 0.164762, 0.208729, 0.322668, 0.573851, 1.07271, 2.00515", \
            "0.186281, 0.213958, 0.271302, 0.394582, 0.64084, 1.13663, 2.0676", \
            "0.25844, 0.29478, 0.36858, 0.52474, 0.80459, 1.29172, 2.21463", \
            "0.35493, 0.40273, 0.49889, 0.69736, 1.04209, 1.5942, 2.5032", \
            "0.50067, 0.56435, 0.69212, 0.95308, 1.39355, 2.07619, 3.11073" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.114022, 0.140155, 0.2009, 0.356058, 0.699645, 1.38601, 2.67261", \
            "0.112939, 0.139541, 0.200669, 0.356035, 0.699613, 1.38604, 2.67246", \
            "0.131009, 0.152488, 0.205986, 0.355532, 0.69966, 1.38604, 2.6726", \
            "0.163262, 0.194001, 0.252407, 0.381133, 0.701116, 1.38604, 2.67255", \
            "0.22361, 0.25615, 0.32427, 0.48011, 0.76925, 1.39708, 2.67249", \
            "0.32597, 0.36717, 0.44901, 0.62131, 0.94956, 1.52763, 2.70027", \
            "0.49533, 0.55153, 0.66086, 0.87796, 1.25102, 1.88877, 2.96976" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0714, 0.085053, 0.115183, 0.187592, 0.341941, 0.646132, 1.21367", \
            "0.086484, 0.099455, 0.129005, 0.201851, 0.357549, 0.662772, 1.2309", \
            "0.116996, 0.133435, 0.16623, 0.237702, 0.393339, 0.699233, 1.26792", \
            "0.148119, 0.172091, 0.21934, 0.313285, 0.47242, 0.77713, 1.3453", \
            "0.19416, 0.22757, 0.29256, 0.42141, 0.63564, 0.95724, 1.52168", \
            "0.25403, 0.29952, 0.38754, 0.56037, 0.84152, 1.25901, 1.85536", \
            "0.33593, 0.398, 0.51787, 0.75218, 1.12965, 1.6815, 2.46308" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.052046, 0.068108, 0.104709, 0.197872, 0.404594, 0.818034, 1.59318", \
            "0.052003, 0.068148, 0.104732, 0.197844, 0.404619, 0.818037, 1.59321", \
            "0.074757, 0.086166, 0.114792, 0.199198, 0.404627, 0.818062, 1.59321", \
            "0.117622, 0.134559, 0.168562, 0.2407, 0.416384, 0.817992, 1.59304", \
            "0.16389, 0.19093, 0.24203, 0.3422, 0.52445, 0.86187, 1.59362", \
            "0.25514, 0.29349, 0.3648, 0.49898, 0.71591, 1.05095, 1.68256", \
            "0.4027, 0.45769, 0.55974, 0.74843, 1.03857, 1.46321, 2.09016" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.140142, 0.141454, 0.143314, 0.145235, 0.146458, 0.147091, 0.14741", \
            "0.137437, 0.138461, 0.140302, 0.14291, 0.14506, 0.146326, 0.146996", \
            "0.140906, 0.14086, 0.141109, 0.14223, 0.144009, 0.145521, 0.146485", \
            "0.156742, 0.155443, 0.153273, 0.15037, 0.14831, 0.147537, 0.147436", \
            "0.19887, 0.196186, 0.191117, 0.182312, 0.171794, 0.162817, 0.156591", \
            "0.280982, 0.277, 0.26909, 0.253942, 0.23268, 0.209581, 0.189371", \
            "0.450179, 0.444867, 0.433958, 0.411621, 0.376778, 0.333209, 0.287186" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0360223, -0.0332585, -0.0289886, -0.0241864, -0.0213275, -0.0200373, -0.0194431", \
            "-0.0366445, -0.0347235, -0.0311265, -0.02568, -0.0210787, -0.0184492, -0.0171244", \
            "-0.0336329, -0.0328392, -0.0310032, -0.027172, -0.0224992, -0.0189212, -0.0167863", \
            "-0.0200549, -0.0205503, -0.0211649, -0.0212069, -0.019745, -0.0176329, -0.0159502", \
            "0.0285562, 0.0261581, 0.021538, 0.0133127, 0.00172715, -0.00342819, -0.00683035", \
            "0.121785, 0.118305, 0.1112, 0.0969236, 0.075804, 0.052317, 0.0314952", \
            "0.312399, 0.307929, 0.298566, 0.278561, 0.245165, 0.200663, 0.152011" \
          );
        }
      }
    }
  }
  cell (TAPBB) {
    area : 5.46;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (FILL) {
    area : 2.73;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
  cell (ENDCAP) {
    area : 10.92;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
      physical_connection : device_layer;
    }
  }
}
