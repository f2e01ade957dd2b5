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
  cell (sg13g2_a21o_2) {
    area : 14.5152;
    cell_leakage_power : 179.785;
    leakage_power () {
      when : "!A1&!A2&!B1&!X";
      value : 240.126;
    }
    leakage_power () {
      when : "!A1&!A2&B1&X";
      value : 167.576;
    }
    leakage_power () {
      when : "!A1&A2&!B1&!X";
      value : 236.082;
    }
    leakage_power () {
      when : "!A1&A2&B1&X";
      value : 148.87;
    }
    leakage_power () {
      when : "A1&!A2&!B1&!X";
      value : 233.732;
    }
    leakage_power () {
      when : "A1&!A2&B1&X";
      value : 148.87;
    }
    leakage_power () {
      when : "A1&A2&!B1&X";
      value : 161.901;
    }
    leakage_power () {
      when : "A1&A2&B1&X";
      value : 101.119;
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
      function : "(A1&A2)|B1";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.079555, 0.096237, 0.11671, 0.1561, 0.19993, 0.27155, 0.39088, 0.58937, 0.91988", \
            "0.094252, 0.11093, 0.13136, 0.17072, 0.21456, 0.28619, 0.40554, 0.60403, 0.93455", \
            "0.1096, 0.12622, 0.14664, 0.186, 0.22981, 0.30146, 0.42084, 0.61936, 0.94988", \
            "0.13886, 0.15586, 0.1763, 0.21564, 0.25943, 0.33106, 0.45043, 0.64897, 0.97951", \
            "0.18241, 0.20177, 0.22331, 0.26323, 0.30719, 0.37865, 0.49791, 0.69635, 1.0269", \
            "0.2416, 0.26505, 0.28936, 0.33024, 0.37418, 0.44588, 0.56489, 0.76335, 1.0936", \
            "0.3194, 0.34797, 0.37773, 0.42227, 0.46656, 0.53795, 0.65673, 0.85473, 1.1853", \
            "0.4207, 0.45483, 0.49225, 0.54574, 0.59283, 0.6644, 0.78356, 0.98168, 1.3118");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019673, 0.032873, 0.054842, 0.10603, 0.16735, 0.26991, 0.44231, 0.72992, 1.2094", \
            "0.019672, 0.032923, 0.054941, 0.10608, 0.16735, 0.26992, 0.44232, 0.72993, 1.2094", \
            "0.019676, 0.033005, 0.055111, 0.10608, 0.16739, 0.26993, 0.44233, 0.72994, 1.2094", \
            "0.02185, 0.034214, 0.055683, 0.10659, 0.16761, 0.27002, 0.44239, 0.72998, 1.2094", \
            "0.028366, 0.039949, 0.059682, 0.10872, 0.16908, 0.27074, 0.44265, 0.73005, 1.2095", \
            "0.038867, 0.050932, 0.068231, 0.11344, 0.17205, 0.27335, 0.44473, 0.73162, 1.2098", \
            "0.054394, 0.068248, 0.085151, 0.12398, 0.17853, 0.27642, 0.44727, 0.73355, 1.213", \
            "0.077437, 0.093278, 0.11273, 0.14774, 0.19487, 0.28611, 0.45256, 0.73671, 1.2163");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10899, 0.12718, 0.14791, 0.18359, 0.22027, 0.27819, 0.37351, 0.53162, 0.79472", \
            "0.1232, 0.14137, 0.16207, 0.19774, 0.23442, 0.29234, 0.38767, 0.54577, 0.80887", \
            "0.13611, 0.15426, 0.17494, 0.21062, 0.24731, 0.30523, 0.40057, 0.55867, 0.82178", \
            "0.16036, 0.17848, 0.19916, 0.23495, 0.27167, 0.32959, 0.42493, 0.58305, 0.84615", \
            "0.1977, 0.21764, 0.23973, 0.27683, 0.31421, 0.37233, 0.46768, 0.62573, 0.88879", \
            "0.24829, 0.2712, 0.29596, 0.33558, 0.37423, 0.43369, 0.53009, 0.68823, 0.95099", \
            "0.31417, 0.34146, 0.37102, 0.41557, 0.45657, 0.51729, 0.61403, 0.77362, 1.0369", \
            "0.40324, 0.43577, 0.47243, 0.52621, 0.57254, 0.63733, 0.73629, 0.89661, 1.1615");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023973, 0.035981, 0.053319, 0.090497, 0.13436, 0.20866, 0.33539, 0.54848, 0.90449", \
            "0.023967, 0.036052, 0.053444, 0.090579, 0.1344, 0.20867, 0.3354, 0.54849, 0.90449", \
            "0.023967, 0.036033, 0.053559, 0.090724, 0.13445, 0.20873, 0.3354, 0.5485, 0.90449", \
            "0.024654, 0.036486, 0.053706, 0.091081, 0.13471, 0.20876, 0.33551, 0.54856, 0.9045", \
            "0.029396, 0.041292, 0.05808, 0.094295, 0.13676, 0.21013, 0.33599, 0.54872, 0.90459", \
            "0.038037, 0.050343, 0.06672, 0.10118, 0.14348, 0.21506, 0.33966, 0.55008, 0.90541", \
            "0.0529, 0.066351, 0.082968, 0.11552, 0.15427, 0.22278, 0.34503, 0.55436, 0.90803", \
            "0.075767, 0.090903, 0.10979, 0.14186, 0.17767, 0.24165, 0.35831, 0.56403, 0.91668");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009403, 0.00961, 0.009895, 0.01021, 0.01036, 0.01047, 0.01054, 0.0106, 0.01064", \
            "0.009231, 0.009431, 0.009692, 0.00999, 0.01015, 0.01027, 0.01036, 0.01042, 0.01046", \
            "0.009161, 0.00933, 0.009559, 0.009844, 0.01001, 0.01014, 0.01025, 0.01032, 0.01037", \
            "0.009221, 0.009292, 0.009463, 0.009721, 0.009889, 0.01004, 0.01017, 0.01026, 0.01033", \
            "0.009608, 0.009521, 0.009604, 0.009798, 0.00996, 0.01013, 0.01027, 0.01038, 0.01047", \
            "0.01071, 0.01035, 0.01031, 0.0104, 0.01052, 0.01067, 0.01085, 0.01097, 0.01107", \
            "0.01327, 0.01246, 0.01222, 0.01215, 0.01218, 0.01228, 0.01242, 0.01255, 0.01266", \
            "0.01864, 0.0172, 0.0166, 0.01627, 0.01618, 0.01617, 0.01623, 0.01633, 0.01647");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01181, 0.01198, 0.01231, 0.01264, 0.01278, 0.01287, 0.01293, 0.01296, 0.01298", \
            "0.01161, 0.01177, 0.01209, 0.01242, 0.01257, 0.01266, 0.01272, 0.01276, 0.01278", \
            "0.01152, 0.01167, 0.01197, 0.01229, 0.01244, 0.01255, 0.01261, 0.01265, 0.01268", \
            "0.01148, 0.01155, 0.01181, 0.01213, 0.0123, 0.01242, 0.0125, 0.01255, 0.01259", \
            "0.01163, 0.01155, 0.01171, 0.012, 0.01218, 0.01234, 0.01244, 0.01251, 0.01255", \
            "0.01229, 0.01193, 0.01195, 0.01215, 0.01232, 0.01249, 0.01264, 0.01273, 0.01279", \
            "0.01433, 0.01351, 0.0133, 0.01332, 0.01343, 0.01357, 0.01373, 0.01389, 0.014", \
            "0.01924, 0.01783, 0.01722, 0.01697, 0.01695, 0.01701, 0.01713, 0.01726, 0.0174");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.084849, 0.10153, 0.122, 0.1614, 0.20522, 0.27684, 0.39617, 0.59466, 0.92517", \
            "0.099851, 0.11654, 0.13701, 0.17639, 0.22022, 0.29184, 0.41118, 0.60966, 0.94017", \
            "0.11403, 0.13069, 0.15117, 0.19056, 0.23439, 0.30602, 0.42537, 0.62386, 0.95438", \
            "0.14062, 0.15756, 0.17804, 0.2175, 0.26127, 0.33291, 0.45225, 0.65078, 0.98131", \
            "0.18241, 0.20119, 0.2228, 0.26284, 0.3067, 0.37819, 0.49749, 0.69593, 1.0264", \
            "0.24132, 0.26353, 0.28758, 0.32902, 0.3732, 0.44483, 0.56346, 0.76194, 1.0922", \
            "0.31944, 0.34671, 0.37566, 0.42074, 0.46581, 0.53773, 0.65631, 0.85479, 1.1842", \
            "0.42295, 0.45595, 0.49231, 0.54567, 0.59378, 0.66668, 0.78652, 0.98467, 1.3141");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019662, 0.032863, 0.054842, 0.10602, 0.16735, 0.26991, 0.44231, 0.72992, 1.2094", \
            "0.019662, 0.032885, 0.054962, 0.10608, 0.16737, 0.26993, 0.44232, 0.72993, 1.2094", \
            "0.019669, 0.032943, 0.055015, 0.10618, 0.16743, 0.26995, 0.44233, 0.72993, 1.2094", \
            "0.020977, 0.033765, 0.0554, 0.10643, 0.16766, 0.27007, 0.44241, 0.72999, 1.2094", \
            "0.025327, 0.037969, 0.058696, 0.10815, 0.16878, 0.27059, 0.44266, 0.73004, 1.2095", \
            "0.033643, 0.046531, 0.065676, 0.11262, 0.1715, 0.27262, 0.44426, 0.73128, 1.2098", \
            "0.047376, 0.061755, 0.080268, 0.12235, 0.17799, 0.27575, 0.4466, 0.73285, 1.2124", \
            "0.067764, 0.084324, 0.10499, 0.14364, 0.1931, 0.28574, 0.45215, 0.73729, 1.2161");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.12046, 0.13908, 0.16019, 0.19638, 0.2334, 0.29163, 0.38723, 0.54557, 0.80888", \
            "0.13539, 0.15401, 0.17511, 0.2113, 0.24832, 0.30655, 0.40215, 0.56049, 0.8238", \
            "0.14861, 0.16721, 0.18831, 0.22451, 0.26152, 0.31976, 0.41536, 0.57371, 0.83702", \
            "0.17333, 0.1919, 0.21297, 0.24927, 0.28634, 0.34456, 0.44016, 0.59851, 0.86183", \
            "0.21411, 0.23404, 0.25614, 0.29328, 0.33082, 0.38933, 0.48491, 0.64322, 0.90656", \
            "0.27072, 0.29339, 0.3179, 0.35739, 0.39609, 0.45563, 0.55226, 0.71067, 0.97384", \
            "0.34556, 0.37242, 0.40128, 0.44514, 0.48593, 0.5467, 0.64379, 0.80327, 1.0662", \
            "0.44766, 0.47955, 0.51485, 0.56668, 0.61185, 0.67578, 0.77447, 0.93453, 1.2004");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025168, 0.037226, 0.05455, 0.091656, 0.13543, 0.2096, 0.33619, 0.54916, 0.90509", \
            "0.025168, 0.03728, 0.054679, 0.091728, 0.13546, 0.20961, 0.3362, 0.54917, 0.9051", \
            "0.025178, 0.037283, 0.054679, 0.091845, 0.13549, 0.20966, 0.33621, 0.54917, 0.9051", \
            "0.025371, 0.037466, 0.054912, 0.092235, 0.13578, 0.20972, 0.33631, 0.54924, 0.90511", \
            "0.029366, 0.041245, 0.058038, 0.094443, 0.13753, 0.21088, 0.33679, 0.54941, 0.9053", \
            "0.037253, 0.049481, 0.065971, 0.10106, 0.14327, 0.21512, 0.34028, 0.55146, 0.90571", \
            "0.050897, 0.064075, 0.08058, 0.11344, 0.1531, 0.22224, 0.34536, 0.55401, 0.91009", \
            "0.071433, 0.086169, 0.10441, 0.13624, 0.17279, 0.23736, 0.35521, 0.56129, 0.91634");
        }
      }
      internal_power () {
        related_pin : "A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009525, 0.009732, 0.01002, 0.01033, 0.01048, 0.01059, 0.01066, 0.01072, 0.01076", \
            "0.009404, 0.009609, 0.009884, 0.01019, 0.01034, 0.01046, 0.01054, 0.0106, 0.01064", \
            "0.009339, 0.009524, 0.009776, 0.01008, 0.01024, 0.01036, 0.01045, 0.01052, 0.01056", \
            "0.009316, 0.009434, 0.009641, 0.009925, 0.0101, 0.01024, 0.01035, 0.01043, 0.01048", \
            "0.009458, 0.009455, 0.009588, 0.009824, 0.01, 0.01017, 0.0103, 0.0104, 0.01047", \
            "0.01011, 0.009892, 0.009911, 0.01005, 0.0102, 0.01037, 0.01054, 0.01066, 0.01074", \
            "0.01206, 0.01146, 0.0113, 0.01129, 0.01136, 0.01148, 0.01164, 0.01177, 0.01189", \
            "0.01667, 0.01549, 0.01504, 0.01481, 0.01476, 0.01479, 0.01488, 0.01502, 0.01513");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01406, 0.01416, 0.01445, 0.01479, 0.01497, 0.0151, 0.01519, 0.01526, 0.01531", \
            "0.014, 0.01409, 0.01438, 0.01472, 0.0149, 0.01503, 0.01512, 0.01519, 0.01525", \
            "0.01395, 0.01404, 0.01432, 0.01465, 0.01483, 0.01497, 0.01507, 0.01514, 0.0152", \
            "0.01393, 0.01398, 0.01421, 0.01454, 0.01473, 0.01488, 0.01499, 0.01508, 0.01514", \
            "0.01409, 0.01399, 0.01415, 0.01444, 0.01463, 0.01481, 0.01494, 0.01504, 0.01511", \
            "0.0147, 0.01435, 0.01437, 0.01457, 0.01475, 0.01494, 0.01513, 0.01524, 0.01533", \
            "0.01661, 0.01585, 0.01565, 0.01568, 0.01578, 0.01594, 0.01612, 0.01628, 0.01641", \
            "0.02126, 0.01994, 0.01938, 0.01914, 0.01913, 0.0192, 0.01933, 0.0195, 0.01972");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.049262, 0.064301, 0.08281, 0.12052, 0.16367, 0.2348, 0.35376, 0.55195, 0.88222", \
            "0.066486, 0.081385, 0.099863, 0.13762, 0.18085, 0.25203, 0.37103, 0.56923, 0.89951", \
            "0.082847, 0.09794, 0.11644, 0.1542, 0.19742, 0.26866, 0.38769, 0.58592, 0.91622", \
            "0.10774, 0.12535, 0.14458, 0.18254, 0.22564, 0.29683, 0.41589, 0.61413, 0.94444", \
            "0.14265, 0.16466, 0.18612, 0.22464, 0.26806, 0.33888, 0.45772, 0.65588, 0.98611", \
            "0.18894, 0.217, 0.24315, 0.28385, 0.32719, 0.39815, 0.51629, 0.71408, 1.044", \
            "0.24768, 0.28263, 0.31616, 0.36333, 0.40769, 0.47855, 0.59682, 0.79392, 1.1229", \
            "0.31881, 0.36039, 0.40313, 0.46291, 0.51296, 0.58554, 0.70445, 0.9027, 1.2312");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.015033, 0.027505, 0.049278, 0.10148, 0.16353, 0.26655, 0.43916, 0.72688, 1.2064", \
            "0.015127, 0.027772, 0.049418, 0.10152, 0.16355, 0.26656, 0.43917, 0.72689, 1.2064", \
            "0.01659, 0.0284, 0.049712, 0.10159, 0.1636, 0.26658, 0.43918, 0.7269, 1.2064", \
            "0.021623, 0.032612, 0.051838, 0.10218, 0.1639, 0.26672, 0.43926, 0.72694, 1.2065", \
            "0.0299, 0.041383, 0.057847, 0.10485, 0.16521, 0.2676, 0.43959, 0.72711, 1.2065", \
            "0.042924, 0.056127, 0.070122, 0.11143, 0.16863, 0.26906, 0.44168, 0.72822, 1.2069", \
            "0.063164, 0.078249, 0.092379, 0.12652, 0.17818, 0.27392, 0.44369, 0.73073, 1.2096", \
            "0.094376, 0.11012, 0.12691, 0.15898, 0.20232, 0.28908, 0.45102, 0.73579, 1.2143");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.10923, 0.12786, 0.14899, 0.18518, 0.22221, 0.28044, 0.37605, 0.53439, 0.7977", \
            "0.12192, 0.14051, 0.16159, 0.19777, 0.2348, 0.29304, 0.38865, 0.54699, 0.8103", \
            "0.13598, 0.15456, 0.1756, 0.21177, 0.2488, 0.30705, 0.40267, 0.56102, 0.82433", \
            "0.1649, 0.18336, 0.20435, 0.24056, 0.27762, 0.33587, 0.43149, 0.58986, 0.85319", \
            "0.21241, 0.23251, 0.25456, 0.2918, 0.32927, 0.38771, 0.48318, 0.64149, 0.90482", \
            "0.27673, 0.3, 0.32435, 0.36306, 0.40136, 0.46091, 0.55797, 0.71608, 0.97911", \
            "0.36232, 0.38988, 0.41877, 0.46122, 0.50063, 0.56021, 0.65699, 0.81739, 1.0823", \
            "0.47897, 0.51168, 0.54733, 0.59798, 0.64122, 0.70284, 0.79976, 0.95927, 1.2257");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.025168, 0.037231, 0.054546, 0.091657, 0.13543, 0.2096, 0.33619, 0.54916, 0.90509", \
            "0.025172, 0.037282, 0.054683, 0.091742, 0.13547, 0.20962, 0.3362, 0.54916, 0.9051", \
            "0.025178, 0.037302, 0.054766, 0.091881, 0.13557, 0.20966, 0.33622, 0.54918, 0.90511", \
            "0.025622, 0.037555, 0.05494, 0.092266, 0.13586, 0.2098, 0.33625, 0.5492, 0.90514", \
            "0.032899, 0.043715, 0.059785, 0.095321, 0.13809, 0.21099, 0.33674, 0.54937, 0.90526", \
            "0.044484, 0.055366, 0.069684, 0.10237, 0.14418, 0.21633, 0.34126, 0.55193, 0.90564", \
            "0.061282, 0.073195, 0.087494, 0.11645, 0.15383, 0.22285, 0.34552, 0.5558, 0.91164", \
            "0.086758, 0.099913, 0.11646, 0.14388, 0.17657, 0.23926, 0.35585, 0.56248, 0.91761");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007025, 0.00749, 0.007834, 0.008054, 0.00812, 0.008154, 0.008172, 0.00818, 0.008184", \
            "0.006793, 0.007145, 0.007451, 0.007721, 0.007834, 0.007905, 0.007945, 0.007965, 0.007976", \
            "0.006698, 0.00696, 0.007233, 0.007516, 0.007656, 0.007756, 0.00782, 0.007856, 0.007877", \
            "0.006743, 0.006882, 0.007094, 0.007368, 0.007528, 0.007654, 0.007746, 0.007806, 0.007842", \
            "0.007169, 0.007119, 0.007237, 0.007453, 0.007616, 0.00777, 0.007884, 0.00797, 0.008026", \
            "0.008424, 0.008048, 0.008016, 0.00815, 0.00828, 0.008434, 0.008602, 0.008696, 0.00877", \
            "0.01132, 0.01042, 0.01014, 0.01012, 0.01019, 0.0103, 0.01044, 0.01057, 0.01071", \
            "0.01738, 0.01578, 0.01504, 0.01475, 0.0147, 0.01473, 0.01481, 0.01492, 0.01503");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01352, 0.01362, 0.01391, 0.01426, 0.01443, 0.01456, 0.01466, 0.01473, 0.01478", \
            "0.01333, 0.01342, 0.0137, 0.01403, 0.01421, 0.01435, 0.01445, 0.01452, 0.01457", \
            "0.01328, 0.01336, 0.01361, 0.01393, 0.01411, 0.01426, 0.01437, 0.01445, 0.01451", \
            "0.01336, 0.01336, 0.01356, 0.01387, 0.01406, 0.01422, 0.01435, 0.01445, 0.01452", \
            "0.01387, 0.01367, 0.01376, 0.014, 0.01419, 0.01437, 0.01452, 0.01464, 0.01473", \
            "0.01514, 0.0146, 0.01453, 0.01465, 0.0148, 0.01498, 0.01517, 0.01529, 0.0154", \
            "0.01783, 0.01681, 0.01648, 0.01642, 0.01649, 0.01662, 0.01679, 0.01696, 0.01708", \
            "0.02336, 0.02175, 0.02099, 0.02063, 0.02057, 0.02059, 0.0207, 0.02084, 0.02104");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1)";
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.047187, 0.060066, 0.077917, 0.11549, 0.15864, 0.22976, 0.34872, 0.54691, 0.87718", \
            "0.064448, 0.077181, 0.094976, 0.13259, 0.17581, 0.24699, 0.36599, 0.5642, 0.89448", \
            "0.080623, 0.093516, 0.11127, 0.14882, 0.19209, 0.26331, 0.38233, 0.58057, 0.91086", \
            "0.10486, 0.11938, 0.13758, 0.17516, 0.21832, 0.2895, 0.4085, 0.60676, 0.93705", \
            "0.13855, 0.15615, 0.17565, 0.21343, 0.2566, 0.32759, 0.44635, 0.64443, 0.97469", \
            "0.18255, 0.20479, 0.22769, 0.26653, 0.30947, 0.38047, 0.4986, 0.69637, 1.0262", \
            "0.2369, 0.26472, 0.29387, 0.33727, 0.38058, 0.45126, 0.56969, 0.76664, 1.0953", \
            "0.29939, 0.33311, 0.37098, 0.42538, 0.47264, 0.54411, 0.66321, 0.86097, 1.1894");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.012486, 0.025184, 0.048179, 0.10122, 0.16347, 0.26654, 0.43916, 0.72688, 1.2064", \
            "0.012565, 0.025328, 0.048224, 0.10125, 0.16349, 0.26655, 0.43916, 0.72688, 1.2064", \
            "0.014057, 0.025907, 0.04848, 0.10131, 0.16348, 0.26657, 0.43918, 0.7269, 1.2064", \
            "0.01818, 0.029042, 0.050118, 0.10201, 0.16379, 0.26667, 0.43925, 0.72693, 1.2064", \
            "0.025104, 0.035568, 0.054417, 0.10387, 0.16497, 0.2672, 0.43944, 0.72699, 1.2065", \
            "0.035805, 0.047468, 0.063877, 0.10863, 0.16772, 0.26872, 0.44168, 0.72822, 1.2069", \
            "0.052212, 0.066057, 0.0828, 0.12077, 0.17484, 0.27256, 0.44327, 0.72979, 1.2096", \
            "0.077846, 0.09392, 0.11422, 0.14935, 0.1952, 0.28564, 0.45086, 0.73561, 1.2143");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.095887, 0.11409, 0.13481, 0.17048, 0.20716, 0.26508, 0.36042, 0.51853, 0.78163", \
            "0.10863, 0.12677, 0.14742, 0.18307, 0.21976, 0.27769, 0.37303, 0.53115, 0.79425", \
            "0.12286, 0.14095, 0.16158, 0.19723, 0.23393, 0.29187, 0.38723, 0.54536, 0.80847", \
            "0.15116, 0.16928, 0.18993, 0.22567, 0.26241, 0.32036, 0.41572, 0.57386, 0.83699", \
            "0.19343, 0.21362, 0.23563, 0.27277, 0.31029, 0.36845, 0.46377, 0.62178, 0.88486", \
            "0.25057, 0.27406, 0.29866, 0.33736, 0.37546, 0.43477, 0.5317, 0.68994, 0.95261", \
            "0.32739, 0.35499, 0.38437, 0.4273, 0.4667, 0.52609, 0.62226, 0.78243, 1.0463", \
            "0.43336, 0.46564, 0.50191, 0.55373, 0.59756, 0.65942, 0.75645, 0.91585, 1.1814");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.023964, 0.03598, 0.053328, 0.090506, 0.13437, 0.20866, 0.33539, 0.54849, 0.90449", \
            "0.023966, 0.036062, 0.053481, 0.090599, 0.1344, 0.20868, 0.3354, 0.54849, 0.90449", \
            "0.023977, 0.036112, 0.053649, 0.090723, 0.13451, 0.20872, 0.33542, 0.54851, 0.9045", \
            "0.025622, 0.03704, 0.054224, 0.091401, 0.13493, 0.20891, 0.33549, 0.54855, 0.90454", \
            "0.032899, 0.043715, 0.059785, 0.095321, 0.13806, 0.21043, 0.33599, 0.54866, 0.90463", \
            "0.044484, 0.055366, 0.069684, 0.10237, 0.14418, 0.21622, 0.34073, 0.55109, 0.90559", \
            "0.061282, 0.073195, 0.087494, 0.11645, 0.15383, 0.22285, 0.34552, 0.5558, 0.91028", \
            "0.086758, 0.099913, 0.11646, 0.14388, 0.17657, 0.23926, 0.35585, 0.56225, 0.91761");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "!A1&A2";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.007025, 0.00749, 0.007834, 0.008054, 0.00812, 0.008154, 0.008171, 0.008179, 0.008183", \
            "0.00679, 0.007145, 0.007451, 0.007721, 0.007834, 0.007904, 0.007943, 0.007963, 0.007974", \
            "0.006691, 0.00696, 0.007233, 0.007516, 0.007656, 0.007756, 0.007819, 0.007855, 0.007876", \
            "0.00672, 0.006877, 0.007094, 0.007368, 0.007528, 0.007654, 0.007746, 0.007806, 0.007842", \
            "0.007093, 0.007095, 0.007227, 0.007451, 0.007616, 0.00777, 0.007884, 0.00797, 0.008026", \
            "0.008222, 0.007963, 0.007973, 0.008106, 0.008236, 0.008389, 0.008557, 0.008653, 0.008727", \
            "0.01091, 0.01019, 0.01, 0.009986, 0.01005, 0.01016, 0.01029, 0.01042, 0.01057", \
            "0.01669, 0.01526, 0.01469, 0.01443, 0.01437, 0.01439, 0.01447, 0.01457, 0.01468");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01158, 0.01175, 0.01207, 0.01239, 0.01253, 0.01263, 0.01269, 0.01273, 0.01275", \
            "0.01139, 0.01154, 0.01184, 0.01215, 0.0123, 0.0124, 0.01247, 0.01251, 0.01254", \
            "0.01135, 0.01147, 0.01174, 0.01204, 0.0122, 0.01232, 0.01241, 0.01246, 0.01249", \
            "0.01149, 0.0115, 0.0117, 0.01199, 0.01217, 0.01231, 0.01241, 0.01249, 0.01253", \
            "0.01206, 0.01184, 0.01193, 0.01217, 0.01234, 0.0125, 0.01263, 0.01272, 0.01278", \
            "0.01339, 0.01281, 0.01274, 0.01286, 0.013, 0.01317, 0.01333, 0.01343, 0.01351", \
            "0.01617, 0.0151, 0.01476, 0.01471, 0.01478, 0.0149, 0.01505, 0.01521, 0.01531", \
            "0.02186, 0.02018, 0.01937, 0.01902, 0.01896, 0.01899, 0.01908, 0.01922, 0.01939");
        }
      }
    }
    pin (A1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0033954;
      rise_capacitance : 0.00338219;
      fall_capacitance : 0.0033954;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001968, -0.001968, -0.001968, -0.001968, -0.001967, -0.001966, -0.001964");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002661, 0.002661, 0.002661, 0.002661, 0.002661, 0.002662, 0.002664");
        }
      }
    }
    pin (A2) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00332677;
      rise_capacitance : 0.00332677;
      fall_capacitance : 0.00326013;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002054, -0.002054, -0.002054, -0.002054, -0.002054, -0.002053, -0.002053");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002126, 0.002073, 0.002068, 0.002064, 0.002062, 0.00206, 0.00206");
        }
      }
    }
    pin (B1) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00352421;
      rise_capacitance : 0.00352409;
      fall_capacitance : 0.00352421;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004141, -0.0004141, -0.0004141, -0.0004141, -0.000414, -0.0004139, -0.0004136");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004153, 0.0004153, 0.0004153, 0.0004153, 0.0004154, 0.0004156, 0.0004158");
        }
      }
    }
  }
}
