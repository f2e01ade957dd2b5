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
  cell (sg13g2_dlygate4sd2_1) {
    area : 14.5152;
    cell_leakage_power : 171.348;
    leakage_power () {
      when : "!A&!X";
      value : 187.035;
    }
    leakage_power () {
      when : "A&X";
      value : 155.66;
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.15538, 0.16633, 0.18459, 0.22252, 0.2658, 0.33699, 0.45597, 0.65415, 0.98441", \
            "0.17215, 0.18311, 0.2014, 0.23935, 0.28262, 0.35381, 0.47278, 0.67097, 1.0012", \
            "0.18797, 0.19894, 0.21723, 0.25525, 0.29854, 0.36972, 0.48869, 0.68686, 1.0171", \
            "0.21368, 0.22465, 0.24294, 0.28099, 0.32449, 0.3958, 0.51473, 0.71292, 1.0432", \
            "0.25144, 0.26243, 0.28071, 0.31872, 0.36223, 0.43357, 0.55315, 0.75124, 1.0815", \
            "0.30346, 0.31447, 0.33276, 0.37077, 0.41424, 0.48562, 0.60494, 0.80349, 1.1338", \
            "0.36986, 0.38093, 0.39924, 0.43723, 0.4807, 0.55203, 0.67139, 0.86993, 1.1984", \
            "0.44621, 0.45744, 0.47579, 0.51378, 0.55723, 0.62851, 0.74779, 0.94635, 1.2742");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.017919, 0.028585, 0.051074, 0.10359, 0.16564, 0.26862, 0.44121, 0.72893, 1.2085", \
            "0.017923, 0.028603, 0.051126, 0.10363, 0.16565, 0.26863, 0.44122, 0.72893, 1.2085", \
            "0.017918, 0.028609, 0.051116, 0.10368, 0.16571, 0.26867, 0.44124, 0.72894, 1.2085", \
            "0.017931, 0.028598, 0.051123, 0.10361, 0.16566, 0.26874, 0.4413, 0.72899, 1.2085", \
            "0.017996, 0.028651, 0.05116, 0.10369, 0.1658, 0.26865, 0.44132, 0.72907, 1.2086", \
            "0.018154, 0.028766, 0.051223, 0.10371, 0.16579, 0.26883, 0.44133, 0.72954, 1.2089", \
            "0.018553, 0.029072, 0.051387, 0.10377, 0.16574, 0.26869, 0.44144, 0.7295, 1.2095", \
            "0.019294, 0.029662, 0.051764, 0.10396, 0.1659, 0.26883, 0.4416, 0.72945, 1.2094");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.17768, 0.18898, 0.20613, 0.23822, 0.27323, 0.33017, 0.42503, 0.58288, 0.84583", \
            "0.19417, 0.20548, 0.22265, 0.25475, 0.28975, 0.34669, 0.44154, 0.5994, 0.86235", \
            "0.21115, 0.22246, 0.23963, 0.27182, 0.30686, 0.36378, 0.45863, 0.61648, 0.87943", \
            "0.2435, 0.25481, 0.27199, 0.30418, 0.33935, 0.39639, 0.49125, 0.64909, 0.91203", \
            "0.29537, 0.30668, 0.32386, 0.35607, 0.39127, 0.44859, 0.54373, 0.70154, 0.96446", \
            "0.36876, 0.38008, 0.39726, 0.42947, 0.46467, 0.52196, 0.61784, 0.77583, 1.0387", \
            "0.46924, 0.48059, 0.49781, 0.53008, 0.56525, 0.62248, 0.71813, 0.87692, 1.1375", \
            "0.60687, 0.61832, 0.63566, 0.66805, 0.70328, 0.76052, 0.85607, 1.014, 1.2773");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018966, 0.027898, 0.044722, 0.082486, 0.12753, 0.20327, 0.33114, 0.54474, 0.90087", \
            "0.018958, 0.027911, 0.044745, 0.08254, 0.12756, 0.20329, 0.33114, 0.54474, 0.90087", \
            "0.018971, 0.027917, 0.044785, 0.082614, 0.12762, 0.20333, 0.33115, 0.54475, 0.90087", \
            "0.018969, 0.02792, 0.044794, 0.082572, 0.12757, 0.20347, 0.33121, 0.54479, 0.90092", \
            "0.01902, 0.027966, 0.044815, 0.082597, 0.12767, 0.20338, 0.3314, 0.5449, 0.90101", \
            "0.019128, 0.02806, 0.044916, 0.082677, 0.12761, 0.20351, 0.3316, 0.54544, 0.90134", \
            "0.019405, 0.028305, 0.045128, 0.082767, 0.12784, 0.2036, 0.33161, 0.54529, 0.90159", \
            "0.020008, 0.028858, 0.045584, 0.083071, 0.12788, 0.2036, 0.33159, 0.54524, 0.90197");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01291, 0.01306, 0.01324, 0.01341, 0.01348, 0.01352, 0.01353, 0.01354, 0.01354", \
            "0.01272, 0.01288, 0.01306, 0.01323, 0.0133, 0.01334, 0.01335, 0.01336, 0.01336", \
            "0.01263, 0.01278, 0.01296, 0.01314, 0.01321, 0.01324, 0.01326, 0.01326, 0.01326", \
            "0.01256, 0.01271, 0.01289, 0.01307, 0.01315, 0.0132, 0.01321, 0.01322, 0.01322", \
            "0.0126, 0.01275, 0.01293, 0.0131, 0.01317, 0.01322, 0.01329, 0.01329, 0.01329", \
            "0.0129, 0.01304, 0.01322, 0.01339, 0.01346, 0.01352, 0.01357, 0.01363, 0.01379", \
            "0.01378, 0.01392, 0.01408, 0.01425, 0.01433, 0.01439, 0.01445, 0.01457, 0.01456", \
            "0.0159, 0.01602, 0.01617, 0.01633, 0.01642, 0.01648, 0.01654, 0.01665, 0.01681");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01492, 0.01511, 0.01531, 0.01547, 0.01552, 0.01555, 0.01557, 0.01558, 0.01559", \
            "0.01478, 0.01497, 0.01517, 0.01533, 0.01538, 0.01542, 0.01543, 0.01544, 0.01545", \
            "0.0147, 0.01488, 0.01509, 0.01525, 0.0153, 0.01533, 0.01535, 0.01536, 0.01537", \
            "0.01462, 0.01481, 0.01501, 0.01517, 0.01522, 0.01525, 0.01527, 0.01528, 0.01529", \
            "0.01466, 0.01484, 0.01504, 0.0152, 0.01526, 0.01531, 0.01533, 0.01534, 0.01535", \
            "0.01498, 0.01515, 0.01534, 0.0155, 0.01557, 0.01562, 0.01569, 0.01566, 0.0158", \
            "0.01588, 0.01604, 0.01622, 0.01639, 0.01646, 0.01651, 0.01658, 0.01665, 0.01662", \
            "0.018, 0.01815, 0.01832, 0.01849, 0.01857, 0.01862, 0.01868, 0.01875, 0.01886");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00172047;
      rise_capacitance : 0.00172039;
      fall_capacitance : 0.00172047;
    }
  }
}
