/* tubsmith_tt_3p30V_25C.lib  tub-smith cells at tt */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_tt_3p30V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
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
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
    index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
  }
  cell (INVX1) {
    area : 8.19;
    cell_leakage_power : 0.328834;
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
      value : 0.0634184;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.59425;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00619758;
      rise_capacitance : 0.00619836;
      fall_capacitance : 0.00619679;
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
            "0.039036, 0.054965, 0.090272, 0.178093, 0.371032, 0.755897, 1.4771", \
            "0.053684, 0.07118, 0.105819, 0.193696, 0.386943, 0.772044, 1.49335", \
            "0.0751, 0.100441, 0.145634, 0.234194, 0.426659, 0.811483, 1.53271", \
            "0.10636, 0.141342, 0.202881, 0.318608, 0.51346, 0.89617, 1.61618", \
            "0.15546, 0.20478, 0.29052, 0.44812, 0.70119, 1.08967, 1.80485", \
            "0.2227, 0.28942, 0.40535, 0.61609, 0.94693, 1.43593, 2.15893", \
            "0.32957, 0.41962, 0.57664, 0.86167, 1.30327, 1.94225, 2.85144" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.028009, 0.048491, 0.096141, 0.218777, 0.491349, 1.03642, 2.05831", \
            "0.037849, 0.053273, 0.096312, 0.218772, 0.491338, 1.03636, 2.05849", \
            "0.05841, 0.078939, 0.116281, 0.222532, 0.491338, 1.03644, 2.05849", \
            "0.090548, 0.117382, 0.16663, 0.265449, 0.501321, 1.03643, 2.05846", \
            "0.14667, 0.18509, 0.25077, 0.37652, 0.59555, 1.06447, 2.05843", \
            "0.22847, 0.28288, 0.37381, 0.53543, 0.80257, 1.23496, 2.11706", \
            "0.36424, 0.44168, 0.57087, 0.79388, 1.13296, 1.65301, 2.45974" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.03997, 0.056202, 0.092154, 0.181391, 0.377314, 0.768035, 1.50021", \
            "0.051623, 0.069429, 0.104691, 0.19398, 0.390186, 0.781114, 1.5134", \
            "0.065511, 0.091213, 0.137142, 0.227677, 0.422924, 0.813383, 1.54545", \
            "0.08058, 0.115797, 0.178393, 0.296724, 0.49593, 0.88388, 1.61416", \
            "0.09453, 0.14367, 0.23007, 0.39061, 0.64991, 1.04746, 1.77204", \
            "0.09832, 0.16437, 0.28015, 0.49304, 0.83064, 1.33253, 2.07216", \
            "0.07899, 0.16764, 0.32331, 0.60865, 1.05586, 1.70843, 2.642" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.025356, 0.045089, 0.091089, 0.209453, 0.472605, 0.998854, 1.98574", \
            "0.034419, 0.049448, 0.091357, 0.209475, 0.472614, 0.998866, 1.98571", \
            "0.05517, 0.075213, 0.112242, 0.213952, 0.472639, 0.998923, 1.98557", \
            "0.088145, 0.115527, 0.164214, 0.260662, 0.485243, 0.99892, 1.98566", \
            "0.14568, 0.18536, 0.25212, 0.37617, 0.58896, 1.03431, 1.98573", \
            "0.23013, 0.28659, 0.37969, 0.54275, 0.80469, 1.22269, 2.06006", \
            "0.37121, 0.45188, 0.5846, 0.81147, 1.15178, 1.66034, 2.43954" \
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
            "0.0496033, 0.0512929, 0.0531868, 0.0546678, 0.0554136, 0.0557403, 0.055869", \
            "0.0507372, 0.0510695, 0.0521456, 0.0537009, 0.0548262, 0.0554169, 0.055704", \
            "0.059231, 0.0577929, 0.0562485, 0.0553773, 0.0553872, 0.0555984, 0.05577", \
            "0.0806282, 0.077452, 0.072728, 0.066792, 0.0620763, 0.0592218, 0.057684", \
            "0.130847, 0.125907, 0.117439, 0.104191, 0.0895917, 0.0773949, 0.068739", \
            "0.224465, 0.217983, 0.206092, 0.184935, 0.157364, 0.129099, 0.10494", \
            "0.41379, 0.405715, 0.390317, 0.360634, 0.316404, 0.263762, 0.210474" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0192483, -0.0175453, -0.0155772, -0.0140187, -0.0132268, -0.0128775, -0.0127153", \
            "-0.0184632, -0.0178909, -0.0166263, -0.0149528, -0.0137841, -0.013171, -0.0128712", \
            "-0.0102794, -0.0114515, -0.0126198, -0.0131553, -0.0130399, -0.0128386, -0.0127082", \
            "0.0111113, 0.00828775, 0.00393634, -0.00154233, -0.00590793, -0.00866479, -0.0102979", \
            "0.0614952, 0.0571055, 0.0493277, 0.0366488, 0.0224977, 0.0106212, 0.00207331", \
            "0.155356, 0.149645, 0.138903, 0.119076, 0.092168, 0.064285, 0.0404045", \
            "0.345008, 0.337973, 0.324268, 0.297116, 0.255068, 0.203178, 0.150193" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 0.368494;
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
      value : 0.0459656;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.126839;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.114382;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 1.18679;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00745826;
      rise_capacitance : 0.00742894;
      fall_capacitance : 0.00748758;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.008399;
      rise_capacitance : 0.00841806;
      fall_capacitance : 0.00837995;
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
            "0.052204, 0.069249, 0.106538, 0.196526, 0.390747, 0.77618, 1.49769", \
            "0.068505, 0.084036, 0.12012, 0.210326, 0.405632, 0.791924, 1.51386", \
            "0.097917, 0.119758, 0.161372, 0.249431, 0.44389, 0.830393, 1.55271", \
            "0.145157, 0.174556, 0.229436, 0.338089, 0.531, 0.91478, 1.63582", \
            "0.22906, 0.27014, 0.34524, 0.48889, 0.72897, 1.11232, 1.82678", \
            "0.35778, 0.41341, 0.51459, 0.70452, 1.01044, 1.47754, 2.19106", \
            "0.5845, 0.65999, 0.79727, 1.05348, 1.45732, 2.05207, 2.92264" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.036674, 0.057075, 0.104742, 0.227344, 0.499868, 1.04492, 2.06701", \
            "0.040754, 0.058383, 0.104718, 0.227361, 0.499907, 1.04499, 2.06705", \
            "0.062253, 0.081547, 0.118589, 0.228939, 0.499864, 1.04501, 2.06688", \
            "0.094236, 0.118259, 0.165629, 0.265137, 0.506881, 1.04494, 2.06698", \
            "0.15098, 0.18424, 0.2448, 0.36739, 0.58965, 1.06782, 2.06705", \
            "0.23326, 0.27982, 0.36224, 0.51522, 0.77909, 1.21992, 2.11725", \
            "0.36819, 0.43384, 0.54997, 0.7586, 1.08434, 1.60149, 2.425" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.043288, 0.056448, 0.085641, 0.158056, 0.316781, 0.633164, 1.22593", \
            "0.052527, 0.067785, 0.096496, 0.168883, 0.327804, 0.644336, 1.2372", \
            "0.06041, 0.081614, 0.121191, 0.198521, 0.356464, 0.672403, 1.26501", \
            "0.062878, 0.091897, 0.145619, 0.249354, 0.420894, 0.73441, 1.32502", \
            "0.04788, 0.08827, 0.16259, 0.30403, 0.53338, 0.87881, 1.46414", \
            "-0.00226, 0.05184, 0.15126, 0.33947, 0.64047, 1.08583, 1.7291", \
            "-0.13102, -0.05871, 0.07452, 0.3265, 0.72724, 1.31181, 2.14121" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.034065, 0.050525, 0.088869, 0.187348, 0.406077, 0.8435, 1.66349", \
            "0.04349, 0.056014, 0.090071, 0.187321, 0.406077, 0.843377, 1.66365", \
            "0.062891, 0.080573, 0.114875, 0.196242, 0.406083, 0.843394, 1.66352", \
            "0.097483, 0.119855, 0.161786, 0.250366, 0.430169, 0.843816, 1.66366", \
            "0.160424, 0.19255, 0.24919, 0.35654, 0.54827, 0.9065, 1.66869", \
            "0.25373, 0.2995, 0.37897, 0.5211, 0.74869, 1.1223, 1.79443", \
            "0.40988, 0.47576, 0.58982, 0.79001, 1.08998, 1.53195, 2.22688" \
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
            "0.0676856, 0.0707533, 0.0750113, 0.079068, 0.081312, 0.0823185, 0.082764", \
            "0.0673487, 0.0686809, 0.0715093, 0.0758769, 0.0794673, 0.0814836, 0.0825", \
            "0.0761003, 0.0753199, 0.0747655, 0.075735, 0.0782166, 0.0804705, 0.081906", \
            "0.101195, 0.0985281, 0.0943285, 0.0888789, 0.085074, 0.0836649, 0.083391", \
            "0.161728, 0.157256, 0.149157, 0.135673, 0.119836, 0.106336, 0.097053", \
            "0.275255, 0.269308, 0.257839, 0.236329, 0.206524, 0.173933, 0.144936", \
            "0.505167, 0.497755, 0.483001, 0.453229, 0.406675, 0.348011, 0.284889" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0152656, -0.0136445, -0.0116822, -0.0100193, -0.00913481, -0.00873001, -0.0085424", \
            "-0.0145347, -0.0138812, -0.0125939, -0.0108994, -0.00967796, -0.00902533, -0.0087014", \
            "-0.00512807, -0.00621202, -0.0073955, -0.00814147, -0.00831268, -0.00832322, -0.00832853", \
            "0.0203429, 0.017467, 0.0128445, 0.00669576, 0.00136037, -0.00237241, -0.00476417", \
            "0.081116, 0.0765115, 0.0680869, 0.0539114, 0.0375226, 0.0230979, 0.0121318", \
            "0.194824, 0.188784, 0.177083, 0.154917, 0.124101, 0.0913496, 0.0623089", \
            "0.424967, 0.417506, 0.40257, 0.372293, 0.324479, 0.264376, 0.201814" \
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
            "0.074792, 0.090486, 0.125727, 0.213744, 0.406936, 0.79195, 1.51322", \
            "0.089984, 0.105394, 0.1405, 0.228769, 0.422356, 0.807644, 1.52905", \
            "0.130333, 0.147896, 0.183189, 0.269729, 0.462241, 0.847123, 1.56839", \
            "0.194687, 0.21732, 0.263733, 0.362558, 0.55162, 0.93328, 1.65267", \
            "0.311, 0.34119, 0.40194, 0.52949, 0.75628, 1.13399, 1.84593", \
            "0.49262, 0.5325, 0.61215, 0.77538, 1.0578, 1.508, 2.21441", \
            "0.81699, 0.87023, 0.97631, 1.1916, 1.5535, 2.11374, 2.96067" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.063032, 0.083663, 0.13154, 0.254302, 0.526931, 1.07195, 2.0941", \
            "0.063925, 0.083567, 0.131549, 0.254313, 0.526928, 1.07203, 2.09399", \
            "0.085042, 0.101034, 0.141362, 0.255198, 0.52693, 1.07196, 2.09399", \
            "0.121208, 0.142881, 0.187278, 0.28691, 0.532741, 1.07202, 2.09408", \
            "0.18391, 0.21219, 0.26795, 0.38712, 0.60998, 1.09316, 2.09412", \
            "0.27589, 0.31434, 0.38721, 0.53243, 0.79373, 1.23837, 2.14194", \
            "0.42706, 0.48146, 0.58256, 0.77423, 1.08983, 1.60647, 2.43842" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.053477, 0.066657, 0.09578, 0.168038, 0.326657, 0.642963, 1.23573", \
            "0.058102, 0.072556, 0.10184, 0.174543, 0.333618, 0.650228, 1.24306", \
            "0.05962, 0.078127, 0.114078, 0.190792, 0.349343, 0.665723, 1.25847", \
            "0.051449, 0.076236, 0.123267, 0.217064, 0.386279, 0.7006, 1.29192", \
            "0.01604, 0.04964, 0.11362, 0.23836, 0.44606, 0.78465, 1.3717", \
            "-0.07058, -0.02629, 0.05844, 0.22325, 0.49092, 0.89621, 1.52717", \
            "-0.27355, -0.21514, -0.1024, 0.11766, 0.47277, 0.99492, 1.75063" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.034249, 0.050557, 0.088872, 0.187345, 0.406078, 0.84347, 1.6636", \
            "0.040877, 0.054661, 0.090056, 0.187332, 0.40602, 0.84351, 1.66356", \
            "0.064405, 0.077607, 0.109176, 0.194731, 0.406157, 0.843511, 1.66352", \
            "0.107142, 0.121859, 0.154469, 0.236107, 0.425498, 0.845162, 1.66343", \
            "0.181643, 0.202017, 0.24357, 0.33353, 0.51646, 0.89288, 1.67167", \
            "0.28872, 0.31759, 0.37502, 0.49044, 0.69271, 1.0592, 1.76514", \
            "0.46383, 0.50538, 0.58753, 0.74808, 1.00707, 1.4107, 2.09896" \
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
            "0.10659, 0.107374, 0.108416, 0.109435, 0.110072, 0.110392, 0.110546", \
            "0.105143, 0.105563, 0.106431, 0.107765, 0.108877, 0.109537, 0.109886", \
            "0.112989, 0.112092, 0.110889, 0.109874, 0.109612, 0.109718, 0.109852", \
            "0.138282, 0.135916, 0.131692, 0.125255, 0.119199, 0.115089, 0.112789", \
            "0.201583, 0.197708, 0.190056, 0.175936, 0.157989, 0.14147, 0.129188", \
            "0.322049, 0.316929, 0.306365, 0.28477, 0.252283, 0.215445, 0.181953", \
            "0.567535, 0.561192, 0.547795, 0.518908, 0.470175, 0.404927, 0.333748" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0147783, -0.0131016, -0.0112474, -0.00979923, -0.0090596, -0.00872658, -0.00857286", \
            "-0.0162538, -0.0151453, -0.0133529, -0.0112694, -0.00986999, -0.00914581, -0.00879165", \
            "-0.00890934, -0.00938402, -0.00970171, -0.00950279, -0.00904109, -0.00872233, -0.00856306", \
            "0.0164582, 0.0139403, 0.0100324, 0.00498873, 0.000587473, -0.00265705, -0.00487307", \
            "0.0808642, 0.0762703, 0.0679285, 0.0541926, 0.0385496, 0.0246112, 0.0136444", \
            "0.202559, 0.196398, 0.184395, 0.161761, 0.130728, 0.0979575, 0.0685571", \
            "0.449377, 0.441721, 0.426241, 0.394746, 0.345309, 0.28375, 0.219827" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 35.49;
    cell_leakage_power : 0.752223;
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
      value : 0.0971348;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1.18676;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 0.177963;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1.1868;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 0.165551;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1.1868;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.04984;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 0.966939;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0112328;
      rise_capacitance : 0.0112146;
      fall_capacitance : 0.011251;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0115415;
      rise_capacitance : 0.0115475;
      fall_capacitance : 0.0115354;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00851217;
      rise_capacitance : 0.00853001;
      fall_capacitance : 0.00849433;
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
            "0.082963, 0.100464, 0.137368, 0.225109, 0.414329, 0.78981, 1.49257", \
            "0.092089, 0.108587, 0.14512, 0.234294, 0.42525, 0.801824, 1.50516", \
            "0.103923, 0.123085, 0.16323, 0.251975, 0.443117, 0.820643, 1.52473", \
            "0.118511, 0.142767, 0.190167, 0.290842, 0.48413, 0.85898, 1.5618", \
            "0.14147, 0.17392, 0.23608, 0.36021, 0.57873, 0.95955, 1.65398", \
            "0.16787, 0.21054, 0.2919, 0.45114, 0.71676, 1.14164, 1.84724", \
            "0.19271, 0.2492, 0.35745, 0.56825, 0.91141, 1.42978, 2.21881" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050965, 0.07057, 0.116511, 0.234373, 0.495546, 1.01747, 1.9958", \
            "0.052695, 0.07142, 0.116725, 0.234381, 0.495566, 1.01743, 1.996", \
            "0.073216, 0.089898, 0.127986, 0.237194, 0.495571, 1.01752, 1.996", \
            "0.114861, 0.130783, 0.168966, 0.26842, 0.506605, 1.01753, 1.99602", \
            "0.19902, 0.21796, 0.25972, 0.35864, 0.57856, 1.04819, 1.99765", \
            "0.31636, 0.34179, 0.39656, 0.51592, 0.74051, 1.18052, 2.06044", \
            "0.50654, 0.54122, 0.61621, 0.77599, 1.05075, 1.50309, 2.32862" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.090074, 0.104011, 0.134711, 0.209416, 0.370215, 0.687973, 1.28154", \
            "0.099202, 0.113079, 0.143844, 0.218829, 0.379946, 0.697913, 1.29162", \
            "0.1285, 0.14364, 0.174745, 0.248046, 0.40816, 0.725553, 1.31897", \
            "0.168306, 0.187742, 0.227941, 0.314591, 0.47492, 0.78888, 1.37979", \
            "0.22638, 0.25195, 0.30449, 0.41638, 0.61629, 0.94135, 1.52409", \
            "0.29846, 0.33166, 0.39973, 0.54321, 0.79419, 1.19386, 1.80599", \
            "0.40016, 0.44388, 0.53336, 0.72093, 1.04438, 1.54663, 2.30114" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074785, 0.091563, 0.130277, 0.229034, 0.447892, 0.885359, 1.70532", \
            "0.073989, 0.090787, 0.130131, 0.229015, 0.447888, 0.885303, 1.70538", \
            "0.095323, 0.108196, 0.140756, 0.231394, 0.447878, 0.885355, 1.70553", \
            "0.13421, 0.152476, 0.189875, 0.272144, 0.462495, 0.885392, 1.70531", \
            "0.20943, 0.23357, 0.28066, 0.37895, 0.5642, 0.93398, 1.70806", \
            "0.32309, 0.35662, 0.42048, 0.54486, 0.75878, 1.12604, 1.81497", \
            "0.51429, 0.56282, 0.65411, 0.82613, 1.09765, 1.51769, 2.20567" \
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
            "0.156288, 0.160178, 0.164884, 0.168788, 0.170917, 0.171877, 0.172293", \
            "0.152124, 0.154505, 0.158702, 0.164347, 0.16858, 0.170864, 0.171996", \
            "0.15622, 0.156531, 0.157739, 0.161043, 0.165445, 0.168844, 0.170874", \
            "0.18363, 0.18144, 0.178118, 0.174355, 0.172392, 0.172263, 0.172656", \
            "0.265074, 0.260235, 0.251173, 0.235838, 0.218407, 0.20356, 0.192819", \
            "0.42304, 0.416513, 0.403395, 0.377414, 0.340062, 0.299706, 0.263373", \
            "0.743681, 0.735666, 0.719077, 0.683988, 0.625743, 0.549371, 0.467379" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00618625, -0.00565575, -0.00488182, -0.00403357, -0.00341221, -0.00301073, -0.00271234", \
            "-0.00953919, -0.00905906, -0.00819135, -0.00691958, -0.00579971, -0.00506855, -0.00459628", \
            "-0.0028247, -0.00335334, -0.00409874, -0.00478295, -0.00504184, -0.0050227, -0.0049214", \
            "0.0266392, 0.0245064, 0.0205546, 0.0142341, 0.00775292, 0.00285601, -0.000289663", \
            "0.106154, 0.102271, 0.094351, 0.0790578, 0.0587904, 0.0392897, 0.0239193", \
            "0.260916, 0.255635, 0.244367, 0.220376, 0.182727, 0.138639, 0.0974296", \
            "0.578609, 0.572026, 0.557676, 0.525425, 0.468891, 0.390577, 0.302951" \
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
            "0.106423, 0.121607, 0.155846, 0.241571, 0.429764, 0.80483, 1.50738", \
            "0.11603, 0.131363, 0.166015, 0.252503, 0.441387, 0.816854, 1.51966", \
            "0.132656, 0.149694, 0.186088, 0.272105, 0.461001, 0.836733, 1.53972", \
            "0.159397, 0.179147, 0.220693, 0.315363, 0.50412, 0.87681, 1.57802", \
            "0.21263, 0.23761, 0.28905, 0.39972, 0.6073, 0.98128, 1.67274", \
            "0.29093, 0.32305, 0.38863, 0.52637, 0.76972, 1.17739, 1.87266", \
            "0.41572, 0.45763, 0.54321, 0.7216, 1.0283, 1.51035, 2.27052" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.076832, 0.09653, 0.142452, 0.260246, 0.521444, 1.04333, 2.02174", \
            "0.077377, 0.096846, 0.142536, 0.260264, 0.521447, 1.04341, 2.0218", \
            "0.093865, 0.110198, 0.151146, 0.262334, 0.521458, 1.04337, 2.02187", \
            "0.135165, 0.151698, 0.19057, 0.290289, 0.531412, 1.0434, 2.02178", \
            "0.22193, 0.2407, 0.28151, 0.37979, 0.59915, 1.07245, 2.02316", \
            "0.35033, 0.375, 0.42693, 0.54019, 0.76061, 1.19918, 2.08396", \
            "0.56625, 0.59992, 0.67036, 0.81928, 1.07856, 1.52056, 2.34277" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.100173, 0.11406, 0.144681, 0.21929, 0.38002, 0.697737, 1.29132", \
            "0.104367, 0.11837, 0.149323, 0.224501, 0.385726, 0.703745, 1.29749", \
            "0.119626, 0.134399, 0.166168, 0.240298, 0.400978, 0.718743, 1.31235", \
            "0.141094, 0.158798, 0.195993, 0.278812, 0.44062, 0.75525, 1.34669", \
            "0.16714, 0.18986, 0.23712, 0.33917, 0.52562, 0.84953, 1.43274", \
            "0.18585, 0.21498, 0.27548, 0.40466, 0.63313, 1.00342, 1.6096", \
            "0.18521, 0.22313, 0.30192, 0.46948, 0.7616, 1.21857, 1.91445" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074757, 0.091547, 0.130283, 0.229021, 0.447892, 0.885296, 1.70554", \
            "0.074397, 0.091068, 0.130102, 0.22902, 0.447877, 0.885302, 1.70552", \
            "0.092142, 0.106032, 0.13961, 0.232077, 0.447884, 0.885384, 1.70555", \
            "0.134906, 0.149799, 0.182793, 0.265046, 0.461198, 0.886046, 1.70552", \
            "0.21827, 0.237, 0.27566, 0.36211, 0.54325, 0.92565, 1.71139", \
            "0.34477, 0.37057, 0.42221, 0.52822, 0.72011, 1.08063, 1.79352", \
            "0.55992, 0.59706, 0.67059, 0.81613, 1.05458, 1.43568, 2.10985" \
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
            "0.19648, 0.19716, 0.198047, 0.198927, 0.199475, 0.199766, 0.19991", \
            "0.192592, 0.193429, 0.194832, 0.196636, 0.198013, 0.198789, 0.199184", \
            "0.194429, 0.194434, 0.194714, 0.195664, 0.197015, 0.198066, 0.198721", \
            "0.221619, 0.219501, 0.215921, 0.210903, 0.206481, 0.203622, 0.201922", \
            "0.310108, 0.30541, 0.296136, 0.279203, 0.258356, 0.239474, 0.225153", \
            "0.48438, 0.478037, 0.464788, 0.437236, 0.394985, 0.347087, 0.303559", \
            "0.839901, 0.83212, 0.815447, 0.778789, 0.715473, 0.628004, 0.530991" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00562463, -0.005153, -0.00449597, -0.00378069, -0.00326596, -0.00291491, -0.00264872", \
            "-0.0104219, -0.00975538, -0.00863454, -0.00711172, -0.00586814, -0.00507689, -0.00457898", \
            "-0.00567572, -0.00590705, -0.00613628, -0.00609142, -0.00575902, -0.0053921, -0.00509468", \
            "0.0246801, 0.0226558, 0.0189906, 0.0132666, 0.0074195, 0.00287665, -0.000170154", \
            "0.111904, 0.107738, 0.0993465, 0.0834913, 0.0628638, 0.0429705, 0.0269692", \
            "0.28371, 0.277879, 0.265508, 0.23948, 0.199371, 0.15294, 0.10937", \
            "0.637091, 0.629762, 0.613805, 0.578162, 0.516384, 0.432081, 0.338436" \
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
            "0.075918, 0.091148, 0.125535, 0.2115, 0.399882, 0.77503, 1.47769", \
            "0.08854, 0.103535, 0.13778, 0.22387, 0.412548, 0.787934, 1.49069", \
            "0.117596, 0.135811, 0.172665, 0.257375, 0.445206, 0.820213, 1.52278", \
            "0.15513, 0.178901, 0.227474, 0.330468, 0.51852, 0.89088, 1.59179", \
            "0.20666, 0.2392, 0.30487, 0.44082, 0.67708, 1.05583, 1.75052", \
            "0.26252, 0.30611, 0.39383, 0.57329, 0.8762, 1.34493, 2.0537", \
            "0.3253, 0.38397, 0.50208, 0.74301, 1.14426, 1.74639, 2.62774" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.076369, 0.096257, 0.142362, 0.260255, 0.521444, 1.04339, 2.02189", \
            "0.07726, 0.095972, 0.142171, 0.260245, 0.521451, 1.04341, 2.0218", \
            "0.101881, 0.116552, 0.154568, 0.26213, 0.521428, 1.04341, 2.0218", \
            "0.134939, 0.156858, 0.203207, 0.3009, 0.531467, 1.04343, 2.02188", \
            "0.20601, 0.23375, 0.28857, 0.40589, 0.62506, 1.07667, 2.02173", \
            "0.31228, 0.35036, 0.42332, 0.56691, 0.81993, 1.25203, 2.09576", \
            "0.48495, 0.53927, 0.64191, 0.83755, 1.15124, 1.64736, 2.45338" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.064554, 0.082463, 0.121876, 0.216088, 0.414638, 0.80633, 1.53892", \
            "0.078023, 0.094706, 0.133033, 0.227515, 0.427313, 0.819964, 1.5531", \
            "0.107092, 0.127385, 0.167878, 0.259608, 0.4586, 0.851473, 1.58501", \
            "0.146883, 0.173659, 0.226778, 0.334781, 0.53137, 0.9214, 1.65335", \
            "0.20895, 0.2442, 0.3141, 0.45581, 0.69791, 1.08845, 1.81325", \
            "0.2866, 0.33298, 0.42627, 0.61417, 0.92106, 1.39538, 2.12324", \
            "0.41018, 0.48172, 0.61433, 0.86602, 1.26831, 1.86641, 2.74838" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.067756, 0.087595, 0.133792, 0.252327, 0.515554, 1.04188, 2.02855", \
            "0.069606, 0.087887, 0.133784, 0.252335, 0.515536, 1.04189, 2.02855", \
            "0.095777, 0.109434, 0.145659, 0.253682, 0.515536, 1.04182, 2.02869", \
            "0.143457, 0.161288, 0.200025, 0.291113, 0.523473, 1.0418, 2.02871", \
            "0.22535, 0.24896, 0.29834, 0.40702, 0.61397, 1.0697, 2.02873", \
            "0.34211, 0.37457, 0.36149, 0.51469, 0.77367, 1.23894, 2.09174", \
            "0.36814, 0.43267, 0.5478, 0.75663, 1.08336, 1.59043, 2.38933" \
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
            "0.142302, 0.14305, 0.144113, 0.14526, 0.146025, 0.146435, 0.146615", \
            "0.141518, 0.14202, 0.142936, 0.144269, 0.145391, 0.146072, 0.146417", \
            "0.147662, 0.147165, 0.146552, 0.146145, 0.146199, 0.146418, 0.146582", \
            "0.169134, 0.167212, 0.1639, 0.159014, 0.15442, 0.151201, 0.149254", \
            "0.225326, 0.221672, 0.214693, 0.202454, 0.18758, 0.174045, 0.163773", \
            "0.334384, 0.329191, 0.318703, 0.298199, 0.269258, 0.237882, 0.209739", \
            "0.558534, 0.551791, 0.537763, 0.508411, 0.461521, 0.402769, 0.341306" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0354351, -0.0324109, -0.027985, -0.0235274, -0.0209943, -0.0198418, -0.0193151", \
            "-0.0355753, -0.0339389, -0.0307116, -0.0258497, -0.0218269, -0.0195415, -0.0183816", \
            "-0.0283202, -0.0284213, -0.0279938, -0.0259644, -0.0227675, -0.0201044, -0.0184632", \
            "-0.00508408, -0.00688182, -0.00986806, -0.013664, -0.0159884, -0.0165753, -0.016502", \
            "0.0537511, 0.0503613, 0.0438804, 0.0323442, 0.0184608, 0.00661541, -0.0017492", \
            "0.16567, 0.161053, 0.167159, 0.147978, 0.119081, 0.0751552, 0.0478691", \
            "0.425334, 0.419371, 0.407157, 0.381529, 0.338844, 0.280815, 0.215116" \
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
