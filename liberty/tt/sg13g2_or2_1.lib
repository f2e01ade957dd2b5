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
  cell (sg13g2_or2_1) {
    area : 9.072;
    cell_leakage_power : 91.1759;
    leakage_power () {
      when : "!A&!B&!X";
      value : 136.944;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 99.0733;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 76.7446;
    }
    leakage_power () {
      when : "A&B&X";
      value : 51.9415;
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
      function : "A|B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.053015, 0.063288, 0.081117, 0.11885, 0.16212, 0.23336, 0.35241, 0.55069, 0.88103", \
            "0.070318, 0.08048, 0.09825, 0.13604, 0.17937, 0.25066, 0.36975, 0.56804, 0.8984", \
            "0.087188, 0.097307, 0.11502, 0.15281, 0.19612, 0.26745, 0.38658, 0.5849, 0.91527", \
            "0.11395, 0.12482, 0.14274, 0.18052, 0.22393, 0.29528, 0.41442, 0.61277, 0.94316", \
            "0.15227, 0.16492, 0.18364, 0.22142, 0.26486, 0.33626, 0.45495, 0.6532, 0.98356", \
            "0.20404, 0.21988, 0.24103, 0.27928, 0.32245, 0.3938, 0.51277, 0.71091, 1.0409", \
            "0.27157, 0.29174, 0.31787, 0.35893, 0.40202, 0.47303, 0.59213, 0.78998, 1.1197", \
            "0.35871, 0.38398, 0.41755, 0.46657, 0.51161, 0.58268, 0.70184, 0.90037, 1.2302");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015291, 0.026331, 0.049503, 0.10263, 0.16486, 0.26789, 0.44048, 0.72818, 1.2077", \
            "0.015334, 0.026366, 0.049545, 0.10264, 0.16489, 0.26791, 0.44048, 0.72818, 1.2077", \
            "0.015991, 0.026649, 0.049642, 0.10273, 0.16494, 0.26793, 0.4405, 0.72818, 1.2077", \
            "0.019223, 0.028882, 0.050671, 0.103, 0.16509, 0.26809, 0.4406, 0.72824, 1.2077", \
            "0.025187, 0.033897, 0.053673, 0.10431, 0.16586, 0.2684, 0.441, 0.72846, 1.2079", \
            "0.034679, 0.043538, 0.060653, 0.10739, 0.16749, 0.26963, 0.44183, 0.72934, 1.2081", \
            "0.04847, 0.05889, 0.075, 0.11569, 0.17203, 0.27209, 0.44353, 0.73044, 1.2098", \
            "0.068567, 0.081353, 0.099595, 0.13533, 0.18516, 0.27958, 0.4482, 0.73395, 1.2121");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.091991, 0.10448, 0.12292, 0.15624, 0.19177, 0.24899, 0.344, 0.50194, 0.76494", \
            "0.10618, 0.11864, 0.13704, 0.17037, 0.20591, 0.26314, 0.35815, 0.51609, 0.7791", \
            "0.11898, 0.13139, 0.14978, 0.18316, 0.21873, 0.27596, 0.37099, 0.52894, 0.79195", \
            "0.14159, 0.15444, 0.17306, 0.20659, 0.24224, 0.29951, 0.39455, 0.55251, 0.81552", \
            "0.17395, 0.18813, 0.20824, 0.24325, 0.27965, 0.33728, 0.4325, 0.59035, 0.85337", \
            "0.21644, 0.23306, 0.25568, 0.29286, 0.33005, 0.3883, 0.48414, 0.64284, 0.90585", \
            "0.27118, 0.29154, 0.31875, 0.36049, 0.39963, 0.4588, 0.55455, 0.71317, 0.97749", \
            "0.34335, 0.3683, 0.40238, 0.45278, 0.49679, 0.55949, 0.65736, 0.81683, 1.0809");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021669, 0.030948, 0.047914, 0.08535, 0.12993, 0.20518, 0.33272, 0.54621, 0.90232", \
            "0.021675, 0.030978, 0.047969, 0.085427, 0.12994, 0.2052, 0.33272, 0.54622, 0.90233", \
            "0.021719, 0.031042, 0.048049, 0.085471, 0.13003, 0.20523, 0.33275, 0.54624, 0.90233", \
            "0.023576, 0.032475, 0.048918, 0.085838, 0.13018, 0.20537, 0.33283, 0.54627, 0.90236", \
            "0.027942, 0.03704, 0.053258, 0.089427, 0.13279, 0.20686, 0.33336, 0.54641, 0.90249", \
            "0.036232, 0.045569, 0.061123, 0.095298, 0.13728, 0.21032, 0.33602, 0.54848, 0.9034", \
            "0.049721, 0.06022, 0.075818, 0.10741, 0.14637, 0.21597, 0.33951, 0.55115, 0.90537", \
            "0.069541, 0.082079, 0.099923, 0.13089, 0.16678, 0.2317, 0.35009, 0.55712, 0.90982");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005541, 0.005724, 0.005901, 0.006032, 0.006081, 0.006114, 0.006137, 0.006154, 0.006168", \
            "0.005453, 0.005599, 0.005758, 0.005907, 0.005975, 0.006024, 0.006058, 0.006081, 0.006099", \
            "0.005402, 0.005521, 0.005664, 0.00582, 0.005902, 0.005965, 0.00601, 0.006042, 0.006065", \
            "0.005426, 0.005509, 0.005627, 0.005777, 0.005868, 0.005949, 0.006009, 0.006053, 0.006083", \
            "0.00566, 0.005696, 0.005777, 0.005903, 0.005993, 0.006083, 0.006166, 0.006223, 0.006266", \
            "0.006359, 0.00633, 0.006357, 0.006441, 0.006517, 0.006602, 0.006689, 0.006772, 0.00683", \
            "0.008037, 0.007901, 0.00785, 0.007867, 0.007912, 0.007978, 0.008057, 0.008141, 0.008224", \
            "0.01171, 0.01139, 0.01121, 0.01112, 0.01111, 0.01114, 0.01119, 0.01126, 0.01133");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.008118, 0.008281, 0.008481, 0.008643, 0.008705, 0.008743, 0.008767, 0.008781, 0.00879", \
            "0.007994, 0.008148, 0.008338, 0.008501, 0.008567, 0.00861, 0.008636, 0.008652, 0.008662", \
            "0.007934, 0.008071, 0.008251, 0.00842, 0.008493, 0.008543, 0.008575, 0.008594, 0.008606", \
            "0.007889, 0.007993, 0.008152, 0.008326, 0.008411, 0.008474, 0.008514, 0.008541, 0.008557", \
            "0.007929, 0.007981, 0.008101, 0.008267, 0.008364, 0.008443, 0.008504, 0.00854, 0.008563", \
            "0.00831, 0.008281, 0.008338, 0.008466, 0.008562, 0.008652, 0.008729, 0.008795, 0.00883", \
            "0.009669, 0.009512, 0.009477, 0.009533, 0.009604, 0.009688, 0.009771, 0.009843, 0.009902", \
            "0.01307, 0.01271, 0.01254, 0.01249, 0.01251, 0.01256, 0.01264, 0.01271, 0.01278");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048197, 0.058296, 0.075949, 0.11345, 0.15657, 0.22767, 0.34661, 0.54478, 0.87504", \
            "0.065214, 0.07515, 0.09274, 0.13034, 0.17356, 0.24474, 0.36372, 0.56192, 0.89219", \
            "0.080859, 0.090926, 0.10845, 0.14608, 0.18932, 0.26055, 0.37958, 0.57781, 0.9081", \
            "0.10427, 0.11526, 0.13314, 0.1708, 0.21405, 0.28533, 0.40436, 0.60259, 0.93288", \
            "0.13706, 0.15011, 0.16898, 0.20664, 0.24998, 0.32131, 0.44009, 0.63821, 0.96846", \
            "0.18036, 0.19688, 0.21869, 0.25701, 0.30001, 0.37117, 0.49011, 0.68768, 1.0175", \
            "0.23524, 0.25636, 0.28393, 0.32615, 0.36929, 0.44011, 0.5589, 0.75703, 1.0866", \
            "0.30223, 0.32867, 0.36464, 0.41707, 0.46359, 0.53517, 0.65448, 0.8529, 1.1826");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014559, 0.025702, 0.04901, 0.10226, 0.16454, 0.26762, 0.44025, 0.72797, 1.2075", \
            "0.014707, 0.025802, 0.049065, 0.10228, 0.16457, 0.26764, 0.44025, 0.72798, 1.2075", \
            "0.016094, 0.026442, 0.049248, 0.10235, 0.16461, 0.26764, 0.44025, 0.72798, 1.2075", \
            "0.019748, 0.029186, 0.050737, 0.10278, 0.1648, 0.26772, 0.44029, 0.72799, 1.2075", \
            "0.026325, 0.034964, 0.054192, 0.1044, 0.16567, 0.26831, 0.44074, 0.72804, 1.2075", \
            "0.036593, 0.045733, 0.062413, 0.10801, 0.16762, 0.2696, 0.44157, 0.72889, 1.2082", \
            "0.051815, 0.062917, 0.079344, 0.11848, 0.17357, 0.27265, 0.44349, 0.73043, 1.209", \
            "0.074901, 0.088591, 0.10831, 0.1438, 0.19159, 0.28363, 0.45033, 0.7347, 1.2118");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.083737, 0.096236, 0.11467, 0.148, 0.18354, 0.24076, 0.33577, 0.49371, 0.75672", \
            "0.096772, 0.10919, 0.12756, 0.16088, 0.19643, 0.25368, 0.3487, 0.50666, 0.76967", \
            "0.11111, 0.12346, 0.1418, 0.17517, 0.21076, 0.26803, 0.36308, 0.52105, 0.78407", \
            "0.13668, 0.14971, 0.16844, 0.20202, 0.23769, 0.29501, 0.39008, 0.54806, 0.81109", \
            "0.17226, 0.18657, 0.20653, 0.24148, 0.2782, 0.33601, 0.43124, 0.58908, 0.85208", \
            "0.21929, 0.2362, 0.25848, 0.2947, 0.33142, 0.38963, 0.48596, 0.64507, 0.90809", \
            "0.28054, 0.30104, 0.32783, 0.36787, 0.40563, 0.46378, 0.5593, 0.71828, 0.98399", \
            "0.36043, 0.38534, 0.41901, 0.46759, 0.50945, 0.56984, 0.66617, 0.82508, 1.0894");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021673, 0.030955, 0.047912, 0.085347, 0.12992, 0.20518, 0.33272, 0.54621, 0.90232", \
            "0.021679, 0.03101, 0.048026, 0.085442, 0.12994, 0.2052, 0.33272, 0.54622, 0.90233", \
            "0.021795, 0.03114, 0.048096, 0.085531, 0.13005, 0.20524, 0.33275, 0.54624, 0.90233", \
            "0.024864, 0.033578, 0.049668, 0.086205, 0.13047, 0.20549, 0.33279, 0.54626, 0.90237", \
            "0.030991, 0.039186, 0.054606, 0.090704, 0.13388, 0.2077, 0.33371, 0.54645, 0.90249", \
            "0.041117, 0.049351, 0.063087, 0.0958, 0.13766, 0.21137, 0.3376, 0.54972, 0.90382", \
            "0.055982, 0.065359, 0.07884, 0.10752, 0.14561, 0.21554, 0.33999, 0.55296, 0.90763", \
            "0.078633, 0.089785, 0.10545, 0.1324, 0.16579, 0.22972, 0.34878, 0.55737, 0.91092");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004037, 0.004249, 0.004433, 0.004543, 0.004573, 0.004585, 0.00459, 0.004591, 0.004592", \
            "0.003794, 0.003952, 0.00412, 0.004268, 0.004328, 0.004364, 0.004384, 0.004392, 0.004397", \
            "0.0037, 0.003827, 0.003978, 0.004135, 0.004212, 0.004265, 0.004298, 0.004316, 0.004326", \
            "0.003699, 0.003787, 0.003912, 0.004063, 0.004151, 0.004223, 0.004274, 0.004306, 0.004324", \
            "0.00393, 0.003969, 0.004055, 0.004184, 0.004272, 0.004356, 0.00443, 0.004476, 0.004506", \
            "0.004647, 0.004616, 0.004648, 0.004736, 0.004811, 0.004893, 0.004973, 0.005047, 0.005096", \
            "0.00638, 0.006229, 0.006181, 0.006204, 0.006252, 0.006317, 0.006392, 0.006469, 0.006536", \
            "0.01022, 0.009847, 0.009656, 0.009573, 0.009568, 0.009596, 0.009647, 0.009712, 0.009785");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00777, 0.007933, 0.008133, 0.008295, 0.008357, 0.008396, 0.008421, 0.008436, 0.008445", \
            "0.007625, 0.007767, 0.007944, 0.008109, 0.008181, 0.008229, 0.008261, 0.00828, 0.008292", \
            "0.007594, 0.007709, 0.007869, 0.00804, 0.008124, 0.008184, 0.008225, 0.008251, 0.008267", \
            "0.007664, 0.007736, 0.007865, 0.008032, 0.008127, 0.008203, 0.008256, 0.008292, 0.008315", \
            "0.007957, 0.007968, 0.008053, 0.008197, 0.008294, 0.008382, 0.008456, 0.008502, 0.008534", \
            "0.008721, 0.00864, 0.00866, 0.00876, 0.008846, 0.008936, 0.009018, 0.009088, 0.009135", \
            "0.01047, 0.01024, 0.01016, 0.01019, 0.01025, 0.01033, 0.01041, 0.01048, 0.01055", \
            "0.01428, 0.01382, 0.01357, 0.01348, 0.01348, 0.01353, 0.01359, 0.01366, 0.01373");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00269407;
      rise_capacitance : 0.00268343;
      fall_capacitance : 0.00269407;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001434, -0.001541, -0.001562, -0.00158, -0.001595, -0.001607, -0.001618");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001549, 0.00157, 0.001581, 0.001593, 0.001604, 0.001614, 0.001624");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279862;
      rise_capacitance : 0.00279854;
      fall_capacitance : 0.00279862;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003481, -0.0003481, -0.0003481, -0.0003481, -0.000348, -0.000348, -0.0003478");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003486, 0.0003486, 0.0003486, 0.0003487, 0.0003487, 0.0003488, 0.0003489");
        }
      }
    }
  }
}
