/* tubsmith_tt_3p30V_25C_m1p00VNB.lib  tub-smith cells at tt_rbb */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_tt_3p30V_25C_m1p00VNB) {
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
  voltage_map (VNB, -1.0);
  operating_conditions (tt_rbb) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt_rbb;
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
    cell_leakage_power : 0.325753;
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
      value : 0.056589;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 0.594918;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00607611;
      rise_capacitance : 0.00607612;
      fall_capacitance : 0.00607609;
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
            "0.038958, 0.054871, 0.090039, 0.177665, 0.370489, 0.7553, 1.47644", \
            "0.052303, 0.070479, 0.105332, 0.193244, 0.386413, 0.771454, 1.49274", \
            "0.068734, 0.095547, 0.142883, 0.232697, 0.425631, 0.810663, 1.53193", \
            "0.088983, 0.12586, 0.190932, 0.312224, 0.5099, 0.89388, 1.61455", \
            "0.11339, 0.16524, 0.25531, 0.42168, 0.68688, 1.08131, 1.79941", \
            "0.13477, 0.20502, 0.32667, 0.54784, 0.89727, 1.40842, 2.14202", \
            "0.14848, 0.24355, 0.40857, 0.70732, 1.17075, 1.84602, 2.79586" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.027904, 0.048361, 0.096028, 0.218673, 0.491219, 1.0363, 2.05836", \
            "0.03842, 0.053555, 0.096273, 0.218654, 0.491199, 1.03629, 2.05831", \
            "0.058564, 0.080118, 0.117695, 0.222749, 0.491221, 1.03622, 2.05836", \
            "0.089244, 0.11732, 0.16931, 0.269087, 0.50223, 1.03633, 2.05836", \
            "0.14276, 0.18216, 0.25034, 0.38308, 0.60414, 1.06714, 2.05832", \
            "0.22023, 0.27574, 0.36856, 0.53648, 0.81772, 1.25187, 2.12267", \
            "0.34708, 0.42623, 0.55747, 0.78513, 1.13877, 1.68538, 2.49422" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.043573, 0.0615, 0.101031, 0.198947, 0.413749, 0.84213, 1.64481", \
            "0.057745, 0.07597, 0.115014, 0.213257, 0.428589, 0.857284, 1.66012", \
            "0.078693, 0.105553, 0.153219, 0.250941, 0.465744, 0.894343, 1.6972", \
            "0.107296, 0.144208, 0.209748, 0.332826, 0.54748, 0.97421, 1.7759", \
            "0.15023, 0.20183, 0.29228, 0.46023, 0.73013, 1.15728, 1.95452", \
            "0.20556, 0.27515, 0.39659, 0.61927, 0.97232, 1.49426, 2.29019", \
            "0.28745, 0.38136, 0.54527, 0.84425, 1.31173, 1.99408, 2.96491" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.027523, 0.049053, 0.099416, 0.229042, 0.517181, 1.09343, 2.17391", \
            "0.034186, 0.051818, 0.099404, 0.229059, 0.517195, 1.09348, 2.17402", \
            "0.055294, 0.076256, 0.115514, 0.230909, 0.517168, 1.09349, 2.17395", \
            "0.086573, 0.115181, 0.166281, 0.269049, 0.52332, 1.0935, 2.17393", \
            "0.14063, 0.18144, 0.25076, 0.38134, 0.60891, 1.11274, 2.17401", \
            "0.21896, 0.27669, 0.37213, 0.54158, 0.81781, 1.26875, 2.21541", \
            "0.34773, 0.43006, 0.5653, 0.79805, 1.15248, 1.68909, 2.53041" \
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
            "0.0488014, 0.0504728, 0.0521989, 0.0534543, 0.0540617, 0.054319, 0.0544378", \
            "0.0488963, 0.049539, 0.0508568, 0.05245, 0.053493, 0.0540111, 0.0542389", \
            "0.0546667, 0.0537035, 0.0529134, 0.0529116, 0.0534529, 0.0539018, 0.0541724", \
            "0.0703488, 0.0677017, 0.0640592, 0.0599664, 0.0572045, 0.0557924, 0.0550962", \
            "0.108034, 0.103577, 0.096312, 0.0857787, 0.0751162, 0.0669625, 0.0615967", \
            "0.178946, 0.172882, 0.162104, 0.144008, 0.122121, 0.101212, 0.0845309", \
            "0.32294, 0.315204, 0.300782, 0.273993, 0.236493, 0.194777, 0.155052" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0190265, -0.0171653, -0.0150554, -0.0134167, -0.0125984, -0.0122316, -0.0120648", \
            "-0.0192731, -0.0184194, -0.0167747, -0.014715, -0.0133255, -0.0126064, -0.0122567", \
            "-0.0136065, -0.0143443, -0.0148167, -0.0144068, -0.0134839, -0.0127646, -0.0123533", \
            "0.00229895, 5.04946e-05, -0.00323012, -0.00694547, -0.0093609, -0.0105406, -0.0111248", \
            "0.0404001, 0.0367059, 0.0303236, 0.0204039, 0.0100585, 0.00205219, -0.0033018", \
            "0.111787, 0.106872, 0.0977684, 0.0814449, 0.0603004, 0.0395466, 0.0226996", \
            "0.256357, 0.250219, 0.238388, 0.21537, 0.180828, 0.140001, 0.100156" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 0.68297;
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
      value : 0.107167;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.114056;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.134858;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 2.3758;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0124262;
      rise_capacitance : 0.0124266;
      fall_capacitance : 0.0124258;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0118319;
      rise_capacitance : 0.0118466;
      fall_capacitance : 0.0118171;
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
            "0.03775, 0.046182, 0.064606, 0.109417, 0.206437, 0.399135, 0.759945", \
            "0.050226, 0.060969, 0.079886, 0.124816, 0.222281, 0.415303, 0.776354", \
            "0.062205, 0.078028, 0.10766, 0.163694, 0.261293, 0.454441, 0.815493", \
            "0.071901, 0.094262, 0.136057, 0.216017, 0.342581, 0.53753, 0.8981", \
            "0.07239, 0.10433, 0.16381, 0.27662, 0.45572, 0.71407, 1.08292", \
            "0.04999, 0.09357, 0.17481, 0.3286, 0.57066, 0.91928, 1.40164", \
            "-0.02432, 0.035, 0.14592, 0.35614, 0.68646, 1.15778, 1.80818" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.024021, 0.034276, 0.058135, 0.119465, 0.255762, 0.528521, 1.03983", \
            "0.034441, 0.041269, 0.060768, 0.119423, 0.255833, 0.52849, 1.03967", \
            "0.053846, 0.065455, 0.088275, 0.134996, 0.257396, 0.528529, 1.03984", \
            "0.085977, 0.101997, 0.132052, 0.192629, 0.297981, 0.536655, 1.03985", \
            "0.1418, 0.16585, 0.20906, 0.28938, 0.42416, 0.6357, 1.07106", \
            "0.22204, 0.25721, 0.31974, 0.43152, 0.6037, 0.86732, 1.26199", \
            "0.3526, 0.40395, 0.49549, 0.65788, 0.89672, 1.2318, 1.724" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.058404, 0.073683, 0.107654, 0.190305, 0.36844, 0.721344, 1.38157", \
            "0.071172, 0.085313, 0.118083, 0.200669, 0.379822, 0.733694, 1.39444", \
            "0.097053, 0.11604, 0.15367, 0.23437, 0.411854, 0.765533, 1.42657", \
            "0.137114, 0.162229, 0.211026, 0.31054, 0.48853, 0.83828, 1.49704", \
            "0.20672, 0.24108, 0.30654, 0.43619, 0.65788, 1.01328, 1.66363", \
            "0.31036, 0.35634, 0.44327, 0.61226, 0.89152, 1.32529, 1.98724", \
            "0.48769, 0.54955, 0.66629, 0.89139, 1.25547, 1.80122, 2.61096" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.043728, 0.061875, 0.104223, 0.213027, 0.454755, 0.938143, 1.84452", \
            "0.047116, 0.06325, 0.104234, 0.213016, 0.454738, 0.938185, 1.84437", \
            "0.066384, 0.085062, 0.118863, 0.216041, 0.454768, 0.938192, 1.84458", \
            "0.094118, 0.116056, 0.159998, 0.253897, 0.465888, 0.938169, 1.84454", \
            "0.14582, 0.17473, 0.22962, 0.34288, 0.5521, 0.97134, 1.84462", \
            "0.22153, 0.26103, 0.33377, 0.47383, 0.71755, 1.12959, 1.9163", \
            "0.34522, 0.40036, 0.501, 0.68829, 0.98875, 1.46589, 2.23475" \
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
            "0.10493, 0.107656, 0.111352, 0.114815, 0.11672, 0.117552, 0.117872", \
            "0.104591, 0.105919, 0.108591, 0.112404, 0.115358, 0.116975, 0.117738", \
            "0.113158, 0.112509, 0.112229, 0.1131, 0.115042, 0.116596, 0.117507", \
            "0.139688, 0.13693, 0.132557, 0.127181, 0.123139, 0.121057, 0.119915", \
            "0.204919, 0.200221, 0.191452, 0.176694, 0.160203, 0.14605, 0.135788", \
            "0.327955, 0.32168, 0.309315, 0.285488, 0.252369, 0.218052, 0.187597", \
            "0.577696, 0.569849, 0.553973, 0.521321, 0.469032, 0.403472, 0.336624" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0337774, -0.0312815, -0.0274159, -0.0231356, -0.0204093, -0.0190534, -0.0184045", \
            "-0.0350249, -0.0339501, -0.0315573, -0.0272972, -0.0232154, -0.0206471, -0.019271", \
            "-0.0252009, -0.0259306, -0.0267128, -0.0264799, -0.0244208, -0.0219465, -0.0201646", \
            "0.00246987, 0.000236138, -0.00367217, -0.00951738, -0.014553, -0.0170019, -0.0176898", \
            "0.0686227, 0.0649866, 0.0580001, 0.0452019, 0.0285391, 0.0128527, 0.00128965", \
            "0.192398, 0.187604, 0.178003, 0.158872, 0.129847, 0.095443, 0.0625992", \
            "0.44293, 0.43695, 0.424734, 0.399209, 0.356827, 0.298939, 0.232345" \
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
            "0.046995, 0.055056, 0.07296, 0.117266, 0.214097, 0.40677, 0.767533", \
            "0.062483, 0.07075, 0.08856, 0.133035, 0.23003, 0.42279, 0.783724", \
            "0.083404, 0.096229, 0.121831, 0.172856, 0.26963, 0.462262, 0.823073", \
            "0.107457, 0.12504, 0.160281, 0.232681, 0.352993, 0.54607, 0.90612", \
            "0.13557, 0.15991, 0.2086, 0.30789, 0.47548, 0.72603, 1.09186", \
            "0.15939, 0.19195, 0.25706, 0.38928, 0.61001, 0.94273, 1.4152", \
            "0.17304, 0.21668, 0.30399, 0.4812, 0.77546, 1.21362, 1.83997" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.036135, 0.046379, 0.070209, 0.131519, 0.267841, 0.540443, 1.05174", \
            "0.042825, 0.05112, 0.072004, 0.131536, 0.267795, 0.540449, 1.05152", \
            "0.067177, 0.077554, 0.09838, 0.145584, 0.269204, 0.540496, 1.05176", \
            "0.10328, 0.11728, 0.144949, 0.202821, 0.308179, 0.548304, 1.05172", \
            "0.16629, 0.18662, 0.22511, 0.30119, 0.43321, 0.64505, 1.08233", \
            "0.25862, 0.28817, 0.34304, 0.44587, 0.61213, 0.87348, 1.26989", \
            "0.41164, 0.45504, 0.53545, 0.68291, 0.90697, 1.23388, 1.72466" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.068808, 0.084229, 0.118218, 0.200632, 0.378546, 0.731346, 1.39149", \
            "0.076299, 0.090944, 0.124254, 0.207284, 0.386626, 0.740504, 1.40127", \
            "0.092654, 0.110226, 0.146362, 0.228572, 0.406936, 0.761113, 1.42234", \
            "0.120348, 0.142482, 0.186259, 0.279364, 0.45883, 0.80958, 1.4691", \
            "0.16715, 0.1969, 0.25444, 0.37032, 0.57549, 0.93168, 1.58303", \
            "0.2309, 0.27037, 0.34635, 0.49613, 0.74676, 1.14867, 1.81173", \
            "0.32946, 0.3822, 0.48383, 0.68289, 1.00778, 1.49894, 2.2482" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.043748, 0.061868, 0.104222, 0.213013, 0.454753, 0.93818, 1.8445", \
            "0.046582, 0.063136, 0.104288, 0.213027, 0.454765, 0.938088, 1.84458", \
            "0.06562, 0.081173, 0.116269, 0.216414, 0.454707, 0.938126, 1.84458", \
            "0.099596, 0.116281, 0.153267, 0.245906, 0.465102, 0.938143, 1.84443", \
            "0.15954, 0.1808, 0.22483, 0.32384, 0.53145, 0.96636, 1.84616", \
            "0.24584, 0.27438, 0.33184, 0.45117, 0.67159, 1.0868, 1.90354", \
            "0.38517, 0.42459, 0.50322, 0.66143, 0.9276, 1.36685, 2.1461" \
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
            "0.141436, 0.142195, 0.143178, 0.144113, 0.144652, 0.144831, 0.144707", \
            "0.139989, 0.140461, 0.141367, 0.142607, 0.143552, 0.144009, 0.144077", \
            "0.148122, 0.147275, 0.146143, 0.14516, 0.144689, 0.144423, 0.144142", \
            "0.175722, 0.173109, 0.168513, 0.161738, 0.155295, 0.150658, 0.147605", \
            "0.245822, 0.241472, 0.232866, 0.217013, 0.197397, 0.179474, 0.166017", \
            "0.379662, 0.37389, 0.361944, 0.33751, 0.300782, 0.260126, 0.223533", \
            "0.652617, 0.645508, 0.630388, 0.597589, 0.542257, 0.468274, 0.389252" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0352181, -0.0325148, -0.0285811, -0.0245764, -0.0221403, -0.0209403, -0.0203688", \
            "-0.0389933, -0.0374324, -0.034397, -0.0295721, -0.0252836, -0.0226753, -0.0213045", \
            "-0.0314251, -0.0317023, -0.0316719, -0.0303032, -0.0273702, -0.024441, -0.0224468", \
            "-0.00286148, -0.00501594, -0.00865091, -0.0137312, -0.0177681, -0.0195496, -0.0199882", \
            "0.0690882, 0.0652636, 0.0579114, 0.0446315, 0.0278922, 0.0124133, 0.000817449", \
            "0.204562, 0.199454, 0.189177, 0.168652, 0.137806, 0.10196, 0.0679711", \
            "0.479131, 0.472752, 0.459612, 0.432014, 0.386164, 0.324037, 0.253554" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 35.49;
    cell_leakage_power : 0.741241;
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
      value : 0.101541;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1.18942;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 0.108446;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1.18954;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 0.129232;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1.1895;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.05255;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 0.969701;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0123214;
      rise_capacitance : 0.0123065;
      fall_capacitance : 0.0123362;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0117669;
      rise_capacitance : 0.0117669;
      fall_capacitance : 0.0117668;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00948088;
      rise_capacitance : 0.00948042;
      fall_capacitance : 0.00948133;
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
            "0.083561, 0.100674, 0.136827, 0.224033, 0.412885, 0.7882, 1.49089", \
            "0.09208, 0.108688, 0.145191, 0.233904, 0.42428, 0.800444, 1.50361", \
            "0.100113, 0.120041, 0.161204, 0.250766, 0.442041, 0.819353, 1.52325", \
            "0.104639, 0.129625, 0.17846, 0.282633, 0.47903, 0.85536, 1.55906", \
            "0.10343, 0.13729, 0.20173, 0.32956, 0.55591, 0.94491, 1.64366", \
            "0.08727, 0.13193, 0.21647, 0.38075, 0.6535, 1.09352, 1.81512", \
            "0.02651, 0.08594, 0.19903, 0.41744, 0.77034, 1.30161, 2.11846" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050617, 0.070279, 0.116263, 0.234116, 0.495308, 1.01723, 1.99576", \
            "0.052385, 0.071115, 0.116456, 0.234121, 0.49531, 1.01724, 1.9957", \
            "0.073355, 0.090354, 0.128345, 0.237101, 0.495313, 1.01717, 1.99573", \
            "0.111042, 0.127558, 0.167739, 0.269563, 0.5073, 1.01718, 1.99567", \
            "0.19154, 0.20997, 0.2513, 0.35351, 0.58063, 1.05099, 1.99774", \
            "0.30274, 0.32746, 0.38098, 0.49891, 0.73031, 1.18414, 2.06671", \
            "0.47874, 0.51304, 0.5867, 0.74352, 1.01569, 1.48235, 2.33484" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.101111, 0.116523, 0.150533, 0.233477, 0.412281, 0.765877, 1.42656", \
            "0.111292, 0.126758, 0.161017, 0.244491, 0.423818, 0.777744, 1.43857", \
            "0.146177, 0.162145, 0.195009, 0.277397, 0.456223, 0.809993, 1.47081", \
            "0.200781, 0.221201, 0.263554, 0.355067, 0.53116, 0.88231, 1.54139", \
            "0.28895, 0.31568, 0.37085, 0.48904, 0.70118, 1.05315, 1.70542", \
            "0.41322, 0.44794, 0.51924, 0.67025, 0.93598, 1.36124, 2.02102", \
            "0.61536, 0.66107, 0.75493, 0.9523, 1.29369, 1.82634, 2.63061" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.081412, 0.100036, 0.142912, 0.252135, 0.494091, 0.977582, 1.88409", \
            "0.080699, 0.099737, 0.142858, 0.252144, 0.494058, 0.97763, 1.88397", \
            "0.09557, 0.111096, 0.148976, 0.252477, 0.494081, 0.977634, 1.88409", \
            "0.133567, 0.153198, 0.193806, 0.283673, 0.501401, 0.97762, 1.88396", \
            "0.20143, 0.22679, 0.27711, 0.38384, 0.58513, 1.00723, 1.88392", \
            "0.30255, 0.33703, 0.40339, 0.5357, 0.76895, 1.16913, 1.95395", \
            "0.46862, 0.51768, 0.61083, 0.78934, 1.0785, 1.5383, 2.28743" \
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
            "0.155723, 0.159146, 0.162957, 0.166204, 0.167907, 0.168656, 0.168983", \
            "0.150808, 0.153338, 0.1575, 0.162602, 0.166133, 0.167961, 0.168849", \
            "0.151685, 0.152426, 0.154321, 0.158326, 0.162864, 0.166045, 0.167826", \
            "0.169482, 0.168004, 0.166064, 0.164615, 0.165094, 0.166694, 0.168057", \
            "0.229026, 0.224838, 0.21735, 0.205689, 0.193859, 0.184956, 0.179277", \
            "0.348774, 0.342756, 0.330902, 0.30844, 0.278605, 0.249008, 0.224189", \
            "0.593436, 0.585856, 0.57038, 0.538397, 0.487618, 0.425557, 0.363448" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00517154, -0.00461078, -0.00379536, -0.00291447, -0.00228032, -0.00186236, -0.00156124", \
            "-0.00957575, -0.00893217, -0.0078094, -0.00623078, -0.00488633, -0.00402745, -0.00348799", \
            "-0.00645066, -0.00662641, -0.00671725, -0.00637056, -0.00559844, -0.00483391, -0.0042763", \
            "0.0143866, 0.0128377, 0.0100473, 0.00586943, 0.00207205, -0.000418049, -0.00181813", \
            "0.0736818, 0.0705667, 0.0642921, 0.0525073, 0.0376114, 0.0240772, 0.0140152", \
            "0.190966, 0.186581, 0.177273, 0.157762, 0.128085, 0.0948338, 0.0650437", \
            "0.433215, 0.427647, 0.415527, 0.388506, 0.342021, 0.279716, 0.212765" \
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
            "0.104749, 0.119935, 0.154133, 0.239797, 0.42795, 0.803, 1.50558", \
            "0.11463, 0.130013, 0.164657, 0.251021, 0.439755, 0.815094, 1.51787", \
            "0.128476, 0.146064, 0.183338, 0.269893, 0.459079, 0.834873, 1.53791", \
            "0.143386, 0.164073, 0.207529, 0.305986, 0.4979, 0.87234, 1.57459", \
            "0.16923, 0.19549, 0.24931, 0.36472, 0.58181, 0.96464, 1.66111", \
            "0.19942, 0.23321, 0.30179, 0.44494, 0.6975, 1.12382, 1.83692", \
            "0.22723, 0.27159, 0.36154, 0.54747, 0.86505, 1.36406, 2.15889" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.074005, 0.093686, 0.139604, 0.257323, 0.518471, 1.04038, 2.01872", \
            "0.07457, 0.094025, 0.139691, 0.257323, 0.518476, 1.04036, 2.0188", \
            "0.09191, 0.108197, 0.148859, 0.259639, 0.518489, 1.04041, 2.01881", \
            "0.128836, 0.146231, 0.187057, 0.288978, 0.529423, 1.0404, 2.01875", \
            "0.20844, 0.22733, 0.26897, 0.37196, 0.59882, 1.07263, 2.02064", \
            "0.32488, 0.34952, 0.40141, 0.51598, 0.74674, 1.20082, 2.08778", \
            "0.51584, 0.54979, 0.62031, 0.76873, 1.03067, 1.49417, 2.34709" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.111528, 0.126864, 0.160753, 0.243554, 0.42227, 0.77582, 1.43647", \
            "0.117886, 0.133439, 0.167801, 0.251339, 0.430673, 0.784594, 1.4454", \
            "0.139266, 0.155276, 0.189405, 0.272306, 0.451632, 0.805703, 1.46668", \
            "0.175646, 0.194453, 0.234165, 0.32355, 0.50192, 0.85383, 1.51344", \
            "0.23455, 0.25849, 0.3083, 0.41638, 0.61694, 0.97154, 1.62473", \
            "0.31157, 0.3423, 0.40597, 0.54201, 0.78374, 1.18209, 1.84476", \
            "0.42412, 0.46435, 0.54771, 0.72444, 1.03223, 1.51571, 2.26402" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.081397, 0.100033, 0.142893, 0.252139, 0.494091, 0.977551, 1.88408", \
            "0.080874, 0.099748, 0.142854, 0.252116, 0.494062, 0.977566, 1.88389", \
            "0.093484, 0.109501, 0.148561, 0.253312, 0.49408, 0.977545, 1.88403", \
            "0.131127, 0.147783, 0.184865, 0.277814, 0.501798, 0.977633, 1.88409", \
            "0.20422, 0.2243, 0.26623, 0.3624, 0.56623, 1.00352, 1.8853", \
            "0.31342, 0.34036, 0.39459, 0.50817, 0.72115, 1.12751, 1.94217", \
            "0.49388, 0.53216, 0.60809, 0.75974, 1.01429, 1.43758, 2.19841" \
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
            "0.193514, 0.194112, 0.19488, 0.195599, 0.196042, 0.196268, 0.196379", \
            "0.189944, 0.190767, 0.192078, 0.193653, 0.194792, 0.195417, 0.195716", \
            "0.189326, 0.189614, 0.19035, 0.191818, 0.193428, 0.194542, 0.195187", \
            "0.205903, 0.20452, 0.202355, 0.199694, 0.197837, 0.196982, 0.19654", \
            "0.26932, 0.265395, 0.257906, 0.245067, 0.230621, 0.218518, 0.210068", \
            "0.39955, 0.393937, 0.382365, 0.359057, 0.325394, 0.290137, 0.260093", \
            "0.667069, 0.66004, 0.645105, 0.612815, 0.558718, 0.487824, 0.414594" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.00668123, -0.00620532, -0.00555043, -0.00483293, -0.00431321, -0.00395854, -0.00368998", \
            "-0.0120215, -0.0112689, -0.0100175, -0.00834618, -0.00701167, -0.00616897, -0.00564432", \
            "-0.0109371, -0.0108338, -0.0104582, -0.00951058, -0.00829118, -0.00729152, -0.00661062", \
            "0.00943907, 0.00808515, 0.00571473, 0.00228619, -0.000797733, -0.00288544, -0.00412917", \
            "0.0729562, 0.0697029, 0.0632544, 0.0514541, 0.0368212, 0.0234542, 0.0132114", \
            "0.201056, 0.196279, 0.186216, 0.165439, 0.134507, 0.100261, 0.0694145", \
            "0.466531, 0.460377, 0.447035, 0.417533, 0.367513, 0.301578, 0.231234" \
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
            "0.074283, 0.08954, 0.123915, 0.209815, 0.398146, 0.773287, 1.47589", \
            "0.086489, 0.101621, 0.136001, 0.222173, 0.410835, 0.786174, 1.48894", \
            "0.111882, 0.130989, 0.169312, 0.254605, 0.442902, 0.818183, 1.52091", \
            "0.138825, 0.163987, 0.215291, 0.322656, 0.51334, 0.88703, 1.58887", \
            "0.16661, 0.20081, 0.26971, 0.41262, 0.65965, 1.04491, 1.74281", \
            "0.17871, 0.22444, 0.31622, 0.50369, 0.8213, 1.31113, 2.03238", \
            "0.1525, 0.21411, 0.33774, 0.58903, 1.00724, 1.63793, 2.55937" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.07351, 0.093406, 0.139517, 0.257326, 0.518428, 1.04039, 2.01884", \
            "0.074743, 0.093277, 0.1393, 0.257332, 0.518466, 1.0404, 2.01872", \
            "0.100411, 0.115621, 0.153047, 0.259574, 0.518462, 1.04039, 2.01883", \
            "0.130574, 0.153904, 0.202351, 0.301448, 0.529698, 1.04041, 2.01885", \
            "0.19696, 0.22589, 0.28323, 0.40687, 0.63005, 1.0772, 2.01883", \
            "0.29662, 0.33597, 0.41097, 0.55978, 0.82581, 1.26498, 2.10024", \
            "0.45767, 0.51364, 0.61863, 0.81814, 1.14168, 1.66294, 2.48185" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.068578, 0.088125, 0.130986, 0.2338, 0.452329, 0.88192, 1.68508", \
            "0.082918, 0.101193, 0.143067, 0.24658, 0.466794, 0.897604, 1.70144", \
            "0.116876, 0.138503, 0.180713, 0.281926, 0.501947, 0.933583, 1.7382", \
            "0.166303, 0.195442, 0.252218, 0.366435, 0.58242, 1.01211, 1.816", \
            "0.25266, 0.29142, 0.36705, 0.51812, 0.77273, 1.19695, 1.99527", \
            "0.37923, 0.42964, 0.52849, 0.72545, 1.04974, 1.54857, 2.33817", \
            "0.59401, 0.66931, 0.80842, 1.07185, 1.49339, 2.12384, 3.05012" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.071093, 0.092814, 0.143367, 0.273133, 0.561339, 1.13757, 2.21821", \
            "0.071969, 0.092788, 0.143351, 0.273132, 0.561329, 1.13765, 2.21819", \
            "0.094767, 0.110243, 0.15157, 0.273165, 0.561338, 1.13765, 2.21818", \
            "0.141075, 0.160217, 0.201618, 0.302336, 0.564359, 1.13766, 2.21807", \
            "0.21804, 0.24309, 0.29575, 0.41176, 0.63774, 1.15178, 2.21823", \
            "0.32736, 0.36116, 0.35703, 0.51718, 0.83599, 1.29071, 2.25202", \
            "0.35083, 0.41654, 0.53383, 0.74827, 1.09041, 1.6293, 2.49654" \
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
            "0.140578, 0.141282, 0.142245, 0.143233, 0.143874, 0.144208, 0.144382", \
            "0.139283, 0.139873, 0.140881, 0.142221, 0.143268, 0.143877, 0.144183", \
            "0.142927, 0.142705, 0.142576, 0.142819, 0.143382, 0.143863, 0.144149", \
            "0.158195, 0.156699, 0.15425, 0.150935, 0.148198, 0.146491, 0.1456", \
            "0.200127, 0.196935, 0.191052, 0.18133, 0.170312, 0.161018, 0.154442", \
            "0.283156, 0.278381, 0.268947, 0.251334, 0.228058, 0.204366, 0.184403", \
            "0.455235, 0.448859, 0.435781, 0.409172, 0.368798, 0.321383, 0.274489" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.038558, -0.0353095, -0.0305999, -0.025927, -0.0233038, -0.0221277, -0.0215891", \
            "-0.0400463, -0.0381051, -0.03439, -0.0288958, -0.0244472, -0.0219633, -0.0207164", \
            "-0.0354989, -0.0352761, -0.0342109, -0.031083, -0.026739, -0.0232836, -0.0211976", \
            "-0.0183525, -0.0197031, -0.0217964, -0.0238952, -0.0239754, -0.0224732, -0.020918", \
            "0.0264585, 0.0236385, 0.0183582, 0.00932566, -0.000677461, -0.00805384, -0.0123715", \
            "0.11257, 0.108584, 0.113888, 0.0978464, 0.063336, 0.0403329, 0.0212213", \
            "0.313935, 0.308687, 0.298026, 0.275978, 0.240161, 0.19311, 0.142125" \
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
