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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576;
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
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0438368, 0.174171, 0.26377, 0.411764, 0.659437, 1.07214, 1.75992", \
            "0.0692577, 0.201191, 0.291082, 0.439352, 0.687253, 1.10012, 1.78801", \
            "0.0843766, 0.225542, 0.315496, 0.463876, 0.711902, 1.12488, 1.81286", \
            "0.103027, 0.274029, 0.364208, 0.512724, 0.760878, 1.17401, 1.86213", \
            "0.123678, 0.352428, 0.458163, 0.610709, 0.859157, 1.27248, 1.9607", \
            "0.150462, 0.462133, 0.599988, 0.788211, 1.05573, 1.46975, 2.15813", \
            "0.186775, 0.609196, 0.79592, 1.04512, 1.38472, 1.85719, 2.55396");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0288842, 0.208356, 0.333269, 0.539847, 0.88574, 1.46223, 2.42303", \
            "0.0347442, 0.208377, 0.333282, 0.539868, 0.885756, 1.46223, 2.42304", \
            "0.0455121, 0.20927, 0.333326, 0.53994, 0.885769, 1.46226, 2.42305", \
            "0.0659155, 0.223072, 0.338542, 0.539918, 0.885938, 1.46231, 2.42307", \
            "0.103192, 0.272887, 0.374904, 0.558803, 0.888818, 1.46256, 2.42329", \
            "0.163014, 0.368623, 0.478467, 0.64645, 0.941824, 1.47817, 2.42329", \
            "0.252742, 0.523358, 0.6569, 0.848853, 1.13844, 1.61289, 2.48115");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0232651, 0.0743183, 0.108753, 0.165477, 0.260272, 0.418116, 0.681077", \
            "0.0515829, 0.109583, 0.14406, 0.200829, 0.295655, 0.453522, 0.716499", \
            "0.0690295, 0.144974, 0.179444, 0.236136, 0.330949, 0.488801, 0.751774", \
            "0.0932052, 0.20446, 0.249054, 0.307484, 0.402034, 0.559782, 0.822711", \
            "0.125043, 0.289132, 0.355988, 0.439721, 0.545336, 0.702658, 0.965213", \
            "0.165411, 0.403805, 0.504382, 0.631021, 0.789677, 0.986404, 1.25121", \
            "0.21505, 0.553999, 0.702257, 0.892322, 1.13308, 1.43144, 1.79844");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0140758, 0.0808446, 0.127203, 0.203853, 0.332156, 0.545947, 0.90221", \
            "0.0279288, 0.0821093, 0.127279, 0.203897, 0.332194, 0.545969, 0.902224", \
            "0.0415366, 0.0924434, 0.131534, 0.204245, 0.332265, 0.546024, 0.902253", \
            "0.063873, 0.128378, 0.157991, 0.217901, 0.33499, 0.546206, 0.902378", \
            "0.0993161, 0.196351, 0.233154, 0.281255, 0.373118, 0.557953, 0.902751", \
            "0.155129, 0.305269, 0.360459, 0.428714, 0.516267, 0.654889, 0.943903", \
            "0.245068, 0.475929, 0.561954, 0.666697, 0.795694, 0.956421, 1.17666");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ("0.0351425, 0.166795, 0.256522, 0.4046, 0.652327, 1.06506, 1.75286", \
            "0.0589234, 0.193559, 0.283628, 0.432085, 0.680133, 1.09311, 1.78107", \
            "0.0730387, 0.221747, 0.311602, 0.460016, 0.708148, 1.12123, 1.80929", \
            "0.091927, 0.280035, 0.369276, 0.517214, 0.765036, 1.17806, 1.86615", \
            "0.116973, 0.374641, 0.484383, 0.634112, 0.880918, 1.29311, 1.9808", \
            "0.149648, 0.498288, 0.651867, 0.852026, 1.11619, 1.52641, 2.21231", \
            "0.191455, 0.656902, 0.86788, 1.14801, 1.51706, 1.99663, 2.68128");
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          values ("0.0288514, 0.208354, 0.333268, 0.539847, 0.88574, 1.46223, 2.42303", \
            "0.0435263, 0.208391, 0.333282, 0.539863, 0.885753, 1.46223, 2.42304", \
            "0.0570687, 0.209795, 0.333349, 0.539909, 0.885793, 1.46226, 2.42304", \
            "0.0787593, 0.23102, 0.340387, 0.53996, 0.885947, 1.46234, 2.42305", \
            "0.112583, 0.30162, 0.393069, 0.564983, 0.88816, 1.46246, 2.42314", \
            "0.167342, 0.423462, 0.534876, 0.687566, 0.960786, 1.47901, 2.42358", \
            "0.259493, 0.603806, 0.757971, 0.960393, 1.23206, 1.66485, 2.49176");
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ("0.0201114, 0.0705282, 0.104799, 0.161379, 0.256053, 0.413802, 0.676691", \
            "0.0431733, 0.105686, 0.140083, 0.196784, 0.291554, 0.449363, 0.712289", \
            "0.0559233, 0.140771, 0.175355, 0.232022, 0.326773, 0.484607, 0.747551", \
            "0.0728328, 0.197656, 0.244007, 0.303176, 0.397714, 0.55553, 0.818441", \
            "0.0937895, 0.277939, 0.347692, 0.43366, 0.540858, 0.698193, 0.960847", \
            "0.117528, 0.385447, 0.490663, 0.621034, 0.782594, 0.981242, 1.24661", \
            "0.140471, 0.523376, 0.679107, 0.875357, 1.12102, 1.42289, 1.79245");
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          values ("0.00991926, 0.0763592, 0.122662, 0.199235, 0.327454, 0.541153, 0.897318", \
            "0.0254652, 0.0778497, 0.122754, 0.199302, 0.327471, 0.541162, 0.897327", \
            "0.0384428, 0.0891163, 0.127601, 0.199496, 0.327585, 0.541231, 0.897352", \
            "0.0596676, 0.126215, 0.1551, 0.214057, 0.330535, 0.541455, 0.897435", \
            "0.0940393, 0.193937, 0.230913, 0.278968, 0.369226, 0.553599, 0.897964", \
            "0.150167, 0.302651, 0.35804, 0.426546, 0.513937, 0.651462, 0.9397", \
            "0.244433, 0.475012, 0.560476, 0.664868, 0.793568, 0.954237, 1.17376");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0036097;
      rise_capacitance : 0.00359571;
      fall_capacitance : 0.0036097;
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374908;
      rise_capacitance : 0.00374893;
      fall_capacitance : 0.00374908;
    }
  }
}
