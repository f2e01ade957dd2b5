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
  cell (sg13g2_dlygate4sd1_1) {
    area : 14.5152;
    cell_leakage_power : 169.576;
    leakage_power () {
      when : "!A&!X";
      value : 185.263;
    }
    leakage_power () {
      when : "A&X";
      value : 153.889;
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
          values ("0.10431, 0.11481, 0.1327, 0.17035, 0.21354, 0.28469, 0.40366, 0.60186, 0.93213", \
            "0.1212, 0.13171, 0.14964, 0.18729, 0.23047, 0.30161, 0.42058, 0.61878, 0.94905", \
            "0.13605, 0.14657, 0.16451, 0.20232, 0.24558, 0.31673, 0.4357, 0.63389, 0.96415", \
            "0.15875, 0.16925, 0.18716, 0.2249, 0.26824, 0.33953, 0.45847, 0.65666, 0.98692", \
            "0.19109, 0.20158, 0.21948, 0.25726, 0.30068, 0.37215, 0.49088, 0.68906, 1.0193", \
            "0.23345, 0.24395, 0.26183, 0.29961, 0.34301, 0.41432, 0.53413, 0.73223, 1.059", \
            "0.28403, 0.29459, 0.31247, 0.35025, 0.39363, 0.46482, 0.58404, 0.78195, 1.1093", \
            "0.33821, 0.34891, 0.3668, 0.40453, 0.44793, 0.51907, 0.63809, 0.83513, 1.1637");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.016454, 0.027206, 0.050046, 0.10298, 0.1652, 0.26826, 0.44088, 0.72859, 1.2081", \
            "0.016435, 0.027214, 0.050091, 0.10301, 0.16522, 0.26827, 0.44088, 0.7286, 1.2081", \
            "0.016443, 0.027205, 0.050093, 0.10305, 0.16526, 0.26827, 0.44088, 0.7286, 1.2081", \
            "0.016486, 0.027234, 0.050102, 0.10305, 0.16529, 0.26836, 0.44095, 0.72865, 1.2081", \
            "0.016554, 0.027296, 0.050105, 0.10307, 0.16531, 0.26837, 0.44107, 0.72869, 1.2082", \
            "0.016789, 0.027452, 0.050175, 0.10304, 0.16522, 0.26848, 0.44124, 0.72888, 1.2086", \
            "0.017217, 0.027763, 0.05032, 0.10308, 0.16526, 0.2685, 0.44104, 0.72914, 1.2091", \
            "0.018052, 0.02832, 0.050592, 0.10322, 0.1654, 0.26833, 0.44122, 0.72917, 1.209");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.1241, 0.13311, 0.14783, 0.17797, 0.21238, 0.26904, 0.36376, 0.52154, 0.78444", \
            "0.14073, 0.14974, 0.16449, 0.19465, 0.22906, 0.28571, 0.38043, 0.53821, 0.80111", \
            "0.1576, 0.16662, 0.18137, 0.21164, 0.24607, 0.30273, 0.39744, 0.55522, 0.81812", \
            "0.18707, 0.19608, 0.21084, 0.24109, 0.27562, 0.3324, 0.4271, 0.58486, 0.84776", \
            "0.23064, 0.23966, 0.25444, 0.28472, 0.31941, 0.3765, 0.47155, 0.62929, 0.89214", \
            "0.29181, 0.30086, 0.31566, 0.34597, 0.3806, 0.43766, 0.53248, 0.69077, 0.95552", \
            "0.3763, 0.38543, 0.4003, 0.43065, 0.46524, 0.52224, 0.61702, 0.77543, 1.0368", \
            "0.49447, 0.50381, 0.51886, 0.54927, 0.58386, 0.64084, 0.73594, 0.89308, 1.1543");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.013297, 0.021689, 0.038653, 0.077668, 0.12374, 0.20023, 0.32842, 0.5421, 0.89826", \
            "0.013301, 0.021686, 0.038708, 0.077695, 0.12377, 0.20024, 0.32843, 0.54211, 0.89826", \
            "0.013302, 0.021707, 0.038701, 0.077771, 0.12384, 0.20028, 0.32845, 0.54212, 0.89826", \
            "0.013325, 0.021722, 0.038706, 0.077765, 0.1238, 0.20039, 0.32855, 0.54219, 0.89829", \
            "0.013432, 0.021798, 0.038722, 0.07775, 0.12379, 0.20046, 0.3288, 0.54233, 0.89835", \
            "0.013648, 0.021966, 0.038864, 0.077813, 0.12382, 0.20033, 0.3287, 0.54287, 0.89895", \
            "0.014126, 0.02232, 0.039053, 0.07791, 0.12388, 0.20055, 0.32889, 0.54241, 0.8993", \
            "0.015147, 0.023135, 0.039593, 0.078111, 0.12402, 0.20051, 0.32881, 0.54292, 0.89938");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01054, 0.01072, 0.01091, 0.01105, 0.0111, 0.01112, 0.01113, 0.01114, 0.01114", \
            "0.01035, 0.01053, 0.01072, 0.01086, 0.01091, 0.01093, 0.01094, 0.01095, 0.01095", \
            "0.01026, 0.01044, 0.01063, 0.01078, 0.01083, 0.01085, 0.01087, 0.01087, 0.01088", \
            "0.01021, 0.01039, 0.01057, 0.01072, 0.01077, 0.01081, 0.01082, 0.01083, 0.01083", \
            "0.01028, 0.01045, 0.01063, 0.01078, 0.01084, 0.01087, 0.01085, 0.01086, 0.01086", \
            "0.01064, 0.0108, 0.01097, 0.01112, 0.01118, 0.01124, 0.01132, 0.0115, 0.01142", \
            "0.0116, 0.01175, 0.01191, 0.01206, 0.01213, 0.01219, 0.01226, 0.01234, 0.01232", \
            "0.01385, 0.01397, 0.01412, 0.01428, 0.01436, 0.01442, 0.01447, 0.0145, 0.01453");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.01256, 0.01278, 0.01296, 0.01307, 0.0131, 0.01313, 0.01314, 0.01314, 0.01315", \
            "0.01243, 0.01265, 0.01283, 0.01294, 0.01298, 0.013, 0.01301, 0.01302, 0.01302", \
            "0.01238, 0.0126, 0.01278, 0.01289, 0.01293, 0.01295, 0.01296, 0.01297, 0.01298", \
            "0.01235, 0.01257, 0.01275, 0.01287, 0.01291, 0.01295, 0.01297, 0.01297, 0.01298", \
            "0.01245, 0.01266, 0.01284, 0.01296, 0.01301, 0.01305, 0.01315, 0.01316, 0.01317", \
            "0.01281, 0.01301, 0.01319, 0.01332, 0.01337, 0.01341, 0.01351, 0.01354, 0.01378", \
            "0.01375, 0.01394, 0.01412, 0.01426, 0.01432, 0.01437, 0.01442, 0.01449, 0.01446", \
            "0.01593, 0.01609, 0.01627, 0.01642, 0.01649, 0.01655, 0.0166, 0.0167, 0.0167");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00172046;
      rise_capacitance : 0.0017204;
      fall_capacitance : 0.00172046;
    }
  }
}
