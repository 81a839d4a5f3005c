/* tubsmith_ss_3p00V_125C_m1p00VNB.lib  tub-smith cells at ss_rbb */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_ss_3p00V_125C_m1p00VNB) {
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
  voltage_map (VNB, -1.0);
  operating_conditions (ss_rbb) {
    process : 1;
    voltage : 3.0;
    temperature : 125;
  }
  default_operating_conditions : ss_rbb;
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
    cell_leakage_power : 47.1531;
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
      value : 0.743595;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 93.5627;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0058089;
      rise_capacitance : 0.00580877;
      fall_capacitance : 0.00580903;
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
            "0.05621, 0.080758, 0.134901, 0.27081, 0.570995, 1.17065, 2.29467", \
            "0.070943, 0.095128, 0.149653, 0.286243, 0.58688, 1.18674, 2.31091", \
            "0.091122, 0.127105, 0.187836, 0.324509, 0.62549, 1.22561, 2.34992", \
            "0.110767, 0.160897, 0.248961, 0.406725, 0.7074, 1.30734, 2.43159", \
            "0.12726, 0.19705, 0.31929, 0.54493, 0.89062, 1.48964, 2.61273", \
            "0.12673, 0.22091, 0.38481, 0.68519, 1.15769, 1.82465, 2.94597", \
            "0.08627, 0.21376, 0.43546, 0.83854, 1.46872, 2.3795, 3.61759" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.044222, 0.076203, 0.150958, 0.343218, 0.770514, 1.62501, 3.2273", \
            "0.049046, 0.076772, 0.15097, 0.343224, 0.770486, 1.62507, 3.2273", \
            "0.076134, 0.103085, 0.161671, 0.343242, 0.770486, 1.62506, 3.22731", \
            "0.11173, 0.149995, 0.21961, 0.37071, 0.770476, 1.62504, 3.22732", \
            "0.17368, 0.22525, 0.31785, 0.49604, 0.8341, 1.62683, 3.22737", \
            "0.26328, 0.33413, 0.45533, 0.68407, 1.05912, 1.74296, 3.23175", \
            "0.40757, 0.50797, 0.67556, 0.97383, 1.45767, 2.18261, 3.46914" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.066162, 0.094673, 0.157381, 0.313393, 0.656735, 1.34202, 2.62638", \
            "0.081244, 0.109237, 0.172363, 0.329521, 0.673721, 1.35946, 2.64405", \
            "0.116193, 0.150907, 0.213995, 0.370783, 0.715503, 1.40167, 2.68657", \
            "0.164453, 0.213513, 0.299838, 0.46264, 0.80575, 1.49139, 2.77596", \
            "0.24278, 0.31146, 0.43209, 0.65479, 1.01244, 1.6941, 2.97625", \
            "0.35419, 0.44714, 0.60927, 0.90657, 1.37439, 2.07334, 3.34826", \
            "0.53696, 0.66326, 0.88297, 1.28266, 1.90701, 2.8103, 4.11023" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.045399, 0.08032, 0.161987, 0.372116, 0.839129, 1.77323, 3.52455", \
            "0.046416, 0.080301, 0.161988, 0.372124, 0.839124, 1.77323, 3.52465", \
            "0.069917, 0.096266, 0.165924, 0.372121, 0.839145, 1.77324, 3.52459", \
            "0.106848, 0.144506, 0.2111, 0.38504, 0.83917, 1.77324, 3.52462", \
            "0.16787, 0.22072, 0.31286, 0.48585, 0.87157, 1.77321, 3.52465", \
            "0.25496, 0.32819, 0.45182, 0.6785, 1.04848, 1.83275, 3.52466", \
            "0.39432, 0.49816, 0.67024, 0.97277, 1.44992, 2.17533, 3.64986" \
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
            "0.04008, 0.0413112, 0.0423086, 0.042919, 0.0431891, 0.0433001, 0.043345", \
            "0.0389695, 0.0399941, 0.0412553, 0.042324, 0.0428882, 0.0431433, 0.0432573", \
            "0.0402728, 0.0403425, 0.040867, 0.0417928, 0.0425337, 0.0429328, 0.0431337", \
            "0.0460576, 0.0449473, 0.0437808, 0.0430733, 0.0429955, 0.0431034, 0.0431905", \
            "0.0614355, 0.0589478, 0.0553562, 0.0510172, 0.047657, 0.0456503, 0.0445253", \
            "0.09144, 0.0876516, 0.0814193, 0.0722391, 0.0628308, 0.0554508, 0.0504831", \
            "0.153297, 0.148153, 0.139005, 0.123492, 0.104507, 0.0862577, 0.0714888" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0133928, -0.0119204, -0.0104629, -0.00946791, -0.00900498, -0.008807, -0.00871718", \
            "-0.0150521, -0.0138364, -0.0121218, -0.0104577, -0.00950784, -0.00905503, -0.00884277", \
            "-0.0139442, -0.013741, -0.0129443, -0.0114703, -0.0101867, -0.00943392, -0.00904652", \
            "-0.00797723, -0.00888524, -0.00986554, -0.0102806, -0.00990068, -0.00939536, -0.00905274", \
            "0.00782584, 0.00581954, 0.00266352, -0.00144356, -0.00467107, -0.00647899, -0.00741774", \
            "0.0383215, 0.0353866, 0.030216, 0.0218356, 0.0125441, 0.00498331, -0.000192418", \
            "0.100772, 0.0969128, 0.0896994, 0.076495, 0.0586711, 0.040275, 0.024728" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 94.0379;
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
      value : 1.61723;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 1.51404;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 2.1054;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 370.915;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.011893;
      rise_capacitance : 0.0118922;
      fall_capacitance : 0.0118938;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0112964;
      rise_capacitance : 0.0113135;
      fall_capacitance : 0.0112794;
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
            "0.053843, 0.066856, 0.095076, 0.164087, 0.314747, 0.614824, 1.17704", \
            "0.068939, 0.081521, 0.10982, 0.179465, 0.330745, 0.631166, 1.19356", \
            "0.085582, 0.106325, 0.144776, 0.217396, 0.36911, 0.669983, 1.2326", \
            "0.096474, 0.126134, 0.181626, 0.286554, 0.45045, 0.7515, 1.31416", \
            "0.09209, 0.1344, 0.21343, 0.36349, 0.59978, 0.93259, 1.49526", \
            "0.05243, 0.11032, 0.21839, 0.42309, 0.74518, 1.20526, 1.82632", \
            "-0.06739, 0.01174, 0.15968, 0.44005, 0.88002, 1.50725, 2.36653" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.038239, 0.054248, 0.091611, 0.18773, 0.401457, 0.828746, 1.63", \
            "0.042791, 0.05605, 0.091604, 0.187768, 0.401457, 0.828726, 1.63003", \
            "0.068256, 0.08396, 0.111835, 0.192947, 0.401449, 0.828812, 1.63008", \
            "0.104464, 0.125369, 0.165834, 0.245601, 0.420129, 0.828827, 1.63016", \
            "0.16891, 0.19881, 0.25374, 0.36141, 0.54162, 0.88368, 1.63169", \
            "0.2619, 0.30498, 0.38226, 0.52415, 0.75576, 1.10788, 1.74845", \
            "0.41079, 0.47392, 0.58648, 0.78729, 1.09148, 1.54419, 2.20163" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.097185, 0.123078, 0.180368, 0.320051, 0.622784, 1.22419, 2.35004", \
            "0.106404, 0.131561, 0.188733, 0.330092, 0.635014, 1.23785, 2.36445", \
            "0.143027, 0.16975, 0.22393, 0.363053, 0.668423, 1.27258, 2.40027", \
            "0.201222, 0.236339, 0.3051, 0.44682, 0.74752, 1.34997, 2.4773", \
            "0.30389, 0.35096, 0.44183, 0.62523, 0.94047, 1.53385, 2.65563", \
            "0.46059, 0.52299, 0.64189, 0.87642, 1.2725, 1.89116, 2.99808", \
            "0.73302, 0.81692, 0.97576, 1.28407, 1.7903, 2.56579, 3.71913" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.075445, 0.106432, 0.178666, 0.364252, 0.776518, 1.60102, 3.14695", \
            "0.075466, 0.106444, 0.17867, 0.364254, 0.776511, 1.60104, 3.14688", \
            "0.091755, 0.116906, 0.181496, 0.36426, 0.776533, 1.60104, 3.14683", \
            "0.125701, 0.158113, 0.220684, 0.378658, 0.776537, 1.60103, 3.14696", \
            "0.18232, 0.22245, 0.30177, 0.47028, 0.81703, 1.6012, 3.14699", \
            "0.26668, 0.31888, 0.41791, 0.61934, 0.98174, 1.68115, 3.14828", \
            "0.4024, 0.47377, 0.60584, 0.85997, 1.29399, 2.0051, 3.31727" \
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
            "0.0854695, 0.0875987, 0.0899992, 0.0918529, 0.0927325, 0.0930987, 0.0932431", \
            "0.0835959, 0.0852722, 0.0878059, 0.090546, 0.0922596, 0.0930966, 0.093469", \
            "0.0851063, 0.0856261, 0.0869184, 0.0892114, 0.0913207, 0.0925959, 0.0932589", \
            "0.0944231, 0.0934333, 0.0923203, 0.0918297, 0.0922951, 0.0929882, 0.0934325", \
            "0.120924, 0.118313, 0.113916, 0.107834, 0.102599, 0.0991251, 0.0969954", \
            "0.17318, 0.169226, 0.161817, 0.149046, 0.134234, 0.121355, 0.111587", \
            "0.280984, 0.275724, 0.265365, 0.245328, 0.2169, 0.186617, 0.159749" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0225806, -0.0205968, -0.0177818, -0.0150329, -0.0134614, -0.0127185, -0.0123727", \
            "-0.0264466, -0.0249012, -0.0221271, -0.0183041, -0.0153535, -0.0137189, -0.0129005", \
            "-0.0247963, -0.024539, -0.0235951, -0.0211118, -0.0178433, -0.0153175, -0.0138237", \
            "-0.0143818, -0.015287, -0.0166244, -0.0177915, -0.0173762, -0.0158444, -0.0143833", \
            "0.0131837, 0.0111927, 0.00756167, 0.00159988, -0.00465456, -0.00878493, -0.0107049", \
            "0.0662844, 0.063401, 0.0577933, 0.0472606, 0.032886, 0.0184198, 0.0071376", \
            "0.17494, 0.171164, 0.163576, 0.148298, 0.124551, 0.0951844, 0.065656" \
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
            "0.067215, 0.079621, 0.107301, 0.176159, 0.326948, 0.627164, 1.1895", \
            "0.081893, 0.094381, 0.122317, 0.191523, 0.342574, 0.64297, 1.20535", \
            "0.109736, 0.1269, 0.160408, 0.23013, 0.381341, 0.681863, 1.24424", \
            "0.13612, 0.160329, 0.208398, 0.30464, 0.46361, 0.76394, 1.32618", \
            "0.15879, 0.19239, 0.25938, 0.39529, 0.61993, 0.94634, 1.50797", \
            "0.1627, 0.20762, 0.29717, 0.47859, 0.78046, 1.2268, 1.84066", \
            "0.12402, 0.18428, 0.30439, 0.54747, 0.95054, 1.54955, 2.39135" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.055222, 0.071225, 0.108582, 0.204686, 0.418343, 0.845684, 1.64682", \
            "0.05692, 0.071621, 0.108515, 0.204694, 0.418328, 0.845659, 1.64699", \
            "0.083822, 0.097241, 0.12527, 0.208992, 0.418349, 0.845666, 1.64696", \
            "0.124546, 0.143466, 0.181348, 0.258404, 0.435885, 0.845703, 1.64698", \
            "0.19511, 0.22152, 0.27258, 0.37651, 0.55378, 0.89904, 1.64854", \
            "0.29785, 0.33509, 0.40505, 0.54029, 0.76843, 1.11932, 1.76344", \
            "0.46537, 0.5197, 0.6203, 0.807, 1.10185, 1.5521, 2.21053" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.112988, 0.139118, 0.196406, 0.335538, 0.637865, 1.23908, 2.36485", \
            "0.121055, 0.146533, 0.203987, 0.345322, 0.650007, 1.25263, 2.37913", \
            "0.145699, 0.172414, 0.227968, 0.368268, 0.674333, 1.27877, 2.40652", \
            "0.187999, 0.220072, 0.285008, 0.42855, 0.73099, 1.33455, 2.4626", \
            "0.26696, 0.30843, 0.38969, 0.55917, 0.87489, 1.47036, 2.59341", \
            "0.38623, 0.44069, 0.54561, 0.75537, 1.12126, 1.74087, 2.85009", \
            "0.58657, 0.65949, 0.79923, 1.07309, 1.52749, 2.24488, 3.39971" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.075441, 0.106426, 0.178668, 0.364237, 0.776529, 1.60104, 3.14693", \
            "0.075567, 0.10645, 0.178658, 0.364246, 0.776538, 1.60101, 3.14696", \
            "0.088523, 0.115053, 0.181635, 0.364263, 0.776535, 1.60104, 3.14693", \
            "0.125423, 0.152435, 0.213683, 0.377545, 0.7766, 1.60105, 3.14686", \
            "0.19102, 0.22207, 0.28906, 0.45041, 0.81188, 1.60363, 3.14697", \
            "0.28565, 0.32494, 0.40557, 0.58305, 0.94207, 1.67003, 3.15381", \
            "0.43595, 0.48883, 0.59471, 0.81284, 1.20756, 1.92477, 3.29086" \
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
            "0.113498, 0.113929, 0.114438, 0.1149, 0.115194, 0.115339, 0.115397", \
            "0.111289, 0.111863, 0.112703, 0.113639, 0.114276, 0.11461, 0.114767", \
            "0.11217, 0.112266, 0.112591, 0.113226, 0.113862, 0.114261, 0.114463", \
            "0.121268, 0.120291, 0.118833, 0.117172, 0.116022, 0.115365, 0.114996", \
            "0.148824, 0.146453, 0.142126, 0.135304, 0.128351, 0.123062, 0.11949", \
            "0.204585, 0.200999, 0.193889, 0.18064, 0.163772, 0.148106, 0.136025", \
            "0.321089, 0.316324, 0.306244, 0.286059, 0.255417, 0.220585, 0.188965" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0239313, -0.0217859, -0.0189492, -0.0165271, -0.0151994, -0.0145671, -0.0142688", \
            "-0.0283644, -0.0266186, -0.0236545, -0.0198301, -0.0170368, -0.0155235, -0.0147713", \
            "-0.0290366, -0.0283566, -0.0267869, -0.0236268, -0.0199761, -0.017323, -0.0157915", \
            "-0.0200566, -0.0206477, -0.0213666, -0.0215372, -0.0202433, -0.0182247, -0.0165471", \
            "0.00877546, 0.00677704, 0.00322129, -0.00230809, -0.00773558, -0.0111741, -0.012767", \
            "0.0661348, 0.0631065, 0.0572076, 0.0462361, 0.0317251, 0.0175228, 0.0064021", \
            "0.18396, 0.179957, 0.171874, 0.155555, 0.130363, 0.0998161, 0.0695328" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 40.95;
    cell_leakage_power : 192.049;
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
      value : 2.14949;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 279.088;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 2.34203;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 279.09;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 2.34197;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 279.09;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 497.284;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 195.01;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0116319;
      rise_capacitance : 0.0116286;
      fall_capacitance : 0.0116353;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0124214;
      rise_capacitance : 0.0124176;
      fall_capacitance : 0.0124252;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0147206;
      rise_capacitance : 0.0147203;
      fall_capacitance : 0.0147209;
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
            "0.144922, 0.165011, 0.210282, 0.323758, 0.573152, 1.07027, 2.00157", \
            "0.15577, 0.176334, 0.222446, 0.336994, 0.587147, 1.08467, 2.01617", \
            "0.177005, 0.19846, 0.245253, 0.360899, 0.612256, 1.11059, 2.04254", \
            "0.192802, 0.22065, 0.278701, 0.405655, 0.65739, 1.15631, 2.08872", \
            "0.20114, 0.23818, 0.31318, 0.47147, 0.75855, 1.25886, 2.18979", \
            "0.19198, 0.24008, 0.33709, 0.53703, 0.88401, 1.44986, 2.38255", \
            "0.13625, 0.19961, 0.32724, 0.5882, 1.02822, 1.71153, 2.76914" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.11246, 0.138225, 0.198529, 0.353456, 0.697019, 1.38333, 2.66989", \
            "0.112789, 0.138403, 0.198584, 0.353461, 0.697015, 1.38336, 2.66996", \
            "0.123776, 0.14636, 0.201839, 0.353687, 0.697035, 1.38339, 2.66995", \
            "0.170917, 0.192701, 0.242051, 0.374805, 0.699588, 1.38338, 2.66986", \
            "0.26447, 0.28624, 0.33784, 0.47044, 0.76003, 1.39734, 2.66999", \
            "0.41122, 0.43663, 0.49391, 0.63358, 0.93245, 1.51427, 2.70368", \
            "0.63998, 0.67481, 0.75078, 0.92151, 1.24799, 1.85337, 2.94615" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.226588, 0.251409, 0.307618, 0.447523, 0.751751, 1.35462, 2.4815", \
            "0.236126, 0.26128, 0.318083, 0.458854, 0.763824, 1.36713, 2.49424", \
            "0.264422, 0.289585, 0.346577, 0.488015, 0.793983, 1.39813, 2.52577", \
            "0.336229, 0.362034, 0.417707, 0.5572, 0.86185, 1.46552, 2.59305", \
            "0.46475, 0.49662, 0.56545, 0.72198, 1.02583, 1.62377, 2.74732", \
            "0.64975, 0.68959, 0.77493, 0.96577, 1.32311, 1.93111, 3.0429", \
            "0.95034, 1.00203, 1.11211, 1.35462, 1.79514, 2.51946, 3.6664" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.178375, 0.210245, 0.283585, 0.470131, 0.882847, 1.70756, 3.25362", \
            "0.178374, 0.210243, 0.283588, 0.470132, 0.88286, 1.70754, 3.25368", \
            "0.177824, 0.209862, 0.283516, 0.470125, 0.882852, 1.70756, 3.2536", \
            "0.204276, 0.231998, 0.297986, 0.473825, 0.88287, 1.70754, 3.25363", \
            "0.27948, 0.31122, 0.3799, 0.53922, 0.9087, 1.70762, 3.2537", \
            "0.39193, 0.4304, 0.51137, 0.69288, 1.04732, 1.77349, 3.25595", \
            "0.57396, 0.62466, 0.72873, 0.9501, 1.35551, 2.06319, 3.40981" \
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
            "0.166709, 0.167336, 0.16808, 0.168729, 0.169106, 0.169306, 0.169421", \
            "0.163691, 0.164671, 0.166055, 0.167534, 0.16849, 0.168994, 0.169256", \
            "0.160643, 0.161508, 0.163081, 0.165326, 0.167187, 0.168294, 0.168891", \
            "0.162663, 0.162774, 0.163216, 0.164456, 0.166201, 0.167645, 0.168507", \
            "0.18177, 0.180342, 0.177973, 0.174827, 0.172401, 0.171108, 0.170554", \
            "0.231492, 0.228327, 0.222299, 0.211899, 0.199956, 0.189831, 0.182549", \
            "0.340489, 0.335915, 0.32656, 0.307881, 0.281024, 0.25238, 0.227457" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0131805, 0.0134464, 0.0138486, 0.0143537, 0.0148031, 0.0151718, 0.0154775", \
            "0.00966518, 0.0101384, 0.0109154, 0.0119739, 0.0128831, 0.0135342, 0.0139895", \
            "0.00713117, 0.00709024, 0.00797998, 0.00943811, 0.0109791, 0.012158, 0.0129421", \
            "0.0106452, 0.0105691, 0.0101059, 0.0103711, 0.01108, 0.0119319, 0.0126527", \
            "0.030857, 0.0298779, 0.0279473, 0.0245595, 0.0208229, 0.017991, 0.016233", \
            "0.0795509, 0.0776018, 0.0734908, 0.0651673, 0.0534773, 0.0417199, 0.0322373", \
            "0.186177, 0.18329, 0.176985, 0.163102, 0.140419, 0.112613, 0.0855325" \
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
            "0.149234, 0.169559, 0.215094, 0.328801, 0.578312, 1.07549, 2.00682", \
            "0.159311, 0.180185, 0.226726, 0.341729, 0.59215, 1.0898, 2.02137", \
            "0.180198, 0.201686, 0.248834, 0.365074, 0.616928, 1.11554, 2.04764", \
            "0.195126, 0.223203, 0.281753, 0.409335, 0.66159, 1.16097, 2.09364", \
            "0.20311, 0.24023, 0.31544, 0.47425, 0.76228, 1.26306, 2.19438", \
            "0.19391, 0.24205, 0.33914, 0.53929, 0.88679, 1.45356, 2.38675", \
            "0.13813, 0.20152, 0.32919, 0.59026, 1.0305, 1.71432, 2.77276" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.112332, 0.138155, 0.198514, 0.353487, 0.697022, 1.38338, 2.66999", \
            "0.112625, 0.138317, 0.198561, 0.353487, 0.69704, 1.38341, 2.66998", \
            "0.123325, 0.145831, 0.201165, 0.353652, 0.697014, 1.38339, 2.66997", \
            "0.171621, 0.193531, 0.242472, 0.374928, 0.699333, 1.38341, 2.66993", \
            "0.26458, 0.28641, 0.33817, 0.4712, 0.76047, 1.39746, 2.67", \
            "0.41095, 0.4364, 0.49378, 0.63371, 0.93305, 1.5149, 2.70385", \
            "0.63961, 0.67439, 0.75041, 0.9213, 1.24803, 1.85394, 2.94652" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.232456, 0.257349, 0.313659, 0.453683, 0.757996, 1.36091, 2.4878", \
            "0.241206, 0.266497, 0.323532, 0.46462, 0.769844, 1.37331, 2.50048", \
            "0.26852, 0.293827, 0.351103, 0.49303, 0.799513, 1.40402, 2.53185", \
            "0.339851, 0.365846, 0.421493, 0.56141, 0.86667, 1.47091, 2.59885", \
            "0.46745, 0.49943, 0.56846, 0.72552, 1.0299, 1.62846, 2.75259", \
            "0.65205, 0.69194, 0.77738, 0.96852, 1.32647, 1.93517, 3.04753", \
            "0.95241, 1.00417, 1.11429, 1.35692, 1.79779, 2.52271, 3.67044" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.178373, 0.210248, 0.283587, 0.470113, 0.882853, 1.70751, 3.25366", \
            "0.178375, 0.210243, 0.283588, 0.470127, 0.882852, 1.70755, 3.25367", \
            "0.17773, 0.209905, 0.28353, 0.470139, 0.882853, 1.70755, 3.25368", \
            "0.204479, 0.232153, 0.29806, 0.473734, 0.88286, 1.70755, 3.25367", \
            "0.27975, 0.31159, 0.38048, 0.53964, 0.90891, 1.7076, 3.25367", \
            "0.39183, 0.43038, 0.51146, 0.69328, 1.04791, 1.77374, 3.25604", \
            "0.57377, 0.62445, 0.72859, 0.95006, 1.35594, 2.06384, 3.41026" \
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
            "0.169951, 0.170757, 0.1717, 0.172511, 0.172966, 0.173205, 0.173329", \
            "0.166344, 0.16756, 0.169271, 0.171074, 0.172231, 0.172831, 0.173138", \
            "0.162817, 0.16386, 0.165739, 0.168437, 0.17067, 0.171986, 0.172686", \
            "0.164734, 0.164919, 0.165545, 0.167141, 0.169326, 0.171118, 0.172175", \
            "0.183879, 0.182478, 0.180181, 0.17722, 0.175134, 0.174236, 0.173974", \
            "0.233626, 0.230475, 0.224482, 0.214175, 0.202436, 0.19262, 0.185672", \
            "0.342621, 0.338056, 0.328719, 0.310091, 0.283331, 0.254895, 0.230255" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0129051, 0.0132168, 0.0136817, 0.0142568, 0.0147505, 0.0151423, 0.0154617", \
            "0.00889458, 0.00945211, 0.0103726, 0.0116256, 0.0126897, 0.0134318, 0.0139334", \
            "0.00573836, 0.00578445, 0.00685187, 0.00861214, 0.0104713, 0.0118712, 0.0127822", \
            "0.00885904, 0.00883881, 0.00850083, 0.00903711, 0.0101273, 0.0113343, 0.0123002", \
            "0.0288776, 0.0279251, 0.0260565, 0.0228257, 0.0193897, 0.0169548, 0.0155601", \
            "0.0774928, 0.0755584, 0.0714783, 0.0632343, 0.05172, 0.0402679, 0.0311689", \
            "0.184078, 0.181198, 0.174909, 0.161069, 0.138473, 0.110843, 0.0840557" \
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
            "0.101174, 0.121999, 0.168426, 0.28316, 0.533353, 1.03088, 1.96235", \
            "0.109277, 0.129876, 0.176561, 0.292352, 0.543662, 1.0419, 1.97377", \
            "0.135672, 0.159309, 0.20475, 0.319538, 0.571091, 1.06994, 2.00225", \
            "0.164926, 0.194841, 0.256417, 0.385577, 0.63424, 1.13173, 2.06363", \
            "0.20195, 0.24102, 0.32044, 0.48867, 0.78285, 1.2769, 2.20429", \
            "0.23403, 0.28515, 0.38784, 0.60026, 0.97122, 1.55137, 2.47349", \
            "0.24927, 0.31731, 0.45344, 0.731, 1.20129, 1.93556, 3.02348" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.111431, 0.137613, 0.198331, 0.35348, 0.697046, 1.38337, 2.66993", \
            "0.11028, 0.13693, 0.198095, 0.353461, 0.697012, 1.38334, 2.66996", \
            "0.130936, 0.151911, 0.204395, 0.352897, 0.697017, 1.3834, 2.66996", \
            "0.160315, 0.192756, 0.256157, 0.382307, 0.699131, 1.38341, 2.66986", \
            "0.21611, 0.25076, 0.32377, 0.48705, 0.7766, 1.39671, 2.66991", \
            "0.3119, 0.35496, 0.44084, 0.62444, 0.96855, 1.54547, 2.70322", \
            "0.46984, 0.52813, 0.64129, 0.86711, 1.26378, 1.93171, 3.01013" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.078786, 0.094563, 0.128964, 0.211049, 0.38558, 0.730091, 1.3734", \
            "0.095183, 0.110108, 0.143992, 0.226992, 0.403426, 0.749314, 1.39336", \
            "0.133649, 0.151056, 0.185042, 0.266881, 0.443927, 0.791143, 1.43621", \
            "0.183763, 0.209086, 0.258619, 0.356736, 0.53276, 0.87963, 1.52501", \
            "0.26635, 0.30179, 0.37056, 0.50668, 0.73274, 1.08259, 1.72542", \
            "0.39204, 0.44041, 0.53369, 0.7163, 1.01322, 1.45205, 2.10142", \
            "0.60299, 0.66924, 0.7967, 1.04477, 1.44326, 2.02597, 2.8482" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.056766, 0.075051, 0.116495, 0.221709, 0.455319, 0.922364, 1.79829", \
            "0.056841, 0.075101, 0.116513, 0.221719, 0.455298, 0.922439, 1.79833", \
            "0.0739, 0.08721, 0.121936, 0.221726, 0.45532, 0.9224, 1.79825", \
            "0.117035, 0.134823, 0.170839, 0.25081, 0.459237, 0.92244, 1.79832", \
            "0.16117, 0.1893, 0.24286, 0.34874, 0.54209, 0.94354, 1.79837", \
            "0.2464, 0.28583, 0.35944, 0.49965, 0.73008, 1.09199, 1.85167", \
            "0.38217, 0.43841, 0.54273, 0.73684, 1.04023, 1.49248, 2.16833" \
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
            "0.138643, 0.139864, 0.141459, 0.143008, 0.143952, 0.144437, 0.144684", \
            "0.135714, 0.136825, 0.138676, 0.141046, 0.142836, 0.143844, 0.14437", \
            "0.136773, 0.137036, 0.137798, 0.139497, 0.141509, 0.142985, 0.14385", \
            "0.146799, 0.145938, 0.144645, 0.143319, 0.14299, 0.143443, 0.14399", \
            "0.175646, 0.173469, 0.169537, 0.163182, 0.156408, 0.151412, 0.148453", \
            "0.233496, 0.229996, 0.223267, 0.211107, 0.195262, 0.179504, 0.166991", \
            "0.354221, 0.349334, 0.339515, 0.320212, 0.292024, 0.25917, 0.226996" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0380191, -0.0348653, -0.0302077, -0.0250989, -0.0221437, -0.020827, -0.0202278", \
            "-0.0398917, -0.0376806, -0.0335477, -0.0273495, -0.0222317, -0.019381, -0.017971", \
            "-0.0395626, -0.0384565, -0.0359825, -0.0309727, -0.0250466, -0.0206272, -0.0180367", \
            "-0.031253, -0.031366, -0.0312167, -0.0297024, -0.0260734, -0.0219304, -0.0188125", \
            "0.00250931, 0.000688703, -0.00271941, -0.0084471, -0.0146587, -0.0157002, -0.0153723", \
            "0.0685769, 0.0657553, 0.0600843, 0.0490529, 0.0335615, 0.0177189, 0.0038762", \
            "0.204617, 0.200878, 0.193125, 0.17688, 0.150685, 0.117417, 0.0831762" \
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
