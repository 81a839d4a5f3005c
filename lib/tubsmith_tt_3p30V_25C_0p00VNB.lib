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
      capacitance : 0.0125643;
      rise_capacitance : 0.0125492;
      fall_capacitance : 0.0125793;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0120189;
      rise_capacitance : 0.0120175;
      fall_capacitance : 0.0120203;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0096018;
      rise_capacitance : 0.00960212;
      fall_capacitance : 0.00960148;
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
