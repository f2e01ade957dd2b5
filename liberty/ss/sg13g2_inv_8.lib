/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_slow_1p08V_125C.lib */
library (impulse_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  wire_load ("Zero") {
    area : 0.01;
    capacitance : 0.0001;
    fanout_length (1, 0.01);
    fanout_length (5, 0.01);
    fanout_length (20, 0.01);
    resistance : 0.0001;
    slope : 1;
  }
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_8x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 2413.78;
    leakage_power () {
      when : "!A&Y";
      value : 1061.53;
    }
    leakage_power () {
      when : "A&!Y";
      value : 3766.03;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Y) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "!A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.018461, 0.036643, 0.063113, 0.12124, 0.18863, 0.29997, 0.48632, 0.79686, 1.3144", \
            "0.03081, 0.053798, 0.080283, 0.13866, 0.20619, 0.31763, 0.50406, 0.81464, 1.3322", \
            "0.038075, 0.069947, 0.097832, 0.15623, 0.22381, 0.33533, 0.5218, 0.83242, 1.35", \
            "0.047608, 0.093628, 0.13184, 0.19145, 0.25901, 0.37057, 0.55709, 0.86776, 1.3854", \
            "0.059277, 0.12627, 0.18319, 0.26192, 0.33018, 0.44158, 0.62806, 0.93873, 1.4564", \
            "0.072367, 0.16803, 0.25355, 0.3718, 0.46627, 0.58463, 0.77079, 1.0814, 1.599", \
            "0.084919, 0.21824, 0.34309, 0.52233, 0.6658, 0.84117, 1.057, 1.3677, 1.8847", \
            "0.092655, 0.27431, 0.45104, 0.71533, 0.93298, 1.2002, 1.5303, 1.9305, 2.458");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0082878, 0.032008, 0.06906, 0.15182, 0.24818, 0.40753, 0.67436, 1.1191, 1.8603", \
            "0.017466, 0.034484, 0.069093, 0.15185, 0.24819, 0.40755, 0.67438, 1.1191, 1.8603", \
            "0.024782, 0.043173, 0.071845, 0.15186, 0.24825, 0.40756, 0.67439, 1.1191, 1.8603", \
            "0.036688, 0.062659, 0.086369, 0.15506, 0.24825, 0.40766, 0.67441, 1.1191, 1.8603", \
            "0.055529, 0.094402, 0.12656, 0.18163, 0.25969, 0.40822, 0.67457, 1.1192, 1.8603", \
            "0.085667, 0.14456, 0.19311, 0.26193, 0.32074, 0.44227, 0.68101, 1.1196, 1.8605", \
            "0.13579, 0.22168, 0.29679, 0.39922, 0.4802, 0.58195, 0.76907, 1.1488, 1.8616", \
            "0.22384, 0.34373, 0.45622, 0.61486, 0.73963, 0.89267, 1.0826, 1.3677, 1.9569");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.017657, 0.033315, 0.055815, 0.10519, 0.16245, 0.25705, 0.41539, 0.67924, 1.119", \
            "0.030093, 0.050879, 0.073508, 0.12312, 0.1805, 0.27518, 0.43357, 0.69746, 1.1372", \
            "0.037961, 0.066865, 0.091554, 0.14118, 0.1986, 0.29334, 0.45177, 0.71569, 1.1555", \
            "0.048929, 0.090781, 0.12555, 0.17732, 0.23473, 0.32949, 0.48797, 0.75192, 1.1917", \
            "0.063541, 0.12506, 0.17712, 0.24827, 0.30784, 0.40239, 0.56075, 0.8247, 1.2645", \
            "0.082348, 0.17161, 0.25004, 0.3581, 0.44397, 0.54947, 0.70745, 0.97104, 1.4106", \
            "0.10601, 0.23232, 0.34839, 0.51316, 0.64486, 0.8027, 1.0003, 1.2651, 1.7036", \
            "0.1355, 0.31007, 0.47701, 0.72266, 0.92277, 1.1678, 1.4644, 1.8315, 2.2927");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.0065116, 0.025296, 0.054835, 0.1208, 0.1976, 0.32461, 0.53729, 0.89175, 1.4825", \
            "0.014692, 0.028187, 0.054893, 0.12083, 0.19761, 0.32462, 0.5373, 0.89175, 1.4825", \
            "0.021532, 0.03686, 0.058382, 0.12088, 0.19762, 0.32464, 0.53731, 0.89177, 1.4825", \
            "0.032993, 0.054871, 0.073962, 0.12512, 0.1977, 0.32469, 0.53735, 0.89181, 1.4825", \
            "0.051599, 0.085204, 0.11235, 0.15344, 0.21189, 0.32668, 0.53758, 0.89187, 1.4826", \
            "0.081636, 0.13414, 0.17546, 0.2328, 0.27681, 0.36582, 0.54758, 0.89229, 1.4826", \
            "0.13152, 0.21098, 0.27646, 0.36296, 0.43092, 0.5138, 0.64736, 0.93163, 1.4849", \
            "0.21876, 0.3336, 0.43509, 0.57236, 0.6778, 0.80536, 0.95934, 1.1675, 1.6093");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.02082, 0.02255, 0.02322, 0.0236, 0.02373, 0.02381, 0.02388, 0.02393, 0.02399", \
            "0.02053, 0.02152, 0.02234, 0.02305, 0.02336, 0.02358, 0.02373, 0.02384, 0.02394", \
            "0.02069, 0.02123, 0.02189, 0.02267, 0.02307, 0.02337, 0.0236, 0.02376, 0.02388", \
            "0.02131, 0.02126, 0.02159, 0.02223, 0.02267, 0.02306, 0.02338, 0.02362, 0.02379", \
            "0.02295, 0.0221, 0.02191, 0.02207, 0.02236, 0.02273, 0.02308, 0.0234, 0.02364", \
            "0.02681, 0.02474, 0.02371, 0.02301, 0.02281, 0.02281, 0.02299, 0.02324, 0.02351", \
            "0.03534, 0.03141, 0.02898, 0.0267, 0.02554, 0.02466, 0.02405, 0.02377, 0.02374", \
            "0.0534, 0.04692, 0.04214, 0.03705, 0.03402, 0.03127, 0.02894, 0.02705, 0.02578");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("-0.007572, -0.005605, -0.004938, -0.004578, -0.004444, -0.004342, -0.004247, -0.004135, -0.003978", \
            "-0.008108, -0.006805, -0.005838, -0.005091, -0.004781, -0.004556, -0.00438, -0.004217, -0.004027", \
            "-0.007987, -0.007219, -0.006354, -0.005475, -0.005057, -0.004742, -0.004499, -0.004291, -0.004073", \
            "-0.007374, -0.007286, -0.006774, -0.005957, -0.005456, -0.005035, -0.004697, -0.004419, -0.004153", \
            "-0.005692, -0.006455, -0.006549, -0.006202, -0.005804, -0.005364, -0.004956, -0.004601, -0.004274", \
            "-0.001734, -0.003676, -0.00468, -0.005302, -0.005406, -0.005292, -0.005029, -0.004707, -0.004365", \
            "0.006916, 0.003314, 0.0009212, -0.001391, -0.002545, -0.003381, -0.0039, -0.004082, -0.004027", \
            "0.02509, 0.01932, 0.01479, 0.009693, 0.006572, 0.003727, 0.001383, -0.0004994, -0.001714");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0230082;
      rise_capacitance : 0.0230064;
      fall_capacitance : 0.0230082;
    }
  }
}
