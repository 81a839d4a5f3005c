/* tubsmith_ff_3p60V_125C_0p30VNB.lib  tub-smith cells at ff_hot_fbb */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_ff_3p60V_125C_0p30VNB) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.6;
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
  voltage_map (VDD, 3.6);
  voltage_map (VSS, 0);
  voltage_map (VNB, 0.3);
  operating_conditions (ff_hot_fbb) {
    process : 1;
    voltage : 3.6;
    temperature : 125;
  }
  default_operating_conditions : ff_hot_fbb;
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
    cell_leakage_power : 2118.15;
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
      value : 3505.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 730.682;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00661835;
      rise_capacitance : 0.00661839;
      fall_capacitance : 0.00661831;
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
            "0.038567, 0.053752, 0.087463, 0.171399, 0.355831, 0.723746, 1.41318", \
            "0.052604, 0.069564, 0.102393, 0.186098, 0.37064, 0.738634, 1.42812", \
            "0.071455, 0.096393, 0.140363, 0.225035, 0.408165, 0.775453, 1.46462", \
            "0.096983, 0.131789, 0.192715, 0.305303, 0.49171, 0.85573, 1.54273", \
            "0.13378, 0.18257, 0.2679, 0.42415, 0.67017, 1.04216, 1.72204", \
            "0.17979, 0.24509, 0.35972, 0.56949, 0.89695, 1.37153, 2.06352", \
            "0.24642, 0.33322, 0.48672, 0.76885, 1.20861, 1.84015, 2.72188" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.026997, 0.046655, 0.09248, 0.210295, 0.472151, 0.995812, 1.97753", \
            "0.037963, 0.052147, 0.092926, 0.210322, 0.472146, 0.995773, 1.97767", \
            "0.062366, 0.08141, 0.115841, 0.215411, 0.472165, 0.995838, 1.97761", \
            "0.101732, 0.128044, 0.174189, 0.265122, 0.485844, 0.99586, 1.97757", \
            "0.17161, 0.21058, 0.27592, 0.39407, 0.59517, 1.03334, 1.97774", \
            "0.27734, 0.33287, 0.42553, 0.58574, 0.83429, 1.23126, 2.05577", \
            "0.4613, 0.53911, 0.67147, 0.89844, 1.23237, 1.71349, 2.45379" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.042088, 0.059275, 0.097479, 0.192323, 0.400347, 0.81513, 1.59229", \
            "0.054137, 0.072044, 0.109142, 0.203634, 0.411754, 0.826664, 1.60393", \
            "0.068974, 0.09489, 0.141615, 0.235707, 0.441987, 0.855783, 1.63252", \
            "0.086732, 0.122168, 0.185233, 0.305014, 0.512, 0.92161, 1.69519", \
            "0.10692, 0.15608, 0.2429, 0.40462, 0.66661, 1.07918, 1.84365", \
            "0.12289, 0.18839, 0.30406, 0.51799, 0.85811, 1.36522, 2.13346", \
            "0.12943, 0.21637, 0.37053, 0.6557, 1.10531, 1.76273, 2.70568" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.027925, 0.049491, 0.099926, 0.229665, 0.518022, 1.09476, 2.17601", \
            "0.036837, 0.053641, 0.099981, 0.229653, 0.518014, 1.09476, 2.176", \
            "0.060691, 0.081843, 0.121173, 0.233772, 0.51801, 1.09471, 2.17597", \
            "0.099388, 0.127971, 0.178595, 0.281202, 0.530025, 1.09477, 2.17597", \
            "0.16865, 0.2102, 0.28003, 0.40863, 0.63517, 1.12866, 2.17612", \
            "0.27382, 0.33251, 0.43007, 0.60058, 0.87158, 1.31949, 2.24763", \
            "0.45694, 0.53893, 0.6771, 0.91514, 1.27044, 1.79604, 2.63211" \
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
            "0.0634907, 0.0654464, 0.067655, 0.0693884, 0.0702529, 0.0706321, 0.0707767", \
            "0.0663915, 0.0665142, 0.0674223, 0.0688444, 0.0698782, 0.0704159, 0.0706685", \
            "0.0812835, 0.0788398, 0.0759068, 0.0734553, 0.072167, 0.0715528, 0.0712439", \
            "0.117625, 0.112687, 0.104995, 0.094795, 0.0858494, 0.0795973, 0.0758144", \
            "0.201962, 0.194622, 0.181623, 0.160297, 0.135804, 0.114237, 0.0979512", \
            "0.358411, 0.349028, 0.331392, 0.298792, 0.254273, 0.207086, 0.16523", \
            "0.674006, 0.662584, 0.640317, 0.596145, 0.527537, 0.442348, 0.35375" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0251742, -0.0231723, -0.0207336, -0.0187185, -0.0176721, -0.0172024, -0.0169903", \
            "-0.0224969, -0.0221603, -0.0210712, -0.0193958, -0.0181486, -0.0174707, -0.0171379", \
            "-0.00773218, -0.00981893, -0.0123661, -0.0145374, -0.0156567, -0.0161919, -0.0164676", \
            "0.0287271, 0.0244248, 0.0174331, 0.00773136, -0.00106433, -0.00727978, -0.0112096", \
            "0.113292, 0.106907, 0.0953156, 0.0754402, 0.051478, 0.0297472, 0.0131809", \
            "0.269995, 0.261865, 0.246335, 0.216811, 0.174548, 0.127735, 0.0851816", \
            "0.58589, 0.576033, 0.556592, 0.517321, 0.454461, 0.372769, 0.284367" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 4413.85;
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
      value : 2008.76;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 7044.04;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 5756.94;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2845.68;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0135104;
      rise_capacitance : 0.0135111;
      fall_capacitance : 0.0135098;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0129325;
      rise_capacitance : 0.0129361;
      fall_capacitance : 0.0129289;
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
            "0.037668, 0.045816, 0.063544, 0.10646, 0.199347, 0.383646, 0.728657", \
            "0.050941, 0.060877, 0.078637, 0.121237, 0.214202, 0.398662, 0.743764", \
            "0.062833, 0.077921, 0.106125, 0.159289, 0.251785, 0.435642, 0.780383", \
            "0.071979, 0.093445, 0.133843, 0.210701, 0.331151, 0.51613, 0.85895", \
            "0.07228, 0.10254, 0.15964, 0.26913, 0.44208, 0.68804, 1.0387", \
            "0.05174, 0.09237, 0.1692, 0.31711, 0.5526, 0.88933, 1.34848", \
            "-0.01506, 0.03912, 0.14208, 0.34113, 0.65957, 1.11869, 1.74741" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.023322, 0.033111, 0.056042, 0.115017, 0.246027, 0.508052, 0.9993", \
            "0.034022, 0.040301, 0.058781, 0.114995, 0.245994, 0.507985, 0.999173", \
            "0.057877, 0.068543, 0.089057, 0.132342, 0.248285, 0.508015, 0.999247", \
            "0.099195, 0.114937, 0.14337, 0.197516, 0.29394, 0.518773, 0.99925", \
            "0.173563, 0.19807, 0.24141, 0.31863, 0.43869, 0.63027, 1.03865", \
            "0.28645, 0.32245, 0.38655, 0.49912, 0.6636, 0.89686, 1.25359", \
            "0.48158, 0.53362, 0.62774, 0.79463, 1.03455, 1.35293, 1.78714" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.058545, 0.073454, 0.106902, 0.188812, 0.365284, 0.714678, 1.36804", \
            "0.069998, 0.083606, 0.115392, 0.196316, 0.373109, 0.723095, 1.37688", \
            "0.092151, 0.110656, 0.147304, 0.225929, 0.399114, 0.747203, 1.40026", \
            "0.12764, 0.151767, 0.198482, 0.29424, 0.46757, 0.80825, 1.45575", \
            "0.18787, 0.22083, 0.28374, 0.40804, 0.61992, 0.9658, 1.59816", \
            "0.27587, 0.31964, 0.40288, 0.56533, 0.83292, 1.24671, 1.89079", \
            "0.4246, 0.48278, 0.59353, 0.80895, 1.15898, 1.68174, 2.45305" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.047494, 0.06621, 0.109855, 0.221975, 0.471073, 0.969124, 1.90313", \
            "0.051593, 0.068127, 0.109855, 0.221996, 0.471069, 0.969219, 1.90307", \
            "0.074467, 0.093224, 0.127669, 0.226707, 0.47106, 0.969235, 1.90305", \
            "0.108496, 0.130219, 0.173982, 0.269806, 0.486774, 0.96919, 1.90324", \
            "0.17486, 0.20399, 0.25914, 0.37117, 0.58336, 1.01336, 1.9046", \
            "0.27607, 0.31577, 0.38969, 0.53126, 0.77143, 1.18976, 1.99668", \
            "0.45109, 0.50494, 0.60658, 0.79818, 1.10201, 1.57127, 2.35138" \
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
            "0.13679, 0.140263, 0.144884, 0.149287, 0.151908, 0.153095, 0.153546", \
            "0.141785, 0.14268, 0.144795, 0.148328, 0.151299, 0.153008, 0.153797", \
            "0.16441, 0.162448, 0.159864, 0.157308, 0.156312, 0.155854, 0.155488", \
            "0.224332, 0.219368, 0.210643, 0.197632, 0.184148, 0.173886, 0.166752", \
            "0.36615, 0.358558, 0.343749, 0.316318, 0.280981, 0.245654, 0.216462", \
            "0.630142, 0.620501, 0.600894, 0.560952, 0.499598, 0.42778, 0.356779", \
            "1.16296, 1.15137, 1.12725, 1.07558, 0.987562, 0.865919, 0.727878" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0457161, -0.0431103, -0.0387823, -0.033544, -0.0300157, -0.0282215, -0.0273534", \
            "-0.0428299, -0.0422073, -0.0404092, -0.0366047, -0.0325043, -0.0297497, -0.028222", \
            "-0.0179338, -0.0199058, -0.0229543, -0.0262895, -0.0277523, -0.0276759, -0.0273021", \
            "0.0437345, 0.0396283, 0.0319957, 0.0190125, 0.00438625, -0.00730277, -0.0150164", \
            "0.186633, 0.180555, 0.168546, 0.145225, 0.111534, 0.0746276, 0.0422761", \
            "0.451264, 0.44355, 0.427837, 0.395435, 0.34313, 0.274892, 0.20151", \
            "0.984582, 0.975233, 0.955836, 0.914343, 0.842729, 0.738708, 0.608219" \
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
            "0.047126, 0.054862, 0.072044, 0.114474, 0.207095, 0.39131, 0.736243", \
            "0.062619, 0.070345, 0.087105, 0.129368, 0.221923, 0.406144, 0.751044", \
            "0.084211, 0.09633, 0.120427, 0.168762, 0.260067, 0.443333, 0.787793", \
            "0.110348, 0.127114, 0.160729, 0.229043, 0.342397, 0.52487, 0.86694", \
            "0.1446, 0.16757, 0.21385, 0.30874, 0.46726, 0.70253, 1.04868", \
            "0.18302, 0.21307, 0.27385, 0.39918, 0.61015, 0.92461, 1.3678", \
            "0.23166, 0.27077, 0.35021, 0.51487, 0.79367, 1.21241, 1.80457" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.037877, 0.047751, 0.070712, 0.129713, 0.260761, 0.522783, 1.01391", \
            "0.045382, 0.052979, 0.072723, 0.129686, 0.260784, 0.522772, 1.01395", \
            "0.076579, 0.085346, 0.103095, 0.145908, 0.262903, 0.522795, 1.01389", \
            "0.127443, 0.139807, 0.163693, 0.212734, 0.30721, 0.533271, 1.01389", \
            "0.22096, 0.24001, 0.27558, 0.34278, 0.45418, 0.64267, 1.05243", \
            "0.36698, 0.39535, 0.44791, 0.54438, 0.69159, 0.91136, 1.26395", \
            "0.62725, 0.66871, 0.74633, 0.8891, 1.10021, 1.38909, 1.80006" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.069251, 0.084456, 0.118233, 0.200243, 0.376623, 0.72593, 1.3793", \
            "0.07372, 0.08801, 0.120539, 0.202354, 0.379739, 0.730015, 1.38396", \
            "0.085498, 0.102449, 0.137517, 0.217243, 0.391359, 0.740233, 1.39364", \
            "0.105662, 0.126627, 0.168587, 0.258309, 0.43167, 0.77268, 1.42065", \
            "0.13429, 0.16203, 0.2169, 0.32914, 0.52741, 0.87099, 1.50215", \
            "0.16518, 0.20122, 0.27252, 0.41668, 0.66111, 1.05009, 1.68927", \
            "0.19937, 0.24633, 0.33975, 0.52851, 0.84363, 1.3243, 2.05042" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.047567, 0.066233, 0.10986, 0.221963, 0.471035, 0.969184, 1.90316", \
            "0.051465, 0.068388, 0.110091, 0.221996, 0.471092, 0.969143, 1.90315", \
            "0.076744, 0.091844, 0.126702, 0.227413, 0.471088, 0.969246, 1.90311", \
            "0.121501, 0.138171, 0.174986, 0.26677, 0.486929, 0.96981, 1.90321", \
            "0.20454, 0.22603, 0.27091, 0.37013, 0.57506, 1.01106, 1.90826", \
            "0.33199, 0.35994, 0.41826, 0.54135, 0.7627, 1.17191, 1.99004", \
            "0.55924, 0.59343, 0.66892, 0.83067, 1.10675, 1.54781, 2.31407" \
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
            "0.18557, 0.186439, 0.187626, 0.18884, 0.189591, 0.189925, 0.189943", \
            "0.187458, 0.187471, 0.187749, 0.188355, 0.18892, 0.189219, 0.189259", \
            "0.210606, 0.208337, 0.204643, 0.199789, 0.195711, 0.192997, 0.191202", \
            "0.276123, 0.270995, 0.261467, 0.245799, 0.228354, 0.214086, 0.204159", \
            "0.435226, 0.427367, 0.411484, 0.380744, 0.338623, 0.295684, 0.259773", \
            "0.734412, 0.724394, 0.703335, 0.658953, 0.588484, 0.502405, 0.417443", \
            "1.34073, 1.32872, 1.30289, 1.24564, 1.14551, 1.00397, 0.838226" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0453798, -0.04231, -0.0374404, -0.0320034, -0.0286302, -0.026967, -0.0261741", \
            "-0.0465878, -0.0452355, -0.0423101, -0.0371707, -0.0321962, -0.0290117, -0.0272943", \
            "-0.0222831, -0.0239612, -0.026331, -0.0283933, -0.0285549, -0.0276207, -0.0267327", \
            "0.0465266, 0.0421791, 0.0341343, 0.0207817, 0.00623453, -0.00538676, -0.0131865", \
            "0.208935, 0.202341, 0.189191, 0.16357, 0.126939, 0.0873619, 0.0525015", \
            "0.510585, 0.502214, 0.484949, 0.448974, 0.390739, 0.315376, 0.23495", \
            "1.11903, 1.10893, 1.08769, 1.04162, 0.961472, 0.844936, 0.699748" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 35.49;
    cell_leakage_power : 4208.55;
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
      value : 5514.06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1515.23;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 10549.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1521.28;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 9262.17;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1521.27;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 2720.38;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1064.68;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0134132;
      rise_capacitance : 0.013405;
      fall_capacitance : 0.0134214;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0128749;
      rise_capacitance : 0.0128696;
      fall_capacitance : 0.0128801;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0102461;
      rise_capacitance : 0.0102462;
      fall_capacitance : 0.010246;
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
            "0.077611, 0.094906, 0.132311, 0.217114, 0.396196, 0.751305, 1.41582", \
            "0.089876, 0.105611, 0.140289, 0.224741, 0.405392, 0.761544, 1.42662", \
            "0.100096, 0.118782, 0.156933, 0.240713, 0.420542, 0.776853, 1.44225", \
            "0.108391, 0.13232, 0.179362, 0.277104, 0.4592, 0.8109, 1.47346", \
            "0.11535, 0.14662, 0.20789, 0.33203, 0.54687, 0.90656, 1.557", \
            "0.10992, 0.15011, 0.22908, 0.38771, 0.6553, 1.07423, 1.74118", \
            "0.07042, 0.1223, 0.22524, 0.43234, 0.77704, 1.30122, 2.08169" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050685, 0.069197, 0.113007, 0.225738, 0.475715, 0.97513, 1.91151", \
            "0.052336, 0.070072, 0.113233, 0.225762, 0.475714, 0.975174, 1.91156", \
            "0.077925, 0.092804, 0.127157, 0.229647, 0.475698, 0.975196, 1.91157", \
            "0.133264, 0.14787, 0.182095, 0.270826, 0.490672, 0.975327, 1.91164", \
            "0.23933, 0.25796, 0.29885, 0.39247, 0.58939, 1.01875, 1.91558", \
            "0.39452, 0.41982, 0.47474, 0.5939, 0.80889, 1.20266, 2.00569", \
            "0.65814, 0.6923, 0.76728, 0.9295, 1.20661, 1.64093, 2.37936" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.102586, 0.117655, 0.151097, 0.232967, 0.409732, 0.759505, 1.41323", \
            "0.110165, 0.125082, 0.158426, 0.240394, 0.417377, 0.767324, 1.42113", \
            "0.140221, 0.155896, 0.187933, 0.267488, 0.442487, 0.791093, 1.44418", \
            "0.185471, 0.205112, 0.246014, 0.335369, 0.50652, 0.8494, 1.49818", \
            "0.25778, 0.2835, 0.3366, 0.45014, 0.65453, 0.9977, 1.6332", \
            "0.35656, 0.38979, 0.45828, 0.60338, 0.85803, 1.26566, 1.90919", \
            "0.51298, 0.55634, 0.64573, 0.83446, 1.16167, 1.6711, 2.43934" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.091249, 0.110387, 0.154567, 0.26727, 0.516775, 1.0152, 1.94919", \
            "0.0903, 0.109989, 0.154502, 0.267239, 0.516753, 1.0152, 1.94926", \
            "0.111394, 0.126721, 0.164546, 0.268981, 0.516729, 1.01521, 1.94921", \
            "0.161017, 0.180137, 0.220119, 0.309592, 0.52942, 1.01515, 1.94924", \
            "0.25463, 0.27969, 0.32903, 0.43266, 0.63253, 1.05873, 1.95055", \
            "0.40118, 0.43598, 0.50273, 0.63341, 0.85818, 1.25456, 2.04818", \
            "0.65674, 0.7068, 0.80188, 0.98258, 1.26817, 1.70836, 2.44893" \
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
            "0.193898, 0.19932, 0.208295, 0.215456, 0.218179, 0.219335, 0.219848", \
            "0.19556, 0.198464, 0.203553, 0.210419, 0.215558, 0.218308, 0.219631", \
            "0.207616, 0.207404, 0.207957, 0.21061, 0.214432, 0.21742, 0.219197", \
            "0.258125, 0.254345, 0.248157, 0.239935, 0.233176, 0.228827, 0.226068", \
            "0.394153, 0.387016, 0.3732, 0.348502, 0.318318, 0.290313, 0.267926", \
            "0.652555, 0.643247, 0.624185, 0.585329, 0.52673, 0.460036, 0.397042", \
            "1.17549, 1.16431, 1.14075, 1.08981, 1.00273, 0.883715, 0.750851" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00978704, -0.00913732, -0.00814008, -0.00701411, -0.00617046, -0.00561523, -0.00522984", \
            "-0.0127315, -0.0123065, -0.0114812, -0.0101733, -0.00894245, -0.00809073, -0.00753191", \
            "0.00151253, 0.00038851, -0.00142771, -0.00374883, -0.0055639, -0.00660329, -0.00713268", \
            "0.0527825, 0.0494294, 0.0429907, 0.0319823, 0.0196607, 0.00955315, 0.00265239", \
            "0.185278, 0.179626, 0.167901, 0.144399, 0.111236, 0.0770905, 0.0486875", \
            "0.439512, 0.432036, 0.415962, 0.381058, 0.323929, 0.252813, 0.18228", \
            "0.958637, 0.949469, 0.929361, 0.883731, 0.801911, 0.683636, 0.543446" \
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
            "0.104416, 0.119328, 0.152051, 0.233266, 0.411316, 0.766, 1.43044", \
            "0.112864, 0.127459, 0.160349, 0.242259, 0.420949, 0.776034, 1.4406", \
            "0.128161, 0.144295, 0.178829, 0.259525, 0.437386, 0.792123, 1.45657", \
            "0.151392, 0.170798, 0.211435, 0.301601, 0.47832, 0.82785, 1.48884", \
            "0.19276, 0.21715, 0.26795, 0.37783, 0.57857, 0.92888, 1.57555", \
            "0.24795, 0.27864, 0.3425, 0.47925, 0.72239, 1.11827, 1.76983", \
            "0.32816, 0.36705, 0.44836, 0.62252, 0.92844, 1.41162, 2.15259" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.078562, 0.097362, 0.141306, 0.254131, 0.504265, 1.00395, 1.94051", \
            "0.079194, 0.097747, 0.141421, 0.254146, 0.504226, 1.00397, 1.94042", \
            "0.100803, 0.115196, 0.152531, 0.257321, 0.504289, 1.00398, 1.94049", \
            "0.160301, 0.174645, 0.208161, 0.295726, 0.518133, 1.00401, 1.94043", \
            "0.28041, 0.29772, 0.33527, 0.42313, 0.61492, 1.04576, 1.94431", \
            "0.46636, 0.4894, 0.53849, 0.64574, 0.8457, 1.22909, 2.0317", \
            "0.79794, 0.82819, 0.89395, 1.03715, 1.28617, 1.68937, 2.40735" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.11401, 0.129073, 0.162491, 0.244297, 0.421004, 0.770741, 1.42443", \
            "0.115988, 0.1311, 0.164757, 0.247098, 0.424336, 0.774414, 1.42829", \
            "0.130701, 0.146212, 0.179522, 0.259572, 0.435258, 0.784373, 1.43774", \
            "0.154056, 0.172231, 0.210809, 0.297832, 0.47058, 0.81383, 1.46297", \
            "0.18596, 0.2089, 0.25716, 0.36281, 0.55812, 0.90147, 1.53617", \
            "0.21601, 0.245, 0.30593, 0.43797, 0.6749, 1.06283, 1.704", \
            "0.23961, 0.27671, 0.3548, 0.52362, 0.82267, 1.29694, 2.02592" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.091227, 0.110373, 0.154562, 0.26727, 0.516772, 1.01521, 1.94927", \
            "0.090719, 0.110043, 0.154462, 0.267237, 0.516728, 1.01514, 1.94941", \
            "0.111227, 0.126548, 0.164908, 0.270195, 0.516736, 1.01521, 1.9492", \
            "0.166176, 0.182339, 0.218205, 0.308033, 0.53072, 1.01545, 1.94941", \
            "0.27463, 0.29481, 0.33672, 0.43028, 0.62662, 1.05795, 1.95401", \
            "0.44681, 0.47406, 0.5293, 0.64394, 0.85093, 1.24039, 2.04307", \
            "0.75743, 0.79433, 0.87006, 1.02457, 1.28189, 1.69172, 2.41755" \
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
            "0.251407, 0.25287, 0.254247, 0.255331, 0.25598, 0.256331, 0.256516", \
            "0.247575, 0.24858, 0.250253, 0.25241, 0.254049, 0.254984, 0.255472", \
            "0.255946, 0.255386, 0.254787, 0.25462, 0.254936, 0.255305, 0.255542", \
            "0.308802, 0.304893, 0.298, 0.287538, 0.277171, 0.269269, 0.263997", \
            "0.460453, 0.453051, 0.438205, 0.410206, 0.373701, 0.338736, 0.310717", \
            "0.752461, 0.742741, 0.722255, 0.679096, 0.611328, 0.530905, 0.454738", \
            "1.34632, 1.3346, 1.30924, 1.25279, 1.15395, 1.01489, 0.854847" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00838846, -0.0077254, -0.00677782, -0.00575574, -0.00502526, -0.0045364, -0.00418359", \
            "-0.0137178, -0.0129797, -0.0116891, -0.00984993, -0.00828639, -0.00725331, -0.00660474", \
            "-0.00144925, -0.00223647, -0.00342484, -0.0047867, -0.00573867, -0.00623458, -0.00644916", \
            "0.054118, 0.0506816, 0.0441975, 0.0333714, 0.0213715, 0.0113606, 0.00433396", \
            "0.203873, 0.197605, 0.184701, 0.159222, 0.1239, 0.087695, 0.0571568", \
            "0.493255, 0.484828, 0.466744, 0.427722, 0.364686, 0.287175, 0.210346", \
            "1.08486, 1.07448, 1.05173, 1.00015, 0.908207, 0.776787, 0.62241" \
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
            "0.074789, 0.08924, 0.121834, 0.203235, 0.381458, 0.736267, 1.40075", \
            "0.086495, 0.100644, 0.132948, 0.214233, 0.392538, 0.747454, 1.41193", \
            "0.11204, 0.129598, 0.165631, 0.245113, 0.422003, 0.776023, 1.44009", \
            "0.141119, 0.16451, 0.211974, 0.311354, 0.48998, 0.84023, 1.5016", \
            "0.17275, 0.20489, 0.26989, 0.40394, 0.63258, 0.99371, 1.64659", \
            "0.19308, 0.23579, 0.32224, 0.50001, 0.79917, 1.25288, 1.92913", \
            "0.18702, 0.24382, 0.359, 0.59621, 0.99402, 1.58907, 2.44257" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.07815, 0.097108, 0.14122, 0.254128, 0.504266, 1.00397, 1.94044", \
            "0.079312, 0.097087, 0.140975, 0.254124, 0.504268, 1.00397, 1.94037", \
            "0.107841, 0.120908, 0.156188, 0.257416, 0.504251, 1.00396, 1.9405", \
            "0.150372, 0.170677, 0.212912, 0.303532, 0.518902, 1.00398, 1.94052", \
            "0.23937, 0.26651, 0.31941, 0.42825, 0.63017, 1.04967, 1.94086", \
            "0.3745, 0.41237, 0.48489, 0.62563, 0.86135, 1.25852, 2.04106", \
            "0.60159, 0.65572, 0.75891, 0.95542, 1.26433, 1.72674, 2.46627" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.071133, 0.090524, 0.133073, 0.232994, 0.443623, 0.85953, 1.63721", \
            "0.084602, 0.1025, 0.143474, 0.243118, 0.454789, 0.871644, 1.64989", \
            "0.118025, 0.138126, 0.178103, 0.273971, 0.483733, 0.900083, 1.67836", \
            "0.166416, 0.192041, 0.243636, 0.350746, 0.55484, 0.96622, 1.74123", \
            "0.2437, 0.27754, 0.3456, 0.48538, 0.72663, 1.13086, 1.89437", \
            "0.34959, 0.39377, 0.4841, 0.67183, 0.9779, 1.44898, 2.20123", \
            "0.52808, 0.59851, 0.72981, 0.9804, 1.38234, 1.9786, 2.85687" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.07776, 0.099495, 0.150073, 0.279947, 0.568364, 1.14508, 2.22643", \
            "0.078939, 0.099409, 0.150076, 0.279952, 0.568368, 1.14511, 2.22641", \
            "0.105236, 0.120533, 0.161131, 0.280811, 0.568377, 1.14513, 2.22638", \
            "0.160366, 0.178488, 0.218117, 0.31727, 0.575023, 1.14511, 2.22648", \
            "0.25674, 0.28071, 0.33096, 0.4419, 0.66425, 1.17004, 2.22642", \
            "0.3969, 0.43009, 0.40517, 0.56402, 0.82965, 1.29004, 2.28333", \
            "0.44424, 0.50991, 0.62905, 0.84668, 1.18495, 1.70429, 2.56453" \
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
            "0.181274, 0.182113, 0.183329, 0.184673, 0.185594, 0.186099, 0.186374", \
            "0.18174, 0.182151, 0.182944, 0.184153, 0.185204, 0.185864, 0.18623", \
            "0.193436, 0.192443, 0.190984, 0.189318, 0.18811, 0.187428, 0.187056", \
            "0.230476, 0.227381, 0.221898, 0.213397, 0.204642, 0.197741, 0.193136", \
            "0.325413, 0.319855, 0.308997, 0.289293, 0.264455, 0.240733, 0.221675", \
            "0.508015, 0.500342, 0.484604, 0.452953, 0.406481, 0.354508, 0.306115", \
            "0.881709, 0.871941, 0.851388, 0.807529, 0.735129, 0.64078, 0.539401" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0448559, -0.0412588, -0.0357772, -0.0299309, -0.0264999, -0.0249134, -0.0241879", \
            "-0.0431281, -0.041417, -0.0378802, -0.0322549, -0.027364, -0.0244901, -0.0230075", \
            "-0.0289766, -0.029628, -0.0300807, -0.0291334, -0.0265937, -0.0241478, -0.0225752", \
            "0.0115951, 0.00866036, 0.00349713, -0.00409566, -0.0107534, -0.0148541, -0.017115", \
            "0.110856, 0.105847, 0.096042, 0.077765, 0.0538785, 0.031141, 0.0133737", \
            "0.297531, 0.290965, 0.300499, 0.272386, 0.228341, 0.173943, 0.107208", \
            "0.724002, 0.715672, 0.698475, 0.661886, 0.599494, 0.511331, 0.405962" \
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
