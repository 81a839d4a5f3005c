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
    area : 35.49;
    cell_leakage_power : 3.19129;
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
      value : 4.27062;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1.25148;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 8.15855;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1.25242;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 7.19689;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1.25241;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.11538;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1.03256;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0126733;
      rise_capacitance : 0.0126582;
      fall_capacitance : 0.0126883;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0121281;
      rise_capacitance : 0.0121224;
      fall_capacitance : 0.0121339;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00965597;
      rise_capacitance : 0.0096563;
      fall_capacitance : 0.00965564;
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
            "0.081907, 0.099988, 0.137465, 0.225528, 0.414923, 0.79046, 1.49329", \
            "0.092264, 0.108675, 0.145155, 0.234458, 0.425635, 0.802374, 1.5058", \
            "0.105816, 0.12475, 0.164411, 0.252714, 0.4437, 0.821243, 1.52539", \
            "0.124264, 0.148306, 0.19533, 0.294874, 0.48672, 0.86084, 1.56323", \
            "0.1561, 0.18816, 0.24972, 0.37295, 0.58929, 0.96671, 1.65912", \
            "0.19813, 0.24026, 0.32076, 0.47876, 0.74276, 1.16354, 1.8625", \
            "0.25447, 0.31011, 0.41702, 0.62582, 0.96665, 1.48222, 2.26399" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.051182, 0.070699, 0.116644, 0.234477, 0.49567, 1.01761, 1.9961", \
            "0.052776, 0.071529, 0.11684, 0.234492, 0.495624, 1.01762, 1.99598", \
            "0.073337, 0.089757, 0.12784, 0.237167, 0.495678, 1.01762, 1.99593", \
            "0.116736, 0.132527, 0.170063, 0.26832, 0.506221, 1.01759, 1.99607", \
            "0.20245, 0.22166, 0.26375, 0.36211, 0.57882, 1.04742, 1.9974", \
            "0.32287, 0.34853, 0.40391, 0.52417, 0.74771, 1.18143, 2.05897", \
            "0.51979, 0.55452, 0.62986, 0.79108, 1.06788, 1.51761, 2.3313" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0866, 0.100089, 0.129787, 0.202007, 0.357379, 0.664339, 1.23774", \
            "0.095328, 0.108703, 0.138391, 0.210797, 0.366409, 0.673552, 1.24702", \
            "0.122364, 0.137264, 0.168145, 0.238605, 0.393013, 0.699393, 1.27246", \
            "0.156879, 0.176011, 0.215535, 0.300635, 0.45668, 0.75932, 1.32961", \
            "0.20403, 0.22926, 0.281, 0.39096, 0.58701, 0.90487, 1.4664", \
            "0.25709, 0.2899, 0.35694, 0.49811, 0.7446, 1.13612, 1.73559", \
            "0.32224, 0.36532, 0.45338, 0.63793, 0.95581, 1.44871, 2.18745" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.072772, 0.088993, 0.126442, 0.221967, 0.433714, 0.857016, 1.6505", \
            "0.072288, 0.088169, 0.126229, 0.221963, 0.433677, 0.857003, 1.65058", \
            "0.095194, 0.107877, 0.138735, 0.225328, 0.433686, 0.857002, 1.65059", \
            "0.135308, 0.153074, 0.189469, 0.269528, 0.451378, 0.857008, 1.65033", \
            "0.21384, 0.23761, 0.28374, 0.37929, 0.55965, 0.91317, 1.65552", \
            "0.33324, 0.3666, 0.42972, 0.55178, 0.75934, 1.11618, 1.77553", \
            "0.53599, 0.58443, 0.67529, 0.84555, 1.11179, 1.51877, 2.18589" \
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
            "0.155565, 0.160019, 0.165368, 0.169658, 0.171974, 0.173027, 0.173522", \
            "0.152704, 0.154978, 0.159109, 0.164903, 0.16941, 0.171885, 0.173126", \
            "0.158321, 0.158448, 0.159359, 0.162282, 0.166499, 0.169915, 0.172004", \
            "0.189872, 0.187433, 0.1836, 0.178898, 0.175855, 0.174858, 0.174709", \
            "0.280505, 0.275461, 0.265886, 0.249261, 0.229662, 0.212343, 0.199294", \
            "0.454695, 0.448, 0.434462, 0.407308, 0.367315, 0.322838, 0.281762", \
            "0.807692, 0.799525, 0.782559, 0.746417, 0.685646, 0.604198, 0.514643" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00643715, -0.00591615, -0.00516161, -0.00432764, -0.00371581, -0.0033165, -0.00302168", \
            "-0.00930326, -0.00889693, -0.0081437, -0.00701336, -0.0059969, -0.00532258, -0.00487893", \
            "-0.0010106, -0.00169038, -0.00271545, -0.00384723, -0.00457017, -0.00488176, -0.00498505", \
            "0.0322078, 0.0298411, 0.0254101, 0.0181782, 0.0105393, 0.00457444, 0.000640766", \
            "0.120418, 0.116232, 0.107662, 0.0909551, 0.0684398, 0.046362, 0.0286654", \
            "0.291214, 0.28559, 0.273563, 0.247825, 0.206973, 0.158366, 0.112193", \
            "0.641132, 0.634165, 0.618963, 0.584709, 0.524257, 0.439528, 0.343288" \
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
            "0.107241, 0.122428, 0.156682, 0.242437, 0.43066, 0.80573, 1.5083", \
            "0.116769, 0.132075, 0.166719, 0.253241, 0.442184, 0.817694, 1.52052", \
            "0.134852, 0.151645, 0.187606, 0.273343, 0.462058, 0.837693, 1.54064", \
            "0.166294, 0.185775, 0.226751, 0.320012, 0.50735, 0.8792, 1.57977", \
            "0.22972, 0.25437, 0.3052, 0.41466, 0.61925, 0.98948, 1.67858", \
            "0.32598, 0.35765, 0.42247, 0.55889, 0.80003, 1.20205, 1.88979", \
            "0.48687, 0.52811, 0.61256, 0.78904, 1.09316, 1.57126, 2.32133" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.077894, 0.09759, 0.143505, 0.261328, 0.522482, 1.04449, 2.02281", \
            "0.078416, 0.097896, 0.143609, 0.261322, 0.522494, 1.04442, 2.02297", \
            "0.094584, 0.110923, 0.151892, 0.263286, 0.522499, 1.04451, 2.02284", \
            "0.13802, 0.154303, 0.192436, 0.291095, 0.532001, 1.04449, 2.02294", \
            "0.22779, 0.24663, 0.28739, 0.3844, 0.6003, 1.07239, 2.02409", \
            "0.36149, 0.38626, 0.43842, 0.55183, 0.76936, 1.20104, 2.08276", \
            "0.58865, 0.62203, 0.69258, 0.84209, 1.10172, 1.53786, 2.34661" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.096483, 0.109937, 0.139573, 0.211712, 0.367026, 0.673959, 1.24734", \
            "0.099908, 0.113415, 0.143313, 0.215949, 0.371706, 0.67891, 1.25243", \
            "0.112861, 0.127286, 0.158183, 0.229899, 0.38487, 0.691633, 1.26493", \
            "0.128941, 0.146333, 0.182778, 0.263663, 0.420693, 0.7239, 1.29465", \
            "0.14303, 0.16537, 0.21188, 0.31216, 0.49452, 0.80939, 1.37144", \
            "0.14039, 0.16905, 0.22855, 0.35571, 0.58035, 0.94256, 1.5317", \
            "0.09828, 0.13545, 0.2128, 0.37759, 0.66505, 1.11421, 1.79517" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.072727, 0.088983, 0.126437, 0.22194, 0.433708, 0.857006, 1.65051", \
            "0.072762, 0.088552, 0.126233, 0.221959, 0.43371, 0.857012, 1.65048", \
            "0.092104, 0.105676, 0.137389, 0.225894, 0.433639, 0.857017, 1.65049", \
            "0.137259, 0.151635, 0.183323, 0.262344, 0.449565, 0.858351, 1.65053", \
            "0.22504, 0.24336, 0.28105, 0.36457, 0.53811, 0.90338, 1.65892", \
            "0.35924, 0.38473, 0.4356, 0.53938, 0.72489, 1.0703, 1.75117", \
            "0.59005, 0.62681, 0.69946, 0.8432, 1.07686, 1.44529, 2.09054" \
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
            "0.197605, 0.198303, 0.199232, 0.200165, 0.20076, 0.201075, 0.20125", \
            "0.193624, 0.194452, 0.195857, 0.197726, 0.199193, 0.200039, 0.200491", \
            "0.196756, 0.196631, 0.196686, 0.197341, 0.198485, 0.199451, 0.200061", \
            "0.228604, 0.226221, 0.222098, 0.216098, 0.210522, 0.206657, 0.204285", \
            "0.327651, 0.322702, 0.312834, 0.294454, 0.271113, 0.249357, 0.232367", \
            "0.520682, 0.5141, 0.500288, 0.471301, 0.426011, 0.373222, 0.324072", \
            "0.913759, 0.905736, 0.888483, 0.850349, 0.783849, 0.69045, 0.584339" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00506623, -0.00459186, -0.00393554, -0.00321878, -0.00270363, -0.0023526, -0.00208983", \
            "-0.00954339, -0.00892679, -0.00788023, -0.00643862, -0.00525356, -0.00449168, -0.00400579", \
            "-0.00302677, -0.00341655, -0.00393208, -0.00433695, -0.00444441, -0.00439007, -0.00428985", \
            "0.0318056, 0.0294945, 0.0252624, 0.0185059, 0.0113814, 0.0056922, 0.00180172", \
            "0.129256, 0.12473, 0.115564, 0.098038, 0.0748322, 0.0520289, 0.0334295", \
            "0.319779, 0.313544, 0.300279, 0.272191, 0.228352, 0.176768, 0.12762", \
            "0.710738, 0.702967, 0.68602, 0.648022, 0.58164, 0.489905, 0.38648" \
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
            "0.076721, 0.091934, 0.126322, 0.212314, 0.400738, 0.77591, 1.47857", \
            "0.089566, 0.104502, 0.138672, 0.224718, 0.413389, 0.788784, 1.49156", \
            "0.120208, 0.138066, 0.174308, 0.258778, 0.446372, 0.821253, 1.52375", \
            "0.16178, 0.185125, 0.232811, 0.334125, 0.52108, 0.89281, 1.59329", \
            "0.22211, 0.25416, 0.31887, 0.45275, 0.68508, 1.06109, 1.75436", \
            "0.29413, 0.33707, 0.42359, 0.60072, 0.89931, 1.36037, 2.06389", \
            "0.38953, 0.44732, 0.56381, 0.80173, 1.19807, 1.7919, 2.65878" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.077456, 0.09733, 0.143429, 0.261321, 0.522528, 1.04441, 2.02286", \
            "0.078154, 0.096941, 0.143257, 0.261309, 0.522537, 1.04441, 2.02299", \
            "0.101936, 0.116835, 0.155036, 0.263023, 0.522534, 1.04443, 2.02287", \
            "0.13675, 0.158225, 0.203721, 0.300614, 0.532018, 1.04441, 2.02291", \
            "0.20957, 0.23705, 0.29117, 0.40631, 0.62331, 1.07623, 2.02299", \
            "0.3183, 0.35612, 0.42855, 0.57099, 0.81954, 1.24795, 2.09358", \
            "0.49536, 0.54927, 0.65138, 0.84628, 1.15779, 1.6454, 2.44413" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.063294, 0.080737, 0.119118, 0.210462, 0.403203, 0.78388, 1.49589", \
            "0.076426, 0.09264, 0.129883, 0.221348, 0.41517, 0.796724, 1.50925", \
            "0.103712, 0.123615, 0.16349, 0.252156, 0.44494, 0.826503, 1.53926", \
            "0.13961, 0.165597, 0.217404, 0.323403, 0.51476, 0.89312, 1.60396", \
            "0.19131, 0.22578, 0.29429, 0.43351, 0.67183, 1.05342, 1.75649", \
            "0.25124, 0.29659, 0.39014, 0.57529, 0.87724, 1.34242, 2.05406", \
            "0.34435, 0.41471, 0.54526, 0.79327, 1.18975, 1.77815, 2.64555" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.066494, 0.085794, 0.130698, 0.245929, 0.501737, 1.01317, 1.97212", \
            "0.068728, 0.086349, 0.130699, 0.245928, 0.501727, 1.01322, 1.97209", \
            "0.095799, 0.109245, 0.14402, 0.247939, 0.501744, 1.01324, 1.97221", \
            "0.144324, 0.161832, 0.199746, 0.28828, 0.511716, 1.01324, 1.97214", \
            "0.22823, 0.25152, 0.30006, 0.40643, 0.60835, 1.04666, 1.97227", \
            "0.34807, 0.38024, 0.3647, 0.51606, 0.76992, 1.22679, 2.04686", \
            "0.37664, 0.44084, 0.55545, 0.76292, 1.08554, 1.58248, 2.36323" \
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
            "0.143029, 0.143772, 0.144861, 0.146061, 0.146873, 0.14731, 0.14754", \
            "0.142514, 0.142964, 0.143816, 0.145113, 0.146246, 0.14695, 0.147309", \
            "0.149724, 0.149126, 0.148324, 0.147632, 0.14743, 0.147501, 0.147606", \
            "0.17381, 0.171747, 0.168133, 0.16265, 0.157284, 0.15334, 0.150938", \
            "0.236005, 0.232209, 0.224871, 0.211756, 0.195411, 0.180128, 0.168196", \
            "0.356061, 0.350737, 0.339908, 0.318451, 0.287497, 0.253175, 0.221621", \
            "0.602258, 0.595395, 0.581054, 0.550804, 0.501736, 0.438915, 0.371833" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0341485, -0.0312016, -0.0268981, -0.0225317, -0.0200367, -0.0188967, -0.0183738", \
            "-0.0337346, -0.0322124, -0.029178, -0.0245696, -0.0207322, -0.0185321, -0.0174121", \
            "-0.0253097, -0.0255412, -0.0253701, -0.0237936, -0.0210848, -0.0187562, -0.0173157", \
            "0.00054561, -0.00142906, -0.00476941, -0.00926221, -0.0125266, -0.0140062, -0.0145956", \
            "0.065359, 0.0617528, 0.0548059, 0.0422757, 0.0267966, 0.013053, 0.00292614", \
            "0.188241, 0.183388, 0.189948, 0.169577, 0.138496, 0.0904258, 0.0596528", \
            "0.472668, 0.466442, 0.453655, 0.426686, 0.381391, 0.319056, 0.247358" \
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
