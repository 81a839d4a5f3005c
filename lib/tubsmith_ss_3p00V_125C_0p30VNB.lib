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
            "0.472199, 0.466388, 0.454118, 0.427977, 0.385481, 0.331831, 0.277384" \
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
    area : 35.49;
    cell_leakage_power : 554.975;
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
      value : 514.938;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 325.992;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 1063.79;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 353.471;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 912.063;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 353.467;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 606.994;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 309.087;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0122061;
      rise_capacitance : 0.0121939;
      fall_capacitance : 0.0122182;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0116562;
      rise_capacitance : 0.0116509;
      fall_capacitance : 0.0116616;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0092882;
      rise_capacitance : 0.00928807;
      fall_capacitance : 0.00928834;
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
            "0.118203, 0.147001, 0.208353, 0.346201, 0.642865, 1.23303, 2.33828", \
            "0.133611, 0.160153, 0.217886, 0.357023, 0.655828, 1.24715, 2.35297", \
            "0.151592, 0.179335, 0.235877, 0.374839, 0.675493, 1.26857, 2.3755", \
            "0.169298, 0.201992, 0.268006, 0.414192, 0.71194, 1.30424, 2.41119", \
            "0.19388, 0.23722, 0.3209, 0.49179, 0.80857, 1.39299, 2.49384", \
            "0.22424, 0.2805, 0.38798, 0.60086, 0.96596, 1.58173, 2.66692", \
            "0.25357, 0.32795, 0.46986, 0.74681, 1.20394, 1.91537, 3.05666" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.081168, 0.111767, 0.183974, 0.369333, 0.780131, 1.60105, 3.14004", \
            "0.081392, 0.111962, 0.184032, 0.369315, 0.780125, 1.60105, 3.14006", \
            "0.095633, 0.121829, 0.187713, 0.369464, 0.780137, 1.60104, 3.13997", \
            "0.137254, 0.163093, 0.224899, 0.386795, 0.781053, 1.60101, 3.14001", \
            "0.23151, 0.25766, 0.31745, 0.47126, 0.82651, 1.60861, 3.14003", \
            "0.37038, 0.40351, 0.47552, 0.63896, 0.98036, 1.69261, 3.15739", \
            "0.59034, 0.63514, 0.73138, 0.93859, 1.31224, 1.99654, 3.3307" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.138781, 0.160417, 0.208216, 0.324932, 0.576683, 1.07456, 2.0047", \
            "0.145922, 0.167761, 0.215963, 0.333265, 0.585478, 1.08361, 2.01391", \
            "0.176181, 0.196786, 0.244033, 0.360756, 0.61277, 1.11081, 2.04116", \
            "0.230577, 0.256962, 0.311464, 0.42929, 0.67789, 1.17353, 2.10218", \
            "0.30917, 0.3434, 0.41396, 0.56539, 0.83698, 1.32403, 2.24573", \
            "0.40854, 0.45257, 0.54293, 0.73454, 1.0738, 1.61797, 2.52532", \
            "0.55101, 0.6087, 0.72673, 0.97494, 1.40636, 2.08547, 3.11489" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.118076, 0.144327, 0.20501, 0.360216, 0.704768, 1.394, 2.68628", \
            "0.117661, 0.144127, 0.204947, 0.360211, 0.704802, 1.39398, 2.68624", \
            "0.125125, 0.148974, 0.206144, 0.360086, 0.704797, 1.39397, 2.68617", \
            "0.171605, 0.19733, 0.247938, 0.379905, 0.705603, 1.39393, 2.68626", \
            "0.2536, 0.28579, 0.35029, 0.49045, 0.77241, 1.40426, 2.6863", \
            "0.37967, 0.42253, 0.50547, 0.67364, 0.97979, 1.54149, 2.71533", \
            "0.58924, 0.64986, 0.7649, 0.98631, 1.35354, 1.95815, 3.00651" \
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
            "0.122234, 0.126022, 0.131695, 0.134738, 0.135878, 0.136364, 0.136579", \
            "0.122274, 0.124784, 0.128468, 0.132419, 0.134918, 0.136145, 0.136727", \
            "0.121943, 0.122929, 0.125069, 0.128863, 0.132541, 0.134882, 0.136129", \
            "0.13251, 0.131828, 0.131153, 0.131371, 0.13296, 0.134731, 0.135976", \
            "0.171553, 0.168713, 0.163815, 0.156612, 0.149904, 0.145332, 0.142446", \
            "0.253969, 0.24945, 0.2407, 0.224752, 0.204614, 0.185558, 0.17033", \
            "0.42415, 0.418301, 0.40643, 0.382291, 0.345262, 0.301823, 0.259916" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "9.39079e-05, 0.000449044, 0.000951786, 0.00151365, 0.00197344, 0.00232877, 0.00261528", \
            "-0.00340087, -0.0028982, -0.00209622, -0.00107278, -0.000240867, 0.00032205, 0.000715996", \
            "-0.0029546, -0.00285642, -0.00257826, -0.00197788, -0.00126718, -0.000669268, -0.000242196", \
            "0.00939287, 0.00843893, 0.00680846, 0.00455261, 0.00264103, 0.00143245, 0.000793229", \
            "0.0486652, 0.0463239, 0.0417165, 0.0334735, 0.0237548, 0.0154615, 0.00955053", \
            "0.128922, 0.125416, 0.118052, 0.103038, 0.0814016, 0.0587164, 0.0396099", \
            "0.2966, 0.292015, 0.282084, 0.26024, 0.22385, 0.177669, 0.131038" \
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
            "0.160918, 0.184849, 0.238426, 0.372879, 0.668685, 1.25855, 2.36373", \
            "0.17114, 0.195197, 0.249447, 0.384899, 0.681445, 1.27173, 2.37709", \
            "0.191387, 0.215423, 0.269642, 0.405589, 0.702973, 1.29395, 2.39972", \
            "0.219403, 0.24756, 0.307865, 0.447, 0.74188, 1.33146, 2.43654", \
            "0.27295, 0.30764, 0.37948, 0.53697, 0.84371, 1.42359, 2.52146", \
            "0.35528, 0.39875, 0.48768, 0.67664, 1.01979, 1.621, 2.69957", \
            "0.48407, 0.54031, 0.65486, 0.89419, 1.31153, 1.98789, 3.10607" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.11972, 0.150747, 0.22305, 0.408372, 0.81924, 1.64026, 3.17936", \
            "0.11992, 0.150863, 0.223087, 0.408374, 0.819214, 1.64024, 3.17932", \
            "0.12804, 0.156587, 0.224855, 0.408464, 0.819253, 1.64029, 3.17927", \
            "0.168129, 0.195054, 0.255916, 0.423072, 0.81989, 1.64029, 3.17933", \
            "0.26219, 0.28877, 0.34891, 0.5034, 0.86193, 1.64704, 3.17938", \
            "0.41017, 0.44271, 0.51221, 0.67156, 1.01158, 1.72715, 3.19569", \
            "0.65587, 0.69923, 0.79019, 0.98576, 1.34626, 2.02523, 3.36276" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.153717, 0.175272, 0.222951, 0.339544, 0.591223, 1.08905, 2.01919", \
            "0.158275, 0.180169, 0.228426, 0.345735, 0.597934, 1.09604, 2.02633", \
            "0.174899, 0.195893, 0.243486, 0.360823, 0.613378, 1.11178, 2.04226", \
            "0.204727, 0.229676, 0.282505, 0.402403, 0.65187, 1.1483, 2.07757", \
            "0.24749, 0.27839, 0.34293, 0.48432, 0.75172, 1.24173, 2.16406", \
            "0.29092, 0.32997, 0.41101, 0.58514, 0.89902, 1.429, 2.3415", \
            "0.32857, 0.37917, 0.48398, 0.70697, 1.09882, 1.72452, 2.7185" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.118028, 0.144285, 0.204979, 0.360205, 0.704781, 1.39399, 2.68628", \
            "0.117656, 0.144086, 0.204943, 0.360221, 0.704776, 1.39399, 2.68624", \
            "0.124963, 0.149314, 0.207156, 0.360077, 0.704771, 1.394, 2.68627", \
            "0.169373, 0.192103, 0.243199, 0.378812, 0.707535, 1.394, 2.68617", \
            "0.26014, 0.28603, 0.34128, 0.4725, 0.76338, 1.40763, 2.68623", \
            "0.40035, 0.434, 0.50241, 0.64949, 0.93951, 1.5186, 2.7196", \
            "0.63631, 0.68359, 0.77759, 0.96719, 1.29527, 1.87222, 2.95322" \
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
            "0.157228, 0.157791, 0.15833, 0.158796, 0.159094, 0.159278, 0.159402", \
            "0.154505, 0.155158, 0.15614, 0.157256, 0.158034, 0.158477, 0.15873", \
            "0.152848, 0.153274, 0.154132, 0.155532, 0.156851, 0.157726, 0.158232", \
            "0.161913, 0.161224, 0.160239, 0.159259, 0.158834, 0.158747, 0.158776", \
            "0.202943, 0.200214, 0.195189, 0.187041, 0.178362, 0.171476, 0.166685", \
            "0.2932, 0.288794, 0.279878, 0.262665, 0.239429, 0.216447, 0.197744", \
            "0.481501, 0.475771, 0.463693, 0.438066, 0.396902, 0.346302, 0.296768" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.0013384, 0.00163379, 0.00204553, 0.0025201, 0.00291595, 0.00324069, 0.00351166", \
            "-0.00254009, -0.00198906, -0.00114372, -0.000115257, 0.000683417, 0.00122613, 0.00160682", \
            "-0.00375696, -0.00344191, -0.00281562, -0.00178927, -0.000752668, 1.73999e-05, 0.000537017", \
            "0.00787976, 0.00711782, 0.00586169, 0.00421063, 0.00285372, 0.00197897, 0.00150667", \
            "0.0501482, 0.0477257, 0.0430454, 0.0348794, 0.0253901, 0.017192, 0.0111713", \
            "0.139043, 0.135207, 0.127223, 0.111205, 0.0885754, 0.0650234, 0.0449313", \
            "0.325679, 0.320582, 0.309584, 0.2856, 0.246214, 0.196913, 0.147282" \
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
            "0.114328, 0.138138, 0.191956, 0.326809, 0.622892, 1.21291, 2.31815", \
            "0.125794, 0.149566, 0.203549, 0.338865, 0.635431, 1.22574, 2.33115", \
            "0.160662, 0.183636, 0.236587, 0.371154, 0.667453, 1.25776, 2.36322", \
            "0.208778, 0.240895, 0.306539, 0.44518, 0.73878, 1.32721, 2.43162", \
            "0.27591, 0.31915, 0.40673, 0.58947, 0.90635, 1.48842, 2.58763", \
            "0.35042, 0.40778, 0.52344, 0.76151, 1.16777, 1.79662, 2.88452", \
            "0.43667, 0.51344, 0.66816, 0.98483, 1.51635, 2.32343, 3.5044" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.119111, 0.150384, 0.222933, 0.408365, 0.819237, 1.64022, 3.17932", \
            "0.118511, 0.150062, 0.222841, 0.408361, 0.819247, 1.64024, 3.17934", \
            "0.132048, 0.158968, 0.225189, 0.408226, 0.819244, 1.64023, 3.17933", \
            "0.175901, 0.208625, 0.268775, 0.426269, 0.819018, 1.64026, 3.17928", \
            "0.25315, 0.29087, 0.3675, 0.53607, 0.87422, 1.64258, 3.17927", \
            "0.3766, 0.42592, 0.52155, 0.717, 1.07728, 1.75377, 3.18737", \
            "0.57916, 0.64798, 0.77867, 1.03162, 1.45501, 2.15836, 3.42304" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.092226, 0.118502, 0.175918, 0.314431, 0.609972, 1.19336, 2.28498", \
            "0.104857, 0.130129, 0.187317, 0.327314, 0.624706, 1.20924, 2.30144", \
            "0.140232, 0.166744, 0.221157, 0.359724, 0.657683, 1.24312, 2.33607", \
            "0.188934, 0.224923, 0.294934, 0.4367, 0.73145, 1.31568, 2.40792", \
            "0.26506, 0.31293, 0.4066, 0.59432, 0.9089, 1.48581, 2.57323", \
            "0.36585, 0.42779, 0.5496, 0.79257, 1.19812, 1.8155, 2.88978", \
            "0.5128, 0.60477, 0.77562, 1.10089, 1.62439, 2.41144, 3.55784" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.10199, 0.131994, 0.201778, 0.380905, 0.778664, 1.574, 3.06534", \
            "0.102004, 0.131993, 0.201786, 0.380906, 0.778631, 1.57405, 3.06531", \
            "0.119315, 0.143012, 0.204932, 0.380904, 0.778672, 1.57399, 3.06534", \
            "0.175995, 0.200008, 0.250981, 0.398674, 0.778666, 1.57406, 3.06534", \
            "0.27114, 0.30217, 0.36774, 0.51231, 0.83198, 1.57572, 3.06534", \
            "0.40706, 0.4484, 0.53342, 0.71385, 1.03954, 1.6834, 3.07158", \
            "0.43343, 0.51352, 0.65718, 0.92208, 1.352, 2.02789, 3.2483" \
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
            "0.114991, 0.115502, 0.116193, 0.116899, 0.117367, 0.117638, 0.117801", \
            "0.113841, 0.114344, 0.115154, 0.11617, 0.11695, 0.117416, 0.117681", \
            "0.11541, 0.115462, 0.115688, 0.116224, 0.116849, 0.117316, 0.117611", \
            "0.124669, 0.123803, 0.122441, 0.120754, 0.119483, 0.11873, 0.118369", \
            "0.152116, 0.149951, 0.14601, 0.139655, 0.132803, 0.127325, 0.123518", \
            "0.207946, 0.204505, 0.197769, 0.185417, 0.169534, 0.154085, 0.141668", \
            "0.324897, 0.32015, 0.310461, 0.291006, 0.262142, 0.229166, 0.197946" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.02496, -0.0225504, -0.0193801, -0.016571, -0.0151484, -0.0145321, -0.0142563", \
            "-0.026241, -0.024453, -0.021408, -0.0175752, -0.0149093, -0.0135473, -0.0128919", \
            "-0.0239834, -0.0233855, -0.021898, -0.0189644, -0.0158695, -0.0137866, -0.0126415", \
            "-0.0135889, -0.0143015, -0.0151914, -0.0155149, -0.0145842, -0.0132828, -0.0123063", \
            "0.0158604, 0.013819, 0.0101205, 0.00426817, -0.00144141, -0.00528094, -0.00754164", \
            "0.0740225, 0.0709171, 0.0648204, 0.0533651, 0.0381295, 0.0233785, 0.0117946", \
            "0.210029, 0.205827, 0.197324, 0.179962, 0.152521, 0.118116, 0.0831419" \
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
