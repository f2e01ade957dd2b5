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
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 200.004;
    leakage_power () {
      when : "!A&!B&!X";
      value : 256.008;
    }
    leakage_power () {
      when : "!A&B&!X";
      value : 210.159;
    }
    leakage_power () {
      when : "A&!B&!X";
      value : 208.585;
    }
    leakage_power () {
      when : "A&B&X";
      value : 125.262;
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
      function : "A&B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.044451, 0.052269, 0.064667, 0.089174, 0.11675, 0.16199, 0.23754, 0.36333, 0.57289", \
            "0.058346, 0.06608, 0.078422, 0.10291, 0.13052, 0.1758, 0.25139, 0.3772, 0.58679", \
            "0.069817, 0.077981, 0.090655, 0.11519, 0.14282, 0.18809, 0.26369, 0.38952, 0.59912", \
            "0.086348, 0.095258, 0.10834, 0.13342, 0.16124, 0.2064, 0.28198, 0.40778, 0.61737", \
            "0.10967, 0.12001, 0.13422, 0.15952, 0.18719, 0.23284, 0.30878, 0.43449, 0.64392", \
            "0.1422, 0.15453, 0.17128, 0.19818, 0.22614, 0.27131, 0.34722, 0.47334, 0.68286", \
            "0.18732, 0.20204, 0.22274, 0.25413, 0.28356, 0.32978, 0.40633, 0.53279, 0.74201", \
            "0.25068, 0.26808, 0.2938, 0.33341, 0.36764, 0.41676, 0.49583, 0.62585, 0.83812");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012608, 0.019805, 0.034141, 0.067306, 0.10682, 0.17271, 0.2833, 0.4677, 0.77506", \
            "0.012918, 0.020073, 0.034359, 0.067381, 0.10684, 0.17274, 0.28332, 0.46772, 0.77507", \
            "0.014753, 0.021608, 0.035284, 0.067691, 0.10702, 0.17278, 0.28335, 0.46773, 0.77509", \
            "0.017785, 0.024171, 0.037235, 0.069309, 0.10793, 0.17338, 0.28339, 0.46775, 0.77515", \
            "0.022616, 0.029126, 0.040932, 0.071023, 0.10926, 0.17455, 0.28484, 0.4684, 0.77522", \
            "0.029999, 0.037346, 0.048712, 0.075812, 0.11198, 0.17574, 0.28582, 0.46968, 0.77687", \
            "0.041462, 0.049926, 0.062799, 0.087483, 0.12065, 0.18181, 0.28935, 0.47226, 0.77919", \
            "0.05969, 0.069254, 0.084847, 0.11103, 0.14093, 0.1978, 0.30261, 0.48356, 0.78747");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.037162, 0.043617, 0.053851, 0.074224, 0.097252, 0.13509, 0.19831, 0.30358, 0.47898", \
            "0.051874, 0.05832, 0.068608, 0.089032, 0.11212, 0.15001, 0.21325, 0.31854, 0.49396", \
            "0.062603, 0.069602, 0.080333, 0.10097, 0.12413, 0.16197, 0.22522, 0.33053, 0.50595", \
            "0.077437, 0.085285, 0.096634, 0.11781, 0.14111, 0.17909, 0.24228, 0.34752, 0.52292", \
            "0.096988, 0.1062, 0.11885, 0.14073, 0.16401, 0.20209, 0.26625, 0.3714, 0.54671", \
            "0.12127, 0.13239, 0.14745, 0.17135, 0.19535, 0.23339, 0.29727, 0.40326, 0.57889", \
            "0.1491, 0.16254, 0.18124, 0.20958, 0.23559, 0.27512, 0.33969, 0.44614, 0.62315", \
            "0.17677, 0.19293, 0.21637, 0.25224, 0.28316, 0.32646, 0.39408, 0.504, 0.68387");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0096005, 0.015425, 0.026976, 0.053485, 0.084933, 0.13728, 0.22511, 0.37154, 0.61561", \
            "0.010375, 0.015916, 0.027296, 0.053588, 0.084998, 0.13731, 0.22513, 0.37156, 0.61562", \
            "0.012237, 0.017661, 0.028543, 0.054146, 0.085233, 0.13736, 0.22518, 0.37158, 0.61565", \
            "0.015274, 0.020486, 0.030721, 0.055736, 0.086268, 0.13819, 0.22549, 0.37159, 0.61565", \
            "0.020076, 0.025431, 0.034883, 0.05825, 0.088063, 0.13925, 0.22674, 0.37263, 0.61582", \
            "0.027459, 0.033456, 0.042784, 0.063982, 0.091909, 0.14169, 0.22833, 0.37412, 0.6175", \
            "0.038905, 0.045829, 0.05635, 0.076253, 0.10195, 0.14943, 0.23356, 0.37783, 0.62021", \
            "0.057062, 0.065057, 0.077748, 0.099235, 0.12298, 0.16697, 0.24861, 0.39161, 0.63166");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006715, 0.006893, 0.007115, 0.007306, 0.007381, 0.007427, 0.007455, 0.00747, 0.00748", \
            "0.006593, 0.006701, 0.00687, 0.007064, 0.007164, 0.007239, 0.007288, 0.007319, 0.007339", \
            "0.00674, 0.006796, 0.006924, 0.007105, 0.007211, 0.007299, 0.007362, 0.007405, 0.007432", \
            "0.007234, 0.007216, 0.007285, 0.007429, 0.007534, 0.007636, 0.007711, 0.007765, 0.007801", \
            "0.008488, 0.008361, 0.008345, 0.008422, 0.008504, 0.008596, 0.008709, 0.00877, 0.008815", \
            "0.01137, 0.01106, 0.01092, 0.01089, 0.01093, 0.01099, 0.01109, 0.01119, 0.01124", \
            "0.01761, 0.01701, 0.01665, 0.01644, 0.01639, 0.0164, 0.01644, 0.01653, 0.01664", \
            "0.03055, 0.02958, 0.0288, 0.02828, 0.02807, 0.02794, 0.02788, 0.02789, 0.02796");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.007399, 0.007671, 0.007915, 0.00807, 0.008121, 0.008151, 0.008168, 0.008178, 0.008184", \
            "0.007212, 0.007391, 0.007614, 0.007823, 0.007913, 0.007975, 0.008014, 0.008037, 0.008053", \
            "0.007346, 0.007467, 0.007657, 0.00787, 0.00798, 0.00806, 0.008113, 0.008148, 0.008169", \
            "0.007853, 0.007893, 0.008025, 0.008221, 0.00834, 0.008446, 0.008514, 0.008561, 0.008591", \
            "0.009163, 0.009079, 0.009124, 0.009266, 0.009374, 0.009487, 0.009595, 0.009656, 0.009698", \
            "0.01215, 0.01186, 0.01176, 0.01181, 0.01188, 0.01197, 0.01209, 0.01219, 0.01225", \
            "0.0185, 0.0179, 0.01756, 0.01742, 0.01742, 0.01747, 0.01754, 0.01764, 0.01777", \
            "0.03155, 0.03058, 0.02977, 0.02929, 0.02913, 0.02905, 0.02905, 0.02909, 0.02918");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048449, 0.056279, 0.068693, 0.0932, 0.12077, 0.16601, 0.24155, 0.36733, 0.5769", \
            "0.060858, 0.06863, 0.081013, 0.1055, 0.1331, 0.17837, 0.25394, 0.37974, 0.5893", \
            "0.071103, 0.079226, 0.091842, 0.11642, 0.14401, 0.18929, 0.26487, 0.39068, 0.60027", \
            "0.086159, 0.094982, 0.10818, 0.13329, 0.16096, 0.20621, 0.2818, 0.40758, 0.61716", \
            "0.10722, 0.11739, 0.13182, 0.15758, 0.18537, 0.2309, 0.3064, 0.43211, 0.64159", \
            "0.1364, 0.14864, 0.16561, 0.19335, 0.22177, 0.2672, 0.34298, 0.46835, 0.67787", \
            "0.17665, 0.19134, 0.21217, 0.24446, 0.27486, 0.32188, 0.39871, 0.52486, 0.73401", \
            "0.2299, 0.24731, 0.273, 0.31306, 0.34827, 0.3988, 0.47908, 0.60987, 0.82268");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012594, 0.019818, 0.034118, 0.067303, 0.10682, 0.17271, 0.2833, 0.4677, 0.77506", \
            "0.012739, 0.019937, 0.034293, 0.067336, 0.10684, 0.17272, 0.28332, 0.46772, 0.77507", \
            "0.014016, 0.021035, 0.034898, 0.067581, 0.10699, 0.17276, 0.28335, 0.46773, 0.77509", \
            "0.016299, 0.023224, 0.036711, 0.06885, 0.10756, 0.17315, 0.28338, 0.46775, 0.77515", \
            "0.020566, 0.027637, 0.04031, 0.070808, 0.10892, 0.1741, 0.28447, 0.46807, 0.77518", \
            "0.027418, 0.035278, 0.047768, 0.076013, 0.11231, 0.17566, 0.28549, 0.46909, 0.77574", \
            "0.037574, 0.046694, 0.060576, 0.087383, 0.12121, 0.18261, 0.28982, 0.47166, 0.77831", \
            "0.053094, 0.063513, 0.080194, 0.10851, 0.14021, 0.19859, 0.30428, 0.48477, 0.78776");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.041008, 0.047625, 0.058056, 0.078652, 0.1018, 0.13974, 0.20304, 0.30838, 0.48384", \
            "0.05632, 0.062876, 0.073322, 0.093958, 0.11714, 0.15512, 0.21845, 0.3238, 0.49928", \
            "0.068782, 0.075739, 0.086465, 0.10722, 0.1304, 0.1684, 0.23175, 0.33711, 0.5126", \
            "0.086258, 0.093991, 0.10529, 0.12654, 0.14993, 0.18785, 0.2512, 0.35652, 0.53199", \
            "0.10967, 0.11869, 0.13113, 0.15297, 0.17631, 0.21454, 0.27876, 0.38412, 0.55943", \
            "0.13975, 0.15055, 0.16509, 0.18854, 0.2124, 0.25051, 0.31454, 0.42117, 0.5971", \
            "0.17727, 0.19026, 0.208, 0.23495, 0.26028, 0.29937, 0.36362, 0.47019, 0.64671", \
            "0.22253, 0.23814, 0.26014, 0.29334, 0.32231, 0.36395, 0.4303, 0.53915, 0.71843");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.010102, 0.01595, 0.027446, 0.053867, 0.085248, 0.13754, 0.22532, 0.37172, 0.61577", \
            "0.010405, 0.016153, 0.027587, 0.053962, 0.085281, 0.13756, 0.22535, 0.37173, 0.61578", \
            "0.012052, 0.017549, 0.028514, 0.054333, 0.085413, 0.13762, 0.22537, 0.37177, 0.61579", \
            "0.014904, 0.020127, 0.030569, 0.05578, 0.086349, 0.13813, 0.22553, 0.37183, 0.61582", \
            "0.01942, 0.024684, 0.034314, 0.057973, 0.087832, 0.13931, 0.22694, 0.37244, 0.61616", \
            "0.026122, 0.031892, 0.041091, 0.062812, 0.091189, 0.14105, 0.2283, 0.37456, 0.6174", \
            "0.036105, 0.042689, 0.052639, 0.072632, 0.09895, 0.14698, 0.23218, 0.37683, 0.62087", \
            "0.051618, 0.059187, 0.070857, 0.091241, 0.11527, 0.16023, 0.24356, 0.38702, 0.62721");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00693, 0.007113, 0.007344, 0.007537, 0.007609, 0.007652, 0.007676, 0.007688, 0.007696", \
            "0.006734, 0.006873, 0.007071, 0.007268, 0.007358, 0.00742, 0.007458, 0.007481, 0.007495", \
            "0.006724, 0.00682, 0.006986, 0.007185, 0.007284, 0.007359, 0.00741, 0.007443, 0.007461", \
            "0.006927, 0.006957, 0.007067, 0.007244, 0.00735, 0.007448, 0.007512, 0.007556, 0.007583", \
            "0.007801, 0.007729, 0.007754, 0.007867, 0.007963, 0.008064, 0.008174, 0.008228, 0.008266", \
            "0.01034, 0.01011, 0.01001, 0.01002, 0.01008, 0.01015, 0.01026, 0.01036, 0.0104", \
            "0.0162, 0.01571, 0.01543, 0.01528, 0.01526, 0.01528, 0.01534, 0.01544, 0.01554", \
            "0.02848, 0.02765, 0.02702, 0.02661, 0.02645, 0.02636, 0.02633, 0.02637, 0.02644");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.009892, 0.01013, 0.01038, 0.01056, 0.01064, 0.01069, 0.01073, 0.01077, 0.01079", \
            "0.00981, 0.009978, 0.0102, 0.01041, 0.01052, 0.0106, 0.01066, 0.0107, 0.01074", \
            "0.00995, 0.01006, 0.01024, 0.01047, 0.01058, 0.01068, 0.01075, 0.01081, 0.01085", \
            "0.01045, 0.01048, 0.01061, 0.0108, 0.01093, 0.01105, 0.01114, 0.0112, 0.01126", \
            "0.01174, 0.01165, 0.01169, 0.01183, 0.01195, 0.01207, 0.01221, 0.01229, 0.01235", \
            "0.01467, 0.0144, 0.01431, 0.01435, 0.01443, 0.01453, 0.01466, 0.01478, 0.01486", \
            "0.02087, 0.02033, 0.02002, 0.01989, 0.01989, 0.01994, 0.02003, 0.02014, 0.02026", \
            "0.03354, 0.03265, 0.03194, 0.03151, 0.03136, 0.0313, 0.03131, 0.03136, 0.03146");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00316585;
      rise_capacitance : 0.00316566;
      fall_capacitance : 0.00316585;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002139, -0.002139, -0.002139, -0.002138, -0.002138, -0.002137, -0.002136");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002866, 0.002866, 0.002866, 0.002866, 0.002866, 0.002867, 0.002868");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00311944;
      rise_capacitance : 0.00311944;
      fall_capacitance : 0.00305942;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.002221, -0.002221, -0.002221, -0.00222, -0.00222, -0.00222, -0.00222");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002291, 0.002236, 0.002231, 0.002228, 0.002226, 0.002225, 0.002225");
        }
      }
    }
  }
}
