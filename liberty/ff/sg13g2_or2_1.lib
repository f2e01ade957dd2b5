/* impulse-ledger: written from our own measurements; header from sg13g2_stdcell_fast_1p32V_m40C.lib */
library (impulse_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
    cell_leakage_power : 147.485;
    leakage_power () {
      when : "!A&!B&!X";
      value : 263.959;
    }
    leakage_power () {
      when : "!A&B&X";
      value : 149.563;
    }
    leakage_power () {
      when : "A&!B&X";
      value : 95.4002;
    }
    leakage_power () {
      when : "A&B&X";
      value : 81.017;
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
          values ("0.037554, 0.044386, 0.055915, 0.079967, 0.10746, 0.15269, 0.22824, 0.35404, 0.56363", \
            "0.053489, 0.060244, 0.071724, 0.095767, 0.12332, 0.16859, 0.24418, 0.37, 0.57961", \
            "0.066205, 0.07336, 0.084985, 0.10903, 0.13656, 0.18184, 0.25745, 0.38329, 0.59291", \
            "0.084498, 0.092532, 0.10458, 0.1288, 0.15624, 0.20147, 0.27707, 0.40287, 0.61248", \
            "0.1097, 0.11927, 0.13248, 0.15691, 0.18428, 0.22961, 0.30519, 0.43089, 0.64042", \
            "0.14324, 0.1549, 0.17056, 0.19626, 0.22377, 0.26877, 0.34455, 0.47011, 0.67945", \
            "0.18718, 0.20132, 0.22072, 0.25019, 0.27864, 0.32423, 0.40024, 0.52596, 0.73509", \
            "0.24465, 0.26158, 0.28582, 0.32246, 0.35442, 0.40165, 0.4792, 0.60735, 0.81836");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010462, 0.017458, 0.03212, 0.065988, 0.10582, 0.17183, 0.28244, 0.46683, 0.77418", \
            "0.010883, 0.017733, 0.032282, 0.066018, 0.10584, 0.17186, 0.28245, 0.46685, 0.77419", \
            "0.012605, 0.018961, 0.032849, 0.066306, 0.10592, 0.17191, 0.28248, 0.46687, 0.77421", \
            "0.015676, 0.021584, 0.034543, 0.067071, 0.10634, 0.1722, 0.28256, 0.4669, 0.77424", \
            "0.020481, 0.026495, 0.038125, 0.068633, 0.10727, 0.17297, 0.28355, 0.46717, 0.77432", \
            "0.027604, 0.034424, 0.045344, 0.072805, 0.10981, 0.17409, 0.28451, 0.46803, 0.77545", \
            "0.038222, 0.046188, 0.058101, 0.082603, 0.11661, 0.17862, 0.28698, 0.47014, 0.77726", \
            "0.054622, 0.063766, 0.078034, 0.10251, 0.1325, 0.19057, 0.29661, 0.47815, 0.78274");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.060569, 0.06885, 0.081137, 0.10338, 0.1271, 0.16528, 0.22867, 0.33404, 0.5095", \
            "0.072123, 0.080358, 0.092632, 0.11486, 0.1386, 0.17679, 0.24019, 0.34557, 0.52104", \
            "0.082097, 0.090505, 0.10286, 0.12516, 0.14893, 0.18714, 0.25055, 0.35594, 0.53141", \
            "0.096217, 0.10531, 0.11846, 0.14165, 0.16567, 0.20398, 0.26738, 0.37277, 0.54822", \
            "0.11594, 0.1261, 0.14042, 0.16463, 0.18912, 0.22798, 0.29219, 0.39746, 0.57289", \
            "0.14358, 0.1554, 0.17188, 0.19826, 0.22382, 0.26288, 0.32716, 0.43348, 0.60914", \
            "0.18074, 0.1947, 0.21446, 0.24507, 0.27305, 0.31424, 0.37964, 0.48622, 0.66311", \
            "0.22645, 0.24295, 0.26703, 0.30451, 0.33727, 0.38295, 0.45253, 0.56361, 0.744");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014302, 0.020661, 0.032247, 0.057889, 0.088438, 0.14, 0.2274, 0.37369, 0.61773", \
            "0.014334, 0.020733, 0.032336, 0.057931, 0.088484, 0.14003, 0.22741, 0.37371, 0.61774", \
            "0.015343, 0.021478, 0.032823, 0.058141, 0.088616, 0.14007, 0.22746, 0.37372, 0.61776", \
            "0.01756, 0.023895, 0.035143, 0.060103, 0.089896, 0.14075, 0.22767, 0.37375, 0.61782", \
            "0.021562, 0.028033, 0.038997, 0.063046, 0.092192, 0.14285, 0.22925, 0.37473, 0.6179", \
            "0.028231, 0.035152, 0.046133, 0.068916, 0.096737, 0.14538, 0.23111, 0.37636, 0.61985", \
            "0.038417, 0.046178, 0.058167, 0.080458, 0.10679, 0.15386, 0.23699, 0.38024, 0.62287", \
            "0.054205, 0.063005, 0.076974, 0.10097, 0.1268, 0.17232, 0.25362, 0.39486, 0.63412");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006778, 0.006987, 0.007207, 0.007382, 0.007451, 0.007497, 0.007528, 0.007551, 0.007567", \
            "0.006714, 0.006847, 0.007028, 0.007225, 0.007324, 0.007399, 0.007452, 0.007488, 0.007514", \
            "0.006823, 0.006902, 0.007045, 0.007233, 0.007344, 0.007434, 0.007502, 0.00755, 0.007583", \
            "0.007237, 0.007245, 0.007329, 0.007483, 0.007592, 0.007702, 0.007783, 0.007843, 0.007887", \
            "0.008356, 0.008261, 0.008258, 0.008343, 0.008429, 0.008527, 0.008648, 0.008717, 0.008771", \
            "0.01097, 0.01071, 0.01058, 0.01055, 0.01058, 0.01065, 0.01075, 0.01085, 0.01092", \
            "0.01658, 0.01604, 0.01571, 0.0155, 0.01544, 0.01544, 0.01548, 0.01557, 0.01568", \
            "0.02809, 0.02719, 0.02648, 0.02598, 0.02576, 0.02561, 0.02555, 0.02555, 0.02561");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01006, 0.01023, 0.01046, 0.01067, 0.01076, 0.01081, 0.01084, 0.01086, 0.01088", \
            "0.009903, 0.01004, 0.01025, 0.01046, 0.01056, 0.01063, 0.01067, 0.0107, 0.01071", \
            "0.009897, 0.009985, 0.01017, 0.01038, 0.01049, 0.01057, 0.01062, 0.01065, 0.01068", \
            "0.01007, 0.01008, 0.01021, 0.01041, 0.01052, 0.01062, 0.01069, 0.01073, 0.01076", \
            "0.01086, 0.01075, 0.01079, 0.01093, 0.01104, 0.01115, 0.01126, 0.01132, 0.01135", \
            "0.0132, 0.0129, 0.01279, 0.01283, 0.01291, 0.013, 0.01311, 0.01321, 0.01326", \
            "0.01854, 0.01796, 0.01762, 0.01749, 0.0175, 0.01754, 0.01762, 0.01772, 0.01781", \
            "0.02964, 0.02873, 0.02799, 0.02755, 0.02742, 0.02736, 0.02737, 0.02742, 0.02751");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.034221, 0.040883, 0.052254, 0.076142, 0.10354, 0.14868, 0.22416, 0.3499, 0.55944", \
            "0.04932, 0.055991, 0.06731, 0.091223, 0.11869, 0.16389, 0.23942, 0.36518, 0.57475", \
            "0.060258, 0.067433, 0.079012, 0.10292, 0.13037, 0.17557, 0.25111, 0.3769, 0.58646", \
            "0.075723, 0.083872, 0.095947, 0.12006, 0.14746, 0.19278, 0.26821, 0.394, 0.60355", \
            "0.096544, 0.10634, 0.11979, 0.1442, 0.17152, 0.21662, 0.29199, 0.41767, 0.62711", \
            "0.12305, 0.13505, 0.15133, 0.17754, 0.20513, 0.25007, 0.32566, 0.45094, 0.65997", \
            "0.1547, 0.16922, 0.18969, 0.22077, 0.24986, 0.29571, 0.37198, 0.49788, 0.70744", \
            "0.18913, 0.20637, 0.23199, 0.27161, 0.30584, 0.35457, 0.43314, 0.56278, 0.77506");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0098627, 0.016917, 0.031705, 0.065706, 0.10559, 0.17165, 0.28229, 0.4667, 0.77407", \
            "0.010802, 0.017452, 0.03191, 0.065754, 0.10563, 0.17167, 0.28231, 0.46672, 0.77408", \
            "0.012731, 0.019001, 0.0328, 0.066018, 0.1057, 0.17169, 0.28236, 0.46674, 0.7741", \
            "0.016004, 0.021913, 0.034642, 0.067034, 0.10629, 0.172, 0.28247, 0.4668, 0.77411", \
            "0.021137, 0.027306, 0.038687, 0.068888, 0.10744, 0.17273, 0.28306, 0.46732, 0.77426", \
            "0.028985, 0.036127, 0.047238, 0.074147, 0.11041, 0.17456, 0.28425, 0.46865, 0.7752", \
            "0.041069, 0.049435, 0.062146, 0.086634, 0.11966, 0.18071, 0.28855, 0.47091, 0.77714", \
            "0.060167, 0.069601, 0.085178, 0.11141, 0.14073, 0.1971, 0.3016, 0.4827, 0.78627");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054981, 0.063253, 0.075534, 0.097781, 0.1215, 0.15969, 0.22308, 0.32845, 0.50392", \
            "0.067974, 0.076163, 0.088395, 0.11064, 0.13438, 0.1726, 0.23601, 0.3414, 0.51688", \
            "0.080258, 0.088728, 0.10108, 0.12339, 0.14717, 0.18541, 0.24883, 0.35422, 0.52971", \
            "0.097525, 0.10659, 0.11966, 0.14293, 0.16711, 0.2054, 0.26878, 0.37416, 0.54962", \
            "0.12165, 0.1318, 0.14582, 0.16953, 0.19386, 0.23287, 0.2975, 0.40277, 0.57813", \
            "0.15495, 0.1667, 0.1828, 0.20814, 0.23298, 0.27164, 0.336, 0.44265, 0.61904", \
            "0.20068, 0.21447, 0.23386, 0.26322, 0.28991, 0.32986, 0.39451, 0.50112, 0.67883", \
            "0.26359, 0.27982, 0.3036, 0.34007, 0.37136, 0.41493, 0.48251, 0.59212, 0.7718");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.014305, 0.020653, 0.032241, 0.057887, 0.088442, 0.14, 0.2274, 0.37369, 0.61773", \
            "0.01437, 0.020796, 0.032435, 0.057998, 0.088477, 0.14002, 0.22742, 0.37371, 0.61774", \
            "0.015965, 0.021967, 0.033103, 0.058327, 0.088657, 0.14011, 0.22744, 0.37373, 0.61775", \
            "0.018919, 0.024857, 0.035836, 0.060721, 0.090319, 0.14098, 0.22772, 0.37375, 0.61782", \
            "0.023795, 0.029612, 0.039686, 0.063188, 0.092667, 0.1433, 0.22973, 0.37509, 0.61791", \
            "0.031318, 0.03752, 0.04727, 0.068513, 0.096294, 0.14538, 0.23165, 0.37715, 0.62085", \
            "0.043046, 0.049933, 0.060592, 0.080615, 0.10592, 0.15251, 0.236, 0.37988, 0.62332", \
            "0.06182, 0.069515, 0.082064, 0.10333, 0.12669, 0.17011, 0.25106, 0.39294, 0.63257");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004838, 0.005082, 0.005314, 0.005472, 0.005522, 0.005547, 0.00556, 0.005566, 0.005569", \
            "0.004611, 0.00476, 0.004955, 0.005154, 0.005247, 0.00531, 0.005349, 0.005371, 0.005384", \
            "0.004684, 0.004777, 0.004933, 0.005127, 0.005232, 0.005313, 0.00537, 0.005405, 0.005425", \
            "0.005082, 0.0051, 0.005195, 0.005358, 0.005468, 0.005566, 0.005638, 0.005688, 0.005721", \
            "0.006203, 0.006111, 0.006119, 0.006216, 0.006305, 0.006408, 0.006521, 0.00658, 0.006622", \
            "0.008849, 0.008566, 0.008444, 0.008432, 0.008477, 0.008542, 0.008649, 0.008747, 0.008819", \
            "0.01457, 0.01398, 0.01362, 0.01343, 0.01338, 0.01339, 0.01344, 0.01352, 0.0136", \
            "0.02637, 0.02539, 0.02459, 0.02406, 0.02385, 0.02371, 0.02365, 0.02366, 0.02371");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009649, 0.00981, 0.01004, 0.01025, 0.01033, 0.01039, 0.01043, 0.01045, 0.01046", \
            "0.009575, 0.009684, 0.009873, 0.01009, 0.01019, 0.01027, 0.01032, 0.01036, 0.01038", \
            "0.00975, 0.009798, 0.009944, 0.01014, 0.01026, 0.01035, 0.01042, 0.01046, 0.01049", \
            "0.01026, 0.01021, 0.0103, 0.01047, 0.01058, 0.01069, 0.01076, 0.01082, 0.01086", \
            "0.01148, 0.01129, 0.01128, 0.01138, 0.01148, 0.01159, 0.0117, 0.01176, 0.01181", \
            "0.01418, 0.01376, 0.01359, 0.01359, 0.01365, 0.01373, 0.01384, 0.01395, 0.01401", \
            "0.01988, 0.01916, 0.01871, 0.01851, 0.01848, 0.01852, 0.01858, 0.01867, 0.01876", \
            "0.03158, 0.03052, 0.02957, 0.029, 0.02881, 0.02871, 0.02869, 0.02872, 0.0288");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00285712;
      rise_capacitance : 0.00284875;
      fall_capacitance : 0.00285712;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001888, -0.002009, -0.002034, -0.002054, -0.002071, -0.002085, -0.002096");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002027, 0.002045, 0.002057, 0.002069, 0.002081, 0.002093, 0.002103");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295306;
      rise_capacitance : 0.00295298;
      fall_capacitance : 0.00295306;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004132, -0.0004132, -0.0004132, -0.0004132, -0.0004131, -0.000413, -0.0004129");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004139, 0.0004139, 0.000414, 0.000414, 0.000414, 0.0004141, 0.0004143");
        }
      }
    }
  }
}
