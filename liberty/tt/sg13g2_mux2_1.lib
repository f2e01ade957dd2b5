/* when rule: every sensitising vector of an arc is simulated; the table without `when` is the worst over them, point by point; a `when` table (one per cube of a disjoint cover of one sense's vectors, the worst over its vectors) is written where the arc is non_unate, or where it differs from the table without `when` by more than 5.0% at some grid point (delay or transition); where a file would pass 50 KB, when tables are left out, the least different first, unate ones before those under a non_unate arc */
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
  cell (sg13g2_mux2_1) {
    area : 18.144;
    cell_leakage_power : 194.413;
    leakage_power () {
      when : "!A0&!A1&!S&!X";
      value : 212.92;
    }
    leakage_power () {
      when : "!A0&!A1&S&!X";
      value : 202.949;
    }
    leakage_power () {
      when : "!A0&A1&!S&!X";
      value : 206.526;
    }
    leakage_power () {
      when : "!A0&A1&S&X";
      value : 193.187;
    }
    leakage_power () {
      when : "A0&!A1&!S&X";
      value : 203.868;
    }
    leakage_power () {
      when : "A0&!A1&S&!X";
      value : 196.555;
    }
    leakage_power () {
      when : "A0&A1&!S&X";
      value : 174.646;
    }
    leakage_power () {
      when : "A0&A1&S&X";
      value : 164.653;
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
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074899, 0.086969, 0.10629, 0.14489, 0.18843, 0.25984, 0.37902, 0.57739, 0.9078", \
            "0.08946, 0.10149, 0.12075, 0.15933, 0.20289, 0.27433, 0.39354, 0.59191, 0.92234", \
            "0.10463, 0.11657, 0.13575, 0.17431, 0.21792, 0.2894, 0.40863, 0.60703, 0.93747", \
            "0.13167, 0.14414, 0.1636, 0.20214, 0.24575, 0.31732, 0.43657, 0.635, 0.96545", \
            "0.17033, 0.18435, 0.2047, 0.24387, 0.28788, 0.35951, 0.47853, 0.67697, 1.0074", \
            "0.22183, 0.23902, 0.26177, 0.30161, 0.34537, 0.4172, 0.53705, 0.73507, 1.0653", \
            "0.28753, 0.30926, 0.33724, 0.38032, 0.42428, 0.49579, 0.61528, 0.81398, 1.1447", \
            "0.36804, 0.39549, 0.4317, 0.48388, 0.53282, 0.60663, 0.72635, 0.92521, 1.2562");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022863, 0.03358, 0.054562, 0.10506, 0.16621, 0.26903, 0.44155, 0.72921, 1.2087", \
            "0.022897, 0.033712, 0.054722, 0.10512, 0.16623, 0.26904, 0.44155, 0.72922, 1.2087", \
            "0.02337, 0.034128, 0.054933, 0.10524, 0.16627, 0.26907, 0.44157, 0.72923, 1.2087", \
            "0.027781, 0.037608, 0.05684, 0.10584, 0.16652, 0.26903, 0.44156, 0.72923, 1.2087", \
            "0.036026, 0.045446, 0.062343, 0.10913, 0.16844, 0.26989, 0.44182, 0.7294, 1.2088", \
            "0.048669, 0.059149, 0.073437, 0.11474, 0.17157, 0.27203, 0.44332, 0.73032, 1.2093", \
            "0.067198, 0.079564, 0.093629, 0.12854, 0.17968, 0.27554, 0.44486, 0.73246, 1.2111", \
            "0.094673, 0.10856, 0.12521, 0.15779, 0.20164, 0.28879, 0.45146, 0.73544, 1.2136");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10156, 0.11477, 0.13444, 0.17155, 0.20878, 0.2669, 0.36216, 0.52015, 0.78317", \
            "0.11393, 0.12711, 0.14667, 0.18379, 0.22104, 0.27918, 0.37446, 0.53246, 0.79548", \
            "0.12778, 0.14092, 0.16058, 0.19775, 0.23505, 0.29321, 0.38851, 0.54653, 0.80956", \
            "0.15581, 0.16898, 0.1882, 0.22537, 0.26279, 0.32103, 0.41635, 0.57437, 0.83742", \
            "0.19776, 0.21241, 0.23296, 0.27124, 0.30955, 0.36813, 0.4637, 0.62164, 0.88466", \
            "0.25399, 0.27117, 0.29392, 0.33475, 0.3743, 0.43417, 0.5311, 0.6899, 0.95302", \
            "0.32778, 0.34871, 0.37579, 0.4227, 0.46473, 0.52574, 0.62245, 0.78176, 1.047", \
            "0.4251, 0.45098, 0.48498, 0.54346, 0.59161, 0.65681, 0.7554, 0.91467, 1.1791");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028171, 0.039138, 0.055514, 0.091087, 0.1338, 0.20691, 0.33273, 0.54581, 0.90185", \
            "0.028179, 0.039215, 0.055687, 0.091226, 0.13386, 0.20693, 0.33274, 0.54582, 0.90185", \
            "0.028269, 0.039403, 0.055812, 0.091355, 0.134, 0.20698, 0.33276, 0.54583, 0.90186", \
            "0.031072, 0.04131, 0.056889, 0.091803, 0.13425, 0.20721, 0.33287, 0.54588, 0.90187", \
            "0.039291, 0.049419, 0.063656, 0.096595, 0.13768, 0.20906, 0.33346, 0.546, 0.90202", \
            "0.052323, 0.062785, 0.07514, 0.1048, 0.14413, 0.21458, 0.33765, 0.54856, 0.90294", \
            "0.07116, 0.08241, 0.094253, 0.12005, 0.15534, 0.2211, 0.34181, 0.55195, 0.90699", \
            "0.098804, 0.11046, 0.12352, 0.14845, 0.1796, 0.23908, 0.35242, 0.55709, 0.90993");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006863, 0.006998, 0.007178, 0.007354, 0.007431, 0.007485, 0.007524, 0.007554, 0.00758", \
            "0.006674, 0.006799, 0.006958, 0.007129, 0.007216, 0.00728, 0.007326, 0.00736, 0.007388", \
            "0.006582, 0.006685, 0.006824, 0.006992, 0.007088, 0.007165, 0.007222, 0.007264, 0.007297", \
            "0.006573, 0.00664, 0.00675, 0.006902, 0.007003, 0.007095, 0.007168, 0.007223, 0.007264", \
            "0.006813, 0.006834, 0.006903, 0.007026, 0.00712, 0.007218, 0.007311, 0.00738, 0.007433", \
            "0.007604, 0.007562, 0.007577, 0.007652, 0.007727, 0.007816, 0.007911, 0.008005, 0.008072", \
            "0.009572, 0.009432, 0.00937, 0.009375, 0.009416, 0.009481, 0.009562, 0.009652, 0.009744", \
            "0.01403, 0.01372, 0.01353, 0.01343, 0.01341, 0.01343, 0.01348, 0.01355, 0.01364");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009423, 0.009548, 0.009738, 0.009931, 0.01002, 0.01009, 0.01014, 0.01018, 0.01021", \
            "0.009181, 0.009298, 0.009474, 0.009665, 0.009759, 0.009831, 0.009886, 0.009929, 0.009965", \
            "0.009088, 0.009192, 0.009349, 0.009536, 0.009637, 0.009717, 0.00978, 0.009829, 0.009868", \
            "0.009086, 0.009153, 0.009279, 0.009456, 0.009566, 0.009663, 0.009738, 0.009797, 0.009843", \
            "0.00935, 0.009363, 0.009443, 0.009591, 0.0097, 0.009807, 0.009903, 0.009973, 0.01003", \
            "0.01017, 0.01011, 0.01012, 0.01022, 0.01031, 0.01042, 0.01052, 0.01061, 0.01068", \
            "0.01215, 0.01197, 0.0119, 0.01192, 0.01198, 0.01206, 0.01216, 0.01225, 0.01235", \
            "0.01671, 0.01621, 0.016, 0.0159, 0.0159, 0.01594, 0.01601, 0.0161, 0.01619");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.074705, 0.086734, 0.10601, 0.14459, 0.18812, 0.25954, 0.37872, 0.57708, 0.9075", \
            "0.08927, 0.10126, 0.12048, 0.15904, 0.20259, 0.27404, 0.39324, 0.59162, 0.92204", \
            "0.10449, 0.1164, 0.13555, 0.17409, 0.21769, 0.28917, 0.4084, 0.6068, 0.93724", \
            "0.13156, 0.14402, 0.16346, 0.20199, 0.24559, 0.31716, 0.43641, 0.63484, 0.96529", \
            "0.17024, 0.18425, 0.20459, 0.24375, 0.28776, 0.35939, 0.47841, 0.67684, 1.0073", \
            "0.22175, 0.23893, 0.26168, 0.30151, 0.34527, 0.4171, 0.53695, 0.73497, 1.0652", \
            "0.28746, 0.30918, 0.33716, 0.38024, 0.42419, 0.4957, 0.6152, 0.8139, 1.1446", \
            "0.36797, 0.39542, 0.43162, 0.48379, 0.5328, 0.60662, 0.72634, 0.92519, 1.2562");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022825, 0.033548, 0.054544, 0.10505, 0.16618, 0.26902, 0.44154, 0.72921, 1.2087", \
            "0.022866, 0.033686, 0.054708, 0.10511, 0.16621, 0.26903, 0.44155, 0.72922, 1.2087", \
            "0.023356, 0.03411, 0.054923, 0.10524, 0.16624, 0.26906, 0.44157, 0.72922, 1.2087", \
            "0.02777, 0.037598, 0.056839, 0.10583, 0.16652, 0.26902, 0.44155, 0.72923, 1.2087", \
            "0.036008, 0.045433, 0.062348, 0.10913, 0.16844, 0.26988, 0.44181, 0.7294, 1.2088", \
            "0.048646, 0.059132, 0.073441, 0.11474, 0.17157, 0.27203, 0.4434, 0.73032, 1.2093", \
            "0.067174, 0.07955, 0.093635, 0.12854, 0.17969, 0.27555, 0.44486, 0.73246, 1.2111", \
            "0.094656, 0.10856, 0.12522, 0.15781, 0.20165, 0.2888, 0.45146, 0.73544, 1.2136");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10167, 0.11489, 0.13439, 0.1715, 0.20873, 0.26684, 0.36211, 0.52009, 0.78312", \
            "0.11404, 0.12723, 0.14666, 0.18377, 0.22103, 0.27916, 0.37444, 0.53244, 0.79546", \
            "0.12786, 0.14101, 0.16058, 0.19775, 0.23504, 0.2932, 0.3885, 0.54652, 0.80955", \
            "0.15587, 0.16904, 0.18828, 0.22538, 0.26279, 0.32103, 0.41634, 0.57437, 0.83742", \
            "0.19782, 0.21247, 0.23303, 0.27125, 0.30956, 0.36815, 0.46371, 0.62164, 0.88466", \
            "0.25404, 0.27123, 0.29398, 0.33478, 0.37433, 0.4342, 0.53112, 0.68992, 0.95304", \
            "0.32783, 0.34877, 0.37585, 0.42274, 0.46477, 0.52577, 0.62248, 0.78179, 1.047", \
            "0.42515, 0.45103, 0.48504, 0.5435, 0.59165, 0.65684, 0.75543, 0.91469, 1.1791");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028214, 0.039188, 0.055533, 0.091083, 0.13379, 0.20691, 0.33272, 0.54582, 0.90186", \
            "0.028222, 0.039265, 0.055706, 0.091222, 0.13385, 0.20693, 0.33274, 0.54583, 0.90186", \
            "0.028306, 0.03945, 0.05583, 0.091351, 0.13399, 0.20697, 0.33276, 0.54583, 0.90187", \
            "0.031091, 0.041343, 0.056902, 0.091797, 0.13424, 0.2072, 0.33287, 0.54589, 0.90187", \
            "0.039317, 0.049449, 0.063661, 0.096584, 0.13767, 0.20905, 0.33345, 0.546, 0.90202", \
            "0.052356, 0.062819, 0.075145, 0.10478, 0.14412, 0.21456, 0.33764, 0.54857, 0.90294", \
            "0.071199, 0.08244, 0.094253, 0.12004, 0.15533, 0.22108, 0.3418, 0.55195, 0.90699", \
            "0.098839, 0.11048, 0.12351, 0.14843, 0.17958, 0.23906, 0.3524, 0.55708, 0.90993");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006565, 0.0067, 0.006877, 0.007048, 0.007122, 0.007171, 0.007204, 0.007227, 0.007246", \
            "0.006369, 0.006494, 0.00665, 0.006817, 0.0069, 0.00696, 0.007, 0.007028, 0.007048", \
            "0.00627, 0.006372, 0.006509, 0.006673, 0.006765, 0.006837, 0.006889, 0.006925, 0.006951", \
            "0.006249, 0.006315, 0.006423, 0.006572, 0.006669, 0.006757, 0.006824, 0.006873, 0.006907", \
            "0.006476, 0.006496, 0.006563, 0.006683, 0.006774, 0.006867, 0.006955, 0.007017, 0.007064", \
            "0.007255, 0.007212, 0.007225, 0.007297, 0.00737, 0.007454, 0.007544, 0.007632, 0.007693", \
            "0.009211, 0.00907, 0.009007, 0.009009, 0.009047, 0.009109, 0.009186, 0.009271, 0.009357", \
            "0.01373, 0.01334, 0.01316, 0.01305, 0.01303, 0.01305, 0.0131, 0.01316, 0.01324");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009304, 0.009428, 0.009618, 0.009811, 0.009901, 0.009969, 0.01002, 0.01006, 0.0101", \
            "0.009068, 0.009185, 0.009361, 0.009551, 0.009646, 0.009718, 0.009773, 0.009816, 0.009852", \
            "0.008981, 0.009085, 0.009242, 0.009429, 0.00953, 0.009611, 0.009673, 0.009722, 0.009761", \
            "0.00899, 0.009057, 0.009183, 0.00936, 0.00947, 0.009567, 0.009642, 0.009701, 0.009748", \
            "0.009267, 0.009279, 0.009359, 0.009507, 0.009616, 0.009722, 0.009818, 0.009889, 0.009944", \
            "0.01021, 0.01008, 0.01006, 0.01015, 0.01024, 0.01034, 0.01044, 0.01054, 0.01061", \
            "0.01243, 0.01214, 0.01199, 0.01195, 0.01198, 0.01203, 0.0121, 0.01218, 0.01228", \
            "0.01717, 0.01668, 0.01633, 0.01612, 0.01607, 0.01605, 0.01608, 0.01612, 0.01617");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11113, 0.12319, 0.14248, 0.18106, 0.2246, 0.29603, 0.41522, 0.61359, 0.944", \
            "0.12741, 0.13948, 0.15879, 0.1974, 0.24093, 0.31236, 0.43155, 0.62992, 0.96034", \
            "0.14217, 0.15424, 0.17355, 0.21223, 0.25573, 0.32715, 0.44633, 0.64471, 0.97513", \
            "0.16436, 0.17644, 0.19574, 0.23442, 0.27809, 0.34974, 0.4689, 0.66727, 0.99769", \
            "0.19497, 0.20708, 0.22641, 0.2651, 0.30882, 0.38048, 0.50005, 0.69836, 1.0288", \
            "0.23571, 0.24792, 0.26729, 0.30599, 0.3497, 0.42132, 0.54036, 0.7379, 1.0687", \
            "0.29185, 0.31266, 0.34021, 0.38401, 0.42857, 0.50029, 0.61986, 0.81819, 1.1482", \
            "0.38105, 0.40708, 0.44201, 0.49384, 0.54128, 0.61407, 0.73412, 0.93318, 1.2632");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019349, 0.030386, 0.052631, 0.10448, 0.1662, 0.26902, 0.44154, 0.72919, 1.2087", \
            "0.01935, 0.030396, 0.0527, 0.10449, 0.16623, 0.26904, 0.44155, 0.72921, 1.2087", \
            "0.01936, 0.030411, 0.0527, 0.10454, 0.16623, 0.26906, 0.44157, 0.72923, 1.2087", \
            "0.020877, 0.031556, 0.053335, 0.10477, 0.16636, 0.26914, 0.44163, 0.72927, 1.2087", \
            "0.024861, 0.035255, 0.056093, 0.10628, 0.16726, 0.26971, 0.44196, 0.72948, 1.2089", \
            "0.032471, 0.042918, 0.062188, 0.10955, 0.16915, 0.2708, 0.44287, 0.73041, 1.2095", \
            "0.044389, 0.056367, 0.074867, 0.1177, 0.17394, 0.27312, 0.44426, 0.73159, 1.2104", \
            "0.061066, 0.075821, 0.096567, 0.1359, 0.1869, 0.28104, 0.44885, 0.73408, 1.2125");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13373, 0.14694, 0.16625, 0.20058, 0.23663, 0.29421, 0.38946, 0.54759, 0.81075", \
            "0.15046, 0.16367, 0.18299, 0.21732, 0.25339, 0.31098, 0.40624, 0.5644, 0.8276", \
            "0.16525, 0.17847, 0.1978, 0.23224, 0.26831, 0.32589, 0.42117, 0.57933, 0.84253", \
            "0.18782, 0.20103, 0.22035, 0.25479, 0.29102, 0.34888, 0.44412, 0.60227, 0.86548", \
            "0.22043, 0.23365, 0.25297, 0.2874, 0.32361, 0.38147, 0.47755, 0.63571, 0.89889", \
            "0.26633, 0.27956, 0.29888, 0.33333, 0.36953, 0.42737, 0.52322, 0.68125, 0.94448", \
            "0.3303, 0.34367, 0.36312, 0.40179, 0.44121, 0.50079, 0.59708, 0.75609, 1.0208", \
            "0.4185, 0.43251, 0.46165, 0.51084, 0.55435, 0.61684, 0.71472, 0.87432, 1.1389");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022666, 0.032163, 0.049139, 0.086271, 0.13046, 0.20526, 0.33243, 0.5457, 0.9017", \
            "0.022667, 0.032175, 0.049191, 0.086347, 0.13052, 0.20532, 0.33249, 0.5458, 0.90182", \
            "0.022671, 0.032189, 0.049203, 0.086395, 0.13061, 0.20535, 0.33253, 0.54583, 0.90185", \
            "0.023386, 0.032714, 0.049577, 0.086563, 0.13072, 0.20546, 0.33261, 0.54588, 0.90188", \
            "0.027111, 0.036541, 0.05305, 0.0892, 0.13265, 0.20644, 0.33329, 0.54616, 0.90205", \
            "0.033968, 0.04369, 0.059761, 0.094519, 0.13676, 0.20964, 0.33552, 0.54751, 0.90307", \
            "0.045168, 0.055951, 0.072042, 0.10474, 0.14453, 0.21472, 0.33815, 0.54972, 0.90571", \
            "0.06127, 0.074094, 0.091984, 0.1238, 0.16075, 0.22716, 0.34662, 0.5551, 0.90887");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007572, 0.007702, 0.007872, 0.008043, 0.008122, 0.008181, 0.008224, 0.008257, 0.008285", \
            "0.007561, 0.00769, 0.00786, 0.008032, 0.008111, 0.00817, 0.008213, 0.008247, 0.008275", \
            "0.007525, 0.007653, 0.007821, 0.007992, 0.008073, 0.008132, 0.008177, 0.00821, 0.008237", \
            "0.007478, 0.007601, 0.007765, 0.007936, 0.008021, 0.008085, 0.00813, 0.008164, 0.008192", \
            "0.007426, 0.007542, 0.007697, 0.007865, 0.007952, 0.008021, 0.008074, 0.008112, 0.008142", \
            "0.007377, 0.00748, 0.007622, 0.007787, 0.007878, 0.007953, 0.008023, 0.008043, 0.008077", \
            "0.007344, 0.007426, 0.007549, 0.007706, 0.007801, 0.007884, 0.007956, 0.008007, 0.008074", \
            "0.007369, 0.007422, 0.007518, 0.007658, 0.007753, 0.007843, 0.007922, 0.008001, 0.008131");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01158, 0.01171, 0.01189, 0.01208, 0.01216, 0.01223, 0.01227, 0.01231, 0.01234", \
            "0.01151, 0.01163, 0.01181, 0.01199, 0.01208, 0.01215, 0.0122, 0.01223, 0.01226", \
            "0.01145, 0.01156, 0.01173, 0.01192, 0.01201, 0.01209, 0.01214, 0.01218, 0.01221", \
            "0.0114, 0.01149, 0.01164, 0.01182, 0.01193, 0.01201, 0.01208, 0.01212, 0.01216", \
            "0.01145, 0.01149, 0.0116, 0.01177, 0.01188, 0.01198, 0.01207, 0.01213, 0.01217", \
            "0.01186, 0.01184, 0.01189, 0.01202, 0.01212, 0.01223, 0.01233, 0.01243, 0.01248", \
            "0.0134, 0.01328, 0.01324, 0.0133, 0.01338, 0.01347, 0.01357, 0.01367, 0.01377", \
            "0.01727, 0.01699, 0.01684, 0.0168, 0.01682, 0.01688, 0.01697, 0.01706, 0.01716");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "(A0 == 1'b1 && A1 == 1'b0)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.11113, 0.12319, 0.14248, 0.18106, 0.2246, 0.29603, 0.41522, 0.61359, 0.944", \
            "0.12741, 0.13948, 0.15879, 0.1974, 0.24093, 0.31236, 0.43155, 0.62992, 0.96034", \
            "0.14217, 0.15424, 0.17355, 0.21223, 0.25573, 0.32715, 0.44633, 0.64471, 0.97513", \
            "0.16436, 0.17644, 0.19574, 0.23442, 0.27809, 0.34974, 0.4689, 0.66727, 0.99769", \
            "0.19497, 0.20708, 0.22641, 0.2651, 0.30882, 0.38048, 0.50005, 0.69836, 1.0288", \
            "0.23571, 0.24792, 0.26729, 0.30599, 0.3497, 0.42132, 0.54036, 0.7379, 1.0687", \
            "0.28773, 0.30026, 0.31983, 0.35863, 0.40232, 0.47399, 0.59307, 0.79042, 1.1196", \
            "0.35022, 0.3636, 0.38377, 0.42285, 0.46663, 0.53832, 0.65723, 0.85476, 1.1847");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019349, 0.030386, 0.052631, 0.10448, 0.1662, 0.26902, 0.44154, 0.72919, 1.2087", \
            "0.01935, 0.030396, 0.0527, 0.10449, 0.16623, 0.26904, 0.44155, 0.72921, 1.2087", \
            "0.01936, 0.030411, 0.0527, 0.10454, 0.16622, 0.26906, 0.44157, 0.72923, 1.2087", \
            "0.019464, 0.030476, 0.052735, 0.10456, 0.16632, 0.26914, 0.44163, 0.72927, 1.2087", \
            "0.019634, 0.030638, 0.052812, 0.10463, 0.16638, 0.26926, 0.44171, 0.72933, 1.2088", \
            "0.020056, 0.030986, 0.053053, 0.10471, 0.16642, 0.26919, 0.44186, 0.72933, 1.2093", \
            "0.021214, 0.031937, 0.053729, 0.10504, 0.16654, 0.26936, 0.44187, 0.72958, 1.2097", \
            "0.023834, 0.034275, 0.055406, 0.10589, 0.16704, 0.2696, 0.44187, 0.72955, 1.2097");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.13373, 0.14694, 0.16625, 0.20058, 0.23663, 0.29421, 0.38946, 0.54759, 0.81075", \
            "0.15046, 0.16367, 0.18299, 0.21732, 0.25339, 0.31098, 0.40624, 0.5644, 0.8276", \
            "0.16525, 0.17847, 0.1978, 0.23224, 0.26831, 0.32589, 0.42117, 0.57933, 0.84253", \
            "0.18782, 0.20103, 0.22035, 0.25479, 0.29102, 0.34888, 0.44412, 0.60227, 0.86548", \
            "0.22043, 0.23365, 0.25297, 0.2874, 0.32361, 0.38147, 0.47755, 0.63571, 0.89889", \
            "0.26633, 0.27956, 0.29888, 0.33333, 0.36953, 0.42737, 0.52322, 0.68125, 0.94448", \
            "0.3303, 0.34367, 0.36312, 0.39769, 0.43393, 0.49179, 0.58748, 0.7466, 1.0093", \
            "0.4185, 0.43251, 0.45255, 0.48766, 0.52412, 0.58203, 0.67777, 0.83669, 1.1007");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022666, 0.032163, 0.049139, 0.086271, 0.13046, 0.20526, 0.33243, 0.5457, 0.9017", \
            "0.022667, 0.032175, 0.049191, 0.086347, 0.13052, 0.20532, 0.33249, 0.5458, 0.90182", \
            "0.022671, 0.032189, 0.049183, 0.086395, 0.13061, 0.20535, 0.33253, 0.54583, 0.90185", \
            "0.022689, 0.032203, 0.049196, 0.086418, 0.13071, 0.20545, 0.33261, 0.54588, 0.90188", \
            "0.022754, 0.032273, 0.049292, 0.086458, 0.13076, 0.20554, 0.33297, 0.54609, 0.90198", \
            "0.022881, 0.032409, 0.049424, 0.086539, 0.13068, 0.20539, 0.33294, 0.54639, 0.90254", \
            "0.023546, 0.033, 0.049903, 0.086818, 0.13099, 0.20564, 0.333, 0.5461, 0.90323", \
            "0.025641, 0.035028, 0.051635, 0.088114, 0.13183, 0.20629, 0.33302, 0.54668, 0.90305");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007572, 0.007702, 0.007872, 0.008043, 0.008122, 0.008181, 0.008224, 0.008257, 0.008285", \
            "0.007561, 0.00769, 0.00786, 0.008032, 0.008111, 0.00817, 0.008213, 0.008247, 0.008275", \
            "0.007525, 0.007653, 0.007821, 0.007992, 0.008073, 0.008132, 0.008177, 0.00821, 0.008237", \
            "0.007478, 0.007601, 0.007765, 0.007936, 0.008021, 0.008085, 0.00813, 0.008164, 0.008192", \
            "0.007426, 0.007542, 0.007697, 0.007865, 0.007952, 0.008021, 0.008074, 0.008112, 0.008142", \
            "0.007377, 0.00748, 0.007622, 0.007787, 0.007878, 0.007953, 0.008023, 0.008043, 0.008077", \
            "0.007344, 0.007426, 0.007549, 0.007706, 0.007801, 0.007884, 0.007956, 0.008007, 0.008074", \
            "0.007369, 0.007422, 0.007518, 0.007658, 0.007753, 0.007843, 0.007922, 0.008001, 0.008131");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01163, 0.01175, 0.01193, 0.01212, 0.0122, 0.01226, 0.0123, 0.01233, 0.01235", \
            "0.01155, 0.01167, 0.01185, 0.01204, 0.01213, 0.01219, 0.01224, 0.01228, 0.0123", \
            "0.01151, 0.01163, 0.01181, 0.012, 0.01209, 0.01215, 0.0122, 0.01224, 0.01227", \
            "0.01146, 0.01158, 0.01176, 0.01195, 0.01204, 0.01211, 0.01216, 0.0122, 0.01223", \
            "0.01142, 0.01153, 0.0117, 0.01189, 0.01199, 0.01206, 0.01211, 0.01215, 0.01218", \
            "0.01138, 0.01148, 0.01164, 0.01183, 0.01193, 0.012, 0.01206, 0.01209, 0.01214", \
            "0.01135, 0.01143, 0.01158, 0.01176, 0.01186, 0.01194, 0.01201, 0.01208, 0.01215", \
            "0.01136, 0.01142, 0.01154, 0.01171, 0.01181, 0.0119, 0.01198, 0.01205, 0.01209");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "(A0 == 1'b0 && A1 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.078819, 0.090843, 0.11011, 0.14866, 0.19218, 0.26359, 0.38278, 0.58114, 0.91155", \
            "0.093799, 0.10581, 0.12506, 0.16361, 0.20715, 0.27858, 0.39777, 0.59614, 0.92655", \
            "0.10789, 0.11986, 0.13908, 0.17768, 0.22123, 0.29269, 0.41191, 0.61029, 0.94072", \
            "0.13311, 0.14549, 0.16491, 0.20355, 0.24717, 0.31875, 0.43797, 0.63638, 0.96681", \
            "0.17139, 0.18513, 0.20556, 0.24475, 0.28858, 0.36028, 0.47922, 0.67761, 1.008", \
            "0.22385, 0.24034, 0.26309, 0.30343, 0.34735, 0.41906, 0.53856, 0.73647, 1.066", \
            "0.29185, 0.31266, 0.34021, 0.38401, 0.42857, 0.50029, 0.61986, 0.81819, 1.1482", \
            "0.38105, 0.40708, 0.44201, 0.49384, 0.54128, 0.61407, 0.73412, 0.93318, 1.2632");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019207, 0.030253, 0.052534, 0.10443, 0.16617, 0.269, 0.44152, 0.72918, 1.2087", \
            "0.019212, 0.030287, 0.052594, 0.10444, 0.1662, 0.26902, 0.44153, 0.7292, 1.2087", \
            "0.019288, 0.030336, 0.052656, 0.10449, 0.16623, 0.26902, 0.44155, 0.72921, 1.2087", \
            "0.020877, 0.031556, 0.053335, 0.10477, 0.16636, 0.2691, 0.4416, 0.72925, 1.2087", \
            "0.024861, 0.035255, 0.056093, 0.10628, 0.16726, 0.26971, 0.44196, 0.72948, 1.2089", \
            "0.032471, 0.042918, 0.062188, 0.10955, 0.16915, 0.2708, 0.44287, 0.73041, 1.2095", \
            "0.044389, 0.056367, 0.074867, 0.1177, 0.17394, 0.27312, 0.44426, 0.73159, 1.2104", \
            "0.061066, 0.075821, 0.096567, 0.1359, 0.1869, 0.28104, 0.44885, 0.73408, 1.2125");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.10785, 0.12104, 0.14032, 0.17463, 0.21067, 0.26825, 0.36349, 0.52162, 0.78478", \
            "0.12208, 0.13527, 0.15454, 0.18885, 0.22491, 0.28249, 0.37775, 0.53589, 0.79906", \
            "0.13482, 0.14798, 0.16723, 0.20156, 0.23763, 0.29523, 0.3905, 0.54866, 0.81185", \
            "0.15854, 0.17178, 0.19109, 0.22551, 0.26166, 0.3193, 0.41457, 0.57274, 0.83595", \
            "0.19524, 0.20974, 0.23029, 0.2659, 0.30261, 0.3606, 0.45614, 0.61431, 0.87754", \
            "0.24566, 0.26239, 0.28524, 0.32292, 0.36052, 0.41912, 0.51526, 0.67433, 0.93757", \
            "0.3128, 0.33306, 0.36003, 0.40179, 0.44121, 0.50079, 0.59708, 0.75609, 1.0208", \
            "0.40368, 0.42847, 0.46165, 0.51084, 0.55435, 0.61684, 0.71472, 0.87432, 1.1389");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.022602, 0.0321, 0.049079, 0.086225, 0.13042, 0.20523, 0.33241, 0.5457, 0.90169", \
            "0.022619, 0.032118, 0.049126, 0.086301, 0.13046, 0.20528, 0.33244, 0.54574, 0.90174", \
            "0.022632, 0.03214, 0.049203, 0.086385, 0.13056, 0.20529, 0.3325, 0.54578, 0.90179", \
            "0.023386, 0.032714, 0.049577, 0.086563, 0.13072, 0.20546, 0.33261, 0.54587, 0.90184", \
            "0.027111, 0.036541, 0.05305, 0.0892, 0.13265, 0.20644, 0.33329, 0.54616, 0.90205", \
            "0.033968, 0.04369, 0.059761, 0.094519, 0.13676, 0.20964, 0.33552, 0.54751, 0.90307", \
            "0.045168, 0.055951, 0.072042, 0.10474, 0.14453, 0.21472, 0.33815, 0.54972, 0.90571", \
            "0.06127, 0.074094, 0.091984, 0.1238, 0.16075, 0.22716, 0.34662, 0.5551, 0.90887");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006499, 0.006633, 0.006806, 0.00697, 0.007043, 0.007093, 0.007129, 0.007155, 0.007174", \
            "0.006397, 0.006526, 0.006689, 0.006854, 0.006931, 0.006986, 0.007026, 0.007053, 0.007073", \
            "0.006341, 0.006455, 0.006605, 0.006772, 0.006856, 0.006919, 0.006964, 0.006996, 0.00702", \
            "0.006296, 0.006382, 0.006509, 0.006669, 0.006764, 0.006842, 0.0069, 0.006941, 0.00697", \
            "0.006363, 0.006408, 0.006499, 0.006637, 0.006734, 0.006827, 0.006912, 0.006965, 0.007005", \
            "0.006823, 0.00681, 0.006849, 0.006945, 0.007028, 0.007121, 0.007214, 0.007309, 0.007365", \
            "0.008359, 0.00826, 0.008226, 0.008256, 0.008307, 0.008379, 0.008464, 0.008555, 0.008644", \
            "0.0122, 0.01196, 0.01183, 0.01176, 0.01176, 0.01179, 0.01185, 0.01193, 0.01202");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01158, 0.01171, 0.01189, 0.01208, 0.01216, 0.01223, 0.01227, 0.01231, 0.01234", \
            "0.01151, 0.01163, 0.01181, 0.01199, 0.01208, 0.01215, 0.0122, 0.01223, 0.01226", \
            "0.01145, 0.01156, 0.01173, 0.01192, 0.01201, 0.01209, 0.01214, 0.01218, 0.01221", \
            "0.0114, 0.01149, 0.01164, 0.01182, 0.01193, 0.01201, 0.01208, 0.01212, 0.01216", \
            "0.01145, 0.01149, 0.0116, 0.01177, 0.01188, 0.01198, 0.01207, 0.01213, 0.01217", \
            "0.01186, 0.01184, 0.01189, 0.01202, 0.01212, 0.01223, 0.01233, 0.01243, 0.01248", \
            "0.0134, 0.01328, 0.01324, 0.0133, 0.01338, 0.01347, 0.01357, 0.01367, 0.01377", \
            "0.01727, 0.01699, 0.01684, 0.0168, 0.01682, 0.01688, 0.01697, 0.01706, 0.01716");
        }
      }
    }
    pin (A0) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00352417;
      rise_capacitance : 0.00352397;
      fall_capacitance : 0.00352417;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001734, -0.001756, -0.001777, -0.0018, -0.001819, -0.001833, -0.001843");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002426, 0.002448, 0.00247, 0.002493, 0.002512, 0.002528, 0.002542");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00352416;
      rise_capacitance : 0.00352398;
      fall_capacitance : 0.00352416;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001851, -0.001862, -0.001873, -0.001884, -0.001893, -0.001899, -0.001904");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002543, 0.002554, 0.002565, 0.002577, 0.002587, 0.002595, 0.002603");
        }
      }
    }
    pin (S) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00613;
      rise_capacitance : 0.00613;
      fall_capacitance : 0.00606339;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0007116, -0.0009318, -0.0008749, -0.0006141, 9.115e-5, 0.001752, 0.005404");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.007136, 0.006967, 0.007057, 0.00735, 0.008086, 0.009774, 0.01345");
        }
      }
    }
  }
}
