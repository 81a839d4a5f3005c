/* tubsmith_ff_3p60V_m40C_0p30VNB.lib  tub-smith cells at ff_fbb */
/* Written by char/liberty.tcl from ngspice runs on the netlists of signoff extract; do not edit. */
library (tubsmith_ff_3p60V_m40C_0p30VNB) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.6;
  nom_temperature : -40;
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
  operating_conditions (ff_fbb) {
    process : 1;
    voltage : 3.6;
    temperature : -40;
  }
  default_operating_conditions : ff_fbb;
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
    cell_leakage_power : 1.88935;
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
      value : 0.064055;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.71464;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.00654232;
      rise_capacitance : 0.00654256;
      fall_capacitance : 0.00654208;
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
            "0.029886, 0.040551, 0.064815, 0.125361, 0.258033, 0.522338, 1.01741", \
            "0.043219, 0.056908, 0.081394, 0.141206, 0.273732, 0.538032, 1.03322", \
            "0.065003, 0.08436, 0.118583, 0.183557, 0.314125, 0.577283, 1.07178", \
            "0.098988, 0.126385, 0.173857, 0.261522, 0.404326, 0.66363, 1.15535", \
            "0.15771, 0.19665, 0.26394, 0.38582, 0.57757, 0.86426, 1.34825", \
            "0.24708, 0.29977, 0.39121, 0.55643, 0.81162, 1.18205, 1.71506", \
            "0.40444, 0.47529, 0.59911, 0.82373, 1.16948, 1.6614, 2.34979" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.019905, 0.033022, 0.065742, 0.149663, 0.336257, 0.709343, 1.40864", \
            "0.03114, 0.041656, 0.068612, 0.149693, 0.336245, 0.709295, 1.40877", \
            "0.049375, 0.064478, 0.093244, 0.160283, 0.336182, 0.709245, 1.40881", \
            "0.079825, 0.101023, 0.137748, 0.211112, 0.361407, 0.710202, 1.40864", \
            "0.13251, 0.1641, 0.21695, 0.31136, 0.47203, 0.77161, 1.4153", \
            "0.21093, 0.25587, 0.331, 0.46062, 0.65911, 0.97254, 1.53559", \
            "0.34627, 0.40864, 0.51552, 0.69972, 0.96962, 1.3535, 1.93757" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.029328, 0.040396, 0.065439, 0.127878, 0.264818, 0.537754, 1.04908", \
            "0.036115, 0.050643, 0.076788, 0.13849, 0.27521, 0.548101, 1.05943", \
            "0.041743, 0.061903, 0.098332, 0.168436, 0.303036, 0.574537, 1.08511", \
            "0.042968, 0.070726, 0.119967, 0.213103, 0.367355, 0.6348, 1.14195", \
            "0.03061, 0.0692, 0.13726, 0.26363, 0.46738, 0.77755, 1.27764", \
            "-0.00817, 0.04326, 0.13402, 0.30164, 0.56743, 0.96173, 1.53888", \
            "-0.10554, -0.03732, 0.08361, 0.30727, 0.65948, 1.1732, 1.90625" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.017992, 0.03087, 0.062703, 0.144514, 0.326356, 0.690032, 1.37194", \
            "0.029046, 0.040707, 0.066375, 0.144537, 0.326374, 0.690023, 1.37175", \
            "0.048315, 0.064222, 0.093515, 0.1589, 0.327073, 0.690015, 1.37168", \
            "0.080651, 0.103079, 0.141415, 0.216072, 0.361148, 0.693703, 1.37189", \
            "0.137713, 0.171111, 0.22624, 0.32389, 0.48719, 0.77547, 1.3883", \
            "0.2241, 0.27177, 0.35012, 0.48431, 0.68856, 1.00691, 1.54585", \
            "0.37403, 0.44145, 0.55356, 0.74419, 1.02271, 1.41681, 2.00962" \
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
            "0.0614172, 0.0628341, 0.065133, 0.0674412, 0.068802, 0.0694391, 0.0697163", \
            "0.0681782, 0.0672121, 0.0667877, 0.0674884, 0.0685106, 0.0692054, 0.0695726", \
            "0.0907108, 0.0874617, 0.0827884, 0.0774424, 0.0738423, 0.0719522, 0.0709766", \
            "0.141776, 0.136401, 0.12738, 0.11368, 0.099208, 0.0878391, 0.0804446", \
            "0.257665, 0.250247, 0.236586, 0.21242, 0.181112, 0.149061, 0.121953", \
            "0.470932, 0.461745, 0.444101, 0.40994, 0.359357, 0.299361, 0.238593", \
            "0.899803, 0.888795, 0.867104, 0.822906, 0.750619, 0.653495, 0.541497" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0248843, -0.0233388, -0.0211577, -0.0190879, -0.0179188, -0.0173702, -0.0171175", \
            "-0.018858, -0.0193982, -0.0194425, -0.018719, -0.0179215, -0.0174231, -0.0171615", \
            "0.00311607, 0.000104475, -0.0041641, -0.00888669, -0.0122528, -0.0142849, -0.0154461", \
            "0.0539617, 0.0488216, 0.0399993, 0.0265324, 0.0127623, 0.00194927, -0.00546417", \
            "0.16977, 0.162625, 0.149299, 0.125176, 0.0936161, 0.0623063, 0.0364102", \
            "0.383077, 0.374231, 0.357058, 0.323329, 0.27219, 0.211236, 0.15139", \
            "0.812068, 0.801515, 0.78049, 0.737162, 0.66523, 0.56638, 0.452151" \
          );
        }
      }
    }
  }
  cell (NAND2X1) {
    area : 24.57;
    cell_leakage_power : 3.78336;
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
      value : 0.0325517;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B";
      value : 0.141041;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B";
      value : 0.101356;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B";
      value : 14.8585;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0133577;
      rise_capacitance : 0.0133566;
      fall_capacitance : 0.0133587;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0127783;
      rise_capacitance : 0.0127884;
      fall_capacitance : 0.0127682;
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
            "0.029412, 0.034996, 0.047645, 0.078736, 0.145769, 0.278291, 0.526124", \
            "0.040539, 0.048606, 0.063791, 0.094489, 0.161385, 0.294054, 0.542001", \
            "0.055464, 0.067246, 0.089339, 0.131815, 0.201588, 0.33335, 0.580758", \
            "0.075077, 0.091873, 0.123271, 0.183077, 0.278407, 0.419474, 0.66467", \
            "0.1025, 0.12642, 0.17111, 0.25608, 0.3904, 0.58419, 0.85689", \
            "0.13533, 0.16774, 0.22848, 0.34408, 0.5266, 0.78814, 1.14954", \
            "0.1798, 0.22348, 0.30573, 0.46288, 0.71129, 1.06696, 1.5552" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.016936, 0.02331, 0.039788, 0.081755, 0.175171, 0.361919, 0.71226", \
            "0.028094, 0.03442, 0.045918, 0.082803, 0.175237, 0.361984, 0.712037", \
            "0.047314, 0.055997, 0.072311, 0.105571, 0.18259, 0.361869, 0.712037", \
            "0.079374, 0.092491, 0.115951, 0.159672, 0.234536, 0.384796, 0.712976", \
            "0.13488, 0.15516, 0.19128, 0.25559, 0.35322, 0.50459, 0.77921", \
            "0.21738, 0.24692, 0.29982, 0.39369, 0.53094, 0.72081, 1.00336", \
            "0.35825, 0.40016, 0.47687, 0.6147, 0.81521, 1.08098, 1.43494" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.036536, 0.045358, 0.065293, 0.114478, 0.220601, 0.430508, 0.823", \
            "0.045426, 0.055543, 0.075608, 0.123343, 0.228986, 0.438993, 0.831544", \
            "0.057481, 0.070937, 0.097317, 0.152048, 0.255363, 0.463027, 0.854333", \
            "0.073657, 0.091828, 0.126586, 0.19609, 0.317376, 0.52251, 0.90837", \
            "0.09426, 0.11943, 0.16716, 0.26034, 0.4152, 0.65916, 1.04476", \
            "0.11491, 0.14843, 0.21202, 0.33536, 0.536, 0.83848, 1.29322", \
            "0.13525, 0.17985, 0.26465, 0.42914, 0.69475, 1.08666, 1.6511" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.026584, 0.037502, 0.062827, 0.127856, 0.272388, 0.56129, 1.10303", \
            "0.037319, 0.045244, 0.066406, 0.127845, 0.272366, 0.561343, 1.10287", \
            "0.052337, 0.064628, 0.089562, 0.144121, 0.275249, 0.561347, 1.10316", \
            "0.082545, 0.098223, 0.128117, 0.191175, 0.313439, 0.572128, 1.10312", \
            "0.13697, 0.15939, 0.20058, 0.27947, 0.41725, 0.66136, 1.13866", \
            "0.21886, 0.25026, 0.30754, 0.41358, 0.58242, 0.85169, 1.30759", \
            "0.35957, 0.40331, 0.48382, 0.63196, 0.85885, 1.18738, 1.68885" \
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
            "0.133233, 0.135702, 0.139995, 0.145486, 0.149308, 0.151227, 0.151965", \
            "0.142421, 0.142221, 0.142713, 0.145184, 0.14838, 0.150651, 0.151785", \
            "0.17926, 0.176009, 0.170784, 0.16404, 0.159187, 0.156735, 0.155205", \
            "0.266451, 0.260703, 0.249865, 0.231421, 0.209565, 0.190546, 0.177129", \
            "0.4657, 0.457838, 0.442006, 0.410525, 0.364839, 0.313534, 0.265797", \
            "0.832666, 0.823079, 0.803297, 0.76144, 0.691908, 0.600966, 0.501022", \
            "1.57054, 1.55925, 1.53558, 1.48391, 1.39199, 1.25461, 1.08202" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0460984, -0.0439256, -0.0400472, -0.0348774, -0.0309993, -0.0288858, -0.027833", \
            "-0.0360273, -0.0364568, -0.0364815, -0.0349205, -0.0321773, -0.0298899, -0.0284722", \
            "0.00195887, -0.00099923, -0.00609414, -0.0133415, -0.0194127, -0.0229217, -0.024724", \
            "0.0896456, 0.0846428, 0.0750432, 0.0576151, 0.0355395, 0.0150852, -0.000154456", \
            "0.289075, 0.282169, 0.268296, 0.240442, 0.197801, 0.146945, 0.0978735", \
            "0.65614, 0.64762, 0.630106, 0.593252, 0.531487, 0.446384, 0.347992", \
            "1.39414, 1.38399, 1.3628, 1.31689, 1.23579, 1.11347, 0.952158" \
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
            "0.036233, 0.041738, 0.054052, 0.08457, 0.151168, 0.283521, 0.53127", \
            "0.051475, 0.057967, 0.070796, 0.100799, 0.167095, 0.299335, 0.547056", \
            "0.075351, 0.084474, 0.102858, 0.141021, 0.208235, 0.339257, 0.586149", \
            "0.111195, 0.1238, 0.149143, 0.201164, 0.289659, 0.42677, 0.67085", \
            "0.17117, 0.18869, 0.22394, 0.29604, 0.41697, 0.59984, 0.86595", \
            "0.26, 0.28336, 0.33041, 0.42671, 0.58769, 0.82809, 1.17231", \
            "0.41313, 0.44412, 0.50679, 0.63538, 0.85049, 1.17073, 1.62366" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.026608, 0.033717, 0.050177, 0.092195, 0.185517, 0.372141, 0.722053", \
            "0.037581, 0.042276, 0.055152, 0.092979, 0.18549, 0.372091, 0.721975", \
            "0.060892, 0.068041, 0.082627, 0.114162, 0.192478, 0.372126, 0.722029", \
            "0.099585, 0.110046, 0.129986, 0.169938, 0.242328, 0.394247, 0.722715", \
            "0.16799, 0.18424, 0.21466, 0.27153, 0.36252, 0.51035, 0.78684", \
            "0.27186, 0.2958, 0.34072, 0.42349, 0.54822, 0.72764, 1.00512", \
            "0.45266, 0.48754, 0.55343, 0.67523, 0.85673, 1.10181, 1.43721" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.042273, 0.05134, 0.071555, 0.120958, 0.22714, 0.437084, 0.82956", \
            "0.045332, 0.05493, 0.075305, 0.123686, 0.229828, 0.440058, 0.832834", \
            "0.049933, 0.061786, 0.085645, 0.137676, 0.242065, 0.450226, 0.841793", \
            "0.053207, 0.068696, 0.09919, 0.161823, 0.275601, 0.48134, 0.86759", \
            "0.04617, 0.0671, 0.10823, 0.19088, 0.33111, 0.55839, 0.94277", \
            "0.01644, 0.04385, 0.09795, 0.20634, 0.38641, 0.6616, 1.08494", \
            "-0.06461, -0.02875, 0.04257, 0.18606, 0.42298, 0.7768, 1.29145" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.026917, 0.037606, 0.06281, 0.12783, 0.272362, 0.561202, 1.10317", \
            "0.035977, 0.044244, 0.06611, 0.128095, 0.272388, 0.56134, 1.10312", \
            "0.057042, 0.066179, 0.086999, 0.141424, 0.275549, 0.561361, 1.10312", \
            "0.094428, 0.105721, 0.129496, 0.184489, 0.305479, 0.571114, 1.10306", \
            "0.160408, 0.17619, 0.20824, 0.27542, 0.39975, 0.64149, 1.13202", \
            "0.25926, 0.28086, 0.32478, 0.41417, 0.56475, 0.81272, 1.26588", \
            "0.43005, 0.45885, 0.51905, 0.64217, 0.84334, 1.14356, 1.60913" \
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
            "0.180074, 0.180919, 0.182337, 0.184052, 0.185117, 0.185582, 0.185319", \
            "0.188161, 0.187358, 0.186441, 0.185816, 0.185693, 0.185611, 0.185175", \
            "0.227217, 0.223842, 0.217911, 0.208875, 0.200164, 0.19415, 0.189999", \
            "0.323089, 0.317364, 0.305988, 0.285004, 0.258283, 0.23359, 0.215414", \
            "0.545028, 0.537262, 0.521001, 0.487035, 0.434416, 0.372818, 0.315241", \
            "0.955947, 0.946523, 0.926341, 0.881906, 0.805096, 0.69907, 0.579623", \
            "1.78408, 1.77305, 1.74912, 1.6948, 1.59502, 1.44126, 1.23932" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0471889, -0.0443933, -0.0397443, -0.0339852, -0.0299309, -0.0278027, -0.0267582", \
            "-0.0405862, -0.0403997, -0.0393424, -0.0363168, -0.0324252, -0.0294803, -0.027746", \
            "-0.000763594, -0.00363115, -0.00840631, -0.0148143, -0.0198503, -0.0225707, -0.0239548", \
            "0.0968169, 0.0915036, 0.0812862, 0.0629473, 0.0402475, 0.0193837, 0.00352718", \
            "0.320474, 0.313048, 0.297995, 0.267612, 0.221328, 0.166868, 0.11447", \
            "0.732797, 0.723649, 0.704609, 0.664159, 0.596137, 0.50285, 0.396099", \
            "1.56225, 1.5514, 1.52843, 1.47806, 1.38844, 1.25309, 1.07542" \
          );
        }
      }
    }
  }
  cell (AOI21X1) {
    area : 35.49;
    cell_leakage_power : 3.92891;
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
      value : 0.0960238;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 7.43941;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 0.204533;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 7.44862;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 0.164885;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 7.44861;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.19154;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 7.43764;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0132524;
      rise_capacitance : 0.0132406;
      fall_capacitance : 0.0132643;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0127139;
      rise_capacitance : 0.0127124;
      fall_capacitance : 0.0127153;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0101161;
      rise_capacitance : 0.0101176;
      fall_capacitance : 0.0101146;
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
            "0.058836, 0.070567, 0.096031, 0.156589, 0.285789, 0.540956, 1.01793", \
            "0.067105, 0.078584, 0.103068, 0.163556, 0.29385, 0.550023, 1.0276", \
            "0.079046, 0.093055, 0.121257, 0.183783, 0.311803, 0.567185, 1.04463", \
            "0.099107, 0.117541, 0.153284, 0.226184, 0.360922, 0.61077, 1.08392", \
            "0.13373, 0.1586, 0.2064, 0.30117, 0.46197, 0.72728, 1.18992", \
            "0.17963, 0.21234, 0.27545, 0.39947, 0.60397, 0.91781, 1.40945", \
            "0.24809, 0.2911, 0.37484, 0.53971, 0.8084, 1.2088, 1.79426" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.035136, 0.048383, 0.079598, 0.15972, 0.337504, 0.692655, 1.35838", \
            "0.040271, 0.051727, 0.080468, 0.159799, 0.337442, 0.692538, 1.35851", \
            "0.06245, 0.073108, 0.09894, 0.167947, 0.337986, 0.692557, 1.35853", \
            "0.108843, 0.120124, 0.145486, 0.209809, 0.360308, 0.696721, 1.35849", \
            "0.18821, 0.20364, 0.23703, 0.31035, 0.45417, 0.75161, 1.37312", \
            "0.30452, 0.32515, 0.37011, 0.46698, 0.6353, 0.9241, 1.48126", \
            "0.50318, 0.52951, 0.58955, 0.72161, 0.94585, 1.28498, 1.82723" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.060696, 0.069951, 0.090335, 0.13989, 0.246372, 0.45664, 0.84931", \
            "0.070703, 0.079335, 0.099196, 0.148379, 0.254686, 0.464891, 0.857554", \
            "0.089667, 0.101068, 0.124713, 0.17581, 0.279854, 0.488379, 0.879963", \
            "0.112486, 0.127191, 0.157459, 0.222321, 0.339868, 0.54487, 0.93208", \
            "0.13992, 0.15954, 0.19973, 0.28461, 0.43406, 0.67534, 1.06129", \
            "0.16482, 0.19038, 0.24268, 0.35253, 0.54293, 0.84112, 1.29578", \
            "0.18416, 0.21756, 0.28612, 0.4299, 0.67718, 1.05778, 1.62028" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050565, 0.061726, 0.087418, 0.152752, 0.297445, 0.586491, 1.12828", \
            "0.054204, 0.06412, 0.088113, 0.152713, 0.297499, 0.586504, 1.12809", \
            "0.078585, 0.089413, 0.111766, 0.165197, 0.299157, 0.586463, 1.12807", \
            "0.121123, 0.1346, 0.161348, 0.21957, 0.336771, 0.595984, 1.12826", \
            "0.20146, 0.22081, 0.25748, 0.32945, 0.45742, 0.69052, 1.16416", \
            "0.32572, 0.35363, 0.40597, 0.50424, 0.66051, 0.91147, 1.34736", \
            "0.54384, 0.58478, 0.66116, 0.80271, 1.01732, 1.32265, 1.7892" \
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
            "0.192729, 0.196953, 0.203424, 0.210247, 0.214492, 0.216551, 0.217501", \
            "0.191286, 0.192942, 0.196643, 0.2033, 0.209873, 0.214081, 0.216313", \
            "0.215419, 0.213771, 0.211669, 0.210496, 0.211932, 0.214347, 0.216241", \
            "0.294457, 0.289404, 0.280288, 0.265817, 0.250682, 0.239173, 0.231577", \
            "0.487932, 0.480366, 0.465114, 0.435232, 0.393426, 0.349052, 0.310093", \
            "0.846819, 0.837511, 0.818151, 0.77697, 0.709152, 0.622242, 0.530018", \
            "1.56934, 1.5584, 1.53524, 1.4842, 1.39285, 1.25723, 1.08921" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0142032, -0.0135482, -0.0125474, -0.0113501, -0.0104503, -0.00990273, -0.00956224", \
            "-0.0125895, -0.0126955, -0.0126923, -0.0123605, -0.0118486, -0.0114273, -0.0111118", \
            "0.0142458, 0.0121133, 0.00839234, 0.00289137, -0.00227345, -0.00594262, -0.00824147", \
            "0.0915203, 0.087023, 0.0781195, 0.0619193, 0.0420959, 0.0243269, 0.0111608", \
            "0.279856, 0.273095, 0.25887, 0.229333, 0.184852, 0.135208, 0.0906391", \
            "0.63444, 0.625909, 0.607446, 0.566577, 0.496775, 0.4039, 0.304633", \
            "1.35329, 1.3431, 1.32072, 1.26941, 1.17504, 1.03226, 0.851861" \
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
            "0.076114, 0.086512, 0.109943, 0.168389, 0.296276, 0.550854, 1.02754", \
            "0.084565, 0.094874, 0.11828, 0.177037, 0.305452, 0.560409, 1.03729", \
            "0.102484, 0.114179, 0.139444, 0.198503, 0.324905, 0.578711, 1.05507", \
            "0.138721, 0.152997, 0.182748, 0.248283, 0.377474, 0.62455, 1.09585", \
            "0.20716, 0.2259, 0.26447, 0.34644, 0.49367, 0.74903, 1.20636", \
            "0.31162, 0.33593, 0.38592, 0.49108, 0.67397, 0.96561, 1.44051", \
            "0.49402, 0.52566, 0.59097, 0.7283, 0.96431, 1.32876, 1.87626" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.055026, 0.068374, 0.09958, 0.17972, 0.357449, 0.712566, 1.37834", \
            "0.057707, 0.070053, 0.100012, 0.179742, 0.35743, 0.712541, 1.37837", \
            "0.078823, 0.089967, 0.115184, 0.186683, 0.357772, 0.712526, 1.37835", \
            "0.126661, 0.137783, 0.162633, 0.226646, 0.378343, 0.716249, 1.37833", \
            "0.2148, 0.22954, 0.26075, 0.32967, 0.47069, 0.76836, 1.39235", \
            "0.34973, 0.36943, 0.41113, 0.50027, 0.6575, 0.93947, 1.49592", \
            "0.58881, 0.61396, 0.66927, 0.78982, 0.99584, 1.3128, 1.84058" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.067189, 0.076475, 0.096901, 0.14647, 0.252956, 0.463207, 0.85588", \
            "0.070745, 0.079621, 0.099681, 0.14919, 0.255772, 0.466125, 0.858864", \
            "0.077952, 0.088527, 0.11098, 0.162008, 0.266772, 0.475677, 0.867493", \
            "0.083597, 0.096779, 0.124329, 0.184444, 0.297267, 0.50352, 0.89103", \
            "0.07699, 0.09418, 0.13, 0.20718, 0.34494, 0.57242, 0.95825", \
            "0.04254, 0.06455, 0.11053, 0.2092, 0.38299, 0.6578, 1.08394", \
            "-0.05424, -0.0259, 0.03355, 0.16119, 0.38495, 0.7332, 1.25119" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050537, 0.061705, 0.087389, 0.152787, 0.297478, 0.586518, 1.12791", \
            "0.05394, 0.064131, 0.088501, 0.152716, 0.297494, 0.58652, 1.12801", \
            "0.078284, 0.087447, 0.108466, 0.163609, 0.299815, 0.586485, 1.12821", \
            "0.126548, 0.136945, 0.159074, 0.211544, 0.329973, 0.595498, 1.12828", \
            "0.217194, 0.231786, 0.261216, 0.3227, 0.43898, 0.67164, 1.1577", \
            "0.35872, 0.37961, 0.42122, 0.50416, 0.64217, 0.87275, 1.30714", \
            "0.61057, 0.64052, 0.70022, 0.81846, 1.00627, 1.2814, 1.71163" \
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
            "0.245243, 0.246294, 0.24783, 0.249529, 0.250655, 0.251229, 0.251488", \
            "0.241739, 0.242427, 0.243828, 0.246163, 0.24837, 0.249775, 0.250516", \
            "0.26365, 0.261906, 0.25919, 0.255892, 0.253668, 0.252535, 0.251956", \
            "0.349309, 0.344248, 0.334531, 0.317744, 0.298421, 0.282105, 0.270459", \
            "0.564136, 0.556618, 0.540915, 0.508469, 0.459852, 0.406227, 0.358442", \
            "0.965166, 0.955911, 0.936052, 0.892356, 0.81717, 0.715302, 0.605184", \
            "1.77462, 1.76376, 1.74007, 1.68621, 1.58726, 1.43517, 1.23766" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0134062, -0.0126662, -0.0115659, -0.0103165, -0.00943809, -0.00891377, -0.00858372", \
            "-0.0146338, -0.0143807, -0.0137807, -0.0126994, -0.0116046, -0.0108297, -0.0103346", \
            "0.0119834, 0.0100932, 0.00684485, 0.00217016, -0.00220679, -0.00539558, -0.00742999", \
            "0.0966492, 0.0918996, 0.0826387, 0.0661376, 0.0461328, 0.0280397, 0.0143101", \
            "0.307263, 0.299793, 0.28416, 0.252111, 0.204675, 0.152148, 0.104502", \
            "0.705106, 0.695591, 0.675005, 0.629659, 0.55315, 0.452762, 0.345925", \
            "1.5121, 1.50073, 1.47571, 1.41832, 1.31329, 1.15615, 0.959947" \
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
            "0.055363, 0.065678, 0.089065, 0.147581, 0.275569, 0.530185, 1.00696", \
            "0.069586, 0.079364, 0.10218, 0.160221, 0.288082, 0.542725, 1.0195", \
            "0.095471, 0.108816, 0.136432, 0.19576, 0.321648, 0.574924, 1.05092", \
            "0.132438, 0.150469, 0.186963, 0.263404, 0.398935, 0.64789, 1.12041", \
            "0.1865, 0.21174, 0.26258, 0.36667, 0.54319, 0.82098, 1.28481", \
            "0.2536, 0.28767, 0.35627, 0.49623, 0.72921, 1.08, 1.6016", \
            "0.34837, 0.39427, 0.48701, 0.67634, 0.99013, 1.45392, 2.11425" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.054619, 0.068144, 0.099519, 0.179705, 0.357445, 0.712545, 1.37834", \
            "0.059067, 0.070918, 0.099986, 0.179691, 0.357403, 0.712548, 1.37837", \
            "0.081101, 0.094829, 0.119994, 0.18814, 0.357334, 0.712596, 1.37838", \
            "0.118042, 0.133552, 0.165283, 0.237132, 0.383196, 0.714479, 1.37835", \
            "0.18751, 0.2093, 0.25147, 0.33613, 0.49222, 0.78191, 1.39036", \
            "0.28901, 0.3199, 0.3789, 0.49255, 0.6777, 0.98339, 1.52447", \
            "0.45553, 0.49984, 0.58444, 0.74528, 0.99579, 1.36028, 1.92961" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.048594, 0.061221, 0.08909, 0.154583, 0.293281, 0.567042, 1.07879", \
            "0.061905, 0.073357, 0.099589, 0.164152, 0.303084, 0.577365, 1.08947", \
            "0.083285, 0.098523, 0.129125, 0.193818, 0.330291, 0.603393, 1.11498", \
            "0.110436, 0.130016, 0.169502, 0.251927, 0.396969, 0.66483, 1.17265", \
            "0.14638, 0.1728, 0.22601, 0.33505, 0.52155, 0.81705, 1.31408", \
            "0.18459, 0.22503, 0.30252, 0.45041, 0.68929, 1.05131, 1.59943", \
            "0.25871, 0.31474, 0.41899, 0.61735, 0.93385, 1.39904, 2.07367" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.048222, 0.061966, 0.09393, 0.175889, 0.357776, 0.72144, 1.40342", \
            "0.054284, 0.065429, 0.094635, 0.17586, 0.357785, 0.721471, 1.40343", \
            "0.081987, 0.092886, 0.116794, 0.184573, 0.357807, 0.721511, 1.40343", \
            "0.127798, 0.141368, 0.170505, 0.237438, 0.384628, 0.723379, 1.40339", \
            "0.20738, 0.22641, 0.26552, 0.34809, 0.50215, 0.79362, 1.4156", \
            "0.32118, 0.2584, 0.3269, 0.45129, 0.64892, 0.96908, 1.52535", \
            "0.35712, 0.41143, 0.50838, 0.68276, 0.94685, 1.33122, 1.92893" \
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
            "0.176793, 0.177691, 0.179153, 0.180959, 0.182283, 0.183007, 0.183305", \
            "0.179868, 0.179864, 0.18013, 0.180972, 0.182012, 0.182766, 0.183161", \
            "0.200704, 0.198935, 0.195995, 0.191922, 0.188513, 0.186372, 0.185141", \
            "0.256233, 0.252431, 0.245301, 0.233084, 0.21878, 0.206319, 0.197453", \
            "0.389544, 0.383656, 0.371755, 0.348629, 0.316286, 0.28124, 0.249976", \
            "0.639891, 0.632249, 0.61627, 0.582737, 0.529498, 0.463339, 0.394226", \
            "1.14755, 1.13812, 1.11809, 1.07429, 0.998343, 0.891201, 0.764014" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0443575, -0.0412934, -0.0362554, -0.0302581, -0.026338, -0.024405, -0.0234968", \
            "-0.0393736, -0.0385284, -0.0363495, -0.0319997, -0.0275193, -0.0245516, -0.0229278", \
            "-0.0169741, -0.018547, -0.0208269, -0.0228782, -0.0231344, -0.0223591, -0.0216359", \
            "0.0408461, 0.0370817, 0.0300976, 0.018466, 0.00595229, -0.00376719, -0.0101927", \
            "0.177239, 0.171545, 0.160102, 0.137695, 0.105843, 0.0720724, 0.0430072", \
            "0.430684, 0.459075, 0.44385, 0.412061, 0.359884, 0.29092, 0.216009", \
            "1.0144, 1.00549, 0.986979, 0.947023, 0.876876, 0.773106, 0.641294" \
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
