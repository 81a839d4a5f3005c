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
    area : 40.95;
    cell_leakage_power : 1.03702;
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
      value : 0.158012;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 1.78422;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 0.175316;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 1.78431;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 0.175266;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 1.78433;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.0624;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 1.37229;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0121695;
      rise_capacitance : 0.0121619;
      fall_capacitance : 0.0121772;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0129591;
      rise_capacitance : 0.0129506;
      fall_capacitance : 0.0129676;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0153896;
      rise_capacitance : 0.0153907;
      fall_capacitance : 0.0153885;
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
            "0.097267, 0.110303, 0.139438, 0.211911, 0.370406, 0.685952, 1.27688", \
            "0.107551, 0.120772, 0.150405, 0.223767, 0.383075, 0.699093, 1.29026", \
            "0.123131, 0.139002, 0.172342, 0.246433, 0.406392, 0.723063, 1.31468", \
            "0.137635, 0.157639, 0.198878, 0.288776, 0.45528, 0.77112, 1.36235", \
            "0.15605, 0.18255, 0.23637, 0.34885, 0.5501, 0.88572, 1.47271", \
            "0.1707, 0.2052, 0.27504, 0.41915, 0.66598, 1.06143, 1.68822", \
            "0.16525, 0.2108, 0.30334, 0.49367, 0.81363, 1.30123, 2.03976" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.072278, 0.08861, 0.126882, 0.225277, 0.443466, 0.879299, 1.69628", \
            "0.073138, 0.089099, 0.127042, 0.225284, 0.443459, 0.879365, 1.69633", \
            "0.093892, 0.106315, 0.13842, 0.228671, 0.443474, 0.879348, 1.69638", \
            "0.138291, 0.151936, 0.184439, 0.265506, 0.458702, 0.879421, 1.69646", \
            "0.2274, 0.24205, 0.27564, 0.36073, 0.54619, 0.92454, 1.70146", \
            "0.35397, 0.37353, 0.41654, 0.51481, 0.71103, 1.08537, 1.79406", \
            "0.55569, 0.58318, 0.64283, 0.77409, 1.00857, 1.40903, 2.11666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.135108, 0.149862, 0.183133, 0.26558, 0.444272, 0.7979, 1.45861", \
            "0.143584, 0.15848, 0.192086, 0.275128, 0.454443, 0.808494, 1.46945", \
            "0.17213, 0.186408, 0.219356, 0.301864, 0.481029, 0.835193, 1.49629", \
            "0.224676, 0.242229, 0.280175, 0.367183, 0.54354, 0.8954, 1.55503", \
            "0.30966, 0.33192, 0.37956, 0.48646, 0.68842, 1.04024, 1.69316", \
            "0.42578, 0.45433, 0.51519, 0.64943, 0.89454, 1.30228, 1.96288", \
            "0.60484, 0.64237, 0.72217, 0.89688, 1.20895, 1.70691, 2.4799" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.105992, 0.124751, 0.167859, 0.277376, 0.519507, 1.00299, 1.9094", \
            "0.105934, 0.124722, 0.167862, 0.277394, 0.519511, 1.00304, 1.90928", \
            "0.113677, 0.130822, 0.171198, 0.277411, 0.519506, 1.00308, 1.90952", \
            "0.151071, 0.16877, 0.2077, 0.301263, 0.52562, 1.00308, 1.90946", \
            "0.22133, 0.24248, 0.28722, 0.38933, 0.59556, 1.02983, 1.90955", \
            "0.327, 0.35448, 0.41102, 0.53194, 0.75847, 1.16886, 1.97456", \
            "0.49883, 0.53703, 0.61459, 0.77359, 1.04565, 1.49586, 2.26437" \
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
            "0.209826, 0.210975, 0.212479, 0.213926, 0.214787, 0.215176, 0.215306", \
            "0.205058, 0.206419, 0.208612, 0.211352, 0.213358, 0.214436, 0.214939", \
            "0.203759, 0.204344, 0.205662, 0.208226, 0.211062, 0.213047, 0.214148", \
            "0.21928, 0.218155, 0.216488, 0.214755, 0.214202, 0.214559, 0.214907", \
            "0.279123, 0.275461, 0.26859, 0.257112, 0.244496, 0.234251, 0.227313", \
            "0.403585, 0.398101, 0.386918, 0.364837, 0.333827, 0.301848, 0.2746", \
            "0.660037, 0.65304, 0.638287, 0.606777, 0.555067, 0.48907, 0.421645" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00907506, 0.00946072, 0.0100509, 0.0107895, 0.0113826, 0.0118098, 0.0121395", \
            "0.00446883, 0.00504055, 0.00605385, 0.00757329, 0.00896193, 0.00993374, 0.0105712", \
            "0.00539086, 0.00551716, 0.00584325, 0.00665198, 0.00783356, 0.00894162, 0.0097566", \
            "0.0238621, 0.0228878, 0.0210543, 0.0181127, 0.0152506, 0.0133135, 0.0122328", \
            "0.0828522, 0.0803782, 0.0752906, 0.0653783, 0.0521489, 0.0394053, 0.029432", \
            "0.203844, 0.200083, 0.191972, 0.174557, 0.147187, 0.115216, 0.0853312", \
            "0.456833, 0.451864, 0.440903, 0.416039, 0.372363, 0.312263, 0.245554" \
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
            "0.099667, 0.112879, 0.142287, 0.214987, 0.37363, 0.689211, 1.28012", \
            "0.1094, 0.122802, 0.152751, 0.2265, 0.386093, 0.702242, 1.29351", \
            "0.124764, 0.140836, 0.174419, 0.248724, 0.40908, 0.726063, 1.31778", \
            "0.138835, 0.158923, 0.200352, 0.29071, 0.45764, 0.77383, 1.36526", \
            "0.1572, 0.18372, 0.2376, 0.35026, 0.55193, 0.88808, 1.47529", \
            "0.17182, 0.20633, 0.27621, 0.4204, 0.6674, 1.06327, 1.6906", \
            "0.16633, 0.21189, 0.30446, 0.49484, 0.81488, 1.30265, 2.04156" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.072208, 0.088565, 0.126854, 0.225284, 0.443488, 0.879324, 1.69633", \
            "0.072945, 0.088994, 0.127, 0.225288, 0.443475, 0.879332, 1.69644", \
            "0.094119, 0.106415, 0.138375, 0.228479, 0.443503, 0.879409, 1.6963", \
            "0.138551, 0.152258, 0.184899, 0.26585, 0.458837, 0.879443, 1.69635", \
            "0.22731, 0.24198, 0.27567, 0.36102, 0.54681, 0.92469, 1.70146", \
            "0.35376, 0.37332, 0.41639, 0.51474, 0.71113, 1.08602, 1.79443", \
            "0.55543, 0.58294, 0.64265, 0.77382, 1.00848, 1.4093, 2.11722" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.13836, 0.153171, 0.186546, 0.269117, 0.447901, 0.80158, 1.46232", \
            "0.14628, 0.16127, 0.195042, 0.278336, 0.457867, 0.812044, 1.47307", \
            "0.174366, 0.188695, 0.221791, 0.304568, 0.484073, 0.838503, 1.49977", \
            "0.226429, 0.244052, 0.282149, 0.369568, 0.54615, 0.89835, 1.55825", \
            "0.31108, 0.33334, 0.38107, 0.48817, 0.69056, 1.0428, 1.69602", \
            "0.42702, 0.45561, 0.51649, 0.65084, 0.89617, 1.30435, 1.96541", \
            "0.60598, 0.64354, 0.72335, 0.8981, 1.21031, 1.70851, 2.48191" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.105989, 0.124741, 0.167848, 0.277395, 0.519497, 1.00302, 1.90937", \
            "0.105943, 0.124733, 0.167862, 0.277377, 0.51951, 1.00304, 1.90948", \
            "0.113718, 0.130823, 0.171155, 0.27735, 0.519462, 1.00298, 1.90944", \
            "0.151303, 0.169097, 0.208221, 0.301477, 0.525712, 1.00299, 1.90934", \
            "0.22129, 0.24245, 0.28731, 0.38969, 0.59594, 1.02989, 1.90943", \
            "0.32684, 0.35434, 0.41087, 0.532, 0.7587, 1.16932, 1.97474", \
            "0.49858, 0.53679, 0.61438, 0.77339, 1.04561, 1.4961, 2.26516" \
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
            "0.213273, 0.214706, 0.216557, 0.218338, 0.219374, 0.219852, 0.220031", \
            "0.207708, 0.209338, 0.211983, 0.215288, 0.217691, 0.21897, 0.219565", \
            "0.206117, 0.206824, 0.20841, 0.211512, 0.21491, 0.217305, 0.218609", \
            "0.221682, 0.22061, 0.219054, 0.217618, 0.217535, 0.2184, 0.219104", \
            "0.281583, 0.277944, 0.271121, 0.259778, 0.247413, 0.23756, 0.231048", \
            "0.406049, 0.400578, 0.389419, 0.3674, 0.336536, 0.304814, 0.277907", \
            "0.662498, 0.655507, 0.640768, 0.609291, 0.557657, 0.491799, 0.424588" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00848171, 0.00894801, 0.00966512, 0.0105598, 0.0112673, 0.0117516, 0.0121101", \
            "0.00316328, 0.00384723, 0.00506891, 0.00689894, 0.008571, 0.00972133, 0.0104532", \
            "0.00346804, 0.00367896, 0.00418375, 0.00534364, 0.00695442, 0.00841717, 0.00945721", \
            "0.0216354, 0.0207042, 0.0189711, 0.0162706, 0.0138149, 0.012331, 0.0116124", \
            "0.0804856, 0.0780328, 0.0729916, 0.0631966, 0.0502198, 0.0378771, 0.0283619", \
            "0.20142, 0.197669, 0.189583, 0.172226, 0.144987, 0.113275, 0.0837726", \
            "0.454378, 0.449413, 0.438468, 0.413634, 0.370024, 0.310055, 0.243589" \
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
            "0.067104, 0.080497, 0.11039, 0.183917, 0.343224, 0.659207, 1.25032", \
            "0.077932, 0.09059, 0.119902, 0.193535, 0.353571, 0.670163, 1.26168", \
            "0.099522, 0.116127, 0.150562, 0.223649, 0.3824, 0.698743, 1.29033", \
            "0.129648, 0.150476, 0.193318, 0.285827, 0.45057, 0.76351, 1.35313", \
            "0.17442, 0.20242, 0.25875, 0.37612, 0.58539, 0.91869, 1.50089", \
            "0.22762, 0.26487, 0.33936, 0.4913, 0.75062, 1.16425, 1.78739", \
            "0.2967, 0.3467, 0.4465, 0.64869, 0.98571, 1.49921, 2.2748" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.071489, 0.088126, 0.126732, 0.225278, 0.44348, 0.879375, 1.69651", \
            "0.074078, 0.088925, 0.126261, 0.225235, 0.443488, 0.879336, 1.69628", \
            "0.098376, 0.113077, 0.143355, 0.230141, 0.443444, 0.879374, 1.69638", \
            "0.117273, 0.137569, 0.181654, 0.27373, 0.461442, 0.879333, 1.6965", \
            "0.17252, 0.19651, 0.24514, 0.35363, 0.56004, 0.93114, 1.69945", \
            "0.25721, 0.28911, 0.35138, 0.4778, 0.71029, 1.11101, 1.8075", \
            "0.3956, 0.43996, 0.52559, 0.69221, 0.96803, 1.42293, 2.16731" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.052554, 0.062322, 0.084051, 0.136106, 0.246069, 0.461768, 0.8637", \
            "0.068182, 0.077181, 0.097987, 0.149808, 0.260682, 0.477331, 0.879864", \
            "0.091922, 0.105626, 0.132456, 0.186789, 0.296931, 0.513834, 0.916793", \
            "0.120456, 0.139459, 0.177253, 0.253264, 0.378584, 0.59359, 0.99558", \
            "0.1716, 0.19843, 0.25034, 0.35266, 0.52142, 0.77677, 1.17641", \
            "0.24178, 0.2783, 0.34863, 0.48611, 0.70894, 1.03974, 1.51595", \
            "0.35276, 0.40249, 0.49818, 0.68461, 0.98423, 1.42127, 2.03979" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.035163, 0.04632, 0.071759, 0.136695, 0.280836, 0.56913, 1.10945", \
            "0.037746, 0.047597, 0.071723, 0.136658, 0.280787, 0.56916, 1.1095", \
            "0.060528, 0.070484, 0.090449, 0.143716, 0.280831, 0.569054, 1.10976", \
            "0.082168, 0.097401, 0.137446, 0.194489, 0.307647, 0.571539, 1.1097", \
            "0.13462, 0.15675, 0.19801, 0.27749, 0.41194, 0.64713, 1.12616", \
            "0.21052, 0.24202, 0.30021, 0.40857, 0.57983, 0.84391, 1.26701", \
            "0.33423, 0.37932, 0.46265, 0.61616, 0.84978, 1.18436, 1.678" \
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
            "0.1706, 0.172309, 0.174879, 0.177776, 0.179727, 0.180732, 0.181153", \
            "0.168686, 0.169593, 0.171458, 0.174583, 0.1776, 0.17948, 0.180491", \
            "0.177814, 0.177155, 0.176358, 0.176187, 0.177344, 0.178872, 0.179995", \
            "0.206584, 0.20435, 0.200399, 0.194272, 0.18842, 0.184813, 0.183063", \
            "0.278352, 0.274306, 0.266563, 0.252684, 0.234676, 0.217125, 0.203621", \
            "0.415517, 0.409808, 0.398346, 0.375966, 0.343582, 0.305873, 0.269321", \
            "0.695845, 0.688439, 0.673144, 0.641371, 0.59059, 0.525206, 0.451809" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0509012, -0.0474077, -0.0414577, -0.0340266, -0.0290846, -0.0266921, -0.0255748", \
            "-0.0512893, -0.0492921, -0.045148, -0.0380273, -0.031059, -0.0265944, -0.0242034", \
            "-0.0440356, -0.0436654, -0.0424872, -0.0389831, -0.0333696, -0.0282142, -0.0247928", \
            "-0.0125724, -0.0145002, -0.0209859, -0.0238968, -0.0250524, -0.0240287, -0.0224643", \
            "0.0694153, 0.0658926, 0.0589004, 0.0456371, 0.0279152, 0.0071626, -0.0017776", \
            "0.224404, 0.219662, 0.209864, 0.189556, 0.15761, 0.118735, 0.080609", \
            "0.538684, 0.532792, 0.520383, 0.493479, 0.447022, 0.381421, 0.304123" \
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
