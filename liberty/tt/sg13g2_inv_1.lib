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
  lu_table_template (TIMING_DELAY_7x7ds1_impulse_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1_impulse_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.004, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 47.3764;
    leakage_power () {
      when : "!A&Y";
      value : 40.6582;
    }
    leakage_power () {
      when : "A&!Y";
      value : 54.0945;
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
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0194075, 0.0282996, 0.0453758, 0.0826477, 0.125732, 0.196834, 0.315787, 0.513975, 0.844247", \
            "0.039317, 0.0563887, 0.0784817, 0.115934, 0.159132, 0.230381, 0.349467, 0.547762, 0.878102", \
            "0.0492878, 0.0732153, 0.104538, 0.149535, 0.192701, 0.263936, 0.383021, 0.581363, 0.911737", \
            "0.0618571, 0.0953561, 0.140585, 0.206239, 0.259768, 0.331748, 0.450685, 0.648991, 0.979365", \
            "0.076545, 0.12284, 0.187193, 0.283599, 0.362933, 0.461241, 0.587084, 0.785059, 1.1153", \
            "0.0916673, 0.154822, 0.244459, 0.382884, 0.49997, 0.646661, 0.830094, 1.05763, 1.38782", \
            "0.103205, 0.188194, 0.311075, 0.504936, 0.672987, 0.888568, 1.16256, 1.50318, 1.92433");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0109771, 0.0227213, 0.0466876, 0.100234, 0.162575, 0.265678, 0.438316, 0.726047, 1.2056", \
            "0.0280449, 0.0384188, 0.0545892, 0.101232, 0.162622, 0.265695, 0.43833, 0.726062, 1.20561", \
            "0.0402665, 0.0549171, 0.0741618, 0.111982, 0.166089, 0.265807, 0.438401, 0.726099, 1.20561", \
            "0.0593965, 0.0808517, 0.108605, 0.14915, 0.191831, 0.277187, 0.439013, 0.726237, 1.20571", \
            "0.0897887, 0.120691, 0.161987, 0.221156, 0.269862, 0.337773, 0.472273, 0.732152, 1.20605", \
            "0.13961, 0.183142, 0.243082, 0.331782, 0.403906, 0.493339, 0.609684, 0.819032, 1.23278", \
            "0.225386, 0.284828, 0.369703, 0.499201, 0.607625, 0.742175, 0.909228, 1.12009, 1.44597");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0180556, 0.0252359, 0.0388416, 0.0684833, 0.102761, 0.159346, 0.254024, 0.411775, 0.674665", \
            "0.0387458, 0.0537958, 0.0731012, 0.103552, 0.137932, 0.194629, 0.289399, 0.447212, 0.710148", \
            "0.0501106, 0.0715126, 0.099191, 0.138578, 0.173211, 0.229857, 0.324607, 0.482445, 0.745391", \
            "0.0655229, 0.0961348, 0.136708, 0.19478, 0.24164, 0.301065, 0.395591, 0.553371, 0.816269", \
            "0.0857685, 0.129017, 0.187952, 0.274466, 0.344762, 0.431197, 0.53886, 0.696077, 0.958709", \
            "0.111722, 0.171843, 0.255697, 0.382463, 0.487847, 0.618415, 0.780279, 0.979248, 1.24461", \
            "0.144561, 0.226669, 0.343739, 0.525042, 0.679438, 0.874676, 1.11964, 1.4212, 1.79073");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.00821739, 0.0167891, 0.0345808, 0.0743444, 0.120647, 0.197219, 0.325439, 0.539138, 0.895303", \
            "0.0237384, 0.03189, 0.0434245, 0.0762252, 0.120723, 0.197251, 0.325481, 0.539159, 0.895318", \
            "0.0354261, 0.0471979, 0.0621748, 0.0881903, 0.126104, 0.197658, 0.325531, 0.539188, 0.895348", \
            "0.0542085, 0.071967, 0.0941235, 0.125551, 0.154373, 0.212798, 0.328726, 0.539434, 0.895388", \
            "0.0844852, 0.111096, 0.145024, 0.192063, 0.229851, 0.278353, 0.367849, 0.551964, 0.89598", \
            "0.134456, 0.173443, 0.224671, 0.297199, 0.354588, 0.424573, 0.513001, 0.650357, 0.938172", \
            "0.220532, 0.275744, 0.351179, 0.461268, 0.550192, 0.65799, 0.78947, 0.952092, 1.1723");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00427935, 0.0044669, 0.00462573, 0.0047344, 0.00477567, 0.00480304, 0.0048201, 0.00483081, 0.00483688", \
            "0.00426526, 0.00428761, 0.00436354, 0.00449941, 0.00459079, 0.00467007, 0.00473116, 0.0047729, 0.00480102", \
            "0.00446207, 0.00440553, 0.00439336, 0.00444993, 0.00452012, 0.00460111, 0.00467422, 0.00473299, 0.00477416", \
            "0.00496969, 0.00479946, 0.00465739, 0.00456528, 0.00455448, 0.00458219, 0.00463634, 0.00469317, 0.00474245", \
            "0.00615036, 0.00580712, 0.00546088, 0.0051214, 0.00494762, 0.00482338, 0.0047576, 0.00474456, 0.00475805", \
            "0.0087287, 0.00814609, 0.00747367, 0.00671736, 0.00625316, 0.00582482, 0.0054632, 0.00519841, 0.00503333", \
            "0.0141483, 0.0132728, 0.0121359, 0.0106892, 0.00971646, 0.00873189, 0.00777964, 0.0069314, 0.00624317");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("-0.00124592, -0.00102939, -0.000871579, -0.000774927, -0.000740274, -0.000718122, -0.000704146, -0.000695506, -0.000690146", \
            "-0.00134608, -0.00129172, -0.00117127, -0.00100239, -0.000907013, -0.000832171, -0.000778264, -0.000742204, -0.000719004", \
            "-0.00117116, -0.0012065, -0.00118247, -0.00107685, -0.00098591, -0.000898398, -0.000827442, -0.000775751, -0.000740761", \
            "-0.000684397, -0.000843946, -0.000962994, -0.00101054, -0.000987162, -0.000932561, -0.000866215, -0.000809155, -0.000765245", \
            "0.000477879, 0.000133737, -0.000205573, -0.000516927, -0.000659007, -0.000744078, -0.000773663, -0.000765474, -0.000745985", \
            "0.00304079, 0.00244587, 0.00175995, 0.00100424, 0.000558135, 0.00016406, -0.00014938, -0.000364994, -0.000494786", \
            "0.00844938, 0.00754906, 0.00637884, 0.00489152, 0.00390538, 0.00293111, 0.00201733, 0.00123124, 0.000615192");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00374912;
      rise_capacitance : 0.00374888;
      fall_capacitance : 0.00374912;
    }
  }
}
