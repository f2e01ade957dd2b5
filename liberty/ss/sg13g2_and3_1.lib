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
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
  cell (sg13g2_and3_1) {
    area : 12.7008;
    cell_leakage_power : 619.931;
    leakage_power () {
      when : "!A&!B&!C&!X";
      value : 504.412;
    }
    leakage_power () {
      when : "!A&!B&C&!X";
      value : 510.755;
    }
    leakage_power () {
      when : "!A&B&!C&!X";
      value : 509.038;
    }
    leakage_power () {
      when : "!A&B&C&!X";
      value : 583.824;
    }
    leakage_power () {
      when : "A&!B&!C&!X";
      value : 510.902;
    }
    leakage_power () {
      when : "A&!B&C&!X";
      value : 573.871;
    }
    leakage_power () {
      when : "A&B&!C&!X";
      value : 572.61;
    }
    leakage_power () {
      when : "A&B&C&X";
      value : 1194.03;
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
      function : "A&B&C";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.14063, 0.16286, 0.19645, 0.25935, 0.32812, 0.44015, 0.62688, 0.93765, 1.4553", \
            "0.15241, 0.17462, 0.20816, 0.27101, 0.3398, 0.45184, 0.63859, 0.94936, 1.467", \
            "0.16593, 0.18811, 0.22158, 0.28438, 0.35319, 0.46525, 0.65203, 0.96282, 1.4805", \
            "0.19458, 0.21665, 0.25004, 0.31282, 0.38165, 0.49376, 0.6806, 0.99143, 1.5091", \
            "0.2473, 0.27049, 0.30474, 0.36782, 0.43659, 0.54876, 0.73582, 1.0467, 1.5644", \
            "0.32251, 0.34917, 0.38557, 0.45041, 0.52042, 0.63308, 0.82008, 1.1308, 1.6485", \
            "0.42282, 0.45623, 0.49886, 0.56665, 0.63652, 0.74913, 0.93735, 1.2493, 1.7663", \
            "0.55556, 0.59779, 0.65194, 0.72993, 0.80208, 0.91465, 1.1015, 1.4131, 1.9325");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038428, 0.056431, 0.090537, 0.16841, 0.26212, 0.41988, 0.68612, 1.1307, 1.8718", \
            "0.038432, 0.056442, 0.090568, 0.16845, 0.26215, 0.4199, 0.68613, 1.1307, 1.8719", \
            "0.038427, 0.056474, 0.090639, 0.1685, 0.26216, 0.41993, 0.68616, 1.1307, 1.8719", \
            "0.038593, 0.056658, 0.090775, 0.16855, 0.2622, 0.41994, 0.68619, 1.1307, 1.8719", \
            "0.043864, 0.060805, 0.093464, 0.16962, 0.26262, 0.42005, 0.68634, 1.1307, 1.8719", \
            "0.056499, 0.071685, 0.10157, 0.17579, 0.26718, 0.42282, 0.68735, 1.1311, 1.8721", \
            "0.076754, 0.093186, 0.11946, 0.18527, 0.27294, 0.4273, 0.69169, 1.1345, 1.8736", \
            "0.10582, 0.12632, 0.15397, 0.21053, 0.2886, 0.4349, 0.69546, 1.1388, 1.8783");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.087918, 0.10404, 0.12955, 0.18044, 0.23809, 0.3329, 0.49137, 0.7553, 1.1951", \
            "0.10487, 0.12089, 0.1464, 0.19735, 0.25503, 0.34987, 0.50834, 0.77228, 1.2121", \
            "0.12218, 0.1381, 0.16361, 0.21465, 0.27238, 0.36726, 0.52577, 0.78972, 1.2295", \
            "0.1553, 0.17135, 0.19695, 0.2481, 0.30589, 0.40088, 0.55945, 0.82344, 1.2633", \
            "0.20561, 0.22382, 0.251, 0.30307, 0.36079, 0.45577, 0.61463, 0.87863, 1.3184", \
            "0.27342, 0.2955, 0.32581, 0.37959, 0.43805, 0.53347, 0.69213, 0.95631, 1.3962", \
            "0.35867, 0.38699, 0.42357, 0.48174, 0.54091, 0.636, 0.795, 1.0597, 1.4997", \
            "0.46015, 0.49695, 0.54402, 0.61262, 0.67542, 0.77152, 0.93003, 1.194, 1.6344");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024076, 0.038123, 0.065974, 0.13003, 0.20611, 0.33283, 0.54543, 0.89986, 1.4906", \
            "0.024118, 0.038199, 0.066044, 0.13006, 0.20612, 0.33284, 0.54544, 0.89986, 1.4906", \
            "0.024229, 0.0383, 0.066091, 0.13008, 0.20615, 0.33285, 0.54545, 0.89988, 1.4906", \
            "0.025902, 0.039253, 0.066528, 0.13022, 0.20619, 0.33287, 0.54549, 0.89989, 1.4906", \
            "0.033074, 0.045601, 0.071145, 0.13225, 0.20704, 0.33306, 0.54568, 0.9, 1.4906", \
            "0.045598, 0.057577, 0.080631, 0.1383, 0.21132, 0.33557, 0.5469, 0.90043, 1.4909", \
            "0.065305, 0.07834, 0.099436, 0.1506, 0.21885, 0.34027, 0.55044, 0.90316, 1.4923", \
            "0.094483, 0.11077, 0.13292, 0.17786, 0.2381, 0.35176, 0.55641, 0.90759, 1.4963");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004804, 0.004894, 0.00502, 0.00515, 0.005207, 0.005244, 0.005269, 0.005284, 0.005297", \
            "0.004667, 0.004756, 0.004876, 0.005003, 0.005062, 0.005102, 0.005129, 0.005145, 0.005159", \
            "0.004603, 0.004688, 0.004798, 0.004919, 0.00498, 0.005025, 0.005056, 0.005076, 0.005091", \
            "0.004557, 0.004625, 0.004719, 0.004834, 0.0049, 0.004954, 0.004995, 0.005022, 0.005042", \
            "0.004602, 0.004643, 0.004715, 0.004817, 0.004885, 0.004947, 0.005, 0.005037, 0.005065", \
            "0.00485, 0.004854, 0.004895, 0.004975, 0.005037, 0.005101, 0.005162, 0.005213, 0.005252", \
            "0.005517, 0.005465, 0.005465, 0.00551, 0.005558, 0.005615, 0.005676, 0.005734, 0.005786", \
            "0.007068, 0.006923, 0.006858, 0.006851, 0.006873, 0.006914, 0.006966, 0.007023, 0.007078");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005326, 0.005505, 0.005649, 0.00573, 0.005754, 0.005769, 0.005777, 0.005782, 0.005787", \
            "0.005193, 0.005353, 0.005496, 0.005592, 0.005623, 0.005641, 0.005651, 0.005657, 0.005662", \
            "0.005097, 0.005236, 0.005375, 0.005488, 0.00553, 0.005557, 0.005573, 0.005582, 0.005589", \
            "0.005005, 0.005116, 0.005245, 0.005373, 0.005431, 0.005473, 0.005499, 0.005515, 0.005526", \
            "0.005008, 0.005083, 0.00519, 0.005319, 0.00539, 0.005447, 0.00549, 0.005516, 0.005534", \
            "0.00522, 0.00525, 0.005324, 0.005436, 0.005511, 0.005578, 0.005634, 0.005678, 0.005707", \
            "0.005858, 0.005827, 0.005852, 0.005928, 0.005994, 0.006062, 0.006126, 0.00618, 0.006225", \
            "0.007387, 0.007262, 0.007213, 0.007231, 0.007273, 0.007329, 0.007391, 0.007451, 0.007502");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15762, 0.17984, 0.21342, 0.27634, 0.34513, 0.45715, 0.64388, 0.95464, 1.4723", \
            "0.17197, 0.19418, 0.22775, 0.29062, 0.35942, 0.47145, 0.65819, 0.96894, 1.4866", \
            "0.18617, 0.20837, 0.24191, 0.30475, 0.37355, 0.4856, 0.67235, 0.98312, 1.5008", \
            "0.21406, 0.23619, 0.26965, 0.33248, 0.4013, 0.51341, 0.70019, 1.011, 1.5287", \
            "0.26618, 0.28923, 0.32312, 0.38614, 0.45492, 0.56711, 0.75396, 1.0648, 1.5825", \
            "0.34433, 0.37042, 0.40713, 0.47236, 0.54227, 0.65463, 0.84166, 1.1523, 1.6695", \
            "0.44993, 0.48226, 0.52497, 0.59419, 0.66481, 0.77766, 0.96563, 1.2772, 1.7939", \
            "0.59124, 0.63243, 0.68637, 0.76615, 0.84013, 0.95387, 1.1411, 1.4526, 1.9715");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038434, 0.056432, 0.090539, 0.16841, 0.26211, 0.41988, 0.68612, 1.1307, 1.8718", \
            "0.038428, 0.056441, 0.090588, 0.16844, 0.26214, 0.4199, 0.68613, 1.1307, 1.8719", \
            "0.038433, 0.056455, 0.090603, 0.16848, 0.26217, 0.41991, 0.68615, 1.1307, 1.8719", \
            "0.038484, 0.056542, 0.090671, 0.16855, 0.26218, 0.41993, 0.68619, 1.1307, 1.8719", \
            "0.041977, 0.05921, 0.092218, 0.1691, 0.26244, 0.41999, 0.68625, 1.1308, 1.8719", \
            "0.051429, 0.068386, 0.10008, 0.1747, 0.266, 0.4219, 0.68681, 1.1309, 1.8721", \
            "0.069499, 0.087312, 0.11659, 0.18491, 0.27269, 0.42647, 0.69028, 1.1333, 1.8731", \
            "0.096573, 0.11827, 0.14877, 0.20975, 0.28933, 0.43528, 0.69452, 1.1369, 1.8763");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.097007, 0.11345, 0.13942, 0.19085, 0.2488, 0.34389, 0.50261, 0.76677, 1.2068", \
            "0.11407, 0.13045, 0.15641, 0.20787, 0.26584, 0.36094, 0.51966, 0.78383, 1.2238", \
            "0.13147, 0.14777, 0.17371, 0.22521, 0.28323, 0.37837, 0.53711, 0.80129, 1.2413", \
            "0.16572, 0.18199, 0.20795, 0.25955, 0.31762, 0.41284, 0.57164, 0.83586, 1.2759", \
            "0.22171, 0.23964, 0.26672, 0.31884, 0.37692, 0.47222, 0.63138, 0.8956, 1.3356", \
            "0.29875, 0.32016, 0.35, 0.40373, 0.46236, 0.55791, 0.7169, 0.98151, 1.4216", \
            "0.39749, 0.4247, 0.46016, 0.51767, 0.57691, 0.67228, 0.83155, 1.0965, 1.5369", \
            "0.5169, 0.55207, 0.597, 0.66341, 0.72549, 0.82155, 0.98037, 1.2447, 1.6855");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025108, 0.039197, 0.067016, 0.13097, 0.20696, 0.33359, 0.54612, 0.9005, 1.4912", \
            "0.025121, 0.039238, 0.067079, 0.13098, 0.20697, 0.3336, 0.54612, 0.90051, 1.4912", \
            "0.025174, 0.039313, 0.067104, 0.13103, 0.20699, 0.33364, 0.54615, 0.90051, 1.4912", \
            "0.025833, 0.039746, 0.067355, 0.13107, 0.20704, 0.33363, 0.54615, 0.90054, 1.4912", \
            "0.031943, 0.044767, 0.07068, 0.13249, 0.20756, 0.33379, 0.54641, 0.90059, 1.4913", \
            "0.043338, 0.055492, 0.079168, 0.13771, 0.21118, 0.33581, 0.54746, 0.90106, 1.4917", \
            "0.061692, 0.074493, 0.096012, 0.1486, 0.21794, 0.34016, 0.55059, 0.90337, 1.4933", \
            "0.088504, 0.10404, 0.12591, 0.17216, 0.23431, 0.34984, 0.55578, 0.90764, 1.4966");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004946, 0.005036, 0.005162, 0.005294, 0.005352, 0.00539, 0.005413, 0.005429, 0.005441", \
            "0.004851, 0.00494, 0.005063, 0.005194, 0.005254, 0.005293, 0.005317, 0.005333, 0.005345", \
            "0.004797, 0.004885, 0.005003, 0.00513, 0.005191, 0.005233, 0.005259, 0.005277, 0.00529", \
            "0.004738, 0.004816, 0.004922, 0.005045, 0.005109, 0.005157, 0.00519, 0.005213, 0.005229", \
            "0.004702, 0.004758, 0.004845, 0.004959, 0.005028, 0.005085, 0.00513, 0.00516, 0.005182", \
            "0.004762, 0.004785, 0.004842, 0.004937, 0.005004, 0.005069, 0.005126, 0.005171, 0.005203", \
            "0.005128, 0.0051, 0.005115, 0.005174, 0.00523, 0.005292, 0.005354, 0.00541, 0.005458", \
            "0.006308, 0.006196, 0.006153, 0.00616, 0.00619, 0.006236, 0.006292, 0.006351, 0.006406");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006969, 0.007131, 0.007282, 0.007389, 0.007434, 0.007469, 0.0075, 0.007527, 0.007554", \
            "0.006855, 0.007006, 0.007156, 0.007271, 0.00732, 0.007357, 0.007389, 0.007416, 0.007443", \
            "0.006778, 0.006912, 0.007055, 0.00718, 0.007237, 0.00728, 0.007316, 0.007346, 0.007375", \
            "0.006689, 0.006798, 0.006931, 0.007067, 0.007139, 0.007196, 0.007241, 0.007277, 0.00731", \
            "0.006682, 0.006757, 0.006867, 0.007004, 0.007086, 0.007158, 0.007219, 0.007266, 0.007305", \
            "0.00687, 0.006903, 0.006979, 0.007099, 0.007183, 0.007264, 0.007338, 0.007401, 0.007452", \
            "0.007466, 0.00744, 0.007467, 0.007551, 0.007625, 0.007706, 0.007786, 0.00786, 0.007926", \
            "0.008899, 0.008786, 0.008744, 0.008766, 0.008813, 0.008881, 0.008957, 0.009034, 0.009107");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.16513, 0.18735, 0.22094, 0.28387, 0.35266, 0.46469, 0.65141, 0.96216, 1.4798", \
            "0.18103, 0.20325, 0.23683, 0.29972, 0.36852, 0.48055, 0.66729, 0.97804, 1.4957", \
            "0.19567, 0.21788, 0.25144, 0.31431, 0.3831, 0.49514, 0.68187, 0.99264, 1.5103", \
            "0.22272, 0.24489, 0.2784, 0.34124, 0.41006, 0.52212, 0.70888, 1.0197, 1.5373", \
            "0.27198, 0.2947, 0.32843, 0.39142, 0.46018, 0.57236, 0.75925, 1.07, 1.5877", \
            "0.34746, 0.37277, 0.40912, 0.47418, 0.54384, 0.65607, 0.8431, 1.1537, 1.6709", \
            "0.45149, 0.48214, 0.52391, 0.5933, 0.66422, 0.77711, 0.96474, 1.2759, 1.7927", \
            "0.58276, 0.62251, 0.67545, 0.75574, 0.83083, 0.94546, 1.133, 1.4444, 1.9625");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038434, 0.056433, 0.090536, 0.16841, 0.26211, 0.41988, 0.68612, 1.1307, 1.8718", \
            "0.038431, 0.056449, 0.090573, 0.16844, 0.26213, 0.4199, 0.68613, 1.1307, 1.8719", \
            "0.038428, 0.056452, 0.090568, 0.16848, 0.26216, 0.41991, 0.68614, 1.1307, 1.8719", \
            "0.038445, 0.056488, 0.090637, 0.16849, 0.26219, 0.41992, 0.68616, 1.1307, 1.8719", \
            "0.040705, 0.058146, 0.091566, 0.16884, 0.26232, 0.42005, 0.68631, 1.1308, 1.8719", \
            "0.047769, 0.065544, 0.098297, 0.17351, 0.26511, 0.42133, 0.68663, 1.1308, 1.8721", \
            "0.062722, 0.081303, 0.11274, 0.18349, 0.27192, 0.42553, 0.68919, 1.1325, 1.8728", \
            "0.089362, 0.11148, 0.14389, 0.20851, 0.28962, 0.43572, 0.69443, 1.1356, 1.8752");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10306, 0.11998, 0.14656, 0.19877, 0.25719, 0.35269, 0.51176, 0.77623, 1.2165", \
            "0.12026, 0.13714, 0.16371, 0.21591, 0.27435, 0.36986, 0.52894, 0.79341, 1.2337", \
            "0.13782, 0.15462, 0.18115, 0.23336, 0.29184, 0.38737, 0.54647, 0.81096, 1.2512", \
            "0.17279, 0.18945, 0.21592, 0.26817, 0.32668, 0.42229, 0.58142, 0.84594, 1.2862", \
            "0.23293, 0.25086, 0.27808, 0.33054, 0.38899, 0.48466, 0.64412, 0.90869, 1.349", \
            "0.31721, 0.33836, 0.3681, 0.42205, 0.48095, 0.57672, 0.7361, 1.001, 1.4416", \
            "0.42715, 0.4538, 0.48874, 0.54608, 0.60553, 0.70126, 0.86088, 1.126, 1.5669", \
            "0.56265, 0.597, 0.64086, 0.70628, 0.76818, 0.86451, 1.0237, 1.2886, 1.7297");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.026339, 0.04056, 0.068496, 0.13246, 0.20835, 0.33482, 0.54717, 0.90141, 1.492", \
            "0.026347, 0.04059, 0.06854, 0.13248, 0.20837, 0.33483, 0.54718, 0.90142, 1.492", \
            "0.026346, 0.040624, 0.068566, 0.1325, 0.20837, 0.33485, 0.54719, 0.90144, 1.492", \
            "0.026514, 0.040733, 0.068572, 0.13247, 0.20835, 0.33491, 0.5472, 0.90143, 1.492", \
            "0.031716, 0.044739, 0.070927, 0.13321, 0.20857, 0.33489, 0.54737, 0.90157, 1.4921", \
            "0.04242, 0.054721, 0.078805, 0.13804, 0.2116, 0.33659, 0.54819, 0.90204, 1.4925", \
            "0.059928, 0.072629, 0.094445, 0.14799, 0.21802, 0.34056, 0.55112, 0.90411, 1.4936", \
            "0.085616, 0.10075, 0.12244, 0.16951, 0.23283, 0.34945, 0.55637, 0.90825, 1.4973");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004946, 0.005036, 0.005162, 0.005297, 0.005357, 0.005395, 0.005417, 0.005432, 0.005443", \
            "0.004851, 0.00494, 0.005064, 0.005197, 0.005258, 0.005297, 0.005321, 0.005336, 0.005347", \
            "0.004797, 0.004885, 0.005007, 0.005137, 0.005198, 0.005239, 0.005264, 0.00528, 0.005292", \
            "0.004739, 0.004822, 0.004935, 0.00506, 0.005123, 0.005168, 0.005198, 0.005217, 0.005231", \
            "0.004691, 0.004757, 0.004856, 0.004977, 0.005044, 0.005096, 0.005135, 0.00516, 0.005178", \
            "0.004696, 0.004735, 0.004809, 0.004917, 0.004986, 0.005048, 0.005098, 0.005136, 0.005164", \
            "0.00491, 0.004903, 0.004938, 0.005015, 0.005079, 0.005144, 0.005205, 0.005255, 0.005301", \
            "0.005836, 0.00575, 0.005724, 0.005748, 0.005787, 0.005841, 0.005901, 0.00596, 0.006014");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00802, 0.008173, 0.008331, 0.008461, 0.008525, 0.00858, 0.008634, 0.008684, 0.008735", \
            "0.007928, 0.008075, 0.00823, 0.008364, 0.008431, 0.008489, 0.008542, 0.008593, 0.008645", \
            "0.007873, 0.008007, 0.008154, 0.008294, 0.008366, 0.00843, 0.008486, 0.008539, 0.008592", \
            "0.007804, 0.007915, 0.008051, 0.008201, 0.008284, 0.008359, 0.008425, 0.008485, 0.008541", \
            "0.007802, 0.00788, 0.007994, 0.008142, 0.008237, 0.008323, 0.008404, 0.008474, 0.008537", \
            "0.007981, 0.008018, 0.008099, 0.008228, 0.008324, 0.008419, 0.008512, 0.008597, 0.008671", \
            "0.008557, 0.008537, 0.008569, 0.008662, 0.008745, 0.008839, 0.008937, 0.009032, 0.00912", \
            "0.009963, 0.009861, 0.009825, 0.009856, 0.00991, 0.009989, 0.01008, 0.01018, 0.01027");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00284619;
      rise_capacitance : 0.00284603;
      fall_capacitance : 0.00284619;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001212, -0.001212, -0.001212, -0.001211, -0.001211, -0.00121, -0.001208");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.00173, 0.00173, 0.00173, 0.00173, 0.001731, 0.001732, 0.001733");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279369;
      rise_capacitance : 0.00279369;
      fall_capacitance : 0.00272983;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001308, -0.001308, -0.001307, -0.001307, -0.001307, -0.001307, -0.001306");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001314, 0.001314, 0.001314, 0.001314, 0.001314, 0.001315, 0.001316");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00278389;
      rise_capacitance : 0.00278389;
      fall_capacitance : 0.00271073;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001307, -0.001307, -0.001307, -0.001307, -0.001307, -0.001306, -0.001305");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001314, 0.001314, 0.001314, 0.001314, 0.001314, 0.001315, 0.001316");
        }
      }
    }
  }
}
