/* tubsmith_ss_3p00V_125C_0p30VNB.lib  tub-smith cells at ss_fbb */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_ss_3p00V_125C_0p30VNB) {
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
  voltage_map (VNB, 0.3);
  operating_conditions (ss_fbb) {
    process : 1;
    voltage : 3.0;
    temperature : 125;
  }
  default_operating_conditions : ss_fbb;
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
    cell_leakage_power : 244.997;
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
      value : 343.545;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 146.449;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00602003;
      rise_capacitance : 0.00602;
      fall_capacitance : 0.00602007;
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
            "0.056455, 0.081233, 0.135811, 0.272138, 0.572537, 1.17228, 2.29639", \
            "0.072102, 0.095944, 0.150448, 0.287347, 0.588276, 1.1883, 2.31253", \
            "0.099188, 0.132383, 0.19061, 0.326483, 0.627216, 1.22732, 2.35163", \
            "0.136197, 0.181753, 0.262616, 0.413371, 0.7118, 1.31045, 2.43404", \
            "0.19293, 0.25655, 0.36817, 0.57522, 0.90577, 1.49966, 2.61931", \
            "0.26767, 0.35348, 0.50345, 0.77827, 1.21327, 1.85442, 2.96603", \
            "0.38114, 0.49686, 0.69942, 1.06901, 1.64588, 2.4863, 3.67778" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.044622, 0.076604, 0.151335, 0.343597, 0.770876, 1.6254, 3.22771", \
            "0.04882, 0.076949, 0.151332, 0.343576, 0.770843, 1.62538, 3.22765", \
            "0.074996, 0.100891, 0.1608, 0.343594, 0.770865, 1.6254, 3.22772", \
            "0.11219, 0.147599, 0.21431, 0.367871, 0.770873, 1.62541, 3.22775", \
            "0.17838, 0.22707, 0.31288, 0.48274, 0.82685, 1.62656, 3.22773", \
            "0.27482, 0.34283, 0.45796, 0.66977, 1.03027, 1.72879, 3.23097", \
            "0.43296, 0.52974, 0.69137, 0.97461, 1.4219, 2.12484, 3.43975" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.056925, 0.080978, 0.134117, 0.266601, 0.558272, 1.14045, 2.23159", \
            "0.070286, 0.093592, 0.146699, 0.279782, 0.571976, 1.15443, 2.24571", \
            "0.09197, 0.12466, 0.182317, 0.314289, 0.606198, 1.18855, 2.27981", \
            "0.115947, 0.161285, 0.242097, 0.392306, 0.68152, 1.26221, 2.35226", \
            "0.14391, 0.20708, 0.31852, 0.52617, 0.85656, 1.4314, 2.51711", \
            "0.16648, 0.25153, 0.40082, 0.67581, 1.11272, 1.75221, 2.82776", \
            "0.17553, 0.29025, 0.49152, 0.86011, 1.43818, 2.2829, 3.47203" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.039379, 0.069131, 0.138663, 0.317581, 0.715249, 1.51058, 3.00187", \
            "0.043043, 0.069559, 0.138662, 0.317584, 0.71525, 1.5106, 3.00182", \
            "0.068804, 0.094412, 0.149038, 0.317585, 0.715245, 1.51055, 3.00187", \
            "0.107195, 0.142376, 0.205829, 0.34629, 0.715715, 1.51058, 3.00176", \
            "0.17343, 0.22302, 0.30854, 0.4715, 0.78357, 1.51471, 3.00192", \
            "0.26977, 0.33949, 0.45599, 0.66594, 1.01092, 1.64001, 3.01176", \
            "0.42772, 0.52721, 0.6917, 0.97673, 1.41781, 2.08781, 3.26829" \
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
            "0.0410506, 0.0424181, 0.0437024, 0.0445717, 0.0449777, 0.0451479, 0.0452187", \
            "0.0405089, 0.0413196, 0.042568, 0.0438338, 0.0445818, 0.0449409, 0.0451017", \
            "0.0439809, 0.0435263, 0.0433972, 0.0438458, 0.0444379, 0.0448241, 0.0450299", \
            "0.0545564, 0.0527401, 0.0503497, 0.047971, 0.0465648, 0.0458709, 0.0455578", \
            "0.0805994, 0.0773457, 0.0720982, 0.0647078, 0.0577338, 0.0527228, 0.0494755", \
            "0.129984, 0.125453, 0.117446, 0.104178, 0.0885794, 0.0745116, 0.0638362", \
            "0.230567, 0.224724, 0.213839, 0.193799, 0.166149, 0.136218, 0.109117" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0138372, -0.0124972, -0.0111304, -0.0101731, -0.00972278, -0.00952705, -0.00943949", \
            "-0.0146421, -0.013716, -0.0123422, -0.0109523, -0.0101282, -0.00973261, -0.00954585", \
            "-0.0114299, -0.0116864, -0.0115857, -0.010942, -0.0102536, -0.00982633, -0.00960401", \
            "-0.000870064, -0.00243805, -0.0045575, -0.00667075, -0.00792916, -0.00857324, -0.00891463", \
            "0.0253429, 0.0224942, 0.0177125, 0.0106848, 0.00387939, -0.0011331, -0.00440896", \
            "0.0749722, 0.0710556, 0.0638995, 0.0514734, 0.0362016, 0.0220845, 0.0111707", \
            "0.175874, 0.170897, 0.161371, 0.143171, 0.116792, 0.0870722, 0.059548" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 492.737;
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
      value : 171.633;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 720.487;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 568.759;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 510.069;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.012314;
      rise_capacitance : 0.012314;
      fall_capacitance : 0.0123141;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.011724;
      rise_capacitance : 0.0117309;
      fall_capacitance : 0.0117172;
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
            "0.053825, 0.067371, 0.096158, 0.165707, 0.316697, 0.616953, 1.17919", \
            "0.070462, 0.082806, 0.110983, 0.180855, 0.332473, 0.633192, 1.19567", \
            "0.092981, 0.112289, 0.148598, 0.219808, 0.371313, 0.672153, 1.2348", \
            "0.118417, 0.145732, 0.197172, 0.295801, 0.45565, 0.75543, 1.31736", \
            "0.14835, 0.18717, 0.26019, 0.39964, 0.6212, 0.94432, 1.5035", \
            "0.17374, 0.22656, 0.32589, 0.51552, 0.81549, 1.24714, 1.84978", \
            "0.18779, 0.25948, 0.39457, 0.65282, 1.06135, 1.64606, 2.45186" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.038684, 0.054638, 0.091983, 0.18813, 0.401808, 0.829157, 1.63049", \
            "0.0424, 0.055986, 0.091949, 0.188131, 0.401764, 0.829198, 1.63057", \
            "0.067984, 0.083019, 0.11048, 0.192584, 0.401778, 0.829108, 1.63054", \
            "0.106477, 0.126278, 0.164253, 0.241589, 0.418483, 0.829113, 1.63055", \
            "0.17548, 0.20453, 0.25736, 0.35822, 0.53176, 0.87876, 1.63166", \
            "0.27611, 0.31825, 0.39384, 0.53082, 0.74724, 1.08771, 1.73752", \
            "0.44024, 0.50196, 0.61251, 0.80955, 1.10287, 1.52486, 2.16028" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.081576, 0.102762, 0.149816, 0.264965, 0.514802, 1.01114, 1.94028", \
            "0.090186, 0.110583, 0.15717, 0.273154, 0.524389, 1.02171, 1.95142", \
            "0.116736, 0.140865, 0.18818, 0.301328, 0.551666, 1.04914, 1.97927", \
            "0.153352, 0.184795, 0.24651, 0.373728, 0.61859, 1.11254, 2.04062", \
            "0.2116, 0.25396, 0.33553, 0.49946, 0.78259, 1.26786, 2.18715", \
            "0.2894, 0.34575, 0.45319, 0.66416, 1.01781, 1.57183, 2.47651", \
            "0.40764, 0.48324, 0.62688, 0.90591, 1.36149, 2.05338, 3.08771" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.065529, 0.091451, 0.151833, 0.306966, 0.651608, 1.34071, 2.63295", \
            "0.065859, 0.091436, 0.151848, 0.306981, 0.651581, 1.34073, 2.63297", \
            "0.09064, 0.109735, 0.160505, 0.306994, 0.65162, 1.34076, 2.63296", \
            "0.121632, 0.150129, 0.208933, 0.336587, 0.65444, 1.3408, 2.63297", \
            "0.18381, 0.21996, 0.29035, 0.44034, 0.72705, 1.3538, 2.63292", \
            "0.27686, 0.32519, 0.41572, 0.595, 0.91789, 1.49011, 2.66371", \
            "0.42894, 0.49595, 0.61967, 0.85333, 1.23901, 1.87196, 2.94236" \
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
            "0.0871989, 0.0899377, 0.0930283, 0.0955471, 0.0968595, 0.0974247, 0.0976593", \
            "0.0871677, 0.0885442, 0.0909248, 0.0939566, 0.0961274, 0.0972655, 0.0978062", \
            "0.0920086, 0.0919526, 0.0923847, 0.0938691, 0.0957132, 0.0970014, 0.0977131", \
            "0.109347, 0.107603, 0.105006, 0.102137, 0.100363, 0.0995388, 0.0991347", \
            "0.153916, 0.150539, 0.144361, 0.134375, 0.123751, 0.115127, 0.108863", \
            "0.239113, 0.23441, 0.225213, 0.207901, 0.184761, 0.161602, 0.141974", \
            "0.412808, 0.406834, 0.394732, 0.370089, 0.331692, 0.285233, 0.23919" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0235112, -0.0217025, -0.0190904, -0.016453, -0.0149066, -0.0141695, -0.0138247", \
            "-0.0260102, -0.024773, -0.0224689, -0.0191767, -0.0165412, -0.0150508, -0.0142941", \
            "-0.0206563, -0.0208668, -0.0207734, -0.0196012, -0.0175817, -0.0158666, -0.0148081", \
            "-0.00236502, -0.00390992, -0.00649513, -0.00993551, -0.012335, -0.0132659, -0.0134918", \
            "0.0429803, 0.0402023, 0.0349398, 0.0256041, 0.0142337, 0.00439505, -0.00250826", \
            "0.128713, 0.124925, 0.117394, 0.102633, 0.0809707, 0.0566552, 0.0348801", \
            "0.302907, 0.298106, 0.288318, 0.268062, 0.235082, 0.191463, 0.143581" \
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
            "0.070003, 0.082409, 0.110107, 0.178973, 0.329746, 0.629958, 1.19225", \
            "0.084944, 0.09731, 0.125118, 0.194269, 0.345314, 0.645706, 1.20808", \
            "0.118024, 0.133895, 0.165539, 0.234036, 0.384686, 0.684903, 1.24718", \
            "0.159797, 0.181714, 0.225671, 0.315537, 0.47034, 0.76901, 1.33023", \
            "0.22041, 0.25067, 0.31137, 0.4355, 0.64407, 0.96, 1.51759", \
            "0.29675, 0.33698, 0.41775, 0.58278, 0.85901, 1.27339, 1.86696", \
            "0.40751, 0.46108, 0.56877, 0.7888, 1.15652, 1.70514, 2.48572" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.058814, 0.07482, 0.112173, 0.208346, 0.422082, 0.849361, 1.65072", \
            "0.059872, 0.074813, 0.112109, 0.208349, 0.422065, 0.849491, 1.65083", \
            "0.086612, 0.098452, 0.12709, 0.211903, 0.422088, 0.849497, 1.65085", \
            "0.13063, 0.147936, 0.182899, 0.257398, 0.437505, 0.849497, 1.65087", \
            "0.20992, 0.23433, 0.28133, 0.37656, 0.5464, 0.89701, 1.65173", \
            "0.32788, 0.363, 0.42885, 0.55441, 0.7631, 1.10055, 1.75508", \
            "0.5252, 0.57676, 0.67274, 0.85039, 1.12487, 1.53567, 2.1685" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.096503, 0.117947, 0.165107, 0.279934, 0.529485, 1.02567, 1.95478", \
            "0.100972, 0.121834, 0.168986, 0.285399, 0.536768, 1.0341, 1.9638", \
            "0.114826, 0.137853, 0.186018, 0.300398, 0.551758, 1.04985, 1.98022", \
            "0.13586, 0.163925, 0.220556, 0.344361, 0.59194, 1.08693, 2.01581", \
            "0.16743, 0.20417, 0.27625, 0.42478, 0.6965, 1.18561, 2.10555", \
            "0.19944, 0.24765, 0.34147, 0.52924, 0.85083, 1.38367, 2.29388", \
            "0.22756, 0.29154, 0.41603, 0.66268, 1.07109, 1.70211, 2.69523" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.065548, 0.091455, 0.151834, 0.306963, 0.651613, 1.34078, 2.63291", \
            "0.066195, 0.091639, 0.151858, 0.306991, 0.65159, 1.34071, 2.63281", \
            "0.087187, 0.107435, 0.159914, 0.3075, 0.651587, 1.34073, 2.63297", \
            "0.127601, 0.150164, 0.201585, 0.332865, 0.656371, 1.34071, 2.63296", \
            "0.20208, 0.22927, 0.28694, 0.42229, 0.71531, 1.35651, 2.63298", \
            "0.31139, 0.34685, 0.41939, 0.57457, 0.87629, 1.46494, 2.66729", \
            "0.48948, 0.53773, 0.63525, 0.83481, 1.18147, 1.78388, 2.8878" \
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
            "0.117849, 0.118375, 0.119038, 0.119668, 0.120056, 0.120264, 0.120344", \
            "0.116013, 0.116495, 0.117288, 0.118302, 0.119044, 0.119466, 0.119666", \
            "0.120167, 0.119825, 0.119467, 0.119316, 0.1194, 0.119516, 0.119578", \
            "0.137958, 0.136243, 0.133361, 0.129312, 0.125699, 0.12315, 0.121599", \
            "0.186015, 0.182736, 0.176425, 0.16538, 0.152447, 0.141279, 0.132965", \
            "0.279689, 0.275106, 0.265746, 0.247201, 0.220877, 0.193275, 0.169717", \
            "0.472453, 0.466388, 0.454118, 0.427977, 0.385481, 0.331831, 0.277384" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0222253, -0.0202005, -0.0174937, -0.0150925, -0.0137641, -0.0131364, -0.0128439", \
            "-0.026205, -0.0246331, -0.021912, -0.0182956, -0.0155772, -0.0140846, -0.0133398", \
            "-0.0230558, -0.022861, -0.0220913, -0.0200348, -0.0173557, -0.0152849, -0.0140504", \
            "-0.00448313, -0.0059065, -0.0081673, -0.0108906, -0.0124811, -0.0128807, -0.0128398", \
            "0.0454159, 0.0424858, 0.0369483, 0.027314, 0.0159636, 0.00625549, -0.000709165", \
            "0.14076, 0.136697, 0.128575, 0.112635, 0.0895046, 0.0639901, 0.0411261", \
            "0.334849, 0.329689, 0.319083, 0.296988, 0.260988, 0.213788, 0.162524" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 40.95;
    cell_leakage_power : 741.797;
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
      value : 834.324;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 448.282;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1307.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 475.759;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 1307.31;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 475.759;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 693.949;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 391.681;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0120567;
      rise_capacitance : 0.0120479;
      fall_capacitance : 0.0120654;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0128457;
      rise_capacitance : 0.0128365;
      fall_capacitance : 0.0128548;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.015142;
      rise_capacitance : 0.0151419;
      fall_capacitance : 0.015142;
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
            "0.146231, 0.167894, 0.214226, 0.328106, 0.577676, 1.07487, 2.00621", \
            "0.158317, 0.179006, 0.225444, 0.340574, 0.591228, 1.08903, 2.02068", \
            "0.180953, 0.201885, 0.248305, 0.363975, 0.615797, 1.11459, 2.04685", \
            "0.209884, 0.236069, 0.291021, 0.413841, 0.66382, 1.1618, 2.0938", \
            "0.25654, 0.29069, 0.36046, 0.50871, 0.78256, 1.27545, 2.20184", \
            "0.3212, 0.36496, 0.45399, 0.63977, 0.96458, 1.50215, 2.41857", \
            "0.41176, 0.46906, 0.58563, 0.8268, 1.23785, 1.87852, 2.88054" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.116094, 0.141788, 0.202083, 0.357063, 0.700645, 1.387, 2.67364", \
            "0.116354, 0.141967, 0.202147, 0.357052, 0.700619, 1.38701, 2.67349", \
            "0.126397, 0.149275, 0.205046, 0.35724, 0.700627, 1.38706, 2.67365", \
            "0.17412, 0.195061, 0.242851, 0.376463, 0.702735, 1.38702, 2.67365", \
            "0.27798, 0.29849, 0.34648, 0.47147, 0.75791, 1.39897, 2.67367", \
            "0.4357, 0.46133, 0.51808, 0.65144, 0.93225, 1.50597, 2.7023", \
            "0.68848, 0.72362, 0.79992, 0.96967, 1.28335, 1.85096, 2.92548" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.186631, 0.207342, 0.254102, 0.370089, 0.621651, 1.11954, 2.04977", \
            "0.193075, 0.214004, 0.261177, 0.377783, 0.629878, 1.1281, 2.0585", \
            "0.21493, 0.235618, 0.282532, 0.399039, 0.651333, 1.14981, 2.08041", \
            "0.265598, 0.288591, 0.338467, 0.45364, 0.70307, 1.19945, 2.12878", \
            "0.34033, 0.36904, 0.43066, 0.56972, 0.83413, 1.32209, 2.24429", \
            "0.43115, 0.46749, 0.54495, 0.71653, 1.03327, 1.56641, 2.47504", \
            "0.54925, 0.59657, 0.69713, 0.91746, 1.31385, 1.95507, 2.96528" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.152047, 0.178586, 0.239748, 0.395502, 0.74035, 1.42951, 2.72179", \
            "0.152014, 0.178558, 0.239743, 0.395493, 0.740305, 1.42955, 2.7218", \
            "0.154954, 0.180347, 0.239809, 0.39547, 0.740338, 1.42953, 2.72181", \
            "0.19556, 0.219314, 0.270327, 0.409918, 0.741055, 1.42958, 2.72178", \
            "0.27958, 0.30725, 0.36651, 0.50438, 0.79759, 1.44018, 2.72177", \
            "0.41043, 0.44534, 0.51767, 0.67548, 0.98017, 1.56084, 2.75308", \
            "0.62678, 0.67465, 0.77184, 0.97294, 1.32568, 1.93156, 3.01296" \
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
            "0.167974, 0.169707, 0.171246, 0.172253, 0.172811, 0.173096, 0.173242", \
            "0.165739, 0.166843, 0.168528, 0.170488, 0.171863, 0.172607, 0.172981", \
            "0.163504, 0.164189, 0.165573, 0.167892, 0.170146, 0.171619, 0.172444", \
            "0.172025, 0.171542, 0.170945, 0.170718, 0.171281, 0.172062, 0.17265", \
            "0.210671, 0.208215, 0.203746, 0.196639, 0.189296, 0.183697, 0.179842", \
            "0.296364, 0.292188, 0.283828, 0.267948, 0.246898, 0.226236, 0.209404", \
            "0.47577, 0.470239, 0.458651, 0.434333, 0.395902, 0.349401, 0.303935" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0145125, 0.0147734, 0.0151683, 0.0156628, 0.0160982, 0.0164554, 0.0167564", \
            "0.0112594, 0.0116876, 0.0123969, 0.0133681, 0.0142189, 0.0148331, 0.0152702", \
            "0.0109071, 0.0111244, 0.0111746, 0.0120526, 0.0130439, 0.0138545, 0.0144339", \
            "0.0213109, 0.0207614, 0.019381, 0.0179942, 0.0167377, 0.0159258, 0.015512", \
            "0.0594823, 0.0577042, 0.0541089, 0.047346, 0.0388158, 0.0310312, 0.0251804", \
            "0.142453, 0.139511, 0.133213, 0.119986, 0.100092, 0.0781414, 0.0587047", \
            "0.318669, 0.314635, 0.305766, 0.285835, 0.25173, 0.206937, 0.159862" \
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
            "0.147425, 0.170324, 0.218545, 0.333033, 0.58278, 1.08008, 2.01142", \
            "0.161081, 0.182257, 0.229312, 0.345046, 0.596092, 1.09411, 2.02585", \
            "0.183681, 0.204672, 0.251422, 0.367735, 0.620185, 1.1194, 2.05184", \
            "0.211946, 0.238307, 0.293693, 0.417097, 0.66765, 1.16618, 2.09853", \
            "0.25837, 0.29257, 0.36249, 0.51114, 0.78591, 1.27932, 2.20617", \
            "0.32295, 0.36675, 0.45585, 0.6418, 0.96702, 1.50548, 2.42245", \
            "0.41344, 0.47077, 0.58738, 0.82865, 1.23989, 1.88096, 2.88379" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.116105, 0.141789, 0.202093, 0.357079, 0.700671, 1.38707, 2.67351", \
            "0.116268, 0.141916, 0.202134, 0.357084, 0.700659, 1.38706, 2.67364", \
            "0.126129, 0.148887, 0.20451, 0.357228, 0.700638, 1.38706, 2.67362", \
            "0.174832, 0.195917, 0.243316, 0.37664, 0.702523, 1.38701, 2.67367", \
            "0.27801, 0.2986, 0.34674, 0.4722, 0.75843, 1.39915, 2.67355", \
            "0.43547, 0.46111, 0.51794, 0.65153, 0.93283, 1.5065, 2.70261", \
            "0.68815, 0.72326, 0.79964, 0.96944, 1.2833, 1.85158, 2.92598" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.191473, 0.21224, 0.259084, 0.375169, 0.626798, 1.12472, 2.05495", \
            "0.197301, 0.218338, 0.265696, 0.382547, 0.634853, 1.13319, 2.06364", \
            "0.218438, 0.239234, 0.286362, 0.40323, 0.655913, 1.15467, 2.08542", \
            "0.268559, 0.291687, 0.341871, 0.45727, 0.70713, 1.20393, 2.13354", \
            "0.34264, 0.37141, 0.43317, 0.5726, 0.83772, 1.32607, 2.2487", \
            "0.43319, 0.46955, 0.54707, 0.71886, 1.03601, 1.56993, 2.47902", \
            "0.55109, 0.59844, 0.69903, 0.91948, 1.31608, 1.95774, 2.9687" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.152042, 0.178588, 0.239741, 0.395502, 0.740323, 1.42953, 2.72168", \
            "0.152027, 0.178572, 0.239744, 0.395486, 0.740342, 1.42957, 2.72168", \
            "0.154761, 0.180121, 0.23949, 0.395472, 0.740349, 1.42958, 2.72183", \
            "0.196153, 0.219711, 0.27054, 0.410008, 0.74096, 1.42958, 2.72181", \
            "0.27956, 0.30729, 0.36675, 0.50507, 0.79783, 1.44032, 2.72171", \
            "0.41011, 0.4451, 0.5175, 0.67554, 0.98076, 1.56121, 2.75335", \
            "0.62638, 0.67429, 0.77151, 0.97268, 1.32569, 1.93214, 3.01331" \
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
            "0.169057, 0.171643, 0.174471, 0.175902, 0.176589, 0.176931, 0.177104", \
            "0.167805, 0.169253, 0.171384, 0.17379, 0.175455, 0.176343, 0.176789", \
            "0.165368, 0.166197, 0.167866, 0.170665, 0.173378, 0.175154, 0.176144", \
            "0.173851, 0.173425, 0.172975, 0.173068, 0.17409, 0.175285, 0.176149", \
            "0.212549, 0.210116, 0.205702, 0.198746, 0.191709, 0.186512, 0.183029", \
            "0.298252, 0.294091, 0.285757, 0.269947, 0.249062, 0.2287, 0.21224", \
            "0.47766, 0.472135, 0.46056, 0.436284, 0.397928, 0.351595, 0.306414" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.014278, 0.0145813, 0.0150395, 0.0156094, 0.0160953, 0.0164802, 0.0167923", \
            "0.0105614, 0.0110671, 0.0119081, 0.0130673, 0.014072, 0.0147761, 0.0152593", \
            "0.00965649, 0.00995462, 0.0101635, 0.011315, 0.012596, 0.0136208, 0.014324", \
            "0.0197239, 0.019225, 0.0179569, 0.0168098, 0.0158955, 0.0153999, 0.0152192", \
            "0.0577213, 0.0559689, 0.0524299, 0.0458095, 0.0375487, 0.0301124, 0.0245848", \
            "0.14062, 0.137691, 0.131422, 0.118268, 0.0985337, 0.0768569, 0.0577668", \
            "0.316799, 0.312771, 0.303916, 0.284025, 0.250001, 0.205367, 0.158556" \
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
            "0.103398, 0.124585, 0.171477, 0.286827, 0.537502, 1.03529, 1.96689", \
            "0.11251, 0.132848, 0.179347, 0.295393, 0.547282, 1.04595, 1.9781", \
            "0.14564, 0.167553, 0.211013, 0.32452, 0.575418, 1.0742, 2.00661", \
            "0.195906, 0.222852, 0.278715, 0.399429, 0.64455, 1.13941, 2.06982", \
            "0.28189, 0.31743, 0.38959, 0.54192, 0.81579, 1.29981, 2.2205", \
            "0.40347, 0.4503, 0.54462, 0.73913, 1.07571, 1.61603, 2.51921", \
            "0.59973, 0.66216, 0.78759, 1.04392, 1.47603, 2.14273, 3.15486" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.115088, 0.141201, 0.201915, 0.357065, 0.700643, 1.38706, 2.67355", \
            "0.113998, 0.140574, 0.201708, 0.357054, 0.700646, 1.38707, 2.67366", \
            "0.130944, 0.152596, 0.206433, 0.356578, 0.700648, 1.38708, 2.67361", \
            "0.165176, 0.195106, 0.251046, 0.380469, 0.701835, 1.38709, 2.67364", \
            "0.22765, 0.25962, 0.32621, 0.47855, 0.76624, 1.39678, 2.67369", \
            "0.33283, 0.37356, 0.45444, 0.62364, 0.94461, 1.52048, 2.69866", \
            "0.5072, 0.56284, 0.67133, 0.88653, 1.25345, 1.87708, 2.95425" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.069123, 0.082193, 0.111104, 0.180777, 0.329351, 0.621947, 1.16808", \
            "0.083689, 0.096093, 0.124395, 0.194333, 0.344064, 0.63758, 1.18423", \
            "0.111017, 0.127212, 0.159513, 0.228491, 0.377915, 0.671853, 1.21891", \
            "0.135113, 0.15867, 0.2052, 0.297931, 0.45305, 0.74547, 1.29172", \
            "0.16766, 0.20044, 0.2643, 0.39098, 0.60096, 0.91649, 1.4585", \
            "0.20286, 0.24744, 0.33386, 0.50373, 0.78027, 1.19109, 1.77686", \
            "0.23626, 0.29697, 0.41448, 0.64457, 1.01578, 1.55862, 2.32753" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050557, 0.065971, 0.101184, 0.190861, 0.389798, 0.787539, 1.5334", \
            "0.050753, 0.066001, 0.101213, 0.190865, 0.389761, 0.787594, 1.53329", \
            "0.074776, 0.08637, 0.113223, 0.193167, 0.389787, 0.787545, 1.53346", \
            "0.118348, 0.135018, 0.168504, 0.239065, 0.405101, 0.787615, 1.53329", \
            "0.16624, 0.19301, 0.24346, 0.34191, 0.52237, 0.84095, 1.53584", \
            "0.26073, 0.29881, 0.36962, 0.50232, 0.71519, 1.0444, 1.64216", \
            "0.41447, 0.46924, 0.57077, 0.75841, 1.04539, 1.46157, 2.07779" \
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
            "0.140581, 0.142071, 0.144078, 0.146143, 0.14749, 0.148192, 0.148545", \
            "0.138371, 0.139316, 0.141091, 0.143716, 0.145981, 0.147352, 0.148086", \
            "0.142937, 0.142771, 0.142798, 0.143604, 0.145176, 0.146643, 0.147612", \
            "0.161436, 0.159982, 0.157484, 0.15393, 0.15106, 0.149615, 0.149105", \
            "0.209648, 0.2068, 0.201342, 0.191628, 0.179581, 0.168792, 0.16092", \
            "0.302889, 0.298755, 0.290462, 0.274289, 0.250986, 0.22487, 0.201186", \
            "0.494361, 0.488918, 0.477662, 0.454329, 0.417169, 0.369527, 0.31779" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0351653, -0.0325222, -0.0283916, -0.023711, -0.020899, -0.0196134, -0.0190344", \
            "-0.0351952, -0.0333835, -0.0300035, -0.0248641, -0.0204843, -0.0179554, -0.0166728", \
            "-0.0309633, -0.030301, -0.0287313, -0.0253969, -0.0212609, -0.0180612, -0.0161391", \
            "-0.0148866, -0.0155509, -0.0165035, -0.0172312, -0.0167284, -0.0155394, -0.0145196", \
            "0.0407028, 0.0380719, 0.0329529, 0.0236623, 0.0095123, 0.00247631, -0.00265469", \
            "0.14645, 0.142709, 0.135032, 0.119433, 0.0959159, 0.0690345, 0.0443372", \
            "0.362191, 0.357432, 0.347431, 0.325929, 0.289597, 0.240314, 0.18525" \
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
