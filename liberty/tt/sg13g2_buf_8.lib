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
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 622.614;
    leakage_power () {
      when : "!A&!X";
      value : 761.686;
    }
    leakage_power () {
      when : "A&X";
      value : 483.541;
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
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.044364, 0.059323, 0.07716, 0.11472, 0.15787, 0.22901, 0.34798, 0.54617, 0.87645", \
            "0.061679, 0.076531, 0.09426, 0.13184, 0.17506, 0.24624, 0.36525, 0.56346, 0.89375", \
            "0.077917, 0.093024, 0.11067, 0.14822, 0.19145, 0.26265, 0.38168, 0.57992, 0.91022", \
            "0.10231, 0.11955, 0.1376, 0.17504, 0.21807, 0.28925, 0.40824, 0.60649, 0.93679", \
            "0.13692, 0.1576, 0.17728, 0.2147, 0.2577, 0.32856, 0.44726, 0.64532, 0.97556", \
            "0.18407, 0.20964, 0.23268, 0.27106, 0.31362, 0.38445, 0.50297, 0.70064, 1.0305", \
            "0.24735, 0.2784, 0.30707, 0.35032, 0.39286, 0.46229, 0.58177, 0.77866, 1.1075", \
            "0.33203, 0.3687, 0.40523, 0.45854, 0.5058, 0.5764, 0.69409, 0.89127, 1.2223");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.011413, 0.0254, 0.048319, 0.10133, 0.16357, 0.26663, 0.43925, 0.72697, 1.2065", \
            "0.011474, 0.025696, 0.048375, 0.10136, 0.16359, 0.26665, 0.43925, 0.72697, 1.2065", \
            "0.013287, 0.026635, 0.048823, 0.10138, 0.16359, 0.26665, 0.43927, 0.72699, 1.2065", \
            "0.017635, 0.030322, 0.050632, 0.10211, 0.16391, 0.26673, 0.43932, 0.72702, 1.2065", \
            "0.024753, 0.037361, 0.055807, 0.1044, 0.1655, 0.26727, 0.43947, 0.7271, 1.2066", \
            "0.035766, 0.049008, 0.066757, 0.11087, 0.17115, 0.26924, 0.44169, 0.72827, 1.207", \
            "0.052644, 0.067353, 0.084624, 0.12337, 0.17671, 0.27923, 0.44416, 0.73074, 1.2093", \
            "0.078913, 0.095062, 0.11538, 0.15302, 0.20125, 0.29467, 0.46526, 0.73708, 1.2125");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.051716, 0.066781, 0.082746, 0.11368, 0.14832, 0.20511, 0.29991, 0.45773, 0.72067", \
            "0.068213, 0.083153, 0.099104, 0.13009, 0.16476, 0.22158, 0.3164, 0.47423, 0.73718", \
            "0.084399, 0.099323, 0.11531, 0.14632, 0.181, 0.23785, 0.33269, 0.49054, 0.75349", \
            "0.10908, 0.12577, 0.14265, 0.17389, 0.20846, 0.26525, 0.36007, 0.5179, 0.78085", \
            "0.14308, 0.16271, 0.18114, 0.21332, 0.24816, 0.30487, 0.39931, 0.55697, 0.8198", \
            "0.18728, 0.21099, 0.23225, 0.26665, 0.30101, 0.35752, 0.45215, 0.60941, 0.87181", \
            "0.24272, 0.27134, 0.29729, 0.33597, 0.37195, 0.42807, 0.5222, 0.67905, 0.94148", \
            "0.30978, 0.34368, 0.37687, 0.42428, 0.46589, 0.52368, 0.61807, 0.77584, 1.0377");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.012772, 0.024217, 0.040986, 0.079374, 0.12507, 0.20136, 0.32948, 0.54314, 0.89928", \
            "0.01279, 0.024551, 0.041135, 0.07943, 0.12508, 0.20138, 0.32948, 0.54314, 0.89928", \
            "0.013781, 0.025021, 0.041692, 0.079466, 0.12518, 0.20141, 0.32951, 0.54316, 0.89929", \
            "0.018137, 0.028618, 0.044268, 0.080944, 0.12572, 0.20161, 0.32959, 0.54321, 0.89932", \
            "0.025365, 0.03546, 0.050051, 0.085633, 0.1287, 0.20334, 0.33037, 0.54343, 0.89943", \
            "0.036582, 0.04745, 0.061243, 0.095113, 0.13532, 0.20737, 0.33364, 0.5456, 0.89998", \
            "0.05352, 0.065341, 0.078964, 0.11049, 0.14545, 0.21559, 0.33949, 0.54899, 0.90331", \
            "0.079525, 0.092724, 0.10842, 0.13767, 0.17478, 0.2354, 0.35031, 0.56187, 0.91704");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.02365, 0.02554, 0.02675, 0.02754, 0.0278, 0.02795, 0.02804, 0.02808, 0.02812", \
            "0.02303, 0.02447, 0.02552, 0.02646, 0.02687, 0.02715, 0.02732, 0.02742, 0.02749", \
            "0.02299, 0.02407, 0.02499, 0.02596, 0.02645, 0.02682, 0.02706, 0.02722, 0.02732", \
            "0.02354, 0.02406, 0.02485, 0.02574, 0.02628, 0.02673, 0.02706, 0.02729, 0.02745", \
            "0.02549, 0.02509, 0.02564, 0.02643, 0.02693, 0.0274, 0.02781, 0.02812, 0.02834", \
            "0.03036, 0.02841, 0.02846, 0.02896, 0.02931, 0.02975, 0.03022, 0.0306, 0.03091", \
            "0.04093, 0.03651, 0.03575, 0.03582, 0.03587, 0.03637, 0.03671, 0.03708, 0.0374", \
            "0.06251, 0.05484, 0.05245, 0.05147, 0.05123, 0.05138, 0.05166, 0.05198, 0.05233");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.032, 0.08, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ("0.03583, 0.0379, 0.0392, 0.04002, 0.0403, 0.04048, 0.04059, 0.04067, 0.04072", \
            "0.03531, 0.03694, 0.03817, 0.03916, 0.03956, 0.03983, 0.04, 0.04012, 0.0402", \
            "0.03532, 0.03655, 0.03769, 0.03876, 0.03926, 0.03961, 0.03985, 0.04001, 0.04011", \
            "0.03603, 0.03657, 0.03756, 0.03863, 0.0392, 0.03965, 0.03997, 0.04019, 0.04034", \
            "0.03821, 0.03765, 0.03833, 0.03935, 0.03992, 0.04043, 0.04083, 0.04112, 0.04132", \
            "0.04334, 0.04102, 0.04113, 0.04208, 0.04244, 0.04305, 0.04344, 0.04379, 0.04405", \
            "0.05404, 0.04927, 0.04839, 0.04867, 0.04912, 0.04959, 0.05, 0.05035, 0.05065", \
            "0.07557, 0.06785, 0.0651, 0.06419, 0.06424, 0.06463, 0.06508, 0.06539, 0.06568");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00969033;
      rise_capacitance : 0.00968967;
      fall_capacitance : 0.00969033;
    }
  }
}
