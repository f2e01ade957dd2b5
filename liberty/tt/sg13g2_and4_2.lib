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
  cell (sg13g2_and4_2) {
    area : 16.3296;
    cell_leakage_power : 201.379;
    leakage_power () {
      when : "!A&!B&!C&!D&!X";
      value : 223.429;
    }
    leakage_power () {
      when : "!A&!B&!C&D&!X";
      value : 208.581;
    }
    leakage_power () {
      when : "!A&!B&C&!D&!X";
      value : 206.793;
    }
    leakage_power () {
      when : "!A&!B&C&D&!X";
      value : 194.604;
    }
    leakage_power () {
      when : "!A&B&!C&!D&!X";
      value : 206.763;
    }
    leakage_power () {
      when : "!A&B&!C&D&!X";
      value : 191.377;
    }
    leakage_power () {
      when : "!A&B&C&!D&!X";
      value : 191.363;
    }
    leakage_power () {
      when : "!A&B&C&D&!X";
      value : 191.285;
    }
    leakage_power () {
      when : "A&!B&!C&!D&!X";
      value : 208.273;
    }
    leakage_power () {
      when : "A&!B&!C&D&!X";
      value : 194.226;
    }
    leakage_power () {
      when : "A&!B&C&!D&!X";
      value : 191.164;
    }
    leakage_power () {
      when : "A&!B&C&D&!X";
      value : 189.337;
    }
    leakage_power () {
      when : "A&B&!C&!D&!X";
      value : 194.165;
    }
    leakage_power () {
      when : "A&B&!C&D&!X";
      value : 189.036;
    }
    leakage_power () {
      when : "A&B&C&!D&!X";
      value : 188.877;
    }
    leakage_power () {
      when : "A&B&C&D&X";
      value : 252.8;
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
      function : "A&B&C&D";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.13147, 0.15593, 0.18368, 0.23051, 0.27766, 0.35108, 0.47113, 0.66987, 1.0005", \
            "0.14246, 0.16691, 0.19465, 0.24145, 0.28859, 0.36202, 0.48207, 0.68081, 1.0114", \
            "0.15492, 0.17937, 0.2071, 0.25388, 0.301, 0.37442, 0.49448, 0.69324, 1.0238", \
            "0.18142, 0.20581, 0.23349, 0.28029, 0.32739, 0.4008, 0.52088, 0.71963, 1.0502", \
            "0.23056, 0.25593, 0.28429, 0.33146, 0.37883, 0.45211, 0.57219, 0.77089, 1.1015", \
            "0.30022, 0.32908, 0.35995, 0.40879, 0.45697, 0.53145, 0.65198, 0.85045, 1.1808", \
            "0.39568, 0.42912, 0.46571, 0.51927, 0.56851, 0.64306, 0.76367, 0.96326, 1.2935", \
            "0.53002, 0.5683, 0.61266, 0.67692, 0.73093, 0.80729, 0.92818, 1.1266, 1.4575");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033893, 0.050605, 0.073959, 0.1232, 0.18135, 0.28033, 0.45003, 0.73642, 1.2156", \
            "0.033887, 0.050667, 0.074063, 0.12327, 0.1814, 0.28034, 0.45004, 0.73642, 1.2156", \
            "0.033885, 0.050659, 0.07414, 0.12337, 0.18147, 0.28039, 0.45005, 0.73643, 1.2156", \
            "0.033849, 0.050676, 0.074224, 0.12378, 0.18162, 0.28042, 0.45007, 0.73645, 1.2156", \
            "0.039331, 0.054944, 0.077333, 0.12543, 0.18319, 0.28149, 0.45048, 0.73652, 1.2156", \
            "0.051493, 0.066868, 0.087082, 0.13243, 0.18891, 0.2859, 0.45407, 0.73797, 1.2161", \
            "0.069551, 0.086295, 0.10678, 0.14661, 0.19797, 0.29172, 0.45849, 0.74241, 1.2202", \
            "0.096551, 0.11455, 0.13841, 0.17657, 0.22152, 0.30605, 0.46595, 0.74679, 1.2235");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.069557, 0.084631, 0.10235, 0.13472, 0.16981, 0.2268, 0.32169, 0.47957, 0.74254", \
            "0.086103, 0.1011, 0.11878, 0.15117, 0.1863, 0.2433, 0.3382, 0.49609, 0.75906", \
            "0.10278, 0.11769, 0.13537, 0.16783, 0.20297, 0.25999, 0.35492, 0.51282, 0.7758", \
            "0.13253, 0.14834, 0.16632, 0.19896, 0.23413, 0.29116, 0.38609, 0.544, 0.807", \
            "0.17457, 0.19325, 0.21328, 0.24742, 0.28317, 0.34032, 0.43513, 0.59289, 0.85583", \
            "0.22941, 0.25234, 0.27601, 0.313, 0.34963, 0.40739, 0.50291, 0.66044, 0.92299", \
            "0.2969, 0.32504, 0.35458, 0.39747, 0.4364, 0.49485, 0.59032, 0.74917, 1.0119", \
            "0.37421, 0.40811, 0.44576, 0.49945, 0.54443, 0.60661, 0.70308, 0.86118, 1.1265");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017007, 0.027805, 0.04451, 0.082025, 0.12695, 0.20262, 0.33047, 0.54406, 0.90019", \
            "0.017006, 0.027934, 0.044627, 0.082058, 0.12698, 0.20264, 0.33048, 0.54407, 0.90019", \
            "0.017102, 0.028069, 0.044826, 0.082231, 0.12705, 0.20269, 0.33048, 0.54408, 0.9002", \
            "0.020307, 0.030255, 0.046051, 0.083008, 0.12757, 0.20282, 0.3306, 0.54415, 0.90022", \
            "0.027559, 0.037614, 0.052337, 0.087033, 0.13045, 0.20416, 0.33089, 0.5442, 0.90036", \
            "0.039099, 0.050107, 0.064004, 0.09559, 0.13652, 0.20856, 0.3344, 0.54626, 0.90065", \
            "0.056626, 0.069385, 0.084034, 0.11228, 0.14923, 0.21728, 0.33993, 0.54944, 0.90433", \
            "0.083697, 0.098352, 0.11598, 0.14429, 0.17646, 0.23697, 0.35255, 0.55795, 0.90911");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009875, 0.009719, 0.009831, 0.01008, 0.01025, 0.01039, 0.01049, 0.01056, 0.0106", \
            "0.009699, 0.009543, 0.009653, 0.009894, 0.01006, 0.0102, 0.01031, 0.01038, 0.01042", \
            "0.009626, 0.00947, 0.009574, 0.009797, 0.009956, 0.0101, 0.01021, 0.01029, 0.01034", \
            "0.009635, 0.009456, 0.009526, 0.009719, 0.009869, 0.01002, 0.01014, 0.01023, 0.0103", \
            "0.01009, 0.009729, 0.0097, 0.009811, 0.009938, 0.01008, 0.01021, 0.01032, 0.0104", \
            "0.01126, 0.01055, 0.01036, 0.01034, 0.01041, 0.01053, 0.01067, 0.01078, 0.01087", \
            "0.01371, 0.01246, 0.01201, 0.0118, 0.01178, 0.01182, 0.01192, 0.01204, 0.01214", \
            "0.0186, 0.01671, 0.01577, 0.01525, 0.01508, 0.015, 0.01501, 0.01507, 0.01515");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009866, 0.01026, 0.01063, 0.01091, 0.01101, 0.01107, 0.01111, 0.01113, 0.01115", \
            "0.009724, 0.01007, 0.01041, 0.01071, 0.01083, 0.01091, 0.01096, 0.01098, 0.011", \
            "0.009638, 0.009909, 0.01022, 0.01054, 0.01069, 0.01079, 0.01085, 0.01089, 0.01091", \
            "0.009665, 0.009801, 0.01005, 0.01036, 0.01053, 0.01067, 0.01076, 0.01082, 0.01085", \
            "0.01001, 0.009941, 0.01008, 0.01034, 0.01052, 0.01069, 0.01081, 0.01089, 0.01094", \
            "0.01106, 0.01064, 0.01062, 0.01077, 0.01092, 0.01108, 0.01124, 0.01135, 0.01142", \
            "0.01344, 0.01251, 0.01222, 0.01217, 0.01224, 0.01237, 0.01251, 0.01269, 0.01279", \
            "0.01841, 0.01681, 0.01603, 0.01566, 0.01558, 0.0156, 0.01568, 0.01581, 0.01593");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.14758, 0.17204, 0.19978, 0.24661, 0.29376, 0.36719, 0.48724, 0.68598, 1.0166", \
            "0.1599, 0.18436, 0.2121, 0.25892, 0.30606, 0.37949, 0.49954, 0.69828, 1.0289", \
            "0.17209, 0.19654, 0.22428, 0.27109, 0.31822, 0.39165, 0.5117, 0.71044, 1.041", \
            "0.19667, 0.22109, 0.2488, 0.29567, 0.3428, 0.41621, 0.53627, 0.73501, 1.0656", \
            "0.24212, 0.26758, 0.29604, 0.34321, 0.39056, 0.46398, 0.58392, 0.7826, 1.1132", \
            "0.30987, 0.33819, 0.36918, 0.41873, 0.46727, 0.54173, 0.66191, 0.86059, 1.191", \
            "0.40471, 0.43758, 0.47387, 0.52828, 0.57847, 0.6537, 0.77465, 0.97384, 1.3042", \
            "0.54176, 0.57967, 0.62359, 0.68814, 0.74329, 0.82114, 0.94293, 1.1419, 1.4716");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033891, 0.050612, 0.073964, 0.1232, 0.18135, 0.28032, 0.45003, 0.73642, 1.2156", \
            "0.033886, 0.050653, 0.074058, 0.12325, 0.18137, 0.28034, 0.45003, 0.73642, 1.2156", \
            "0.033889, 0.05067, 0.074153, 0.12336, 0.18147, 0.28037, 0.45004, 0.73642, 1.2156", \
            "0.033907, 0.050685, 0.074154, 0.12374, 0.18158, 0.28044, 0.45008, 0.73646, 1.2156", \
            "0.037698, 0.054048, 0.076698, 0.12485, 0.18246, 0.2811, 0.4503, 0.73661, 1.2157", \
            "0.047104, 0.063491, 0.085337, 0.13192, 0.18831, 0.28545, 0.45341, 0.73782, 1.216", \
            "0.063535, 0.081055, 0.103, 0.14566, 0.1982, 0.29216, 0.45781, 0.74223, 1.2196", \
            "0.088057, 0.10708, 0.13206, 0.17333, 0.22043, 0.30717, 0.46612, 0.7467, 1.2221");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.0756, 0.090943, 0.10892, 0.1416, 0.17688, 0.23403, 0.32906, 0.48706, 0.75014", \
            "0.092181, 0.10748, 0.12541, 0.15812, 0.19341, 0.25057, 0.34561, 0.50361, 0.76669", \
            "0.10892, 0.12415, 0.14209, 0.17483, 0.21014, 0.26732, 0.36238, 0.52039, 0.78347", \
            "0.14027, 0.15593, 0.17399, 0.20687, 0.24219, 0.29938, 0.39446, 0.55249, 0.81559", \
            "0.18633, 0.2047, 0.22455, 0.25866, 0.29447, 0.35187, 0.44679, 0.60476, 0.8678", \
            "0.24728, 0.26978, 0.29302, 0.32974, 0.3664, 0.42425, 0.51999, 0.67774, 0.94045", \
            "0.32324, 0.35093, 0.37972, 0.42184, 0.46053, 0.51908, 0.61454, 0.77398, 1.0366", \
            "0.4126, 0.44601, 0.48242, 0.53424, 0.57805, 0.63955, 0.73562, 0.8945, 1.1594");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.017657, 0.028509, 0.045183, 0.082628, 0.12748, 0.20308, 0.33085, 0.5444, 0.9005", \
            "0.017661, 0.028581, 0.045325, 0.082705, 0.12751, 0.2031, 0.33086, 0.54441, 0.9005", \
            "0.017693, 0.028686, 0.04546, 0.082848, 0.12756, 0.20314, 0.33086, 0.54441, 0.9005", \
            "0.019875, 0.030014, 0.046227, 0.083391, 0.12778, 0.20329, 0.33094, 0.54445, 0.90054", \
            "0.026709, 0.036747, 0.051704, 0.086784, 0.13018, 0.2047, 0.33154, 0.54473, 0.9006", \
            "0.037742, 0.048558, 0.062571, 0.094798, 0.13587, 0.20819, 0.33466, 0.54624, 0.90147", \
            "0.054374, 0.06686, 0.081266, 0.11013, 0.14734, 0.21595, 0.33865, 0.5492, 0.90349", \
            "0.079303, 0.093649, 0.11061, 0.13871, 0.17165, 0.23333, 0.35, 0.5579, 0.91143");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009963, 0.009807, 0.009918, 0.01017, 0.01034, 0.01048, 0.01058, 0.01065, 0.01069", \
            "0.009832, 0.009676, 0.009786, 0.01003, 0.0102, 0.01034, 0.01045, 0.01052, 0.01056", \
            "0.009759, 0.009603, 0.00971, 0.009945, 0.01011, 0.01025, 0.01036, 0.01043, 0.01048", \
            "0.009704, 0.009534, 0.009616, 0.009826, 0.009985, 0.01013, 0.01025, 0.01034, 0.01039", \
            "0.0099, 0.009602, 0.00961, 0.009756, 0.0099, 0.01005, 0.01018, 0.01028, 0.01035", \
            "0.01064, 0.01006, 0.009927, 0.009957, 0.01005, 0.01018, 0.01034, 0.01045, 0.01053", \
            "0.01259, 0.01152, 0.01115, 0.011, 0.011, 0.01107, 0.01118, 0.0113, 0.0114", \
            "0.01688, 0.01519, 0.0144, 0.01397, 0.01383, 0.01378, 0.01382, 0.01391, 0.01401");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01195, 0.01229, 0.01266, 0.01297, 0.0131, 0.01319, 0.01325, 0.0133, 0.01334", \
            "0.01182, 0.01213, 0.01248, 0.0128, 0.01294, 0.01304, 0.01312, 0.01317, 0.01321", \
            "0.01174, 0.012, 0.01231, 0.01264, 0.0128, 0.01293, 0.01302, 0.01308, 0.01313", \
            "0.01176, 0.01189, 0.01214, 0.01247, 0.01265, 0.0128, 0.01292, 0.013, 0.01306", \
            "0.01208, 0.01202, 0.01217, 0.01243, 0.01263, 0.01281, 0.01295, 0.01306, 0.01313", \
            "0.01308, 0.0127, 0.01269, 0.01284, 0.013, 0.01318, 0.01336, 0.01349, 0.01359", \
            "0.01538, 0.01451, 0.01425, 0.01421, 0.01429, 0.01442, 0.01459, 0.01477, 0.01489", \
            "0.02014, 0.01863, 0.01792, 0.01757, 0.01749, 0.01752, 0.01761, 0.01776, 0.01794");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.15727, 0.18173, 0.20948, 0.25631, 0.30346, 0.3769, 0.49695, 0.69568, 1.0263", \
            "0.17039, 0.19485, 0.2226, 0.26942, 0.31657, 0.39, 0.51005, 0.70879, 1.0394", \
            "0.18243, 0.20689, 0.23465, 0.28148, 0.32862, 0.40204, 0.52209, 0.72082, 1.0514", \
            "0.20505, 0.22949, 0.25722, 0.30411, 0.35128, 0.42468, 0.54472, 0.74347, 1.0741", \
            "0.24598, 0.27128, 0.29961, 0.34676, 0.39412, 0.46755, 0.58745, 0.78619, 1.1168", \
            "0.3079, 0.3356, 0.36631, 0.41595, 0.46454, 0.53894, 0.65919, 0.85765, 1.1882", \
            "0.39411, 0.42613, 0.46174, 0.51627, 0.56696, 0.64269, 0.76366, 0.96273, 1.293", \
            "0.51623, 0.55369, 0.59712, 0.66186, 0.71792, 0.79694, 0.91979, 1.1195, 1.4483");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033885, 0.050607, 0.073959, 0.1232, 0.18135, 0.28032, 0.45003, 0.73642, 1.2156", \
            "0.033894, 0.05066, 0.074071, 0.12327, 0.18139, 0.28034, 0.45003, 0.73642, 1.2156", \
            "0.033887, 0.050638, 0.074124, 0.1234, 0.18145, 0.28034, 0.45005, 0.73643, 1.2156", \
            "0.0339, 0.050657, 0.074161, 0.12367, 0.18167, 0.28051, 0.45011, 0.73646, 1.2156", \
            "0.036712, 0.053238, 0.076004, 0.12472, 0.18259, 0.28109, 0.45037, 0.73663, 1.2157", \
            "0.043803, 0.060758, 0.083621, 0.13114, 0.18737, 0.28479, 0.45318, 0.73739, 1.2159", \
            "0.058412, 0.076393, 0.099418, 0.14419, 0.19758, 0.29195, 0.4578, 0.74111, 1.2191", \
            "0.082521, 0.10214, 0.12796, 0.17159, 0.22027, 0.30786, 0.46731, 0.74635, 1.2216");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.080025, 0.095728, 0.11404, 0.14717, 0.18273, 0.24014, 0.3354, 0.49358, 0.75681", \
            "0.096575, 0.11225, 0.13053, 0.16366, 0.19923, 0.25665, 0.35191, 0.5101, 0.77333", \
            "0.11337, 0.12899, 0.14725, 0.18039, 0.21599, 0.27342, 0.3687, 0.52689, 0.79013", \
            "0.14583, 0.16153, 0.1798, 0.21299, 0.24859, 0.30603, 0.40131, 0.55952, 0.82278", \
            "0.19515, 0.21342, 0.23325, 0.26745, 0.30336, 0.36099, 0.45613, 0.61429, 0.87753", \
            "0.26126, 0.28352, 0.30657, 0.34322, 0.37995, 0.43804, 0.53381, 0.69186, 0.95477", \
            "0.34487, 0.37223, 0.40063, 0.44233, 0.48095, 0.53961, 0.63543, 0.79503, 1.0581", \
            "0.44565, 0.47867, 0.5144, 0.56522, 0.60853, 0.66978, 0.7662, 0.92522, 1.1906");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.018416, 0.029364, 0.046073, 0.083539, 0.12836, 0.20387, 0.33152, 0.54494, 0.90095", \
            "0.018418, 0.029435, 0.046217, 0.083604, 0.1284, 0.20388, 0.33153, 0.54495, 0.90096", \
            "0.018402, 0.029501, 0.046365, 0.08371, 0.1284, 0.20391, 0.33154, 0.54495, 0.90096", \
            "0.019811, 0.030194, 0.046762, 0.084264, 0.12882, 0.20404, 0.33162, 0.54502, 0.90099", \
            "0.026365, 0.036476, 0.051651, 0.086968, 0.13076, 0.20509, 0.33207, 0.54523, 0.90114", \
            "0.037012, 0.047797, 0.061916, 0.094457, 0.13597, 0.20854, 0.33438, 0.5462, 0.90189", \
            "0.053118, 0.065458, 0.079785, 0.10911, 0.14662, 0.2161, 0.33986, 0.54904, 0.90511", \
            "0.076832, 0.091038, 0.10764, 0.1357, 0.16887, 0.23204, 0.34957, 0.55575, 0.91183");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009963, 0.009807, 0.009918, 0.01017, 0.01034, 0.01049, 0.01059, 0.01066, 0.0107", \
            "0.009832, 0.009676, 0.009787, 0.01004, 0.01021, 0.01035, 0.01046, 0.01052, 0.01056", \
            "0.009759, 0.009603, 0.009712, 0.009954, 0.01012, 0.01027, 0.01037, 0.01044, 0.01049", \
            "0.009689, 0.009526, 0.00962, 0.009842, 0.01001, 0.01015, 0.01027, 0.01035, 0.0104", \
            "0.009792, 0.009533, 0.009569, 0.009745, 0.009901, 0.01006, 0.01018, 0.01027, 0.01033", \
            "0.01027, 0.009791, 0.009714, 0.009794, 0.00991, 0.01006, 0.01022, 0.01032, 0.01039", \
            "0.01184, 0.01092, 0.01063, 0.01054, 0.01057, 0.01066, 0.01079, 0.01091, 0.01102", \
            "0.01589, 0.01435, 0.01366, 0.01328, 0.01317, 0.01315, 0.0132, 0.01329, 0.01338");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01335, 0.01366, 0.01402, 0.01436, 0.01452, 0.01464, 0.01474, 0.01481, 0.01488", \
            "0.01323, 0.01352, 0.01386, 0.01421, 0.01437, 0.0145, 0.0146, 0.01468, 0.01475", \
            "0.01316, 0.01341, 0.01372, 0.01407, 0.01425, 0.0144, 0.01451, 0.0146, 0.01467", \
            "0.01317, 0.01331, 0.01356, 0.0139, 0.01411, 0.01428, 0.01442, 0.01453, 0.01461", \
            "0.01349, 0.01344, 0.01359, 0.01387, 0.01408, 0.01428, 0.01445, 0.01458, 0.01468", \
            "0.01447, 0.01411, 0.0141, 0.01427, 0.01444, 0.01464, 0.01485, 0.015, 0.01512", \
            "0.01674, 0.0159, 0.01565, 0.01563, 0.01572, 0.01587, 0.01605, 0.01624, 0.01639", \
            "0.02145, 0.02, 0.01933, 0.01901, 0.01895, 0.01898, 0.0191, 0.01927, 0.0195");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.16208, 0.18654, 0.21429, 0.26112, 0.30828, 0.38171, 0.50176, 0.7005, 1.0311", \
            "0.1758, 0.20026, 0.22803, 0.27486, 0.32201, 0.39544, 0.51549, 0.71422, 1.0448", \
            "0.18787, 0.21233, 0.2401, 0.28695, 0.33408, 0.40752, 0.52756, 0.7263, 1.0569", \
            "0.20959, 0.23404, 0.2618, 0.30874, 0.35589, 0.4293, 0.54936, 0.74808, 1.0787", \
            "0.24747, 0.27255, 0.30071, 0.3478, 0.39517, 0.46864, 0.58853, 0.78729, 1.1179", \
            "0.30358, 0.33062, 0.36085, 0.4102, 0.45867, 0.53298, 0.65325, 0.85182, 1.1822", \
            "0.38141, 0.41217, 0.44655, 0.50038, 0.55109, 0.62701, 0.74829, 0.94694, 1.2766", \
            "0.48627, 0.52266, 0.56469, 0.62828, 0.6844, 0.7641, 0.88733, 1.0879, 1.4167");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.033887, 0.050607, 0.073959, 0.1232, 0.18135, 0.28032, 0.45003, 0.73642, 1.2156", \
            "0.033889, 0.05067, 0.074066, 0.12327, 0.18139, 0.28034, 0.45004, 0.73642, 1.2156", \
            "0.033894, 0.050661, 0.074108, 0.12335, 0.18146, 0.28037, 0.45004, 0.73642, 1.2156", \
            "0.033892, 0.050679, 0.074133, 0.12368, 0.1816, 0.2804, 0.45005, 0.73645, 1.2156", \
            "0.035931, 0.052503, 0.075457, 0.12442, 0.18248, 0.28112, 0.45039, 0.73661, 1.2157", \
            "0.041216, 0.058409, 0.081722, 0.12977, 0.1868, 0.28396, 0.45289, 0.73753, 1.2161", \
            "0.052927, 0.071068, 0.094777, 0.14152, 0.19611, 0.29091, 0.45709, 0.73979, 1.2182", \
            "0.075741, 0.095524, 0.12162, 0.16712, 0.21841, 0.30738, 0.46748, 0.7457, 1.2208");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.082941, 0.099063, 0.11778, 0.15143, 0.18737, 0.24515, 0.34075, 0.49922, 0.76267", \
            "0.099573, 0.11567, 0.13434, 0.16799, 0.20393, 0.26172, 0.35732, 0.51579, 0.77925", \
            "0.11651, 0.13253, 0.15116, 0.18481, 0.22074, 0.27854, 0.37415, 0.53263, 0.7961", \
            "0.14981, 0.16569, 0.18424, 0.21785, 0.25372, 0.31151, 0.40715, 0.56564, 0.82911", \
            "0.20186, 0.22014, 0.24005, 0.27444, 0.31061, 0.36837, 0.46394, 0.62234, 0.88578", \
            "0.2724, 0.29456, 0.31754, 0.35427, 0.39117, 0.44936, 0.54551, 0.70373, 0.9669", \
            "0.3628, 0.38996, 0.41813, 0.45966, 0.49834, 0.55717, 0.65339, 0.81297, 1.0756", \
            "0.47427, 0.50699, 0.54228, 0.59256, 0.63553, 0.69672, 0.79318, 0.95247, 1.2187");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.019224, 0.030299, 0.047117, 0.08469, 0.12954, 0.20501, 0.33253, 0.54579, 0.90163", \
            "0.019197, 0.030327, 0.04728, 0.084734, 0.12958, 0.20502, 0.33253, 0.54579, 0.90163", \
            "0.019126, 0.030335, 0.04733, 0.084756, 0.12962, 0.20501, 0.33255, 0.5458, 0.90164", \
            "0.019955, 0.030661, 0.047309, 0.084979, 0.1297, 0.20509, 0.33251, 0.54578, 0.90165", \
            "0.026302, 0.036466, 0.051783, 0.087215, 0.13114, 0.20542, 0.3326, 0.54584, 0.90175", \
            "0.036661, 0.047413, 0.061641, 0.094577, 0.13638, 0.2088, 0.33504, 0.54737, 0.90223", \
            "0.052399, 0.064655, 0.078986, 0.10851, 0.14677, 0.21633, 0.33967, 0.54934, 0.90622", \
            "0.075358, 0.089427, 0.10585, 0.13387, 0.16783, 0.23164, 0.34907, 0.55735, 0.91151");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.009963, 0.009807, 0.009918, 0.01017, 0.01035, 0.01049, 0.01059, 0.01066, 0.0107", \
            "0.009832, 0.009676, 0.009787, 0.01004, 0.01021, 0.01036, 0.01046, 0.01053, 0.01057", \
            "0.009759, 0.009603, 0.009713, 0.009959, 0.01013, 0.01027, 0.01038, 0.01045, 0.01049", \
            "0.009685, 0.009525, 0.009626, 0.009857, 0.01002, 0.01017, 0.01028, 0.01036, 0.0104", \
            "0.009734, 0.009504, 0.009562, 0.009761, 0.009923, 0.01008, 0.01019, 0.01028, 0.01033", \
            "0.01004, 0.009647, 0.009618, 0.009743, 0.00988, 0.01004, 0.01019, 0.01028, 0.01034", \
            "0.01123, 0.01048, 0.01028, 0.01025, 0.01032, 0.01044, 0.01059, 0.01071, 0.01079", \
            "0.01493, 0.01356, 0.01299, 0.01269, 0.01262, 0.01263, 0.01271, 0.01281, 0.01291");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.008, 0.02, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ("0.01462, 0.01491, 0.01528, 0.01565, 0.01583, 0.01598, 0.01611, 0.01621, 0.0163", \
            "0.01452, 0.01479, 0.01514, 0.01551, 0.01571, 0.01586, 0.01599, 0.0161, 0.01619", \
            "0.01446, 0.01471, 0.01503, 0.0154, 0.0156, 0.01578, 0.01592, 0.01603, 0.01613", \
            "0.01449, 0.01464, 0.0149, 0.01526, 0.01548, 0.01568, 0.01584, 0.01598, 0.01609", \
            "0.01482, 0.01478, 0.01494, 0.01524, 0.01547, 0.01569, 0.01588, 0.01603, 0.01616", \
            "0.01579, 0.01545, 0.01546, 0.01564, 0.01583, 0.01604, 0.01628, 0.01645, 0.01659", \
            "0.01805, 0.01725, 0.01701, 0.017, 0.0171, 0.01727, 0.01748, 0.01769, 0.01786", \
            "0.02278, 0.02137, 0.02073, 0.02042, 0.02037, 0.02043, 0.02056, 0.02074, 0.02099");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00300031;
      rise_capacitance : 0.00300015;
      fall_capacitance : 0.00300031;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001691, -0.001691, -0.001691, -0.001691, -0.00169, -0.001689, -0.001688");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002246, 0.002246, 0.002247, 0.002247, 0.002247, 0.002248, 0.002249");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295205;
      rise_capacitance : 0.00295205;
      fall_capacitance : 0.00288312;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001724, 0.001724");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294429;
      rise_capacitance : 0.00294429;
      fall_capacitance : 0.00286698;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001724, 0.001724");
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00294022;
      rise_capacitance : 0.00294022;
      fall_capacitance : 0.00285634;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721, -0.001721");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001723, 0.001723, 0.001723, 0.001723, 0.001723, 0.001724, 0.001724");
        }
      }
    }
  }
}
