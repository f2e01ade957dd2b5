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
  cell (sg13g2_ebufn_8) {
    area : 45.36;
    cell_leakage_power : 625.813;
    leakage_power () {
      when : "!A&!TE_B&!Z";
      value : 1126.58;
    }
    leakage_power () {
      when : "!A&TE_B";
      value : 229.974;
    }
    leakage_power () {
      when : "A&!TE_B&Z";
      value : 834.424;
    }
    leakage_power () {
      when : "A&TE_B";
      value : 312.276;
    }
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (Z) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "A";
      three_state : TE_B;
      max_capacitance : 2.41755;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.075681, 0.089016, 0.12863, 0.21381, 0.30361, 0.45173, 0.69949, 1.1122, 1.8", \
            "0.092854, 0.10604, 0.14556, 0.23089, 0.32077, 0.46896, 0.71675, 1.1295, 1.8174", \
            "0.10985, 0.12281, 0.16219, 0.24759, 0.33757, 0.48583, 0.7337, 1.1465, 1.8344", \
            "0.13932, 0.15228, 0.19106, 0.27633, 0.36636, 0.51472, 0.76265, 1.1755, 1.8634", \
            "0.18308, 0.1966, 0.23526, 0.31978, 0.40954, 0.55773, 0.80564, 1.2185, 1.9064", \
            "0.2437, 0.25907, 0.29888, 0.38219, 0.47124, 0.61897, 0.86641, 1.2791, 1.967", \
            "0.32458, 0.34302, 0.38692, 0.47048, 0.55826, 0.70478, 0.95155, 1.3636, 2.0504", \
            "0.4319, 0.45379, 0.50672, 0.59426, 0.68194, 0.82641, 1.0733, 1.4838, 2.1696");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.034345, 0.050247, 0.1024, 0.21975, 0.34467, 0.55125, 0.89715, 1.4736, 2.4345", \
            "0.034515, 0.050374, 0.10243, 0.21977, 0.34468, 0.55126, 0.89715, 1.4736, 2.4345", \
            "0.034732, 0.050708, 0.10256, 0.21981, 0.34471, 0.55127, 0.89716, 1.4736, 2.4345", \
            "0.037197, 0.052252, 0.10275, 0.21997, 0.34482, 0.55133, 0.8972, 1.4736, 2.4345", \
            "0.044142, 0.05712, 0.1055, 0.2209, 0.34535, 0.55146, 0.89731, 1.4737, 2.4345", \
            "0.056642, 0.068624, 0.11127, 0.22492, 0.34647, 0.55286, 0.89786, 1.4738, 2.4345", \
            "0.076238, 0.088178, 0.12652, 0.22916, 0.35327, 0.55814, 0.90108, 1.4759, 2.4348", \
            "0.10634, 0.11946, 0.15724, 0.24849, 0.36001, 0.56678, 0.9096, 1.4815, 2.4398");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.082889, 0.093675, 0.12307, 0.18383, 0.24755, 0.35255, 0.5281, 0.82051, 1.3077", \
            "0.099232, 0.10996, 0.13935, 0.20017, 0.26393, 0.36897, 0.54454, 0.83696, 1.3242", \
            "0.11572, 0.12642, 0.15577, 0.21668, 0.2805, 0.38558, 0.56119, 0.85364, 1.3409", \
            "0.14558, 0.15631, 0.1857, 0.24652, 0.31034, 0.41548, 0.59113, 0.88361, 1.3709", \
            "0.18932, 0.20091, 0.23143, 0.29215, 0.35574, 0.46061, 0.63614, 0.92856, 1.4158", \
            "0.24761, 0.26091, 0.29324, 0.35416, 0.41724, 0.52169, 0.69669, 0.98855, 1.4753", \
            "0.32144, 0.33727, 0.37424, 0.43793, 0.49967, 0.60127, 0.77589, 1.0673, 1.5533", \
            "0.41211, 0.43093, 0.47563, 0.54583, 0.61041, 0.71056, 0.88032, 1.172, 1.6563");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.029728, 0.039963, 0.073827, 0.15222, 0.23654, 0.37616, 0.6099, 0.99942, 1.6486", \
            "0.029974, 0.040154, 0.073901, 0.15225, 0.23656, 0.37617, 0.6099, 0.99943, 1.6486", \
            "0.030228, 0.040512, 0.074069, 0.15231, 0.2366, 0.37619, 0.60992, 0.99943, 1.6486", \
            "0.0327, 0.042424, 0.074811, 0.15256, 0.2367, 0.37627, 0.60995, 0.99945, 1.6486", \
            "0.0402, 0.049254, 0.079638, 0.15477, 0.23758, 0.37663, 0.61014, 0.99953, 1.6487", \
            "0.053301, 0.061394, 0.089215, 0.16168, 0.24061, 0.37871, 0.61155, 1, 1.6489", \
            "0.073513, 0.081866, 0.10698, 0.17316, 0.25021, 0.38365, 0.61462, 1.003, 1.6506", \
            "0.10418, 0.11332, 0.13911, 0.19495, 0.26864, 0.39529, 0.62431, 1.0134, 1.6563");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.02606, 0.02707, 0.02855, 0.02942, 0.0297, 0.02988, 0.03, 0.03008, 0.03014", \
            "0.0254, 0.02625, 0.02769, 0.02875, 0.02912, 0.02938, 0.02954, 0.02965, 0.02973", \
            "0.02499, 0.0257, 0.02705, 0.02825, 0.02873, 0.02907, 0.0293, 0.02946, 0.02957", \
            "0.02484, 0.02536, 0.02657, 0.02779, 0.02838, 0.02884, 0.02916, 0.02939, 0.02954", \
            "0.02549, 0.02574, 0.02665, 0.02777, 0.02841, 0.02897, 0.02942, 0.02974, 0.02997", \
            "0.02781, 0.02771, 0.02809, 0.02894, 0.02958, 0.03018, 0.03071, 0.03113, 0.03143", \
            "0.0337, 0.03298, 0.03258, 0.03294, 0.03335, 0.03392, 0.03444, 0.03492, 0.03534", \
            "0.04734, 0.04522, 0.04348, 0.04296, 0.04299, 0.04323, 0.04376, 0.04425, 0.04471");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.03429, 0.0354, 0.03701, 0.03799, 0.03831, 0.03853, 0.03868, 0.03878, 0.03886", \
            "0.03371, 0.03471, 0.03635, 0.03746, 0.03784, 0.03811, 0.03829, 0.03841, 0.03851", \
            "0.03332, 0.03422, 0.03581, 0.03708, 0.03756, 0.0379, 0.03813, 0.03829, 0.0384", \
            "0.03316, 0.03384, 0.03532, 0.03673, 0.03733, 0.03779, 0.03811, 0.03833, 0.03849", \
            "0.03387, 0.0342, 0.0354, 0.03681, 0.0375, 0.03807, 0.0385, 0.0388, 0.03901", \
            "0.0364, 0.03622, 0.03677, 0.03804, 0.03882, 0.03943, 0.03994, 0.04032, 0.04059", \
            "0.04276, 0.04168, 0.04121, 0.04194, 0.04276, 0.04344, 0.04391, 0.0443, 0.04462", \
            "0.05704, 0.05446, 0.05213, 0.05173, 0.05208, 0.05264, 0.05305, 0.05356, 0.05399");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.042856, 0.055041, 0.093167, 0.17772, 0.26754, 0.416, 0.66454, 1.0787, 1.769", \
            "0.055192, 0.067668, 0.10585, 0.19047, 0.2803, 0.42879, 0.67734, 1.0915, 1.7818", \
            "0.06485, 0.078914, 0.11769, 0.20248, 0.29237, 0.44088, 0.68945, 1.1037, 1.794", \
            "0.078478, 0.096234, 0.14099, 0.22662, 0.31668, 0.46529, 0.71391, 1.1282, 1.8185", \
            "0.093918, 0.11887, 0.17753, 0.27468, 0.3654, 0.51427, 0.76309, 1.1775, 1.8679", \
            "0.10027, 0.13867, 0.2238, 0.3517, 0.45827, 0.61169, 0.86129, 1.276, 1.9666", \
            "0.068447, 0.13034, 0.26378, 0.44962, 0.59272, 0.78483, 1.0552, 1.472, 2.1632", \
            "-0.070929, 0.030965, 0.24739, 0.53807, 0.74984, 1.017, 1.3708, 1.852, 2.5549");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.034525, 0.050507, 0.10316, 0.22186, 0.348, 0.55657, 0.9058, 1.4878, 2.4579", \
            "0.035345, 0.050933, 0.10313, 0.22188, 0.34801, 0.55658, 0.90581, 1.4878, 2.4579", \
            "0.03959, 0.054326, 0.10413, 0.22191, 0.34803, 0.5566, 0.90582, 1.4878, 2.4579", \
            "0.050116, 0.065711, 0.11182, 0.22321, 0.34808, 0.55665, 0.90582, 1.4879, 2.4579", \
            "0.071521, 0.089076, 0.1376, 0.23746, 0.35384, 0.55706, 0.90599, 1.488, 2.458", \
            "0.11314, 0.13426, 0.18905, 0.29156, 0.39125, 0.57669, 0.90945, 1.4881, 2.4582", \
            "0.18957, 0.21782, 0.28507, 0.40011, 0.50714, 0.6702, 0.96668, 1.5061, 2.4588", \
            "0.32927, 0.3688, 0.4592, 0.59938, 0.7199, 0.901, 1.1862, 1.6563, 2.5231");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.082846, 0.094057, 0.1244, 0.18582, 0.24975, 0.35502, 0.53103, 0.82419, 1.3127", \
            "0.099355, 0.11057, 0.1409, 0.20232, 0.26624, 0.37152, 0.54752, 0.84069, 1.3292", \
            "0.11574, 0.12703, 0.15737, 0.21879, 0.28271, 0.38799, 0.56399, 0.85715, 1.3457", \
            "0.1438, 0.15546, 0.18638, 0.248, 0.31193, 0.41724, 0.59325, 0.88643, 1.3749", \
            "0.1838, 0.19675, 0.22967, 0.29242, 0.35667, 0.462, 0.63803, 0.93123, 1.4197", \
            "0.23621, 0.25149, 0.28793, 0.35309, 0.41805, 0.52358, 0.69983, 0.99276, 1.4814", \
            "0.30105, 0.32011, 0.3628, 0.43382, 0.49936, 0.60461, 0.7823, 1.0746, 1.5635", \
            "0.37683, 0.40185, 0.45516, 0.5352, 0.60699, 0.71444, 0.8904, 1.1854, 1.6736");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.030543, 0.041777, 0.076183, 0.15406, 0.23834, 0.37855, 0.61368, 1.0056, 1.6588", \
            "0.030794, 0.041891, 0.076266, 0.15407, 0.23835, 0.37856, 0.61369, 1.0056, 1.6588", \
            "0.030898, 0.042132, 0.076362, 0.15411, 0.2384, 0.37859, 0.6137, 1.0056, 1.6588", \
            "0.032273, 0.043522, 0.077343, 0.15462, 0.23848, 0.37869, 0.61377, 1.0057, 1.6589", \
            "0.036471, 0.047655, 0.081184, 0.15666, 0.23961, 0.37899, 0.61383, 1.0058, 1.6589", \
            "0.044091, 0.054858, 0.088065, 0.16168, 0.24217, 0.38084, 0.61473, 1.0064, 1.6591", \
            "0.056819, 0.067595, 0.09873, 0.17055, 0.24856, 0.3869, 0.61623, 1.0076, 1.6599", \
            "0.076635, 0.087671, 0.11849, 0.18519, 0.26308, 0.39363, 0.62353, 1.0111, 1.6638");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.50955, 0.56836, 0.67662, 0.080996, 0.074191, 0.071646, 0.070669, 0.069989, 0.069554", \
            "0.52497, 0.58971, 0.68752, 0.10195, 0.092594, 0.090227, 0.088823, 0.088191, 0.087836", \
            "0.54591, 0.60402, 0.71737, 0.12132, 0.11069, 0.1073, 0.10688, 0.10632, 0.10598", \
            "0.56944, 0.62715, 0.74114, 0.16546, 0.14307, 0.14155, 0.14059, 0.14, 0.13964", \
            "0.6039, 0.66068, 0.77315, 0.20861, 0.20141, 0.19672, 0.19376, 0.19252, 0.19177", \
            "0.65339, 0.70828, 0.81758, 0.28916, 0.27507, 0.27114, 0.26593, 0.26235, 0.26168", \
            "0.72119, 0.77396, 0.88065, 0.4011, 0.37906, 0.3646, 0.35675, 0.35137, 0.34705", \
            "0.81426, 0.86332, 0.96318, 0.53883, 0.51551, 0.47607, 0.44838, 0.45039, 0.43706");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.46128, 0.68832, 1.4157, 3.0422, 4.7735, 7.6365, 12.429, 20.417, 33.727", \
            "0.46356, 0.69101, 1.4186, 3.0448, 4.7757, 7.6382, 12.431, 20.418, 33.728", \
            "0.46396, 0.69159, 1.4195, 3.0459, 4.7769, 7.6392, 12.431, 20.418, 33.728", \
            "0.46422, 0.69195, 1.4202, 3.0469, 4.7779, 7.6403, 12.432, 20.419, 33.729", \
            "0.46473, 0.69251, 1.4205, 3.0474, 4.7787, 7.6412, 12.433, 20.42, 33.73", \
            "0.46557, 0.69267, 1.4209, 3.0478, 4.7792, 7.6417, 12.434, 20.421, 33.73", \
            "0.47091, 0.69465, 1.4211, 3.0482, 4.7794, 7.6421, 12.435, 20.421, 33.731", \
            "0.47734, 0.70114, 1.4222, 3.0485, 4.7797, 7.642, 12.435, 20.422, 33.731");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.54646, 0.61578, 0.80711, 0.035432, 0.029443, 0.026786, 0.02613, 0.025754, 0.025517", \
            "0.53451, 0.60821, 0.79261, 0.054916, 0.053252, 0.052216, 0.051709, 0.051279, 0.051171", \
            "0.53431, 0.60205, 0.79082, 0.27312, 0.082874, 0.082018, 0.081622, 0.08132, 0.081248", \
            "0.53368, 0.59952, 0.78597, 0.26969, 0.15119, 0.14835, 0.1474, 0.14681, 0.10736", \
            "0.54093, 0.60253, 0.78135, 0.29153, 0.27668, 0.14222, 0.12496, 0.11421, 0.10742", \
            "0.58591, 0.62849, 0.78843, 0.53841, 0.23283, 0.19433, 0.17329, 0.1605, 0.15687", \
            "0.64683, 0.69734, 0.88862, 0.62981, 0.40787, 0.33115, 0.30101, 0.28519, 0.26794", \
            "0.85746, 0.8813, 0.9983, 0.84603, 0.71363, 0.62802, 0.58389, 0.55182, 0.52468");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.018552, 0.0350003, 0.0875009, 0.204752, 0.329552, 0.535952, 0.881552, 1.45755, 2.41755");
          values ("0.49847, 0.72707, 1.4564, 3.0842, 4.8161, 7.6795, 12.473, 20.461, 33.772", \
            "0.49853, 0.72709, 1.4564, 3.0842, 4.8161, 7.6795, 12.473, 20.461, 33.772", \
            "0.49915, 0.72722, 1.4566, 3.0844, 4.8163, 7.6797, 12.473, 20.461, 33.772", \
            "0.50711, 0.73151, 1.4571, 3.0851, 4.817, 7.6804, 12.474, 20.461, 33.773", \
            "0.51806, 0.74222, 1.4629, 3.0855, 4.8175, 7.6809, 12.474, 20.462, 33.773", \
            "0.5437, 0.76006, 1.4745, 3.0913, 4.8185, 7.682, 12.475, 20.462, 33.773", \
            "0.5963, 0.80943, 1.5033, 3.104, 4.8282, 7.6845, 12.476, 20.462, 33.774", \
            "0.77607, 0.96047, 1.6056, 3.1511, 4.8493, 7.6961, 12.482, 20.463, 33.774");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00671972;
      rise_capacitance : 0.00671924;
      fall_capacitance : 0.00671972;
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0144822;
      rise_capacitance : 0.0144303;
      fall_capacitance : 0.0144822;
    }
  }
}
