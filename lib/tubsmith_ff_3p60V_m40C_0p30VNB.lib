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
    area : 40.95;
    cell_leakage_power : 5.81347;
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
      value : 0.160066;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & !B & C";
      value : 11.1541;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & !C";
      value : 0.248765;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A & B & C";
      value : 11.1632;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & !C";
      value : 0.248759;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & !B & C";
      value : 11.1632;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & !C";
      value : 1.22656;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A & B & C";
      value : 11.1431;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.0131078;
      rise_capacitance : 0.0131015;
      fall_capacitance : 0.0131141;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.013897;
      rise_capacitance : 0.0138903;
      fall_capacitance : 0.0139037;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      related_bias_pin : VNB;
      capacitance : 0.016492;
      rise_capacitance : 0.0164946;
      fall_capacitance : 0.0164894;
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
            "0.070117, 0.079178, 0.099355, 0.149044, 0.256901, 0.470838, 0.87118", \
            "0.079478, 0.088446, 0.108543, 0.158581, 0.267165, 0.481727, 0.882394", \
            "0.096962, 0.108007, 0.131259, 0.183673, 0.290746, 0.504545, 0.904983", \
            "0.127794, 0.141962, 0.171146, 0.23349, 0.349446, 0.55942, 0.95598", \
            "0.18291, 0.20179, 0.24047, 0.32158, 0.46299, 0.69463, 1.08526", \
            "0.26211, 0.28675, 0.33744, 0.44331, 0.62426, 0.90426, 1.33601", \
            "0.39209, 0.42429, 0.49095, 0.63086, 0.86875, 1.22917, 1.75541" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.051681, 0.06271, 0.088681, 0.155547, 0.303929, 0.600355, 1.15598", \
            "0.055096, 0.065009, 0.089399, 0.155618, 0.303942, 0.600329, 1.15599", \
            "0.079597, 0.088217, 0.107942, 0.164769, 0.305071, 0.600373, 1.15599", \
            "0.130917, 0.139443, 0.159243, 0.211089, 0.331895, 0.606697, 1.15597", \
            "0.22158, 0.23325, 0.25889, 0.31748, 0.43537, 0.67437, 1.17869", \
            "0.35423, 0.37039, 0.40572, 0.48385, 0.62348, 0.863, 1.31147", \
            "0.57684, 0.59931, 0.64849, 0.75743, 0.94637, 1.23442, 1.68784" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.081317, 0.090201, 0.110181, 0.15948, 0.265949, 0.476278, 0.86904", \
            "0.087342, 0.096071, 0.11588, 0.165074, 0.271562, 0.481968, 0.874794", \
            "0.104652, 0.114517, 0.135838, 0.18508, 0.289638, 0.49857, 0.890433", \
            "0.125543, 0.137777, 0.163978, 0.223029, 0.335975, 0.5412, 0.9287", \
            "0.14704, 0.16309, 0.19732, 0.27296, 0.41134, 0.643, 1.02863", \
            "0.15669, 0.17754, 0.22187, 0.31918, 0.49388, 0.77395, 1.21152", \
            "0.13869, 0.16591, 0.22402, 0.35123, 0.5777, 0.93339, 1.46568" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.065879, 0.077109, 0.102953, 0.168489, 0.313297, 0.602334, 1.14415", \
            "0.067268, 0.077999, 0.103022, 0.168512, 0.313365, 0.602336, 1.14409", \
            "0.088662, 0.098783, 0.120256, 0.177541, 0.314669, 0.602352, 1.14418", \
            "0.131861, 0.143248, 0.167558, 0.224462, 0.345853, 0.611131, 1.14409", \
            "0.21417, 0.22951, 0.26097, 0.32767, 0.45364, 0.69288, 1.17725", \
            "0.33958, 0.3612, 0.40478, 0.49339, 0.64333, 0.89226, 1.33848", \
            "0.55502, 0.58642, 0.64918, 0.77466, 0.97671, 1.27518, 1.73911" \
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
            "0.262595, 0.264542, 0.267445, 0.270742, 0.272961, 0.274096, 0.274593", \
            "0.257778, 0.25898, 0.261437, 0.265562, 0.269574, 0.27217, 0.273513", \
            "0.278159, 0.276834, 0.274928, 0.273143, 0.272947, 0.273577, 0.274161", \
            "0.358614, 0.354018, 0.345337, 0.330654, 0.314047, 0.300598, 0.291116", \
            "0.562635, 0.555438, 0.540529, 0.510283, 0.465965, 0.417482, 0.37442", \
            "0.944364, 0.935366, 0.916171, 0.874347, 0.803618, 0.709714, 0.608671", \
            "1.71522, 1.70456, 1.68144, 1.62926, 1.53439, 1.39086, 1.20778" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00484397, 0.00537004, 0.00623192, 0.00737515, 0.00830904, 0.00891554, 0.00931762", \
            "0.00416609, 0.00436455, 0.00479666, 0.00563722, 0.00663278, 0.00742582, 0.00798378", \
            "0.0278681, 0.0265285, 0.0240498, 0.0200964, 0.0160591, 0.012992, 0.011047", \
            "0.105448, 0.101894, 0.0946892, 0.080968, 0.0630801, 0.0459827, 0.0326209", \
            "0.302479, 0.296657, 0.284191, 0.257602, 0.216028, 0.167469, 0.121777", \
            "0.678365, 0.670757, 0.654033, 0.616253, 0.550133, 0.45943, 0.358926", \
            "1.44418, 1.4349, 1.41425, 1.36605, 1.27586, 1.1369, 0.956983" \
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
            "0.071265, 0.080509, 0.100961, 0.150939, 0.258944, 0.473015, 0.87346", \
            "0.080495, 0.089527, 0.109792, 0.160125, 0.268962, 0.483727, 0.884584", \
            "0.097783, 0.108887, 0.132314, 0.184961, 0.292254, 0.506389, 0.906953", \
            "0.12854, 0.142732, 0.171963, 0.23445, 0.350782, 0.56094, 0.95771", \
            "0.18362, 0.20251, 0.24122, 0.32239, 0.46393, 0.69589, 1.08687", \
            "0.26279, 0.28745, 0.33815, 0.44407, 0.62508, 0.90523, 1.33725", \
            "0.39274, 0.42495, 0.49163, 0.63157, 0.86949, 1.22999, 1.75638" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.051671, 0.062698, 0.088668, 0.155565, 0.303906, 0.600324, 1.15597", \
            "0.054915, 0.064752, 0.089297, 0.155608, 0.303911, 0.600324, 1.15597", \
            "0.079875, 0.088568, 0.108112, 0.164837, 0.304916, 0.60032, 1.15586", \
            "0.130907, 0.13946, 0.1593, 0.21137, 0.332037, 0.606703, 1.15594", \
            "0.22146, 0.23313, 0.25881, 0.31746, 0.43546, 0.67462, 1.17886", \
            "0.35408, 0.37027, 0.40558, 0.48371, 0.62341, 0.86311, 1.31185", \
            "0.57669, 0.5991, 0.64829, 0.75722, 0.94621, 1.23448, 1.68807" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.083135, 0.092062, 0.112116, 0.16152, 0.268064, 0.478444, 0.87122", \
            "0.088844, 0.097628, 0.117525, 0.166867, 0.273518, 0.484034, 0.876884", \
            "0.105862, 0.11579, 0.137228, 0.186628, 0.291368, 0.500476, 0.892393", \
            "0.126483, 0.138729, 0.165009, 0.2242, 0.337466, 0.54289, 0.93056", \
            "0.14786, 0.16393, 0.19818, 0.27389, 0.41239, 0.64436, 1.0303", \
            "0.15745, 0.17828, 0.22265, 0.32, 0.49477, 0.77502, 1.21284", \
            "0.13935, 0.16662, 0.22474, 0.35198, 0.57854, 0.93426, 1.46666" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.065886, 0.077112, 0.102945, 0.168479, 0.313267, 0.602338, 1.14412", \
            "0.06718, 0.077875, 0.102847, 0.168504, 0.313289, 0.602331, 1.14401", \
            "0.088867, 0.099042, 0.120361, 0.17763, 0.314644, 0.602361, 1.14401", \
            "0.131771, 0.1432, 0.167598, 0.224691, 0.346042, 0.611257, 1.14403", \
            "0.21396, 0.22933, 0.26081, 0.32758, 0.45379, 0.69326, 1.17744", \
            "0.33933, 0.36098, 0.40454, 0.49319, 0.6432, 0.89232, 1.33906", \
            "0.55479, 0.58611, 0.64893, 0.7744, 0.97651, 1.27515, 1.73922" \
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
            "0.265477, 0.267923, 0.271493, 0.275452, 0.278107, 0.279461, 0.280052", \
            "0.260218, 0.261643, 0.264524, 0.26939, 0.274126, 0.277186, 0.278792", \
            "0.280625, 0.279374, 0.277626, 0.276283, 0.27675, 0.278039, 0.27908", \
            "0.361174, 0.356607, 0.347992, 0.333489, 0.317303, 0.304419, 0.295459", \
            "0.565221, 0.558039, 0.543162, 0.512981, 0.468818, 0.420771, 0.378079", \
            "0.946951, 0.937955, 0.918775, 0.876995, 0.806319, 0.712599, 0.611898", \
            "1.7178, 1.70715, 1.68404, 1.63188, 1.53705, 1.39353, 1.21065" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.00389839, 0.00454083, 0.0056001, 0.00699698, 0.00813397, 0.00885178, 0.00931666", \
            "0.00242333, 0.00273985, 0.00339449, 0.00462655, 0.00602277, 0.00710831, 0.00783461", \
            "0.0256371, 0.0243665, 0.0220424, 0.0184152, 0.014842, 0.012242, 0.0106266", \
            "0.102994, 0.0994747, 0.0923448, 0.0788135, 0.0612773, 0.0446639, 0.031771", \
            "0.299926, 0.294118, 0.281688, 0.255188, 0.213806, 0.165596, 0.120314", \
            "0.675771, 0.668171, 0.651464, 0.613731, 0.547712, 0.457193, 0.357027", \
            "1.44156, 1.43229, 1.41165, 1.36347, 1.27334, 1.13446, 0.954735" \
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
            "0.048792, 0.057726, 0.078013, 0.128347, 0.236942, 0.451462, 0.85212", \
            "0.063442, 0.071826, 0.090662, 0.139511, 0.247544, 0.46213, 0.862984", \
            "0.091048, 0.102188, 0.125382, 0.176586, 0.280822, 0.492664, 0.892003", \
            "0.139118, 0.154, 0.183997, 0.246882, 0.362002, 0.56743, 0.96058", \
            "0.22499, 0.24572, 0.28721, 0.37171, 0.51545, 0.74774, 1.13155", \
            "0.35812, 0.38599, 0.44174, 0.55472, 0.74245, 1.02696, 1.46135", \
            "0.59539, 0.63281, 0.70786, 0.86003, 1.11144, 1.48368, 2.01803" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.050945, 0.062268, 0.088536, 0.155565, 0.303938, 0.600291, 1.15596", \
            "0.056647, 0.066178, 0.089871, 0.155461, 0.303925, 0.60032, 1.15598", \
            "0.07407, 0.086649, 0.109812, 0.165987, 0.304785, 0.600318, 1.15597", \
            "0.103475, 0.116554, 0.143822, 0.208065, 0.332722, 0.605728, 1.15598", \
            "0.1619, 0.1797, 0.21492, 0.28716, 0.42349, 0.67357, 1.17698", \
            "0.24872, 0.27338, 0.32162, 0.4168, 0.57488, 0.84075, 1.30783", \
            "0.3941, 0.42831, 0.49583, 0.62794, 0.83848, 1.14987, 1.64316" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.036372, 0.042395, 0.056039, 0.089361, 0.15964, 0.297032, 0.553218", \
            "0.046098, 0.053216, 0.067678, 0.099937, 0.16995, 0.307517, 0.563935", \
            "0.052098, 0.062521, 0.083325, 0.125673, 0.198043, 0.334318, 0.589972", \
            "0.055208, 0.069642, 0.09779, 0.154061, 0.248633, 0.39631, 0.64875", \
            "0.05116, 0.07146, 0.11083, 0.18858, 0.31622, 0.50837, 0.792", \
            "0.02704, 0.05437, 0.10734, 0.2116, 0.38109, 0.63144, 0.99028", \
            "-0.0421, -0.00544, 0.06577, 0.20591, 0.43318, 0.76584, 1.23421" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "0.023022, 0.03, 0.046044, 0.087099, 0.178218, 0.360358, 0.701761", \
            "0.032466, 0.037489, 0.050132, 0.087632, 0.178184, 0.360258, 0.701805", \
            "0.053873, 0.061421, 0.076797, 0.11013, 0.186067, 0.360293, 0.701823", \
            "0.076415, 0.088648, 0.111588, 0.156111, 0.234274, 0.388195, 0.704177", \
            "0.13211, 0.1506, 0.18467, 0.24777, 0.34712, 0.50411, 0.77544", \
            "0.21589, 0.24241, 0.29146, 0.38138, 0.51715, 0.7107, 1.00301", \
            "0.35966, 0.39738, 0.46768, 0.59725, 0.7912, 1.0557, 1.4165" \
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
            "0.211413, 0.213155, 0.216426, 0.221209, 0.22526, 0.227662, 0.228868", \
            "0.220158, 0.219751, 0.219645, 0.220849, 0.223572, 0.226186, 0.22786", \
            "0.260146, 0.257508, 0.252698, 0.24512, 0.238116, 0.233923, 0.231892", \
            "0.355141, 0.350399, 0.341132, 0.323922, 0.300705, 0.277652, 0.2599", \
            "0.574259, 0.567401, 0.553337, 0.524914, 0.481567, 0.427947, 0.372868", \
            "0.98015, 0.971489, 0.953295, 0.914385, 0.849653, 0.761906, 0.657699", \
            "1.79855, 1.78805, 1.76568, 1.71639, 1.62885, 1.49906, 1.33151" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.03, 0.08, 0.2, 0.45, 1.0, 2.0, 4.0");
          index_2 ("0.002, 0.005, 0.012, 0.03, 0.07, 0.15, 0.3");
          values ( \
            "-0.0604908, -0.0574171, -0.0517603, -0.0435183, -0.0368882, -0.0332357, -0.0314344", \
            "-0.0510356, -0.050149, -0.047994, -0.043248, -0.0373762, -0.0329017, -0.0302225", \
            "-0.0159565, -0.0175552, -0.0201474, -0.023332, -0.0251306, -0.0255693, -0.0256526", \
            "0.0941579, 0.0893488, 0.079845, 0.0621162, 0.0390798, 0.0145126, 0.00147796", \
            "0.341413, 0.334574, 0.320387, 0.29078, 0.243961, 0.186833, 0.130001", \
            "0.79784, 0.789404, 0.77154, 0.732548, 0.664667, 0.568263, 0.454508", \
            "1.7159, 1.70592, 1.68455, 1.63672, 1.54909, 1.41234, 1.22696" \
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
