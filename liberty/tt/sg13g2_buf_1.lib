/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_typ_1p20V_25C.lib */
library (impulse_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 95.9545;
    leakage_power () {
      when : "!A&!X";
      value : 108.237;
    }
    leakage_power () {
      when : "A&X";
      value : 83.6725;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (X) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045147, 0.055069, 0.072616, 0.11007, 0.15318, 0.22428, 0.34322, 0.5414, 0.87166", \
            "0.062122, 0.071874, 0.08936, 0.12689, 0.1701, 0.24128, 0.36028, 0.55849, 0.88877", \
            "0.077166, 0.087119, 0.10455, 0.14215, 0.18539, 0.25661, 0.37563, 0.57386, 0.90416", \
            "0.099531, 0.11027, 0.12799, 0.16562, 0.20887, 0.28003, 0.39907, 0.5973, 0.92761", \
            "0.13104, 0.14367, 0.16216, 0.19967, 0.24297, 0.31427, 0.43284, 0.63093, 0.96121", \
            "0.17345, 0.18931, 0.21038, 0.24823, 0.29118, 0.36232, 0.48133, 0.67885, 1.0087", \
            "0.22975, 0.24992, 0.27628, 0.31732, 0.3602, 0.43099, 0.54984, 0.74757, 1.0775", \
            "0.30488, 0.33006, 0.36437, 0.41464, 0.4602, 0.53165, 0.65114, 0.84956, 1.1793");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014172, 0.025428, 0.048901, 0.10224, 0.16454, 0.26762, 0.44025, 0.72797, 1.2075", \
            "0.014343, 0.025543, 0.048955, 0.10226, 0.16456, 0.26764, 0.44025, 0.72797, 1.2075", \
            "0.015994, 0.02631, 0.049163, 0.1023, 0.1646, 0.26767, 0.44028, 0.72799, 1.2075", \
            "0.019566, 0.028936, 0.050647, 0.10278, 0.16482, 0.26779, 0.44035, 0.72803, 1.2075", \
            "0.026067, 0.034494, 0.05382, 0.10432, 0.16583, 0.26847, 0.44063, 0.72812, 1.2076", \
            "0.036134, 0.044855, 0.061446, 0.10763, 0.16758, 0.26981, 0.44187, 0.72913, 1.2081", \
            "0.050997, 0.061434, 0.077342, 0.11711, 0.1728, 0.27247, 0.44366, 0.73034, 1.2092", \
            "0.07362, 0.086395, 0.10513, 0.14055, 0.18944, 0.28294, 0.45054, 0.73485, 1.2119");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.049415, 0.058652, 0.073531, 0.10378, 0.13822, 0.1949, 0.28963, 0.44742, 0.71032", \
            "0.06574, 0.074874, 0.089803, 0.12016, 0.15466, 0.21139, 0.30615, 0.46395, 0.72687", \
            "0.080561, 0.089945, 0.10495, 0.13541, 0.16994, 0.22669, 0.32148, 0.47929, 0.74223", \
            "0.10195, 0.1122, 0.12795, 0.15893, 0.19347, 0.25028, 0.34504, 0.50284, 0.76577", \
            "0.13095, 0.1428, 0.15964, 0.19102, 0.2259, 0.28314, 0.37807, 0.53565, 0.79851", \
            "0.16769, 0.18226, 0.20153, 0.23411, 0.26894, 0.32587, 0.4211, 0.57964, 0.84243", \
            "0.21199, 0.23032, 0.25414, 0.29049, 0.32614, 0.38298, 0.47783, 0.63604, 0.90062", \
            "0.26232, 0.28523, 0.31602, 0.36073, 0.40021, 0.45898, 0.5549, 0.71383, 0.97752");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013671, 0.022176, 0.039224, 0.078239, 0.1243, 0.20077, 0.32896, 0.54264, 0.89879", \
            "0.013823, 0.022323, 0.039333, 0.078297, 0.12432, 0.2008, 0.32897, 0.54264, 0.8988", \
            "0.015344, 0.023223, 0.039698, 0.078435, 0.12434, 0.20083, 0.32899, 0.54265, 0.8988", \
            "0.018851, 0.026345, 0.042142, 0.07963, 0.12501, 0.20104, 0.32908, 0.54271, 0.89883", \
            "0.025059, 0.031958, 0.046214, 0.082232, 0.12715, 0.20257, 0.33001, 0.54288, 0.89897", \
            "0.034846, 0.041875, 0.054522, 0.087139, 0.13001, 0.20447, 0.33184, 0.5446, 0.90015", \
            "0.049545, 0.057757, 0.070065, 0.098468, 0.13763, 0.20914, 0.33461, 0.54726, 0.9019", \
            "0.072005, 0.082095, 0.096433, 0.12272, 0.15701, 0.22323, 0.34441, 0.55317, 0.90701");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003529, 0.003741, 0.003914, 0.004014, 0.004042, 0.004055, 0.00406, 0.004063, 0.004064", \
            "0.003296, 0.003453, 0.003615, 0.003755, 0.003813, 0.00385, 0.003872, 0.003884, 0.003891", \
            "0.003243, 0.003371, 0.00352, 0.003671, 0.003744, 0.003796, 0.003829, 0.00385, 0.003862", \
            "0.003297, 0.003388, 0.003514, 0.003662, 0.003747, 0.003817, 0.003866, 0.003898, 0.003917", \
            "0.003591, 0.003634, 0.003724, 0.003855, 0.003942, 0.004023, 0.004096, 0.00414, 0.00417", \
            "0.004394, 0.004371, 0.00441, 0.004504, 0.004582, 0.004663, 0.004742, 0.004815, 0.00486", \
            "0.00628, 0.006139, 0.006104, 0.006141, 0.006195, 0.006264, 0.006341, 0.006417, 0.006484", \
            "0.01043, 0.01007, 0.009897, 0.009837, 0.009846, 0.009883, 0.009942, 0.01001, 0.01009");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007485, 0.007721, 0.007892, 0.007985, 0.008014, 0.00803, 0.008039, 0.008045, 0.008048", \
            "0.007283, 0.00747, 0.00765, 0.007786, 0.007838, 0.007871, 0.007892, 0.007904, 0.007912", \
            "0.00724, 0.007396, 0.007571, 0.007728, 0.007796, 0.007843, 0.007874, 0.007893, 0.007904", \
            "0.007305, 0.007419, 0.007574, 0.007741, 0.007827, 0.007892, 0.007935, 0.007963, 0.007981", \
            "0.00761, 0.007669, 0.007787, 0.007945, 0.008041, 0.008123, 0.008188, 0.008228, 0.008254", \
            "0.008432, 0.008409, 0.00847, 0.008597, 0.00869, 0.00878, 0.008858, 0.008926, 0.008967", \
            "0.01034, 0.01018, 0.01016, 0.01022, 0.0103, 0.01038, 0.01047, 0.01054, 0.01061", \
            "0.01451, 0.01412, 0.01394, 0.0139, 0.01393, 0.01399, 0.01406, 0.01414, 0.01421");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279867;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279867;
    }
  }
}
