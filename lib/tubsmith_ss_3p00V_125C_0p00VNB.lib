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
            "0.424255, 0.418715, 0.407065, 0.382465, 0.343144, 0.294787, 0.247226" \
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
    area : 35.49;
    cell_leakage_power : 150.487;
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
      value : 15.3925;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 185.385;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 27.3525;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 185.385;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 25.0882;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 185.385;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 438.91;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 141.001;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0120678;
      rise_capacitance : 0.0120556;
      fall_capacitance : 0.0120799;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0115183;
      rise_capacitance : 0.0115184;
      fall_capacitance : 0.0115183;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00921925;
      rise_capacitance : 0.0092189;
      fall_capacitance : 0.0092196;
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
            "0.124324, 0.151977, 0.208989, 0.345207, 0.64165, 1.2317, 2.33694", \
            "0.134174, 0.160405, 0.217765, 0.356429, 0.654834, 1.24593, 2.35166", \
            "0.149986, 0.178188, 0.235138, 0.374251, 0.674693, 1.26751, 2.37425", \
            "0.163375, 0.196456, 0.263283, 0.411178, 0.70976, 1.30247, 2.40959", \
            "0.17741, 0.22142, 0.3061, 0.47882, 0.79957, 1.38665, 2.48925", \
            "0.1882, 0.2455, 0.35461, 0.56989, 0.93864, 1.56232, 2.65287", \
            "0.17891, 0.25481, 0.39918, 0.6798, 1.14135, 1.85941, 3.01572" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.08041, 0.111348, 0.183727, 0.369106, 0.779902, 1.60082, 3.13983", \
            "0.08105, 0.111684, 0.183814, 0.369088, 0.779907, 1.60085, 3.13983", \
            "0.095912, 0.121946, 0.187626, 0.369238, 0.779919, 1.60085, 3.13983", \
            "0.135768, 0.162113, 0.224919, 0.387049, 0.780943, 1.60087, 3.13985", \
            "0.22712, 0.25306, 0.31309, 0.46952, 0.82705, 1.60889, 3.13975", \
            "0.36333, 0.39595, 0.46702, 0.62987, 0.97671, 1.69371, 3.15832", \
            "0.57678, 0.62114, 0.71629, 0.92108, 1.2938, 1.98916, 3.33231" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.146188, 0.168789, 0.218769, 0.340964, 0.604745, 1.12656, 2.10161", \
            "0.153816, 0.176676, 0.227152, 0.350035, 0.614346, 1.13647, 2.11167", \
            "0.185015, 0.206971, 0.256749, 0.379319, 0.643693, 1.16592, 2.14125", \
            "0.246914, 0.273847, 0.329594, 0.45138, 0.7128, 1.23305, 2.20701", \
            "0.33976, 0.37472, 0.44691, 0.6021, 0.88012, 1.39247, 2.36036", \
            "0.46363, 0.50855, 0.60087, 0.79709, 1.14536, 1.70269, 2.65617", \
            "0.65301, 0.71182, 0.83242, 1.08638, 1.52873, 2.2266, 3.28168" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.122484, 0.149981, 0.213506, 0.375893, 0.736237, 1.45697, 2.80832", \
            "0.122222, 0.149862, 0.213478, 0.375903, 0.736246, 1.45698, 2.80832", \
            "0.127462, 0.152955, 0.213654, 0.375832, 0.736266, 1.4569, 2.80827", \
            "0.172197, 0.19884, 0.250529, 0.39131, 0.736186, 1.45698, 2.80834", \
            "0.25047, 0.28356, 0.35027, 0.49557, 0.79315, 1.46261, 2.80834", \
            "0.37015, 0.41376, 0.49871, 0.6726, 0.99022, 1.58286, 2.82643", \
            "0.56721, 0.62836, 0.74496, 0.97135, 1.35145, 1.97953, 3.08483" \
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
            "0.125144, 0.128454, 0.131702, 0.133791, 0.13479, 0.135215, 0.135407", \
            "0.122219, 0.124586, 0.128061, 0.131721, 0.133974, 0.135068, 0.135584", \
            "0.120817, 0.121941, 0.12428, 0.128169, 0.131724, 0.133898, 0.135041", \
            "0.129129, 0.128659, 0.128375, 0.129192, 0.131274, 0.133298, 0.134648", \
            "0.16236, 0.159781, 0.155455, 0.149412, 0.144234, 0.141053, 0.139265", \
            "0.234434, 0.230127, 0.221898, 0.207309, 0.18963, 0.173606, 0.161261", \
            "0.384225, 0.378567, 0.367161, 0.344274, 0.310061, 0.271316, 0.235118" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.000354812, 0.000709103, 0.0012144, 0.00177966, 0.00224049, 0.00259395, 0.0028826", \
            "-0.00334626, -0.00280423, -0.00195253, -0.000879582, -7.19922e-06, 0.000571299, 0.000975555", \
            "-0.00378329, -0.00357922, -0.00311808, -0.00225502, -0.00131249, -0.000570996, -6.33024e-05", \
            "0.00634802, 0.00558057, 0.00430925, 0.00267929, 0.00146832, 0.000822475, 0.000553933", \
            "0.0402737, 0.0381984, 0.034145, 0.0270288, 0.0188957, 0.0121944, 0.00755317", \
            "0.11051, 0.107318, 0.10064, 0.0871615, 0.0681117, 0.0486176, 0.0325658", \
            "0.257955, 0.253726, 0.244579, 0.224569, 0.191648, 0.150673, 0.110152" \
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
            "0.159445, 0.183078, 0.236545, 0.370972, 0.666763, 1.25662, 2.3618", \
            "0.169485, 0.193569, 0.247806, 0.383183, 0.679662, 1.26989, 2.37525", \
            "0.189174, 0.213388, 0.267794, 0.403865, 0.701253, 1.29216, 2.39791", \
            "0.212336, 0.24097, 0.30225, 0.44295, 0.73867, 1.32881, 2.4342", \
            "0.25358, 0.28894, 0.36198, 0.52199, 0.83324, 1.416, 2.51591", \
            "0.31366, 0.358, 0.44851, 0.64028, 0.98854, 1.59904, 2.68371", \
            "0.39832, 0.45583, 0.57258, 0.81564, 1.23837, 1.92421, 3.06031" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.117757, 0.148798, 0.221087, 0.406407, 0.81724, 1.63822, 3.1773", \
            "0.117986, 0.14891, 0.221128, 0.406405, 0.817232, 1.6382, 3.17729", \
            "0.126547, 0.154965, 0.223076, 0.406496, 0.817251, 1.63823, 3.17728", \
            "0.165339, 0.192694, 0.254426, 0.421691, 0.818004, 1.63827, 3.1773", \
            "0.25514, 0.28186, 0.3428, 0.50016, 0.86094, 1.64556, 3.17723", \
            "0.39755, 0.42992, 0.49918, 0.65957, 1.00613, 1.72677, 3.19491", \
            "0.63153, 0.67476, 0.76527, 0.95997, 1.32272, 2.01534, 3.36314" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.161303, 0.183812, 0.233664, 0.355725, 0.619423, 1.14121, 2.11623", \
            "0.167092, 0.189978, 0.240447, 0.363279, 0.627537, 1.14961, 2.12478", \
            "0.185509, 0.207671, 0.257839, 0.380995, 0.645843, 1.16838, 2.1438", \
            "0.22254, 0.248232, 0.302782, 0.42704, 0.68945, 1.21052, 2.18512", \
            "0.28026, 0.31192, 0.37814, 0.5238, 0.80097, 1.31512, 2.28382", \
            "0.35085, 0.39076, 0.47365, 0.65205, 0.9751, 1.52462, 2.48154", \
            "0.44136, 0.49315, 0.60037, 0.82851, 1.22985, 1.87379, 2.90453" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.122454, 0.149967, 0.213508, 0.375889, 0.736256, 1.45695, 2.80832", \
            "0.122202, 0.149838, 0.213478, 0.375902, 0.736269, 1.45692, 2.80829", \
            "0.127487, 0.153466, 0.214594, 0.37581, 0.736274, 1.45697, 2.80823", \
            "0.16841, 0.192402, 0.245879, 0.390761, 0.737609, 1.45698, 2.80819", \
            "0.25372, 0.28063, 0.33847, 0.4767, 0.78558, 1.46638, 2.80833", \
            "0.38506, 0.41956, 0.49001, 0.64314, 0.94862, 1.56303, 2.83245", \
            "0.60342, 0.65148, 0.74719, 0.94167, 1.28294, 1.89128, 3.03751" \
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
            "0.156219, 0.156591, 0.157036, 0.157462, 0.157737, 0.157914, 0.158034", \
            "0.153394, 0.154046, 0.154995, 0.156039, 0.156756, 0.157164, 0.157404", \
            "0.15142, 0.151918, 0.152861, 0.154312, 0.155618, 0.156449, 0.156926", \
            "0.158178, 0.157687, 0.15705, 0.156603, 0.156671, 0.156934, 0.157169", \
            "0.192597, 0.190158, 0.185754, 0.178871, 0.171882, 0.16657, 0.163056", \
            "0.270946, 0.26681, 0.258517, 0.242861, 0.222455, 0.203022, 0.187693", \
            "0.435645, 0.430183, 0.418738, 0.394701, 0.356865, 0.311791, 0.269105" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.000761901, 0.00105725, 0.00146918, 0.00194482, 0.00234437, 0.00266935, 0.00294425", \
            "-0.00316911, -0.00260693, -0.00174365, -0.000701861, 0.000108048, 0.000652046, 0.00103348", \
            "-0.00521542, -0.00480468, -0.00402135, -0.00277477, -0.00155738, -0.00068105, -0.000102115", \
            "0.00381366, 0.00326988, 0.00241944, 0.00143798, 0.000801465, 0.000499695, 0.000404092", \
            "0.0396998, 0.0376039, 0.0336008, 0.026765, 0.0190719, 0.0126276, 0.00800139", \
            "0.116869, 0.113407, 0.106241, 0.0920499, 0.0724357, 0.0525051, 0.0358516", \
            "0.279923, 0.275245, 0.265178, 0.243369, 0.208057, 0.164758, 0.122059" \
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
            "0.112578, 0.136407, 0.19022, 0.325043, 0.621096, 1.2111, 2.31633", \
            "0.123914, 0.147763, 0.201817, 0.337144, 0.633676, 1.22396, 2.32933", \
            "0.1576, 0.181112, 0.234252, 0.369066, 0.665513, 1.2559, 2.36137", \
            "0.201094, 0.234017, 0.301131, 0.44141, 0.73571, 1.32468, 2.42938", \
            "0.25722, 0.30147, 0.39101, 0.57779, 0.89917, 1.48297, 2.58349", \
            "0.3115, 0.37011, 0.48816, 0.73101, 1.14586, 1.78335, 2.8747", \
            "0.35671, 0.43516, 0.59299, 0.91563, 1.45718, 2.28097, 3.47856" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.117113, 0.148409, 0.22097, 0.406401, 0.817214, 1.63826, 3.17724", \
            "0.116469, 0.148058, 0.220861, 0.406384, 0.817239, 1.63825, 3.17722", \
            "0.131051, 0.157773, 0.223608, 0.406254, 0.817256, 1.63826, 3.17721", \
            "0.173991, 0.207331, 0.268753, 0.425437, 0.817015, 1.63821, 3.17733", \
            "0.24898, 0.28738, 0.36568, 0.53777, 0.87488, 1.64094, 3.17733", \
            "0.36922, 0.41918, 0.51603, 0.71502, 1.08156, 1.75701, 3.18622", \
            "0.56633, 0.6359, 0.76778, 1.02303, 1.45352, 2.16842, 3.43178" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.094851, 0.122138, 0.181651, 0.325395, 0.633175, 1.23955, 2.37386", \
            "0.107829, 0.134134, 0.193528, 0.339012, 0.648845, 1.25646, 2.39142", \
            "0.145279, 0.171898, 0.228745, 0.373014, 0.683783, 1.29258, 2.42843", \
            "0.199262, 0.236149, 0.307636, 0.45339, 0.76133, 1.36942, 2.50499", \
            "0.28617, 0.33584, 0.43236, 0.62473, 0.94683, 1.54828, 2.67982", \
            "0.41034, 0.47434, 0.59974, 0.8485, 1.26227, 1.89306, 3.01257", \
            "0.60055, 0.69337, 0.86774, 1.19945, 1.73371, 2.53737, 3.70988" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.104847, 0.135994, 0.208488, 0.394576, 0.80795, 1.63459, 3.18445", \
            "0.104868, 0.135999, 0.208482, 0.394594, 0.807945, 1.63459, 3.18447", \
            "0.120249, 0.145361, 0.210581, 0.39459, 0.807961, 1.63456, 3.18447", \
            "0.175784, 0.200371, 0.252906, 0.408906, 0.807934, 1.6346, 3.18444", \
            "0.26887, 0.30063, 0.36779, 0.51492, 0.85248, 1.63477, 3.18453", \
            "0.40117, 0.44313, 0.52971, 0.71437, 1.04662, 1.72626, 3.18638", \
            "0.60894, 0.50551, 0.65056, 0.91924, 1.35886, 2.04745, 3.38305" \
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
            "0.1142, 0.114699, 0.115361, 0.116022, 0.116455, 0.116709, 0.116868", \
            "0.112961, 0.113493, 0.114321, 0.115319, 0.116064, 0.116502, 0.116757", \
            "0.114016, 0.114141, 0.114483, 0.115148, 0.115853, 0.116351, 0.11666", \
            "0.121798, 0.121054, 0.119931, 0.118647, 0.117788, 0.117352, 0.117176", \
            "0.145594, 0.143585, 0.139999, 0.13439, 0.128588, 0.124132, 0.121152", \
            "0.194582, 0.1913, 0.184957, 0.173598, 0.159434, 0.14612, 0.135747", \
            "0.297742, 0.293152, 0.28385, 0.265453, 0.238865, 0.209383, 0.182269" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0261166, -0.0236331, -0.0203916, -0.017538, -0.0161015, -0.0154811, -0.0152046", \
            "-0.0277679, -0.0258835, -0.022684, -0.0186828, -0.0159215, -0.0145224, -0.0138513", \
            "-0.0262644, -0.0255525, -0.023847, -0.0205693, -0.017171, -0.0149149, -0.0136795", \
            "-0.017441, -0.0180076, -0.0186055, -0.0183905, -0.0168148, -0.0149882, -0.0136822", \
            "0.00832774, 0.00648238, 0.0031836, -0.00185619, -0.00637685, -0.0089754, -0.0102378", \
            "0.0596329, 0.0567558, 0.0511498, 0.0407723, 0.0273299, 0.0148408, 0.00548297", \
            "0.165533, 0.176452, 0.168495, 0.152385, 0.127285, 0.0964514, 0.0581462" \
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
