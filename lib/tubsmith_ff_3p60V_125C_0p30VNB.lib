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
    area : 40.95;
    cell_leakage_power : 5832.42;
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
      value : 8995.52;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 2221.74;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 13387.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 2227.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 13387.2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 2227.78;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 2845.24;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1366.92;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0132695;
      rise_capacitance : 0.0132627;
      fall_capacitance : 0.0132763;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0140586;
      rise_capacitance : 0.0140517;
      fall_capacitance : 0.0140655;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0166989;
      rise_capacitance : 0.0166989;
      fall_capacitance : 0.0166989;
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
            "0.094803, 0.108273, 0.137153, 0.206106, 0.355824, 0.653562, 1.21095", \
            "0.105644, 0.118202, 0.146359, 0.215932, 0.366551, 0.664844, 1.22252", \
            "0.122165, 0.136877, 0.167897, 0.237202, 0.387349, 0.685603, 1.24338", \
            "0.142258, 0.160998, 0.199742, 0.283021, 0.43735, 0.73172, 1.28686", \
            "0.17168, 0.19585, 0.24605, 0.35293, 0.54132, 0.85157, 1.39603", \
            "0.20264, 0.23333, 0.29737, 0.4337, 0.6711, 1.0434, 1.62233", \
            "0.23025, 0.26942, 0.35184, 0.52841, 0.83483, 1.30722, 2.0059" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074418, 0.089877, 0.126334, 0.220362, 0.429012, 0.845784, 1.62702", \
            "0.075348, 0.090462, 0.126561, 0.220408, 0.429035, 0.845761, 1.62703", \
            "0.100032, 0.110892, 0.140085, 0.224896, 0.429036, 0.845785, 1.62701", \
            "0.163154, 0.174105, 0.200539, 0.270285, 0.447991, 0.846584, 1.62703", \
            "0.28523, 0.29867, 0.32896, 0.40204, 0.55981, 0.90239, 1.63528", \
            "0.46596, 0.48467, 0.52579, 0.61868, 0.79259, 1.11173, 1.75085", \
            "0.7727, 0.79906, 0.85693, 0.98554, 1.21218, 1.57203, 2.17454" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.137393, 0.151866, 0.184624, 0.266008, 0.442654, 0.79248, 1.44621", \
            "0.14215, 0.156652, 0.189542, 0.271279, 0.448368, 0.798494, 1.45247", \
            "0.16555, 0.179264, 0.210774, 0.290767, 0.46633, 0.815513, 1.46892", \
            "0.207152, 0.224045, 0.260735, 0.345339, 0.51614, 0.85965, 1.50885", \
            "0.27215, 0.29359, 0.33965, 0.44298, 0.63778, 0.97924, 1.61451", \
            "0.3538, 0.3812, 0.43985, 0.56984, 0.80724, 1.19952, 1.84064", \
            "0.46849, 0.50408, 0.58017, 0.74809, 1.05017, 1.53265, 2.27548" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.118325, 0.137634, 0.18211, 0.295146, 0.54486, 1.04334, 1.97738", \
            "0.118223, 0.137585, 0.182101, 0.295128, 0.54484, 1.04331, 1.9775", \
            "0.130402, 0.147536, 0.188102, 0.296085, 0.544865, 1.04327, 1.97746", \
            "0.180244, 0.197684, 0.236171, 0.329197, 0.555747, 1.04334, 1.97731", \
            "0.27759, 0.29877, 0.34325, 0.44344, 0.64733, 1.08377, 1.97994", \
            "0.42971, 0.45796, 0.51586, 0.63766, 0.85906, 1.26326, 2.07217", \
            "0.69238, 0.73221, 0.81269, 0.97688, 1.25203, 1.69019, 2.44409" \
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
            "0.266773, 0.270006, 0.274011, 0.276637, 0.277968, 0.278603, 0.278894", \
            "0.264527, 0.266178, 0.269021, 0.272822, 0.275781, 0.277454, 0.278281", \
            "0.27213, 0.272, 0.272229, 0.273555, 0.275537, 0.277127, 0.278062", \
            "0.321422, 0.318099, 0.312309, 0.303777, 0.295661, 0.289703, 0.285724", \
            "0.463927, 0.457105, 0.443554, 0.418371, 0.386076, 0.355088, 0.330135", \
            "0.739647, 0.73049, 0.71129, 0.671204, 0.609158, 0.53648, 0.467166", \
            "1.30087, 1.28971, 1.26566, 1.21249, 1.1202, 0.991973, 0.845985" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0103705, 0.0108641, 0.0116425, 0.0126301, 0.0134397, 0.0140024, 0.0144098", \
            "0.00619052, 0.00672541, 0.00769851, 0.00922917, 0.0107251, 0.0118114, 0.0125262", \
            "0.0170848, 0.0165745, 0.0156988, 0.0145166, 0.0136003, 0.0131279, 0.0129647", \
            "0.067038, 0.0645491, 0.0596112, 0.0506863, 0.039947, 0.0305079, 0.023689", \
            "0.205098, 0.200314, 0.190192, 0.169255, 0.138383, 0.104899, 0.0756559", \
            "0.475596, 0.468956, 0.454445, 0.422191, 0.367869, 0.297802, 0.225426", \
            "1.03206, 1.02369, 1.0051, 0.962083, 0.883396, 0.767089, 0.625244" \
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
            "0.095376, 0.109281, 0.139218, 0.208905, 0.358826, 0.65658, 1.21399", \
            "0.107231, 0.119942, 0.148417, 0.218382, 0.369314, 0.667776, 1.22557", \
            "0.123679, 0.138531, 0.169839, 0.239286, 0.389806, 0.688343, 1.24628", \
            "0.143507, 0.162306, 0.201175, 0.284783, 0.43953, 0.73416, 1.2896", \
            "0.17289, 0.19707, 0.24733, 0.35433, 0.543, 0.85376, 1.39844", \
            "0.2038, 0.23451, 0.29858, 0.43498, 0.67251, 1.04509, 1.62453", \
            "0.23138, 0.27056, 0.35301, 0.52962, 0.8361, 1.30864, 2.00758" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074425, 0.089883, 0.126337, 0.220378, 0.429033, 0.845821, 1.62702", \
            "0.075176, 0.090373, 0.12652, 0.220415, 0.429031, 0.845798, 1.62705", \
            "0.100107, 0.110907, 0.140018, 0.224732, 0.429078, 0.845814, 1.62699", \
            "0.163221, 0.174184, 0.200722, 0.270447, 0.448052, 0.846556, 1.62707", \
            "0.28501, 0.29846, 0.3288, 0.40205, 0.56012, 0.90265, 1.63548", \
            "0.46567, 0.48436, 0.52553, 0.61849, 0.79252, 1.11209, 1.75102", \
            "0.77236, 0.79874, 0.85658, 0.98521, 1.2119, 1.57193, 2.17488" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.140523, 0.155061, 0.187925, 0.269441, 0.446195, 0.79607, 1.44986", \
            "0.144751, 0.159337, 0.192382, 0.274357, 0.451671, 0.801954, 1.45601", \
            "0.167939, 0.181529, 0.213164, 0.293395, 0.469272, 0.818693, 1.47227", \
            "0.208921, 0.225861, 0.262703, 0.347668, 0.51871, 0.86254, 1.51202", \
            "0.27363, 0.29508, 0.3412, 0.44468, 0.63985, 0.98176, 1.61733", \
            "0.35512, 0.38253, 0.44123, 0.5713, 0.80887, 1.20151, 1.84313", \
            "0.46972, 0.50529, 0.58142, 0.74941, 1.05159, 1.53424, 2.27742" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.118315, 0.137626, 0.1821, 0.295147, 0.544861, 1.04333, 1.97749", \
            "0.118245, 0.1376, 0.182105, 0.295151, 0.544863, 1.04329, 1.9775", \
            "0.130372, 0.147509, 0.188058, 0.29595, 0.544863, 1.0433, 1.97736", \
            "0.180437, 0.197985, 0.236679, 0.329365, 0.555783, 1.04325, 1.97735", \
            "0.27743, 0.29863, 0.34322, 0.44365, 0.64767, 1.08409, 1.9799", \
            "0.42943, 0.45774, 0.51565, 0.63754, 0.85919, 1.26367, 2.07216", \
            "0.69201, 0.73189, 0.8124, 0.97666, 1.25189, 1.69029, 2.44443" \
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
            "0.268044, 0.272003, 0.277793, 0.281662, 0.283311, 0.284077, 0.284425", \
            "0.267355, 0.269312, 0.272702, 0.277237, 0.28074, 0.282715, 0.283704", \
            "0.274803, 0.274802, 0.275341, 0.277247, 0.279915, 0.282006, 0.283269", \
            "0.32416, 0.32089, 0.315226, 0.307018, 0.299446, 0.294092, 0.290571", \
            "0.466711, 0.459911, 0.446403, 0.421367, 0.389385, 0.358894, 0.334406", \
            "0.742435, 0.733292, 0.714121, 0.674093, 0.612216, 0.539818, 0.471004", \
            "1.30366, 1.29251, 1.26847, 1.21533, 1.12312, 0.99507, 0.84932" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00965178, 0.0102464, 0.0111861, 0.0123751, 0.0133323, 0.0139763, 0.014424", \
            "0.00463897, 0.00530562, 0.00651868, 0.00842558, 0.0102765, 0.0115907, 0.0124365", \
            "0.0148844, 0.0144644, 0.013787, 0.0129831, 0.0125636, 0.0125261, 0.012641", \
            "0.0645134, 0.0620741, 0.0572467, 0.0485823, 0.0382872, 0.0293724, 0.0229893", \
            "0.202419, 0.197658, 0.187589, 0.166785, 0.136189, 0.10314, 0.0743901", \
            "0.472852, 0.466226, 0.45174, 0.419558, 0.365379, 0.295592, 0.22364", \
            "1.02929, 1.02092, 1.00234, 0.959363, 0.880752, 0.764592, 0.62301" \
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
            "0.067173, 0.079878, 0.108276, 0.177977, 0.328586, 0.626814, 1.18443", \
            "0.078441, 0.090181, 0.117478, 0.18656, 0.337313, 0.635916, 1.19385", \
            "0.103563, 0.118494, 0.149666, 0.217167, 0.364892, 0.661773, 1.2188", \
            "0.142324, 0.161554, 0.200652, 0.283734, 0.43507, 0.72516, 1.2772", \
            "0.20528, 0.23145, 0.28417, 0.39294, 0.58115, 0.88598, 1.42396", \
            "0.29271, 0.32736, 0.39709, 0.53987, 0.7809, 1.1527, 1.72195", \
            "0.43342, 0.47932, 0.57186, 0.76139, 1.07879, 1.55642, 2.2537" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.073594, 0.089381, 0.126194, 0.220354, 0.429029, 0.845775, 1.62703", \
            "0.075911, 0.090209, 0.125644, 0.220339, 0.429031, 0.845842, 1.62701", \
            "0.104928, 0.115562, 0.143727, 0.22605, 0.428977, 0.845762, 1.62697", \
            "0.136642, 0.154178, 0.19141, 0.272659, 0.449241, 0.846042, 1.62703", \
            "0.21271, 0.23541, 0.2807, 0.37554, 0.5565, 0.90314, 1.63307", \
            "0.33025, 0.36113, 0.42191, 0.54284, 0.74824, 1.10023, 1.74937", \
            "0.53095, 0.57374, 0.658, 0.82382, 1.09038, 1.49346, 2.14483" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.052415, 0.061768, 0.08273, 0.133435, 0.240206, 0.448908, 0.83812", \
            "0.066845, 0.07524, 0.095031, 0.144846, 0.251808, 0.461052, 0.850714", \
            "0.084351, 0.097562, 0.123955, 0.177048, 0.282083, 0.490427, 0.879663", \
            "0.102794, 0.121019, 0.156738, 0.229652, 0.352493, 0.55786, 0.94401", \
            "0.13366, 0.15922, 0.20893, 0.30747, 0.47001, 0.71665, 1.09846", \
            "0.16875, 0.20314, 0.26991, 0.40162, 0.61644, 0.93507, 1.39591", \
            "0.21255, 0.25866, 0.34834, 0.52522, 0.81253, 1.23407, 1.83014" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.037295, 0.048328, 0.073791, 0.138763, 0.283064, 0.571611, 1.11259", \
            "0.041075, 0.050362, 0.073882, 0.13877, 0.283096, 0.571535, 1.11259", \
            "0.067669, 0.077472, 0.097557, 0.149366, 0.283545, 0.571639, 1.11254", \
            "0.09376, 0.10915, 0.138545, 0.208986, 0.320278, 0.578262, 1.11246", \
            "0.16157, 0.18432, 0.22655, 0.30646, 0.43845, 0.66234, 1.13267", \
            "0.26446, 0.29673, 0.35682, 0.4682, 0.64023, 0.89795, 1.31496", \
            "0.44279, 0.48781, 0.57299, 0.73188, 0.97236, 1.30764, 1.78781" \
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
            "0.21832, 0.22039, 0.223671, 0.227622, 0.230479, 0.232008, 0.232737", \
            "0.220423, 0.221007, 0.222429, 0.225377, 0.228552, 0.230793, 0.232052", \
            "0.245583, 0.243691, 0.240657, 0.236972, 0.234647, 0.233804, 0.233562", \
            "0.313173, 0.308855, 0.300717, 0.286727, 0.270519, 0.256949, 0.247596", \
            "0.47444, 0.467685, 0.454073, 0.427519, 0.389693, 0.348359, 0.311627", \
            "0.776656, 0.767837, 0.74948, 0.711084, 0.649742, 0.571928, 0.489229", \
            "1.38877, 1.3779, 1.35485, 1.30463, 1.21769, 1.09401, 0.943973" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0625352, -0.0588185, -0.0523278, -0.0435925, -0.0372717, -0.0340769, -0.0325697", \
            "-0.0569638, -0.0552639, -0.0516568, -0.0449358, -0.0378917, -0.0330863, -0.0304146", \
            "-0.0341331, -0.0347612, -0.0354423, -0.0351182, -0.0329283, -0.0302908, -0.028405", \
            "0.0409861, 0.0370619, 0.0295801, 0.0114945, 0.000682789, -0.00790768, -0.0139593", \
            "0.222337, 0.216207, 0.203687, 0.178434, 0.140869, 0.0986664, 0.0602183", \
            "0.55987, 0.55205, 0.535639, 0.500445, 0.441373, 0.362181, 0.274982", \
            "1.24067, 1.23126, 1.21121, 1.16677, 1.08706, 0.967094, 0.812851" \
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
