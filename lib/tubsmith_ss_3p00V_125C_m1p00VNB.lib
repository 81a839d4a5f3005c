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
            "0.320808, 0.31607, 0.306244, 0.286059, 0.255417, 0.220585, 0.188965" \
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
    area : 35.49;
    cell_leakage_power : 142.703;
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
      value : 1.43627;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 185.556;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1.33306;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 185.558;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 1.92441;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 185.558;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 439.084;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 141.174;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.011785;
      rise_capacitance : 0.0117731;
      fall_capacitance : 0.011797;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0112281;
      rise_capacitance : 0.0112337;
      fall_capacitance : 0.0112225;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00907843;
      rise_capacitance : 0.00907777;
      fall_capacitance : 0.0090791;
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
            "0.125743, 0.152027, 0.207362, 0.342752, 0.63877, 1.22864, 2.33379", \
            "0.134458, 0.160601, 0.217367, 0.35495, 0.652513, 1.24316, 2.34868", \
            "0.148065, 0.177, 0.23448, 0.373458, 0.673103, 1.26521, 2.37151", \
            "0.151371, 0.185743, 0.255167, 0.406393, 0.70624, 1.29934, 2.40647", \
            "0.1386, 0.18487, 0.27319, 0.45288, 0.78327, 1.37561, 2.48124", \
            "0.09756, 0.15856, 0.27374, 0.49852, 0.88225, 1.52574, 2.62752", \
            "-0.01345, 0.06783, 0.22097, 0.51563, 0.99568, 1.74232, 2.93698" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.079744, 0.110814, 0.183233, 0.368596, 0.779414, 1.60031, 3.13926", \
            "0.080435, 0.111142, 0.183295, 0.368604, 0.779416, 1.60031, 3.13922", \
            "0.096114, 0.121739, 0.187214, 0.36872, 0.779418, 1.60035, 3.13929", \
            "0.134241, 0.161592, 0.225824, 0.387671, 0.780651, 1.60031, 3.13926", \
            "0.21838, 0.24468, 0.30694, 0.46982, 0.82998, 1.60928, 3.13935", \
            "0.35008, 0.38159, 0.45133, 0.61679, 0.97757, 1.7003, 3.16016", \
            "0.55142, 0.59456, 0.68749, 0.88918, 1.26772, 1.991, 3.34625" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.170359, 0.196211, 0.253563, 0.394277, 0.698732, 1.3016, 2.42842", \
            "0.179076, 0.205331, 0.263407, 0.405088, 0.710271, 1.31353, 2.44057", \
            "0.213019, 0.238904, 0.296774, 0.4388, 0.744703, 1.34855, 2.47594", \
            "0.293038, 0.321776, 0.381186, 0.51987, 0.82386, 1.42676, 2.55364", \
            "0.42481, 0.46217, 0.53966, 0.70666, 1.01229, 1.60894, 2.7316", \
            "0.61463, 0.66247, 0.76124, 0.97256, 1.34929, 1.95862, 3.06918", \
            "0.92969, 0.99228, 1.1211, 1.39381, 1.87167, 2.62896, 3.77523" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.137377, 0.169041, 0.241973, 0.428016, 0.840502, 1.66517, 3.21131", \
            "0.13731, 0.168997, 0.241965, 0.428019, 0.8405, 1.66515, 3.21128", \
            "0.138125, 0.168691, 0.241457, 0.428007, 0.840503, 1.66511, 3.21131", \
            "0.177592, 0.203542, 0.264582, 0.433924, 0.84051, 1.66518, 3.21134", \
            "0.2488, 0.28485, 0.35812, 0.51535, 0.8714, 1.66521, 3.21134", \
            "0.35619, 0.40256, 0.49419, 0.68555, 1.03381, 1.73788, 3.21206", \
            "0.52916, 0.59256, 0.71495, 0.95835, 1.37839, 2.0699, 3.37907" \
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
            "0.124915, 0.127371, 0.12955, 0.131114, 0.131847, 0.132156, 0.132294", \
            "0.121259, 0.123575, 0.126681, 0.129657, 0.131382, 0.132186, 0.132558", \
            "0.118722, 0.120119, 0.122738, 0.126542, 0.129596, 0.131324, 0.132194", \
            "0.122441, 0.122506, 0.12312, 0.125111, 0.127949, 0.130208, 0.131575", \
            "0.143024, 0.141209, 0.138447, 0.135265, 0.133441, 0.133033, 0.133141", \
            "0.192264, 0.188623, 0.181992, 0.171253, 0.159777, 0.150636, 0.144325", \
            "0.297592, 0.292513, 0.282504, 0.263323, 0.237027, 0.210135, 0.187113" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00131395, 0.00168595, 0.00219297, 0.00276194, 0.00322654, 0.00358545, 0.00387686", \
            "-0.00276032, -0.00214806, -0.00119088, -5.22449e-06, 0.00092266, 0.00154044, 0.00196267", \
            "-0.00501793, -0.0045857, -0.003732, -0.00232179, -0.000913708, 0.000114548, 0.00077824", \
            "0.000461606, 0.000116079, -0.000360693, -0.000651167, -0.000393978, 0.000108372, 0.000585037", \
            "0.0229724, 0.0215231, 0.0187661, 0.0141941, 0.00949219, 0.00611403, 0.00407036", \
            "0.07159, 0.0691653, 0.0641496, 0.0543133, 0.0411247, 0.0285519, 0.0188954", \
            "0.175196, 0.171849, 0.164647, 0.149132, 0.124485, 0.0953391, 0.0680737" \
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
            "0.155738, 0.179388, 0.232864, 0.367304, 0.663132, 1.25303, 2.3582", \
            "0.166402, 0.190506, 0.244678, 0.379892, 0.676242, 1.2664, 2.3717", \
            "0.18549, 0.210034, 0.264716, 0.400853, 0.698083, 1.28883, 2.39445", \
            "0.198689, 0.228706, 0.292467, 0.43617, 0.73333, 1.3243, 2.43012", \
            "0.20951, 0.24724, 0.32454, 0.49291, 0.81434, 1.40284, 2.50644", \
            "0.2117, 0.2594, 0.35602, 0.55882, 0.92563, 1.55814, 2.65542", \
            "0.18192, 0.24411, 0.36926, 0.62713, 1.07204, 1.79377, 2.97342" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.112766, 0.143765, 0.215999, 0.401204, 0.811947, 1.63292, 3.17193", \
            "0.112989, 0.143884, 0.216024, 0.401203, 0.811945, 1.63292, 3.17193", \
            "0.122095, 0.150327, 0.218194, 0.401303, 0.81195, 1.63288, 3.17195", \
            "0.159725, 0.187919, 0.251066, 0.417662, 0.812952, 1.63292, 3.1719", \
            "0.24037, 0.26819, 0.33229, 0.49616, 0.85933, 1.64123, 3.17185", \
            "0.37128, 0.40375, 0.47398, 0.6408, 1.00263, 1.7293, 3.19193", \
            "0.58046, 0.62392, 0.71471, 0.91118, 1.28825, 2.01295, 3.37394" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.185803, 0.211537, 0.268725, 0.409274, 0.713634, 1.31644, 2.44324", \
            "0.19452, 0.220714, 0.278647, 0.420104, 0.725113, 1.32827, 2.45523", \
            "0.217981, 0.244099, 0.302345, 0.444756, 0.750893, 1.35484, 2.48229", \
            "0.273527, 0.301728, 0.362215, 0.50299, 0.80804, 1.41169, 2.53905", \
            "0.37142, 0.40566, 0.47764, 0.63784, 0.94763, 1.54591, 2.66961", \
            "0.5143, 0.55716, 0.64632, 0.83932, 1.19437, 1.80857, 2.92117", \
            "0.74549, 0.80114, 0.91628, 1.16159, 1.59556, 2.30333, 3.45488" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.137365, 0.169032, 0.241968, 0.428015, 0.840493, 1.66517, 3.21132", \
            "0.137303, 0.168993, 0.241954, 0.428002, 0.840496, 1.66517, 3.21132", \
            "0.138751, 0.16944, 0.24152, 0.427998, 0.840477, 1.66517, 3.21133", \
            "0.17088, 0.198424, 0.261572, 0.434959, 0.840486, 1.66519, 3.21128", \
            "0.2443, 0.27475, 0.34095, 0.50031, 0.86904, 1.66658, 3.21135", \
            "0.35743, 0.39486, 0.47233, 0.64549, 0.99812, 1.72923, 3.21713", \
            "0.54065, 0.59118, 0.69283, 0.90376, 1.28881, 1.99188, 3.35409" \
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
            "0.153173, 0.153477, 0.153828, 0.154159, 0.154388, 0.154546, 0.154655", \
            "0.150733, 0.151323, 0.152136, 0.152973, 0.153536, 0.153862, 0.154061", \
            "0.148432, 0.149023, 0.150029, 0.151436, 0.152567, 0.153254, 0.153651", \
            "0.150792, 0.150731, 0.150834, 0.151386, 0.152258, 0.152997, 0.153473", \
            "0.171029, 0.169409, 0.166666, 0.162829, 0.159467, 0.157257, 0.156001", \
            "0.2233, 0.219971, 0.21354, 0.202199, 0.188853, 0.177325, 0.168913", \
            "0.336885, 0.332238, 0.322647, 0.303174, 0.274439, 0.243225, 0.216034" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.000357629, -5.8667e-05, 0.000357955, 0.000835082, 0.00123662, 0.00156478, 0.00184164", \
            "-0.00433634, -0.00375269, -0.00286844, -0.00180517, -0.000992191, -0.000441359, -5.57392e-05", \
            "-0.0078136, -0.00722787, -0.00615944, -0.00453373, -0.00300949, -0.00195593, -0.00128493", \
            "-0.00391658, -0.00401632, -0.00405738, -0.00373788, -0.00299221, -0.00222102, -0.00162084", \
            "0.0185479, 0.0172061, 0.014727, 0.0107634, 0.00677281, 0.0038462, 0.00198025", \
            "0.0704983, 0.0679484, 0.0627529, 0.0528354, 0.039896, 0.0276294, 0.0179955", \
            "0.182697, 0.179062, 0.171292, 0.154767, 0.129047, 0.0991861, 0.0713022" \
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
            "0.109101, 0.132966, 0.186779, 0.321578, 0.617619, 1.20763, 2.31287", \
            "0.120418, 0.144397, 0.19854, 0.333862, 0.630319, 1.22056, 2.3259", \
            "0.151709, 0.176447, 0.229956, 0.365255, 0.661943, 1.2524, 2.35791", \
            "0.184572, 0.219812, 0.290552, 0.43443, 0.73019, 1.32011, 2.42539", \
            "0.21277, 0.26031, 0.35616, 0.55433, 0.88568, 1.4731, 2.5762", \
            "0.21463, 0.27743, 0.40346, 0.66214, 1.10168, 1.75829, 2.85688", \
            "0.15241, 0.23651, 0.40493, 0.74777, 1.32301, 2.19507, 3.42943" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.112054, 0.143334, 0.215853, 0.401203, 0.811959, 1.63292, 3.17183", \
            "0.111323, 0.142964, 0.215752, 0.401207, 0.811968, 1.63286, 3.17193", \
            "0.12788, 0.154081, 0.219089, 0.401037, 0.811957, 1.63292, 3.17191", \
            "0.169393, 0.204145, 0.268162, 0.422431, 0.811653, 1.63293, 3.17192", \
            "0.23927, 0.28023, 0.36352, 0.54107, 0.87538, 1.63627, 3.17197", \
            "0.3512, 0.40367, 0.50553, 0.71661, 1.09438, 1.76325, 3.18251", \
            "0.53401, 0.60664, 0.74359, 1.00949, 1.46479, 2.20013, 3.45069" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.10375, 0.134685, 0.201708, 0.363058, 0.711532, 1.40015, 2.68527", \
            "0.117463, 0.147369, 0.214563, 0.378425, 0.72956, 1.41972, 2.7056", \
            "0.160082, 0.1883, 0.252957, 0.416172, 0.769253, 1.46136, 2.74854", \
            "0.229094, 0.268548, 0.344569, 0.50499, 0.85614, 1.54876, 2.8367", \
            "0.34514, 0.39971, 0.50403, 0.70934, 1.06208, 1.74965, 3.03548", \
            "0.52096, 0.59354, 0.73161, 1.0008, 1.44289, 2.13314, 3.40939", \
            "0.83631, 0.93672, 1.12249, 1.4757, 2.0464, 2.90277, 4.1856" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.113217, 0.148403, 0.230253, 0.44049, 0.907517, 1.8416, 3.59303", \
            "0.113246, 0.148408, 0.230262, 0.440491, 0.907523, 1.84161, 3.59299", \
            "0.1237, 0.153679, 0.230261, 0.440494, 0.907531, 1.84158, 3.59303", \
            "0.175718, 0.20144, 0.2621, 0.446593, 0.90755, 1.84158, 3.59294", \
            "0.26457, 0.29907, 0.37172, 0.53136, 0.93053, 1.8416, 3.593", \
            "0.38878, 0.43369, 0.52662, 0.72568, 1.08708, 1.88934, 3.59301", \
            "0.41051, 0.49399, 0.64467, 0.928, 1.39929, 2.19897, 3.70064" \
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
            "0.112428, 0.112871, 0.113435, 0.11398, 0.114335, 0.114556, 0.114701", \
            "0.111171, 0.11171, 0.112499, 0.113393, 0.114021, 0.114395, 0.114616", \
            "0.111182, 0.111464, 0.112029, 0.112889, 0.113675, 0.114184, 0.114492", \
            "0.115748, 0.115337, 0.11482, 0.114437, 0.114395, 0.114516, 0.114656", \
            "0.13151, 0.129983, 0.127408, 0.123718, 0.120322, 0.118001, 0.116592", \
            "0.165437, 0.162665, 0.157526, 0.148957, 0.139153, 0.130709, 0.124623", \
            "0.238302, 0.234206, 0.226114, 0.21091, 0.190614, 0.169841, 0.152097" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0289092, -0.0262277, -0.0227858, -0.019822, -0.0183588, -0.0177297, -0.0174501", \
            "-0.0313563, -0.0292305, -0.0256559, -0.0212653, -0.0182991, -0.0168212, -0.0161193", \
            "-0.0315259, -0.0305373, -0.0283056, -0.0242293, -0.0201531, -0.0175188, -0.0161012", \
            "-0.0260622, -0.0262781, -0.0261979, -0.0247547, -0.0217341, -0.0187805, -0.0167837", \
            "-0.00826875, -0.00963671, -0.0119719, -0.0151178, -0.0169797, -0.0168786, -0.0160161", \
            "0.0280726, 0.0257713, 0.0213886, 0.0136031, 0.00430584, -0.00316994, -0.00774943", \
            "0.115642, 0.112342, 0.105789, 0.0928596, 0.0735025, 0.0427517, 0.0248074" \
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
