/* tubsmith_tt_3p30V_25C_0p30VNB.lib  tub-smith cells at tt_fbb */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_tt_3p30V_25C_0p30VNB) {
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
  voltage_map (VNB, 0.3);
  operating_conditions (tt_fbb) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt_fbb;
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
    cell_leakage_power : 1.66166;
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
      value : 2.71421;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.609103;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00625212;
      rise_capacitance : 0.0062523;
      fall_capacitance : 0.00625194;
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
            "0.03913, 0.055039, 0.090375, 0.178272, 0.371261, 0.756151, 1.47737", \
            "0.054374, 0.071563, 0.106085, 0.193911, 0.387179, 0.772294, 1.49363", \
            "0.077724, 0.102573, 0.146959, 0.234951, 0.427189, 0.811893, 1.53307", \
            "0.113074, 0.147493, 0.207954, 0.321599, 0.51523, 0.89734, 1.61694", \
            "0.17128, 0.21984, 0.30431, 0.4593, 0.70784, 1.09374, 1.80763", \
            "0.25532, 0.32101, 0.43525, 0.64294, 0.96828, 1.4487, 2.16719", \
            "0.39624, 0.4848, 0.63946, 0.92048, 1.35579, 1.98391, 2.87716" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.028066, 0.04853, 0.096216, 0.21884, 0.491381, 1.03643, 2.05852", \
            "0.037628, 0.053131, 0.096322, 0.218851, 0.491391, 1.03643, 2.05849", \
            "0.05852, 0.078653, 0.115754, 0.222369, 0.491347, 1.03646, 2.05852", \
            "0.091304, 0.117781, 0.166066, 0.264166, 0.500888, 1.0365, 2.05854", \
            "0.14848, 0.18666, 0.25175, 0.37502, 0.59252, 1.06326, 2.05849", \
            "0.23217, 0.28628, 0.37678, 0.53688, 0.79862, 1.22897, 2.11441", \
            "0.37178, 0.44865, 0.57738, 0.79941, 1.13485, 1.64437, 2.44726" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0388, 0.054539, 0.089433, 0.176143, 0.36655, 0.746301, 1.45796", \
            "0.049515, 0.067311, 0.101416, 0.188056, 0.37868, 0.758614, 1.4703", \
            "0.060883, 0.086203, 0.131592, 0.22023, 0.409693, 0.789003, 1.50043", \
            "0.071057, 0.105738, 0.167431, 0.284247, 0.4794, 0.85589, 1.56527", \
            "0.07447, 0.12284, 0.20798, 0.36626, 0.62217, 1.01211, 1.71528", \
            "0.05954, 0.12444, 0.23842, 0.4483, 0.78117, 1.27659, 2.00193", \
            "0.00334, 0.09026, 0.24328, 0.52432, 0.96527, 1.60877, 2.53023" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.024737, 0.043894, 0.08863, 0.20368, 0.459364, 0.970865, 1.92972", \
            "0.034711, 0.048939, 0.089196, 0.203669, 0.459357, 0.97086, 1.92984", \
            "0.055358, 0.075154, 0.111682, 0.209293, 0.459394, 0.970784, 1.92985", \
            "0.089148, 0.116206, 0.164139, 0.258999, 0.47475, 0.970774, 1.92981", \
            "0.14834, 0.18771, 0.25377, 0.37585, 0.58481, 1.01267, 1.92981", \
            "0.2357, 0.29179, 0.38428, 0.54563, 0.80313, 1.21277, 2.01739", \
            "0.38258, 0.46265, 0.59478, 0.82025, 1.15674, 1.65625, 2.41957" \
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
            "0.0499252, 0.0515798, 0.0535222, 0.0550898, 0.0558916, 0.0562479, 0.0564095", \
            "0.0515068, 0.0517227, 0.0526651, 0.0541727, 0.055311, 0.0559248, 0.0562118", \
            "0.0611734, 0.0595752, 0.0577299, 0.0564728, 0.0562021, 0.0562746, 0.0563439", \
            "0.0850214, 0.0816714, 0.0765598, 0.069904, 0.0643466, 0.0608022, 0.0588519", \
            "0.140612, 0.135514, 0.126646, 0.112415, 0.0962809, 0.0823679, 0.0722168", \
            "0.243983, 0.237359, 0.225098, 0.202905, 0.173253, 0.142072, 0.114754", \
            "0.452799, 0.444605, 0.428869, 0.398208, 0.351672, 0.29499, 0.236326" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0192471, -0.0176063, -0.0157024, -0.0141801, -0.0134016, -0.0130559, -0.0128988", \
            "-0.0180086, -0.0175522, -0.016452, -0.0149436, -0.0138756, -0.0133132, -0.0130361", \
            "-0.0087283, -0.010075, -0.0115323, -0.0124779, -0.0127211, -0.0127507, -0.0127542", \
            "0.0150368, 0.0119914, 0.00721082, 0.000989583, -0.00422262, -0.00768397, -0.00980085", \
            "0.0707167, 0.0660606, 0.0577413, 0.043959, 0.0282031, 0.0146358, 0.00464608", \
            "0.174264, 0.16825, 0.156882, 0.135693, 0.106449, 0.0755471, 0.0485807", \
            "0.383337, 0.375963, 0.361547, 0.33281, 0.287824, 0.231422, 0.172862" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 3.48296;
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
      value : 1.56372;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 5.45162;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 4.48999;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2.42649;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0127782;
      rise_capacitance : 0.0127785;
      fall_capacitance : 0.0127778;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0121926;
      rise_capacitance : 0.0122024;
      fall_capacitance : 0.0121827;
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
            "0.038221, 0.046571, 0.065095, 0.110162, 0.207421, 0.400282, 0.761171", \
            "0.052336, 0.062486, 0.08086, 0.125688, 0.22323, 0.416399, 0.777464", \
            "0.070019, 0.08482, 0.112747, 0.166379, 0.263135, 0.456009, 0.816983", \
            "0.092511, 0.113491, 0.152856, 0.22821, 0.349006, 0.54158, 0.90115", \
            "0.12221, 0.15208, 0.20802, 0.31462, 0.48368, 0.72952, 1.09243", \
            "0.15445, 0.19501, 0.2711, 0.41607, 0.64519, 0.97438, 1.43313", \
            "0.19151, 0.24647, 0.34981, 0.54708, 0.85888, 1.30549, 1.91993" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.024236, 0.034434, 0.058314, 0.119667, 0.255925, 0.528724, 1.0398", \
            "0.033771, 0.040738, 0.060562, 0.119604, 0.256005, 0.5286, 1.03997", \
            "0.054493, 0.065502, 0.087137, 0.133791, 0.257256, 0.528724, 1.03994", \
            "0.088909, 0.104461, 0.133164, 0.190081, 0.294864, 0.535555, 1.04011", \
            "0.14869, 0.17243, 0.21494, 0.29245, 0.41892, 0.62753, 1.06771", \
            "0.23599, 0.27062, 0.33255, 0.44291, 0.60877, 0.85565, 1.24545", \
            "0.38071, 0.4311, 0.52164, 0.68285, 0.91873, 1.24084, 1.70128" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.051259, 0.064396, 0.093688, 0.165241, 0.319737, 0.625978, 1.19879", \
            "0.062236, 0.074942, 0.102929, 0.173944, 0.3289, 0.635689, 1.2089", \
            "0.079029, 0.096632, 0.131164, 0.203346, 0.355925, 0.661663, 1.23456", \
            "0.102873, 0.126043, 0.170865, 0.262235, 0.422537, 0.72321, 1.29246", \
            "0.13731, 0.16915, 0.22984, 0.34945, 0.55257, 0.87518, 1.43411", \
            "0.17834, 0.2209, 0.30161, 0.45853, 0.71629, 1.1134, 1.71511", \
            "0.23276, 0.28977, 0.39785, 0.60705, 0.94539, 1.44911, 2.18989" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.039507, 0.055393, 0.092504, 0.187774, 0.399424, 0.822648, 1.61618", \
            "0.045128, 0.058707, 0.092835, 0.187784, 0.399387, 0.822597, 1.61619", \
            "0.064474, 0.081061, 0.113448, 0.19498, 0.399438, 0.822569, 1.61622", \
            "0.094905, 0.114882, 0.154793, 0.242127, 0.421072, 0.823074, 1.61604", \
            "0.15152, 0.17882, 0.22998, 0.33287, 0.5242, 0.88091, 1.62216", \
            "0.23536, 0.2731, 0.34244, 0.47373, 0.69456, 1.06933, 1.73843", \
            "0.37497, 0.42792, 0.52482, 0.70416, 0.98564, 1.41723, 2.11529" \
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
            "0.10793, 0.110501, 0.114383, 0.118467, 0.120918, 0.122053, 0.122525", \
            "0.109739, 0.110611, 0.11272, 0.116332, 0.119506, 0.121397, 0.122327", \
            "0.124724, 0.123384, 0.121746, 0.120714, 0.121291, 0.122159, 0.122723", \
            "0.165073, 0.161581, 0.155529, 0.146722, 0.13828, 0.132518, 0.128894", \
            "0.260742, 0.255376, 0.244971, 0.225933, 0.201891, 0.1785, 0.159815", \
            "0.439089, 0.432203, 0.418311, 0.390288, 0.347808, 0.298898, 0.251358", \
            "0.799375, 0.791001, 0.773724, 0.737126, 0.675476, 0.591389, 0.49734" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0344538, -0.0321827, -0.0286444, -0.0246182, -0.0220073, -0.0206926, -0.0200597", \
            "-0.0330561, -0.0324047, -0.0307256, -0.0274478, -0.0241126, -0.0219432, -0.0207596", \
            "-0.0170003, -0.0183346, -0.0202418, -0.0219397, -0.0220575, -0.0212937, -0.0205665", \
            "0.0241354, 0.0211436, 0.0156841, 0.00677465, -0.00255946, -0.00940574, -0.0135502", \
            "0.120331, 0.115804, 0.106925, 0.0899944, 0.0664179, 0.0419102, 0.0214762", \
            "0.299028, 0.293219, 0.281451, 0.257429, 0.219415, 0.171538, 0.122292", \
            "0.659665, 0.652555, 0.637884, 0.606758, 0.553658, 0.47808, 0.386305" \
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
            "0.048338, 0.05637, 0.074267, 0.118617, 0.215467, 0.408134, 0.768943", \
            "0.064915, 0.072651, 0.090281, 0.134559, 0.231481, 0.424209, 0.785124", \
            "0.091755, 0.103625, 0.127492, 0.176177, 0.272141, 0.464269, 0.824733", \
            "0.130025, 0.146258, 0.178925, 0.246192, 0.360378, 0.55093, 0.90968", \
            "0.1907, 0.21317, 0.25832, 0.35079, 0.50661, 0.74331, 1.10262", \
            "0.27545, 0.30538, 0.36558, 0.48865, 0.69476, 1.00426, 1.4502", \
            "0.41352, 0.45334, 0.53365, 0.69799, 0.97255, 1.38223, 1.96503" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.038102, 0.048379, 0.072229, 0.133561, 0.269895, 0.542506, 1.05358", \
            "0.044038, 0.052412, 0.07364, 0.133544, 0.269893, 0.542542, 1.05365", \
            "0.069658, 0.079221, 0.098358, 0.146176, 0.27096, 0.542533, 1.05357", \
            "0.109658, 0.122625, 0.148193, 0.201952, 0.306604, 0.54915, 1.05377", \
            "0.18047, 0.19985, 0.23645, 0.30734, 0.42935, 0.63812, 1.08041", \
            "0.28611, 0.31458, 0.36757, 0.46643, 0.6216, 0.86297, 1.2537", \
            "0.4654, 0.50722, 0.5852, 0.72895, 0.94532, 1.25025, 1.70214" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.060797, 0.074109, 0.103541, 0.175062, 0.329444, 0.635619, 1.20845", \
            "0.065227, 0.078356, 0.106988, 0.178639, 0.333993, 0.640961, 1.21426", \
            "0.073008, 0.088927, 0.121318, 0.193972, 0.347395, 0.653713, 1.22692", \
            "0.083756, 0.103875, 0.143672, 0.227485, 0.386335, 0.68771, 1.25764", \
            "0.09201, 0.11907, 0.17192, 0.27843, 0.46383, 0.77979, 1.33971", \
            "0.08621, 0.12184, 0.19141, 0.32994, 0.56127, 0.92458, 1.51272", \
            "0.04718, 0.09428, 0.18663, 0.37026, 0.67209, 1.12619, 1.80423" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.039579, 0.055419, 0.092481, 0.187739, 0.399412, 0.822616, 1.61622", \
            "0.044418, 0.058489, 0.093118, 0.187785, 0.39939, 0.822645, 1.61602", \
            "0.0664, 0.079541, 0.110458, 0.194472, 0.399474, 0.822652, 1.61624", \
            "0.104478, 0.119339, 0.151899, 0.232574, 0.417797, 0.824634, 1.61626", \
            "0.17229, 0.19198, 0.2325, 0.32102, 0.50122, 0.86969, 1.62503", \
            "0.27177, 0.29849, 0.35261, 0.46402, 0.66172, 1.02211, 1.71321", \
            "0.4373, 0.47391, 0.54844, 0.69915, 0.94904, 1.34323, 2.01903" \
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
            "0.145802, 0.146585, 0.147709, 0.148865, 0.149581, 0.149883, 0.149872", \
            "0.14613, 0.146316, 0.146839, 0.147805, 0.148671, 0.149157, 0.149246", \
            "0.16108, 0.159593, 0.157232, 0.154423, 0.152319, 0.151041, 0.150169", \
            "0.204306, 0.200875, 0.194486, 0.184068, 0.172823, 0.163867, 0.157891", \
            "0.309526, 0.304273, 0.29362, 0.272893, 0.244636, 0.216377, 0.192902", \
            "0.507633, 0.500905, 0.486769, 0.456918, 0.409298, 0.351451, 0.295068", \
            "0.909489, 0.90137, 0.883934, 0.845352, 0.777884, 0.682145, 0.570547" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0335498, -0.0309979, -0.0272163, -0.0232415, -0.0207945, -0.0195893, -0.019017", \
            "-0.0353201, -0.0341128, -0.0316093, -0.0274313, -0.0235611, -0.0211464, -0.0198616", \
            "-0.0204675, -0.0214563, -0.0226858, -0.0232749, -0.0223874, -0.020987, -0.019923", \
            "0.0242256, 0.0211484, 0.0156114, 0.00690281, -0.00187928, -0.00830679, -0.0123637", \
            "0.131344, 0.126504, 0.116963, 0.0988092, 0.0739691, 0.0485119, 0.0270713", \
            "0.331022, 0.324779, 0.312025, 0.285831, 0.244459, 0.192957, 0.140397", \
            "0.734357, 0.726734, 0.710832, 0.676772, 0.618441, 0.535624, 0.435987" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 40.95;
    cell_leakage_power : 4.49052;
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
      value : 6.98271;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1.85843;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 10.3898;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1.85935;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 10.3898;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1.85934;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.13745;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1.44727;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0125262;
      rise_capacitance : 0.0125157;
      fall_capacitance : 0.0125368;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.013315;
      rise_capacitance : 0.0133045;
      fall_capacitance : 0.0133254;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0157424;
      rise_capacitance : 0.0157426;
      fall_capacitance : 0.0157422;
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
            "0.098636, 0.111839, 0.141207, 0.213935, 0.372643, 0.688284, 1.27924", \
            "0.108663, 0.121831, 0.151538, 0.225206, 0.384897, 0.701187, 1.29246", \
            "0.128109, 0.143269, 0.175522, 0.248843, 0.408526, 0.725253, 1.31693", \
            "0.157096, 0.175992, 0.21501, 0.300294, 0.46265, 0.77648, 1.36644", \
            "0.20964, 0.23441, 0.28504, 0.39162, 0.58179, 0.90561, 1.48685", \
            "0.28479, 0.31699, 0.38266, 0.51919, 0.75421, 1.12821, 1.73111", \
            "0.40131, 0.44353, 0.53001, 0.70961, 1.01412, 1.47988, 2.17907" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074251, 0.090546, 0.128806, 0.227204, 0.445453, 0.881316, 1.69845", \
            "0.075059, 0.091054, 0.128983, 0.22722, 0.44543, 0.881376, 1.69857", \
            "0.094522, 0.107058, 0.139443, 0.230328, 0.445482, 0.881406, 1.69839", \
            "0.143624, 0.156237, 0.186539, 0.265078, 0.459045, 0.881428, 1.69858", \
            "0.23998, 0.25467, 0.28757, 0.36765, 0.5439, 0.92156, 1.70256", \
            "0.37788, 0.39773, 0.44111, 0.53866, 0.72474, 1.08021, 1.78568", \
            "0.6034, 0.63115, 0.69127, 0.82349, 1.05656, 1.43707, 2.10722" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.116647, 0.129547, 0.158598, 0.230381, 0.385668, 0.692685, 1.26614", \
            "0.122722, 0.135682, 0.164891, 0.23703, 0.392705, 0.700013, 1.27362", \
            "0.144835, 0.158159, 0.186739, 0.257716, 0.412558, 0.719383, 1.29272", \
            "0.177386, 0.193554, 0.22842, 0.307753, 0.4624, 0.76563, 1.33636", \
            "0.22022, 0.24102, 0.28537, 0.38402, 0.56802, 0.88246, 1.44419", \
            "0.26163, 0.28844, 0.34542, 0.47066, 0.69726, 1.06822, 1.66264", \
            "0.29602, 0.33118, 0.40587, 0.5691, 0.85988, 1.32019, 2.02322" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.094232, 0.110604, 0.148297, 0.244124, 0.456007, 0.879307, 1.67282", \
            "0.093929, 0.110426, 0.148259, 0.244124, 0.456046, 0.879308, 1.67288", \
            "0.108184, 0.122284, 0.155996, 0.246278, 0.456004, 0.879237, 1.67276", \
            "0.15038, 0.166112, 0.2004, 0.281585, 0.470589, 0.879664, 1.67274", \
            "0.23129, 0.25075, 0.29138, 0.38194, 0.56369, 0.929, 1.67942", \
            "0.35403, 0.38035, 0.43381, 0.54531, 0.74621, 1.10674, 1.78588", \
            "0.5593, 0.59692, 0.67227, 0.82427, 1.07626, 1.47468, 2.1488" \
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
            "0.212136, 0.213578, 0.215447, 0.217323, 0.218493, 0.219075, 0.219332", \
            "0.207022, 0.208358, 0.210692, 0.21393, 0.216523, 0.218016, 0.218738", \
            "0.209579, 0.209727, 0.210354, 0.212157, 0.214685, 0.216745, 0.218012", \
            "0.239444, 0.237404, 0.233942, 0.229137, 0.225098, 0.22274, 0.221443", \
            "0.33308, 0.328437, 0.319309, 0.302646, 0.281856, 0.262672, 0.24781", \
            "0.516848, 0.510498, 0.497274, 0.469911, 0.428048, 0.37993, 0.335028", \
            "0.891469, 0.88363, 0.866873, 0.830202, 0.767125, 0.680197, 0.582526" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0103119, 0.0106819, 0.0112584, 0.0119762, 0.0125584, 0.0129719, 0.0132891", \
            "0.00671953, 0.00717028, 0.00797334, 0.00921061, 0.0103828, 0.0112139, 0.0117757", \
            "0.0125531, 0.0123045, 0.0119325, 0.0115541, 0.0114352, 0.0115305, 0.0117008", \
            "0.0440418, 0.0423708, 0.0391175, 0.0334614, 0.0269831, 0.0215726, 0.0177971", \
            "0.134358, 0.130911, 0.123704, 0.109162, 0.0885654, 0.0671836, 0.0491508", \
            "0.313632, 0.308724, 0.29807, 0.274723, 0.236478, 0.189116, 0.142162", \
            "0.684133, 0.677872, 0.66401, 0.632219, 0.574952, 0.492641, 0.396085" \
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
            "0.10048, 0.114092, 0.143872, 0.216918, 0.375804, 0.691518, 1.28248", \
            "0.110289, 0.12363, 0.153639, 0.227752, 0.387812, 0.704294, 1.29566", \
            "0.129563, 0.144912, 0.177354, 0.250929, 0.411044, 0.728103, 1.31999", \
            "0.15823, 0.177192, 0.216355, 0.30204, 0.46481, 0.77904, 1.36934", \
            "0.21073, 0.23552, 0.2862, 0.39292, 0.58344, 0.9078, 1.48931", \
            "0.28582, 0.31805, 0.38375, 0.52034, 0.75552, 1.12985, 1.73331", \
            "0.4023, 0.44454, 0.53104, 0.71068, 1.01528, 1.48117, 2.18069" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074222, 0.090543, 0.128824, 0.227228, 0.445414, 0.881302, 1.69839", \
            "0.074925, 0.090959, 0.128947, 0.227238, 0.445471, 0.88143, 1.69837", \
            "0.094751, 0.107214, 0.139513, 0.230125, 0.445476, 0.88142, 1.69857", \
            "0.143811, 0.156483, 0.186934, 0.265384, 0.459089, 0.881487, 1.69858", \
            "0.23988, 0.25457, 0.28753, 0.36779, 0.54439, 0.92181, 1.70255", \
            "0.37769, 0.39755, 0.44092, 0.53853, 0.72483, 1.08074, 1.78574", \
            "0.60316, 0.6309, 0.69107, 0.82328, 1.05648, 1.4372, 2.10779" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.119474, 0.132428, 0.161561, 0.233448, 0.388814, 0.695869, 1.26935", \
            "0.125104, 0.138135, 0.167477, 0.239816, 0.395677, 0.703102, 1.27677", \
            "0.146951, 0.160395, 0.188929, 0.260117, 0.415226, 0.722263, 1.29572", \
            "0.178916, 0.195141, 0.230137, 0.309782, 0.46474, 0.76827, 1.33921", \
            "0.2215, 0.24231, 0.28673, 0.38553, 0.56985, 0.88477, 1.44677", \
            "0.26277, 0.28959, 0.34662, 0.47195, 0.6987, 1.06998, 1.66496", \
            "0.29707, 0.33226, 0.40698, 0.57026, 0.86112, 1.32158, 2.02494" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.094224, 0.110602, 0.148286, 0.244102, 0.456002, 0.87938, 1.67292", \
            "0.093963, 0.110456, 0.148269, 0.244125, 0.456006, 0.879282, 1.67291", \
            "0.108249, 0.122344, 0.15605, 0.246259, 0.456005, 0.879339, 1.67287", \
            "0.150453, 0.166226, 0.20069, 0.281839, 0.470757, 0.879548, 1.67289", \
            "0.23111, 0.25061, 0.29128, 0.38205, 0.56417, 0.92911, 1.67953", \
            "0.35376, 0.38006, 0.43357, 0.54515, 0.74631, 1.10724, 1.78602", \
            "0.55898, 0.59658, 0.67196, 0.82401, 1.07608, 1.47483, 2.14931" \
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
            "0.214793, 0.216786, 0.21925, 0.221551, 0.222963, 0.223653, 0.22394", \
            "0.209307, 0.21089, 0.213676, 0.217538, 0.220636, 0.222409, 0.22328", \
            "0.211667, 0.211927, 0.212791, 0.215089, 0.21822, 0.220759, 0.222323", \
            "0.241613, 0.239608, 0.236254, 0.231676, 0.228109, 0.226292, 0.225424", \
            "0.335296, 0.330668, 0.32158, 0.30502, 0.284475, 0.265683, 0.251263", \
            "0.519066, 0.512726, 0.499523, 0.472213, 0.430458, 0.382578, 0.338052", \
            "0.893684, 0.885848, 0.869105, 0.83246, 0.769442, 0.682604, 0.585187" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00978205, 0.0102299, 0.0109279, 0.0117977, 0.012488, 0.0129623, 0.0133075", \
            "0.00552833, 0.00608072, 0.00708044, 0.00861459, 0.0100563, 0.0110637, 0.0117176", \
            "0.010814, 0.0106446, 0.0104367, 0.0103741, 0.0106547, 0.0110809, 0.0114675", \
            "0.0420287, 0.040401, 0.03724, 0.0318044, 0.0256957, 0.0206939, 0.0172792", \
            "0.132217, 0.128789, 0.121626, 0.107194, 0.08683, 0.0658228, 0.0481691", \
            "0.311437, 0.306541, 0.295909, 0.272618, 0.234494, 0.187368, 0.140777", \
            "0.681914, 0.675657, 0.661808, 0.630046, 0.572838, 0.490649, 0.394314" \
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
            "0.068281, 0.081616, 0.111612, 0.185462, 0.345154, 0.661367, 1.25263", \
            "0.080465, 0.0929, 0.121845, 0.195222, 0.355335, 0.67215, 1.26385", \
            "0.1103, 0.125525, 0.157771, 0.228538, 0.385993, 0.701633, 1.29294", \
            "0.158974, 0.178299, 0.217845, 0.303404, 0.46182, 0.77156, 1.35888", \
            "0.24413, 0.27043, 0.32337, 0.43293, 0.62619, 0.94463, 1.51975", \
            "0.3711, 0.40621, 0.47657, 0.62014, 0.86298, 1.24504, 1.83991", \
            "0.58895, 0.63601, 0.73037, 0.92215, 1.2414, 1.7227, 2.43886" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.073509, 0.090105, 0.128697, 0.227243, 0.445464, 0.881295, 1.69857", \
            "0.075296, 0.09048, 0.12825, 0.227182, 0.445438, 0.88143, 1.69858", \
            "0.099791, 0.111489, 0.142635, 0.230984, 0.44541, 0.881365, 1.69856", \
            "0.122659, 0.14127, 0.181876, 0.268972, 0.459895, 0.881311, 1.69855", \
            "0.18337, 0.20619, 0.25218, 0.35216, 0.5472, 0.92358, 1.7002", \
            "0.27568, 0.3065, 0.36677, 0.48797, 0.70309, 1.08432, 1.78917", \
            "0.428, 0.47095, 0.5542, 0.71721, 0.98308, 1.40441, 2.1127" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.047638, 0.056176, 0.075251, 0.121293, 0.21879, 0.40976, 0.766109", \
            "0.060942, 0.06944, 0.087562, 0.133088, 0.230997, 0.422571, 0.779324", \
            "0.074605, 0.087567, 0.113256, 0.165057, 0.261795, 0.45296, 0.809653", \
            "0.08458, 0.102498, 0.137571, 0.20952, 0.329199, 0.5206, 0.87539", \
            "0.09574, 0.121, 0.17004, 0.26697, 0.42657, 0.668, 1.0289", \
            "0.09452, 0.12875, 0.19502, 0.32514, 0.53653, 0.84941, 1.30105", \
            "0.06475, 0.11109, 0.2008, 0.37661, 0.66057, 1.07542, 1.66068" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.032402, 0.042253, 0.064818, 0.122522, 0.250429, 0.506369, 0.986096", \
            "0.037134, 0.045162, 0.065595, 0.12252, 0.250446, 0.506409, 0.985931", \
            "0.061228, 0.070438, 0.08992, 0.134987, 0.251833, 0.506452, 0.986092", \
            "0.084346, 0.098902, 0.126726, 0.192018, 0.291726, 0.515995, 0.98624", \
            "0.14203, 0.16357, 0.20365, 0.2793, 0.4045, 0.6082, 1.02439", \
            "0.22685, 0.2578, 0.31502, 0.42055, 0.5836, 0.8287, 1.20868", \
            "0.36793, 0.41242, 0.49472, 0.6462, 0.87407, 1.19179, 1.64878" \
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
            "0.172746, 0.174441, 0.17721, 0.180646, 0.183159, 0.184516, 0.185172", \
            "0.172859, 0.173438, 0.174824, 0.177654, 0.180827, 0.183074, 0.184348", \
            "0.188754, 0.187594, 0.185741, 0.183731, 0.183143, 0.183721, 0.184447", \
            "0.232342, 0.229487, 0.224168, 0.215138, 0.204912, 0.19691, 0.192004", \
            "0.33682, 0.332211, 0.323051, 0.305521, 0.280869, 0.254161, 0.230976", \
            "0.5333, 0.527142, 0.514459, 0.488458, 0.447961, 0.397142, 0.34334", \
            "0.932052, 0.924311, 0.908055, 0.873202, 0.814299, 0.732685, 0.634596" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.047455, -0.0443737, -0.0391153, -0.032436, -0.0278548, -0.0255828, -0.024508", \
            "-0.0448387, -0.0432779, -0.0400897, -0.0343971, -0.0286999, -0.0249397, -0.0228812", \
            "-0.0314324, -0.0315706, -0.0314153, -0.0299818, -0.0270013, -0.0240353, -0.0220193", \
            "0.0157846, 0.0130867, 0.00806331, -0.00256735, -0.00812341, -0.0118988, -0.0143156", \
            "0.134259, 0.12983, 0.120862, 0.10315, 0.0778627, 0.0509424, 0.0241572", \
            "0.355982, 0.350231, 0.338215, 0.312726, 0.270902, 0.21695, 0.160166", \
            "0.804036, 0.797034, 0.782176, 0.749475, 0.691542, 0.6063, 0.500518" \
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
