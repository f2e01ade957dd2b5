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
  cell (sg13g2_nor2_1) {
    area : 7.2576;
    cell_leakage_power : 401.4;
    leakage_power () {
      when : "!A&!B&Y";
      value : 265.913;
    }
    leakage_power () {
      when : "!A&B&!Y";
      value : 476.969;
    }
    leakage_power () {
      when : "A&!B&!Y";
      value : 622.255;
    }
    leakage_power () {
      when : "A&B&!Y";
      value : 240.463;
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
      function : "!(A|B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.065466, 0.093544, 0.14842, 0.26982, 0.41078, 0.64372, 1.0336, 1.6834, 2.7664", \
            "0.081384, 0.10949, 0.16471, 0.28655, 0.42775, 0.66087, 1.0509, 1.7008, 2.7838", \
            "0.096221, 0.12417, 0.17935, 0.30135, 0.44269, 0.67594, 1.0661, 1.7161, 2.7991", \
            "0.12039, 0.15157, 0.20667, 0.32871, 0.47017, 0.70358, 1.0939, 1.744, 2.8271", \
            "0.15343, 0.1942, 0.25911, 0.38227, 0.5238, 0.75741, 1.1479, 1.7982, 2.8815", \
            "0.19328, 0.25207, 0.33938, 0.48647, 0.63069, 0.86456, 1.2554, 1.9059, 2.9894", \
            "0.23506, 0.32198, 0.44801, 0.64729, 0.82721, 1.0781, 1.4699, 2.1209, 3.2047", \
            "0.28557, 0.40684, 0.58606, 0.86895, 1.1151, 1.4413, 1.8916, 2.5508, 3.6356");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045292, 0.082648, 0.15724, 0.32371, 0.51747, 0.83791, 1.3744, 2.2687, 3.759", \
            "0.045323, 0.082656, 0.15725, 0.32373, 0.51748, 0.83792, 1.3744, 2.2687, 3.759", \
            "0.046537, 0.082734, 0.15724, 0.32373, 0.5175, 0.83793, 1.3745, 2.2687, 3.759", \
            "0.056473, 0.088452, 0.15828, 0.32375, 0.51751, 0.83795, 1.3745, 2.2687, 3.759", \
            "0.077637, 0.11162, 0.17366, 0.32698, 0.51753, 0.838, 1.3745, 2.2687, 3.759", \
            "0.11914, 0.15826, 0.22463, 0.36028, 0.53333, 0.83987, 1.3746, 2.2688, 3.7592", \
            "0.1947, 0.2432, 0.32159, 0.46643, 0.61958, 0.89083, 1.3886, 2.2688, 3.7593", \
            "0.31621, 0.3808, 0.48435, 0.66185, 0.83418, 1.0927, 1.5238, 2.3246, 3.7623");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.033618, 0.045745, 0.068729, 0.11868, 0.17625, 0.27113, 0.4297, 0.69374, 1.1336", \
            "0.05123, 0.063362, 0.0865, 0.13657, 0.19422, 0.28914, 0.44774, 0.71179, 1.1517", \
            "0.0678, 0.081507, 0.10457, 0.15469, 0.21236, 0.30731, 0.46593, 0.73, 1.1699", \
            "0.092726, 0.1124, 0.1407, 0.19093, 0.24857, 0.34351, 0.50215, 0.76624, 1.2061", \
            "0.12864, 0.15779, 0.19989, 0.26384, 0.32175, 0.41659, 0.57503, 0.83905, 1.2789", \
            "0.1775, 0.22098, 0.28467, 0.3817, 0.46224, 0.56383, 0.72199, 0.98557, 1.4251", \
            "0.24074, 0.30461, 0.40019, 0.54833, 0.67181, 0.82502, 1.016, 1.2798, 1.7185", \
            "0.31984, 0.41136, 0.55133, 0.77404, 0.96303, 1.1991, 1.4923, 1.8519, 2.3081");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023358, 0.038276, 0.067921, 0.13405, 0.21099, 0.33817, 0.55104, 0.9057, 1.4967", \
            "0.024988, 0.038534, 0.067959, 0.13409, 0.211, 0.33818, 0.55105, 0.90571, 1.4967", \
            "0.032556, 0.043215, 0.069083, 0.1341, 0.21102, 0.33821, 0.55106, 0.90573, 1.4967", \
            "0.04869, 0.060247, 0.080069, 0.13645, 0.21108, 0.33822, 0.55111, 0.90573, 1.4967", \
            "0.076253, 0.093121, 0.11649, 0.15933, 0.22141, 0.3392, 0.55129, 0.90578, 1.4968", \
            "0.12137, 0.1477, 0.18281, 0.2343, 0.28034, 0.3728, 0.55898, 0.90587, 1.497", \
            "0.19259, 0.23479, 0.29065, 0.36922, 0.4326, 0.51255, 0.64991, 0.93997, 1.4977", \
            "0.30438, 0.37104, 0.4609, 0.5871, 0.68571, 0.80498, 0.95394, 1.1642, 1.6094");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.004259, 0.004321, 0.004366, 0.004395, 0.004406, 0.00441, 0.004395, 0.004318, 0.004107", \
            "0.00414, 0.004205, 0.004274, 0.004336, 0.004363, 0.00438, 0.004373, 0.004303, 0.004096", \
            "0.004093, 0.004148, 0.004216, 0.00429, 0.004327, 0.004354, 0.004355, 0.00429, 0.004089", \
            "0.00405, 0.004093, 0.00415, 0.004225, 0.004272, 0.004311, 0.004324, 0.00427, 0.004077", \
            "0.004022, 0.004051, 0.004092, 0.004154, 0.004201, 0.004248, 0.004277, 0.00424, 0.004064", \
            "0.004079, 0.004074, 0.004084, 0.004114, 0.004145, 0.004185, 0.00422, 0.004202, 0.004052", \
            "0.004507, 0.004393, 0.004298, 0.004231, 0.004209, 0.004203, 0.004209, 0.00419, 0.004064", \
            "0.006021, 0.005674, 0.005301, 0.004935, 0.00474, 0.004582, 0.004459, 0.004357, 0.004202");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001495, 0.001523, 0.001544, 0.001562, 0.001573, 0.001584, 0.001597, 0.001611, 0.001627", \
            "0.001425, 0.001485, 0.001542, 0.001589, 0.001612, 0.001631, 0.001649, 0.001667, 0.001685", \
            "0.001384, 0.001446, 0.001517, 0.001582, 0.001615, 0.001642, 0.001665, 0.001686, 0.001706", \
            "0.001371, 0.001415, 0.001482, 0.001561, 0.001605, 0.001642, 0.001673, 0.001699, 0.001723", \
            "0.001461, 0.001462, 0.001488, 0.001549, 0.001594, 0.001637, 0.001676, 0.001708, 0.001735", \
            "0.001782, 0.001719, 0.001662, 0.001635, 0.001644, 0.001667, 0.001696, 0.001726, 0.001753", \
            "0.002594, 0.002445, 0.002258, 0.002053, 0.001949, 0.001876, 0.001835, 0.001818, 0.001817", \
            "0.004429, 0.004172, 0.003802, 0.003305, 0.002977, 0.002671, 0.002415, 0.002223, 0.002091");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.053099, 0.082018, 0.13748, 0.25923, 0.40031, 0.63334, 1.0233, 1.6731, 2.7561", \
            "0.065814, 0.094413, 0.15028, 0.27273, 0.41421, 0.64752, 1.0377, 1.6877, 2.7707", \
            "0.080746, 0.1087, 0.16431, 0.2869, 0.42856, 0.66207, 1.0524, 1.7025, 2.7856", \
            "0.10208, 0.13808, 0.19356, 0.31584, 0.45756, 0.69126, 1.0818, 1.732, 2.8153", \
            "0.13098, 0.18134, 0.25287, 0.37571, 0.51703, 0.75064, 1.1412, 1.7916, 2.875", \
            "0.16795, 0.2385, 0.33999, 0.49662, 0.63887, 0.87151, 1.2616, 1.9118, 2.995", \
            "0.21432, 0.31083, 0.45346, 0.67706, 0.8686, 1.1171, 1.5053, 2.1541, 3.2366", \
            "0.27135, 0.4012, 0.59658, 0.91178, 1.1863, 1.5395, 1.9967, 2.6444, 3.7237");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.045262, 0.082648, 0.15724, 0.32371, 0.51747, 0.83791, 1.3744, 2.2687, 3.759", \
            "0.045404, 0.082636, 0.15724, 0.32372, 0.51748, 0.83792, 1.3744, 2.2687, 3.759", \
            "0.052213, 0.083978, 0.15725, 0.32373, 0.51751, 0.83793, 1.3745, 2.2687, 3.759", \
            "0.071339, 0.097342, 0.16053, 0.32375, 0.51753, 0.83794, 1.3745, 2.2687, 3.759", \
            "0.099836, 0.13409, 0.18725, 0.32929, 0.51752, 0.83795, 1.3745, 2.2687, 3.759", \
            "0.14456, 0.19209, 0.26016, 0.38001, 0.54049, 0.83973, 1.3745, 2.2688, 3.7591", \
            "0.21342, 0.2804, 0.37654, 0.52584, 0.66256, 0.91094, 1.3904, 2.2688, 3.7593", \
            "0.32479, 0.41631, 0.55202, 0.76428, 0.94623, 1.1871, 1.5768, 2.337, 3.7599");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.028283, 0.040145, 0.06267, 0.11208, 0.16935, 0.26395, 0.4223, 0.68616, 1.1259", \
            "0.04537, 0.057601, 0.080425, 0.13014, 0.18755, 0.28225, 0.44066, 0.70456, 1.1443", \
            "0.058579, 0.074994, 0.098365, 0.14818, 0.20566, 0.30044, 0.45889, 0.72283, 1.1626", \
            "0.077825, 0.10174, 0.13346, 0.18423, 0.24174, 0.33658, 0.49508, 0.75906, 1.1989", \
            "0.10446, 0.14016, 0.18783, 0.25619, 0.31469, 0.40945, 0.56783, 0.83181, 1.2716", \
            "0.13912, 0.19233, 0.26466, 0.36892, 0.45282, 0.55645, 0.71455, 0.97815, 1.4177", \
            "0.18167, 0.25939, 0.36772, 0.52713, 0.65611, 0.81366, 1.0078, 1.2722, 1.7109", \
            "0.23043, 0.34133, 0.49969, 0.73934, 0.93701, 1.1801, 1.4788, 1.8423, 2.3002");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016711, 0.031487, 0.061016, 0.12698, 0.20378, 0.33079, 0.54347, 0.89793, 1.4887", \
            "0.020756, 0.032505, 0.061044, 0.127, 0.20379, 0.3308, 0.54348, 0.89793, 1.4887", \
            "0.030012, 0.039093, 0.062907, 0.12705, 0.20384, 0.33083, 0.5435, 0.89794, 1.4887", \
            "0.045974, 0.057821, 0.075972, 0.12996, 0.20383, 0.33084, 0.54351, 0.89795, 1.4887", \
            "0.072898, 0.090562, 0.11415, 0.15498, 0.21537, 0.33198, 0.54358, 0.89809, 1.4888", \
            "0.11649, 0.1444, 0.18031, 0.2319, 0.277, 0.36725, 0.55209, 0.89832, 1.489", \
            "0.18624, 0.23036, 0.28754, 0.36671, 0.43013, 0.51012, 0.64513, 0.93318, 1.49", \
            "0.3, 0.36769, 0.45812, 0.58461, 0.68328, 0.80244, 0.95134, 1.1599, 1.6031");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003927, 0.004044, 0.004126, 0.004177, 0.004196, 0.004205, 0.004194, 0.004119, 0.00391", \
            "0.003774, 0.003876, 0.003991, 0.004093, 0.004139, 0.004168, 0.004171, 0.004106, 0.003904", \
            "0.00374, 0.003813, 0.003915, 0.004031, 0.004092, 0.004136, 0.00415, 0.004095, 0.0039", \
            "0.003753, 0.003784, 0.003849, 0.003954, 0.004024, 0.004084, 0.004115, 0.004074, 0.003891", \
            "0.003867, 0.003846, 0.003851, 0.003901, 0.003956, 0.004018, 0.004064, 0.004043, 0.003878", \
            "0.004201, 0.004107, 0.004024, 0.003971, 0.003968, 0.003991, 0.004023, 0.004013, 0.003871", \
            "0.005021, 0.004806, 0.004583, 0.004359, 0.004241, 0.004156, 0.004105, 0.004052, 0.00391", \
            "0.006893, 0.006482, 0.006016, 0.005495, 0.005173, 0.004872, 0.004612, 0.004396, 0.004157");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0002238, -8.457e-5, -1.51e-6, 4.403e-5, 5.979e-5, 6.986e-5, 7.66e-5, 8.154e-5, 8.578e-5", \
            "-0.0004139, -0.0002506, -0.0001023, 3.821e-6, 4.508e-5, 7.255e-5, 9.07e-5, 0.0001027, 0.0001114", \
            "-0.0004829, -0.0003456, -0.0001864, -4.789e-5, 1.187e-5, 5.344e-5, 8.129e-5, 9.973e-5, 0.0001125", \
            "-0.0005024, -0.0004221, -0.0002878, -0.0001298, -4.814e-5, 1.373e-5, 5.707e-5, 8.632e-5, 0.0001061", \
            "-0.0003993, -0.0003971, -0.0003403, -0.0002154, -0.0001262, -4.671e-5, 1.634e-5, 6.039e-5, 9.072e-5", \
            "-4.352e-5, -0.0001359, -0.0002, -0.0001974, -0.0001524, -8.877e-5, -2.342e-5, 3.122e-5, 7.136e-5", \
            "0.0008349, 0.0006176, 0.0003867, 0.0001724, 8.375e-5, 4.212e-5, 4.026e-5, 6e-5, 8.554e-5", \
            "0.002796, 0.002412, 0.00194, 0.001389, 0.001055, 0.0007622, 0.0005355, 0.0003831, 0.0002906");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00342447;
      rise_capacitance : 0.00340607;
      fall_capacitance : 0.00342447;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001422, -0.001547, -0.001575, -0.001598, -0.001617, -0.001632, -0.001645");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001613, 0.001627, 0.001635, 0.001644, 0.001653, 0.001663, 0.001673");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00355719;
      rise_capacitance : 0.00355705;
      fall_capacitance : 0.00355719;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0003849, -0.0003848, -0.0003848, -0.0003847, -0.0003845, -0.0003841, -0.0003833");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0003909, 0.000391, 0.000391, 0.0003912, 0.0003914, 0.0003918, 0.0003926");
        }
      }
    }
  }
}
