/* tubsmith_tt_3p30V_25C_0p00VNB.lib  tub-smith cells at tt */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_tt_3p30V_25C_0p00VNB) {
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
      capacitance : 0.006198;
      rise_capacitance : 0.00619788;
      fall_capacitance : 0.00619812;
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
    cell_leakage_power : 0.665185;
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
      value : 0.0459684;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.126811;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.114392;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2.37357;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0126693;
      rise_capacitance : 0.0126694;
      fall_capacitance : 0.0126693;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0120839;
      rise_capacitance : 0.0120978;
      fall_capacitance : 0.01207;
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
            "0.038029, 0.04642, 0.064947, 0.109954, 0.207128, 0.399942, 0.760832", \
            "0.051625, 0.061965, 0.080522, 0.125427, 0.22296, 0.416053, 0.777064", \
            "0.067752, 0.082801, 0.111155, 0.1655, 0.262551, 0.455517, 0.816433", \
            "0.086797, 0.108114, 0.148051, 0.224505, 0.346932, 0.54025, 0.90023", \
            "0.10868, 0.13903, 0.19581, 0.30388, 0.47527, 0.72459, 1.08933", \
            "0.12632, 0.16763, 0.24493, 0.39195, 0.62411, 0.95777, 1.42306", \
            "0.13375, 0.18975, 0.29489, 0.49519, 0.81133, 1.26371, 1.88628" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.024148, 0.034397, 0.058266, 0.119611, 0.25593, 0.528678, 1.03972", \
            "0.03396, 0.040858, 0.06063, 0.119601, 0.255916, 0.528587, 1.04002", \
            "0.054216, 0.06539, 0.087369, 0.134096, 0.257294, 0.528684, 1.04001", \
            "0.087971, 0.103657, 0.132593, 0.190563, 0.295675, 0.535856, 1.04002", \
            "0.14666, 0.17045, 0.21302, 0.29104, 0.41966, 0.62972, 1.0687", \
            "0.23191, 0.26665, 0.32868, 0.43921, 0.60612, 0.8574, 1.24945", \
            "0.3725, 0.42306, 0.51378, 0.67521, 0.91139, 1.23572, 1.70459" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.053015, 0.066653, 0.097037, 0.171169, 0.331145, 0.648157, 1.24127", \
            "0.064717, 0.077496, 0.106615, 0.180332, 0.340924, 0.658596, 1.25208", \
            "0.083668, 0.101645, 0.136895, 0.210931, 0.369341, 0.686203, 1.27953", \
            "0.111783, 0.13542, 0.181191, 0.274533, 0.43868, 0.75086, 1.34097", \
            "0.15553, 0.18798, 0.24979, 0.37178, 0.5794, 0.90905, 1.48936", \
            "0.21312, 0.25652, 0.33875, 0.49856, 0.76138, 1.16735, 1.78193", \
            "0.30012, 0.35836, 0.46856, 0.68161, 1.02608, 1.53965, 2.29712" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.040479, 0.056923, 0.095238, 0.193681, 0.412431, 0.849821, 1.66999", \
            "0.045507, 0.059689, 0.095215, 0.193707, 0.412435, 0.849823, 1.66991", \
            "0.064762, 0.081896, 0.114485, 0.199728, 0.412436, 0.849817, 1.66997", \
            "0.094401, 0.114849, 0.1557, 0.244477, 0.431026, 0.849748, 1.66996", \
            "0.1495, 0.17714, 0.22917, 0.33454, 0.53066, 0.90108, 1.67324", \
            "0.23077, 0.26896, 0.33907, 0.47232, 0.69846, 1.0824, 1.7783", \
            "0.36544, 0.41893, 0.51672, 0.69776, 0.98346, 1.42566, 2.14177" \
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
            "0.107051, 0.109728, 0.113613, 0.117536, 0.119833, 0.120876, 0.121308", \
            "0.108216, 0.109228, 0.111522, 0.115246, 0.118391, 0.120219, 0.12111", \
            "0.121293, 0.12012, 0.118866, 0.118407, 0.119437, 0.120562, 0.121275", \
            "0.157528, 0.15422, 0.148593, 0.140705, 0.133567, 0.128964, 0.126159", \
            "0.244115, 0.238916, 0.228918, 0.210969, 0.188938, 0.16826, 0.152196", \
            "0.40593, 0.399194, 0.385687, 0.358723, 0.318655, 0.273689, 0.231066", \
            "0.733151, 0.724914, 0.707992, 0.672395, 0.613117, 0.533831, 0.447183" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0343992, -0.0320607, -0.0284069, -0.0243147, -0.0216666, -0.0203403, -0.0197004", \
            "-0.0337976, -0.0330241, -0.0311308, -0.0275624, -0.0239983, -0.0217025, -0.0204574", \
            "-0.0196209, -0.0207852, -0.0223692, -0.0234972, -0.0229533, -0.0216692, -0.0206083", \
            "0.0174735, 0.0146897, 0.00965925, 0.00162841, -0.00643909, -0.0119386, -0.0150411", \
            "0.104665, 0.100383, 0.0920218, 0.0762349, 0.0546371, 0.032736, 0.014979", \
            "0.266911, 0.261378, 0.250204, 0.22752, 0.192012, 0.147994, 0.1036", \
            "0.594584, 0.587779, 0.573774, 0.544173, 0.49402, 0.423383, 0.338831" \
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
            "0.047896, 0.055933, 0.073844, 0.118181, 0.21499, 0.407688, 0.768452", \
            "0.064123, 0.072017, 0.089705, 0.134064, 0.231018, 0.4238, 0.784624", \
            "0.08926, 0.101371, 0.125683, 0.175082, 0.271303, 0.463599, 0.824153", \
            "0.123656, 0.140211, 0.173481, 0.242016, 0.35798, 0.54933, 0.90839", \
            "0.17554, 0.19846, 0.24444, 0.33848, 0.49709, 0.73772, 1.09913", \
            "0.24396, 0.27451, 0.33585, 0.46105, 0.6705, 0.98547, 1.43896", \
            "0.3488, 0.38951, 0.47142, 0.63872, 0.91786, 1.334, 1.92703" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.037549, 0.047825, 0.07169, 0.133032, 0.269298, 0.54199, 1.05308", \
            "0.043713, 0.05209, 0.073219, 0.133011, 0.269349, 0.541991, 1.05317", \
            "0.068924, 0.078679, 0.098336, 0.146038, 0.270548, 0.541923, 1.05297", \
            "0.107779, 0.121006, 0.147029, 0.201919, 0.307102, 0.549051, 1.05317", \
            "0.17645, 0.19601, 0.233, 0.30495, 0.42977, 0.63989, 1.08107", \
            "0.27841, 0.30707, 0.36043, 0.45998, 0.61741, 0.86426, 1.25776", \
            "0.45025, 0.49242, 0.57083, 0.71525, 0.93292, 1.24222, 1.70533" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.06286, 0.076663, 0.107146, 0.181191, 0.341035, 0.657986, 1.25102", \
            "0.068196, 0.081551, 0.111272, 0.185609, 0.346534, 0.664386, 1.25794", \
            "0.078047, 0.094388, 0.127627, 0.202473, 0.361754, 0.679233, 1.27287", \
            "0.093252, 0.113849, 0.154578, 0.240576, 0.404082, 0.71707, 1.30781", \
            "0.11173, 0.13944, 0.19339, 0.30208, 0.49201, 0.81741, 1.39838", \
            "0.12437, 0.16094, 0.23206, 0.37324, 0.60898, 0.98106, 1.58684", \
            "0.12189, 0.17035, 0.26496, 0.4523, 0.75955, 1.22209, 1.91619" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.040526, 0.056922, 0.095245, 0.193705, 0.412427, 0.849806, 1.66984", \
            "0.044796, 0.059481, 0.095579, 0.193701, 0.412373, 0.849821, 1.66998", \
            "0.065929, 0.07965, 0.111484, 0.199427, 0.412412, 0.849829, 1.66989", \
            "0.102829, 0.118124, 0.151699, 0.235378, 0.428429, 0.851004, 1.67001", \
            "0.16831, 0.18834, 0.22968, 0.32053, 0.50736, 0.89146, 1.67642", \
            "0.26383, 0.29095, 0.34584, 0.45896, 0.66178, 1.03534, 1.75614", \
            "0.42135, 0.45867, 0.53426, 0.68664, 0.94005, 1.34424, 2.04507" \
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
            "0.144582, 0.145378, 0.146477, 0.147587, 0.148247, 0.148514, 0.1485", \
            "0.144334, 0.144609, 0.145269, 0.146345, 0.147269, 0.147758, 0.147872", \
            "0.157228, 0.155931, 0.153897, 0.151636, 0.150054, 0.149147, 0.148499", \
            "0.195783, 0.192555, 0.186634, 0.177204, 0.167399, 0.159785, 0.154769", \
            "0.290481, 0.285447, 0.275311, 0.255844, 0.229972, 0.204719, 0.184368", \
            "0.469322, 0.462833, 0.449243, 0.420771, 0.375985, 0.32287, 0.272311", \
            "0.832532, 0.824662, 0.807803, 0.770686, 0.706334, 0.616281, 0.5137" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0341441, -0.0315421, -0.0277175, -0.0237328, -0.0212879, -0.0200856, -0.0195125", \
            "-0.036631, -0.0353041, -0.0326172, -0.0282172, -0.0241943, -0.0217095, -0.0203911", \
            "-0.0240929, -0.0248642, -0.0256983, -0.0256537, -0.0241001, -0.0221963, -0.0208183", \
            "0.015723, 0.012901, 0.00790408, 0.000275963, -0.00704741, -0.0120104, -0.0149088", \
            "0.112294, 0.107732, 0.0987927, 0.0819957, 0.0595069, 0.0370533, 0.0186302", \
            "0.292714, 0.286778, 0.274701, 0.250065, 0.211642, 0.164668, 0.117655", \
            "0.657433, 0.650146, 0.634989, 0.602699, 0.547813, 0.470801, 0.379582" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 40.95;
    cell_leakage_power : 1.05027;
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
      value : 0.160546;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1.78097;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 0.235198;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1.78102;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 0.235218;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1.78103;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.05913;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1.36903;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0124174;
      rise_capacitance : 0.0124091;
      fall_capacitance : 0.0124257;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0132067;
      rise_capacitance : 0.0131978;
      fall_capacitance : 0.0132157;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0156334;
      rise_capacitance : 0.0156336;
      fall_capacitance : 0.0156331;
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
            "0.098243, 0.111363, 0.140643, 0.213286, 0.371938, 0.68754, 1.27848", \
            "0.10824, 0.121431, 0.151135, 0.224737, 0.384332, 0.700523, 1.29177", \
            "0.12636, 0.141747, 0.174369, 0.247961, 0.407784, 0.724523, 1.31621", \
            "0.15128, 0.17044, 0.20997, 0.296474, 0.46013, 0.77464, 1.3651", \
            "0.19464, 0.21978, 0.27112, 0.37898, 0.57172, 0.89908, 1.48207", \
            "0.25352, 0.28624, 0.35282, 0.49097, 0.72848, 1.10729, 1.71718", \
            "0.33725, 0.38023, 0.46805, 0.65, 0.95779, 1.42804, 2.13583" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.073694, 0.090004, 0.128283, 0.226701, 0.444915, 0.880862, 1.698", \
            "0.07454, 0.090515, 0.128428, 0.226691, 0.444924, 0.880872, 1.698", \
            "0.094363, 0.106875, 0.139214, 0.229903, 0.444912, 0.880873, 1.69795", \
            "0.141836, 0.154665, 0.185625, 0.265047, 0.459011, 0.880944, 1.69779", \
            "0.23611, 0.25069, 0.28364, 0.36472, 0.54388, 0.92233, 1.70238", \
            "0.37052, 0.39025, 0.43338, 0.53079, 0.71877, 1.08008, 1.78765", \
            "0.58882, 0.6165, 0.67643, 0.80809, 1.04067, 1.42479, 2.10633" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.121079, 0.134412, 0.164439, 0.238692, 0.399395, 0.717212, 1.31081", \
            "0.127815, 0.141227, 0.171467, 0.246142, 0.407305, 0.725439, 1.31922", \
            "0.151812, 0.165452, 0.194738, 0.268457, 0.428986, 0.746793, 1.34047", \
            "0.18955, 0.20604, 0.241653, 0.322799, 0.48221, 0.79684, 1.38826", \
            "0.24358, 0.26471, 0.30982, 0.41038, 0.59858, 0.92117, 1.50423", \
            "0.30485, 0.33207, 0.38994, 0.5173, 0.74813, 1.12768, 1.7365", \
            "0.37772, 0.41344, 0.48934, 0.65531, 0.95107, 1.42007, 2.13934" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.096962, 0.113876, 0.152844, 0.251899, 0.470894, 0.908455, 1.7285", \
            "0.096741, 0.113763, 0.152834, 0.251903, 0.470947, 0.908432, 1.72855", \
            "0.109043, 0.123895, 0.159228, 0.253361, 0.470952, 0.908327, 1.72845", \
            "0.149892, 0.166102, 0.20153, 0.285493, 0.483017, 0.908466, 1.72838", \
            "0.22756, 0.2474, 0.28898, 0.38233, 0.56978, 0.95146, 1.73254", \
            "0.34502, 0.37156, 0.42566, 0.53928, 0.74631, 1.11931, 1.82798", \
            "0.53983, 0.57738, 0.65324, 0.80676, 1.06332, 1.47402, 2.17168" \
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
            "0.211586, 0.212891, 0.214629, 0.21639, 0.217469, 0.217986, 0.218211", \
            "0.206416, 0.207777, 0.210104, 0.213235, 0.215667, 0.217035, 0.217716", \
            "0.207656, 0.207944, 0.208796, 0.210891, 0.213578, 0.215672, 0.216891", \
            "0.233148, 0.231353, 0.228391, 0.224485, 0.22154, 0.220097, 0.219399", \
            "0.316779, 0.312373, 0.303805, 0.288506, 0.270001, 0.253462, 0.241079", \
            "0.482851, 0.476714, 0.464, 0.437965, 0.398937, 0.355298, 0.315526", \
            "0.822128, 0.814499, 0.798244, 0.762879, 0.702699, 0.621256, 0.531971" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00988893, 0.0102658, 0.010845, 0.0115689, 0.0121519, 0.0125685, 0.0128896", \
            "0.00595042, 0.00644274, 0.00731701, 0.00864461, 0.00988892, 0.0107676, 0.0113549", \
            "0.0102263, 0.0100968, 0.00994144, 0.00993895, 0.0102384, 0.0106558, 0.0110327", \
            "0.0377027, 0.0362387, 0.0334109, 0.0285854, 0.0232262, 0.0188913, 0.0159684", \
            "0.118561, 0.11539, 0.108787, 0.0955871, 0.0771797, 0.0584315, 0.0428757", \
            "0.280341, 0.275753, 0.265809, 0.24413, 0.209006, 0.166183, 0.124377", \
            "0.615626, 0.609719, 0.596657, 0.566784, 0.513328, 0.437367, 0.349574" \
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
            "0.100351, 0.113781, 0.143366, 0.216305, 0.375119, 0.69079, 1.28174", \
            "0.109906, 0.123287, 0.153307, 0.227342, 0.387273, 0.703664, 1.29499", \
            "0.127862, 0.14344, 0.176266, 0.2501, 0.410365, 0.727413, 1.31927", \
            "0.152428, 0.171649, 0.211342, 0.298267, 0.46233, 0.77722, 1.36797", \
            "0.19574, 0.22091, 0.2723, 0.3803, 0.57342, 0.9013, 1.48457", \
            "0.25458, 0.28731, 0.35393, 0.49215, 0.7298, 1.10898, 1.71946", \
            "0.33827, 0.38126, 0.46911, 0.6511, 0.95897, 1.42938, 2.1375" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.073645, 0.08998, 0.128284, 0.226702, 0.444924, 0.880871, 1.698", \
            "0.074383, 0.090413, 0.128406, 0.226713, 0.444905, 0.880833, 1.69798", \
            "0.094593, 0.107007, 0.139263, 0.229719, 0.444946, 0.880854, 1.69798", \
            "0.142059, 0.154948, 0.186049, 0.265377, 0.459135, 0.880963, 1.69799", \
            "0.236, 0.25063, 0.28359, 0.36491, 0.54441, 0.92264, 1.70236", \
            "0.37031, 0.39004, 0.43325, 0.53068, 0.71889, 1.0808, 1.78779", \
            "0.58857, 0.61627, 0.67623, 0.80788, 1.04055, 1.42491, 2.10688" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.124007, 0.137393, 0.167507, 0.241868, 0.40265, 0.720499, 1.31416", \
            "0.130268, 0.143756, 0.17414, 0.249026, 0.410381, 0.728633, 1.32253", \
            "0.15401, 0.167733, 0.196976, 0.270927, 0.431736, 0.749793, 1.34363", \
            "0.19113, 0.20769, 0.243437, 0.324912, 0.48462, 0.79953, 1.39117", \
            "0.2449, 0.26603, 0.31121, 0.41191, 0.60048, 0.92353, 1.50685", \
            "0.30601, 0.33325, 0.39117, 0.51859, 0.7496, 1.12951, 1.73886", \
            "0.3788, 0.41453, 0.49046, 0.65647, 0.95233, 1.4215, 2.14112" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.096962, 0.113893, 0.152858, 0.251888, 0.470897, 0.908354, 1.72842", \
            "0.096777, 0.113793, 0.152844, 0.251904, 0.470943, 0.908454, 1.7286", \
            "0.109126, 0.123954, 0.159261, 0.253293, 0.470928, 0.908458, 1.72849", \
            "0.150026, 0.166276, 0.201877, 0.285742, 0.483114, 0.908476, 1.72842", \
            "0.2274, 0.24728, 0.28892, 0.38247, 0.57025, 0.95168, 1.73251", \
            "0.34475, 0.37131, 0.42546, 0.53915, 0.74647, 1.11982, 1.82819", \
            "0.53951, 0.57709, 0.65295, 0.80654, 1.06317, 1.47409, 2.17221" \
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
            "0.214586, 0.216339, 0.218516, 0.220666, 0.221967, 0.222602, 0.222864", \
            "0.208779, 0.210404, 0.213189, 0.216934, 0.219835, 0.221467, 0.22227", \
            "0.209815, 0.210215, 0.21132, 0.21391, 0.217208, 0.219754, 0.221247", \
            "0.235378, 0.233623, 0.230763, 0.227111, 0.224632, 0.223723, 0.223425", \
            "0.319059, 0.314669, 0.306144, 0.290944, 0.272691, 0.256554, 0.24461", \
            "0.485134, 0.479007, 0.466319, 0.440337, 0.401425, 0.358017, 0.318661", \
            "0.824408, 0.816785, 0.800544, 0.765209, 0.705088, 0.623757, 0.534677" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00933644, 0.00979033, 0.0104957, 0.0113727, 0.0120669, 0.0125449, 0.0128935", \
            "0.00472909, 0.00532738, 0.00640009, 0.00803129, 0.00954792, 0.0106037, 0.0112845", \
            "0.00843652, 0.00838686, 0.00839988, 0.00872655, 0.0094301, 0.0101863, 0.0107854", \
            "0.0356338, 0.0342107, 0.0314769, 0.0268785, 0.0218988, 0.017996, 0.0154346", \
            "0.11636, 0.113209, 0.10665, 0.0935629, 0.0753934, 0.0570263, 0.0418814", \
            "0.278086, 0.273509, 0.263588, 0.241965, 0.206964, 0.164384, 0.12296", \
            "0.613343, 0.607442, 0.594393, 0.56455, 0.511157, 0.435318, 0.347756" \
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
            "0.067828, 0.0812, 0.111185, 0.184958, 0.344532, 0.660689, 1.2519", \
            "0.07959, 0.092092, 0.121153, 0.194628, 0.354738, 0.671526, 1.26317", \
            "0.107016, 0.122582, 0.155454, 0.226904, 0.384758, 0.700643, 1.29206", \
            "0.15059, 0.170255, 0.210566, 0.297924, 0.45815, 0.76886, 1.35695", \
            "0.22475, 0.25143, 0.30512, 0.41639, 0.61362, 0.93633, 1.51355", \
            "0.33168, 0.36727, 0.43854, 0.58392, 0.83034, 1.22023, 1.82318", \
            "0.5092, 0.55694, 0.65248, 0.84652, 1.16959, 1.65785, 2.38861" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.072927, 0.089552, 0.128144, 0.226688, 0.444932, 0.880825, 1.69793", \
            "0.074988, 0.090047, 0.127704, 0.226661, 0.444924, 0.880832, 1.69798", \
            "0.099908, 0.111897, 0.142835, 0.230815, 0.444903, 0.880874, 1.69785", \
            "0.120861, 0.13987, 0.181439, 0.27012, 0.460466, 0.880837, 1.69792", \
            "0.18001, 0.20309, 0.24962, 0.35163, 0.55032, 0.92576, 1.7001", \
            "0.27004, 0.30111, 0.36177, 0.48395, 0.70317, 1.09068, 1.79432", \
            "0.41824, 0.46147, 0.54521, 0.70878, 0.97633, 1.40556, 2.1257" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.048824, 0.057647, 0.077327, 0.124736, 0.22511, 0.421666, 0.78827", \
            "0.062861, 0.071349, 0.090101, 0.137076, 0.237992, 0.43524, 0.802314", \
            "0.079146, 0.092292, 0.118226, 0.170483, 0.270321, 0.467346, 0.834473", \
            "0.09403, 0.112199, 0.147848, 0.220987, 0.342033, 0.53836, 0.90385", \
            "0.11586, 0.14149, 0.19122, 0.28942, 0.4511, 0.69567, 1.06492", \
            "0.13373, 0.16851, 0.23577, 0.36764, 0.58169, 0.89869, 1.35619", \
            "0.14163, 0.18879, 0.27996, 0.45833, 0.74599, 1.166, 1.75888" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.033102, 0.04324, 0.066481, 0.125793, 0.257454, 0.520808, 1.01458", \
            "0.037183, 0.04568, 0.066925, 0.125805, 0.257461, 0.520856, 1.01447", \
            "0.06099, 0.070323, 0.090081, 0.136656, 0.258197, 0.52086, 1.01424", \
            "0.08342, 0.098127, 0.137909, 0.192216, 0.294722, 0.528088, 1.01433", \
            "0.13943, 0.16112, 0.20139, 0.27782, 0.40527, 0.61386, 1.04619", \
            "0.2214, 0.25241, 0.30981, 0.41587, 0.58063, 0.83028, 1.21945", \
            "0.35694, 0.40141, 0.48393, 0.6357, 0.86461, 1.18587, 1.65175" \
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
            "0.172075, 0.173807, 0.176561, 0.179865, 0.182222, 0.183481, 0.184056", \
            "0.171555, 0.172216, 0.173785, 0.17675, 0.179902, 0.182085, 0.183297", \
            "0.185447, 0.184425, 0.182855, 0.181372, 0.181333, 0.182247, 0.183165", \
            "0.224628, 0.221925, 0.216957, 0.208701, 0.1997, 0.193047, 0.189171", \
            "0.319352, 0.314878, 0.306064, 0.289461, 0.266582, 0.242463, 0.22217", \
            "0.498106, 0.492058, 0.479677, 0.454571, 0.416148, 0.368844, 0.319948", \
            "0.861429, 0.853773, 0.837762, 0.80368, 0.746795, 0.669362, 0.577907" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0485216, -0.0453245, -0.0398686, -0.032971, -0.028283, -0.0259724, -0.0248834", \
            "-0.0467785, -0.0450849, -0.0416361, -0.0355344, -0.0294679, -0.0254995, -0.0233396", \
            "-0.0352344, -0.0352196, -0.0347655, -0.0327362, -0.0289759, -0.025364, -0.0229241", \
            "0.00718429, 0.00470223, -0.00407643, -0.00905861, -0.0133207, -0.0156515, -0.0168733", \
            "0.114725, 0.110545, 0.102125, 0.0856637, 0.062564, 0.0386096, 0.0161376", \
            "0.316465, 0.31099, 0.299584, 0.275529, 0.236483, 0.186889, 0.135653", \
            "0.724479, 0.71778, 0.70359, 0.672484, 0.617727, 0.538009, 0.440461" \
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
