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
  cell (sg13g2_nor3_1) {
    area : 9.072;
    cell_leakage_power : 50.8954;
    leakage_power () {
      when : "!A&!B&!C&Y";
      value : 125.031;
    }
    leakage_power () {
      when : "!A&!B&C&!Y";
      value : 96.4614;
    }
    leakage_power () {
      when : "!A&B&!C&!Y";
      value : 66.4409;
    }
    leakage_power () {
      when : "!A&B&C&!Y";
      value : 35.1855;
    }
    leakage_power () {
      when : "A&!B&!C&!Y";
      value : 44.2812;
    }
    leakage_power () {
      when : "A&!B&C&!Y";
      value : 18.2626;
    }
    leakage_power () {
      when : "A&B&!C&!Y";
      value : 13.3543;
    }
    leakage_power () {
      when : "A&B&C&!Y";
      value : 8.14639;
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
      function : "!(A|B|C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.08052, 0.10779, 0.16111, 0.27871, 0.41504, 0.64021, 1.017, 1.6448, 2.6912", \
            "0.093883, 0.12098, 0.17445, 0.29253, 0.42919, 0.65464, 1.0316, 1.6596, 2.7061", \
            "0.10567, 0.13262, 0.18593, 0.30405, 0.44086, 0.66647, 1.0436, 1.6718, 2.7183", \
            "0.12429, 0.15312, 0.2063, 0.32426, 0.4611, 0.68686, 1.0642, 1.6925, 2.7392", \
            "0.14816, 0.18218, 0.24212, 0.36169, 0.49844, 0.72422, 1.1018, 1.7303, 2.7771", \
            "0.17524, 0.21955, 0.2928, 0.42971, 0.57127, 0.79696, 1.1744, 1.803, 2.85", \
            "0.20328, 0.26459, 0.36118, 0.53004, 0.69577, 0.94082, 1.3206, 1.9487, 2.9955", \
            "0.24665, 0.32827, 0.45637, 0.67427, 0.8793, 1.1706, 1.5996, 2.245, 3.2902");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.055848, 0.09205, 0.16427, 0.32535, 0.51279, 0.82275, 1.3417, 2.2067, 3.6482", \
            "0.055889, 0.092059, 0.16429, 0.32537, 0.5128, 0.82276, 1.3417, 2.2067, 3.6482", \
            "0.056332, 0.092133, 0.16429, 0.32538, 0.51281, 0.82277, 1.3417, 2.2067, 3.6482", \
            "0.063119, 0.096277, 0.16541, 0.32539, 0.51284, 0.82281, 1.3418, 2.2067, 3.6482", \
            "0.078474, 0.11282, 0.17776, 0.32958, 0.51304, 0.82284, 1.3418, 2.2068, 3.6482", \
            "0.11085, 0.14696, 0.21495, 0.35813, 0.53028, 0.82781, 1.3418, 2.2068, 3.6483", \
            "0.17779, 0.21616, 0.28775, 0.4368, 0.60255, 0.87653, 1.3632, 2.2085, 3.6485", \
            "0.28722, 0.33311, 0.41606, 0.57979, 0.75595, 1.0338, 1.4851, 2.276, 3.6631");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.025132, 0.03265, 0.046628, 0.076151, 0.10963, 0.16439, 0.25555, 0.40702, 0.65912", \
            "0.043037, 0.050502, 0.064167, 0.093649, 0.12715, 0.18193, 0.2731, 0.42458, 0.67668", \
            "0.057117, 0.067082, 0.082134, 0.11138, 0.14487, 0.19965, 0.29082, 0.4423, 0.6944", \
            "0.077979, 0.091975, 0.11319, 0.14692, 0.18024, 0.23495, 0.32607, 0.47756, 0.72964", \
            "0.1073, 0.1275, 0.15852, 0.2079, 0.25015, 0.30625, 0.39712, 0.54854, 0.80055", \
            "0.14602, 0.17519, 0.22085, 0.29465, 0.35799, 0.43831, 0.54036, 0.69128, 0.94295", \
            "0.19439, 0.23585, 0.30206, 0.41158, 0.50712, 0.62872, 0.78235, 0.97362, 1.2288", \
            "0.25176, 0.30962, 0.40347, 0.56228, 0.70383, 0.88699, 1.1206, 1.4113, 1.7702");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018476, 0.027733, 0.045265, 0.083575, 0.12797, 0.20136, 0.32424, 0.52899, 0.87016", \
            "0.022718, 0.029724, 0.045505, 0.083545, 0.12799, 0.20137, 0.32425, 0.52899, 0.87016", \
            "0.031231, 0.037352, 0.050133, 0.084392, 0.12797, 0.20142, 0.32429, 0.52901, 0.87017", \
            "0.045944, 0.054252, 0.066887, 0.093922, 0.13193, 0.20171, 0.32432, 0.52906, 0.87021", \
            "0.070711, 0.082865, 0.10063, 0.12895, 0.15777, 0.21549, 0.32743, 0.52912, 0.87024", \
            "0.11088, 0.12957, 0.15642, 0.19746, 0.23251, 0.27887, 0.36597, 0.54224, 0.87047", \
            "0.17452, 0.20372, 0.24563, 0.30857, 0.36061, 0.42609, 0.51078, 0.6418, 0.91556", \
            "0.27573, 0.32092, 0.38639, 0.48494, 0.56578, 0.66542, 0.78936, 0.94552, 1.1555");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00862, 0.008703, 0.008779, 0.008834, 0.008813, 0.008552, 0.00755, 0.004983, -0.0003057", \
            "0.008369, 0.008437, 0.008527, 0.008624, 0.008635, 0.008411, 0.007452, 0.004928, -0.0003226", \
            "0.008275, 0.008331, 0.008408, 0.008509, 0.008535, 0.008338, 0.007421, 0.004944, -0.0002648", \
            "0.008189, 0.008233, 0.008294, 0.008383, 0.008419, 0.008261, 0.007418, 0.005032, -8.788e-5", \
            "0.008136, 0.008164, 0.008206, 0.008272, 0.008307, 0.008195, 0.007474, 0.005265, 0.0003224", \
            "0.008295, 0.008264, 0.008249, 0.008258, 0.008271, 0.008198, 0.007649, 0.005744, 0.001149", \
            "0.009488, 0.009244, 0.00899, 0.008757, 0.00864, 0.008512, 0.008118, 0.006656, 0.002683", \
            "0.01347, 0.01286, 0.01207, 0.01114, 0.01058, 0.01006, 0.009509, 0.008414, 0.005354");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.002305, 0.002324, 0.002342, 0.002364, 0.002379, 0.002397, 0.002417, 0.002439, 0.002462", \
            "0.002229, 0.002274, 0.002322, 0.00237, 0.002398, 0.002424, 0.00245, 0.002475, 0.0025", \
            "0.002202, 0.002247, 0.002305, 0.002369, 0.002405, 0.002438, 0.002469, 0.002498, 0.002525", \
            "0.002242, 0.002264, 0.002308, 0.002372, 0.002414, 0.002453, 0.002489, 0.002521, 0.002551", \
            "0.002506, 0.002468, 0.002443, 0.00245, 0.00247, 0.002498, 0.002528, 0.002556, 0.002583", \
            "0.003314, 0.003174, 0.003003, 0.002832, 0.002753, 0.002702, 0.002674, 0.002663, 0.002662", \
            "0.005304, 0.005024, 0.004621, 0.004093, 0.003763, 0.003471, 0.003235, 0.003061, 0.002942", \
            "0.009743, 0.0093, 0.008593, 0.00751, 0.006701, 0.005871, 0.005098, 0.004445, 0.003932");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.073844, 0.10111, 0.15443, 0.27204, 0.40837, 0.63353, 1.0103, 1.6382, 2.6845", \
            "0.08618, 0.11328, 0.16673, 0.2848, 0.42147, 0.64692, 1.0239, 1.6519, 2.6983", \
            "0.098121, 0.12509, 0.17839, 0.2965, 0.43329, 0.6589, 1.0361, 1.6642, 2.7107", \
            "0.11658, 0.14762, 0.20107, 0.31905, 0.45589, 0.68165, 1.059, 1.6873, 2.734", \
            "0.1406, 0.17993, 0.24411, 0.36463, 0.50143, 0.72723, 1.1047, 1.7332, 2.7801", \
            "0.17042, 0.22352, 0.30708, 0.45191, 0.5939, 0.81969, 1.1971, 1.8257, 2.8727", \
            "0.21449, 0.28406, 0.39424, 0.5822, 0.75758, 1.0056, 1.3842, 2.0124, 3.0589", \
            "0.28367, 0.37469, 0.51865, 0.76481, 0.99337, 1.3069, 1.7476, 2.3899, 3.4354");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.055851, 0.092048, 0.16428, 0.32535, 0.51279, 0.82275, 1.3417, 2.2067, 3.6482", \
            "0.055933, 0.092063, 0.16429, 0.32536, 0.5128, 0.82276, 1.3417, 2.2067, 3.6482", \
            "0.057994, 0.09237, 0.1643, 0.32538, 0.51281, 0.82277, 1.3417, 2.2067, 3.6482", \
            "0.069866, 0.10034, 0.16682, 0.32538, 0.51284, 0.82281, 1.3418, 2.2067, 3.6482", \
            "0.092423, 0.12563, 0.18557, 0.33147, 0.51303, 0.82284, 1.3418, 2.2068, 3.6482", \
            "0.1332, 0.17083, 0.23702, 0.37019, 0.53507, 0.82785, 1.3418, 2.2069, 3.6484", \
            "0.19834, 0.24398, 0.32311, 0.47246, 0.62847, 0.88851, 1.3643, 2.2072, 3.6486", \
            "0.29651, 0.35491, 0.45485, 0.63864, 0.82041, 1.089, 1.5147, 2.2819, 3.6585");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.024947, 0.031892, 0.045085, 0.073716, 0.1067, 0.16103, 0.25183, 0.40302, 0.65489", \
            "0.041675, 0.049327, 0.062585, 0.091321, 0.12436, 0.17873, 0.26956, 0.42076, 0.67264", \
            "0.054221, 0.064702, 0.080256, 0.10903, 0.14207, 0.19645, 0.2873, 0.43851, 0.6904", \
            "0.072332, 0.087352, 0.10963, 0.14433, 0.17742, 0.23175, 0.32257, 0.47378, 0.72567", \
            "0.097036, 0.11898, 0.15196, 0.20327, 0.24658, 0.30298, 0.3936, 0.54474, 0.79657", \
            "0.12835, 0.16035, 0.20927, 0.28649, 0.35173, 0.43349, 0.5367, 0.68746, 0.9389", \
            "0.16472, 0.21073, 0.28221, 0.3974, 0.49615, 0.62051, 0.77626, 0.96912, 1.2248", \
            "0.20148, 0.26653, 0.36904, 0.53745, 0.68456, 0.87255, 1.1101, 1.4038, 1.7648");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015744, 0.024361, 0.041444, 0.079575, 0.12396, 0.19734, 0.32017, 0.52486, 0.86594", \
            "0.020608, 0.027072, 0.042166, 0.079646, 0.12399, 0.19735, 0.32018, 0.52486, 0.86595", \
            "0.028906, 0.035261, 0.047366, 0.080806, 0.12409, 0.19739, 0.3202, 0.52488, 0.86595", \
            "0.04323, 0.051873, 0.064815, 0.091149, 0.12853, 0.19772, 0.32028, 0.5249, 0.86597", \
            "0.067272, 0.080022, 0.098309, 0.12709, 0.15533, 0.21222, 0.32345, 0.5251, 0.8661", \
            "0.10619, 0.12588, 0.15364, 0.19531, 0.23059, 0.27708, 0.36315, 0.5383, 0.86629", \
            "0.16824, 0.19902, 0.24228, 0.30617, 0.35855, 0.42425, 0.50913, 0.63901, 0.91184", \
            "0.26826, 0.31594, 0.38341, 0.48312, 0.56422, 0.66383, 0.78784, 0.94379, 1.1536");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006516, 0.006599, 0.006676, 0.006731, 0.006711, 0.006454, 0.005461, 0.002906, -0.002371", \
            "0.006358, 0.006427, 0.006516, 0.006614, 0.006626, 0.006406, 0.005458, 0.002948, -0.002289", \
            "0.006297, 0.006352, 0.006429, 0.00653, 0.006558, 0.006366, 0.005459, 0.002995, -0.002202", \
            "0.00624, 0.006282, 0.006342, 0.006429, 0.006466, 0.006311, 0.005474, 0.003098, -0.002013", \
            "0.006252, 0.006265, 0.006295, 0.00635, 0.00638, 0.006263, 0.005536, 0.003319, -0.001629", \
            "0.006639, 0.006554, 0.006483, 0.006437, 0.006419, 0.006317, 0.005729, 0.003777, -0.0008673", \
            "0.00822, 0.007899, 0.007547, 0.007189, 0.006991, 0.006782, 0.006291, 0.004701, 0.0005848", \
            "0.0122, 0.01158, 0.01078, 0.009803, 0.009176, 0.008562, 0.007881, 0.006583, 0.003235");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.001779, 0.001831, 0.001874, 0.001906, 0.001922, 0.001935, 0.001948, 0.001961, 0.001973", \
            "0.00171, 0.001804, 0.001903, 0.001989, 0.002029, 0.00206, 0.002085, 0.002105, 0.002122", \
            "0.001668, 0.001757, 0.001868, 0.001981, 0.002038, 0.002082, 0.002116, 0.002142, 0.002164", \
            "0.001701, 0.001748, 0.001836, 0.001955, 0.002025, 0.002084, 0.00213, 0.002165, 0.002192", \
            "0.001974, 0.001939, 0.001934, 0.001986, 0.002039, 0.002095, 0.002146, 0.002185, 0.002215", \
            "0.002794, 0.002642, 0.002468, 0.002317, 0.002266, 0.002247, 0.002249, 0.002261, 0.002272", \
            "0.00475, 0.004456, 0.004041, 0.003518, 0.003205, 0.002943, 0.002745, 0.002606, 0.002513", \
            "0.009006, 0.008554, 0.007849, 0.006788, 0.006008, 0.005218, 0.004496, 0.003898, 0.003434");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.054428, 0.082391, 0.13635, 0.25444, 0.39096, 0.61625, 0.99313, 1.621, 2.6674", \
            "0.065175, 0.092424, 0.14633, 0.26502, 0.40204, 0.62776, 1.005, 1.6331, 2.6796", \
            "0.078431, 0.10491, 0.15825, 0.27672, 0.41384, 0.63977, 1.0172, 1.6455, 2.6921", \
            "0.097085, 0.13037, 0.18384, 0.30144, 0.43831, 0.66422, 1.0418, 1.6703, 2.7171", \
            "0.12288, 0.16677, 0.23459, 0.35374, 0.48964, 0.71491, 1.0922, 1.7207, 2.7676", \
            "0.15847, 0.21572, 0.3061, 0.45713, 0.59658, 0.81995, 1.1957, 1.8233, 2.8697", \
            "0.20894, 0.28288, 0.40096, 0.60323, 0.78782, 1.0361, 1.4085, 2.0328, 3.0769", \
            "0.28181, 0.37797, 0.53109, 0.79599, 1.0433, 1.3785, 1.8314, 2.4625, 3.4998");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.055649, 0.092017, 0.16427, 0.32535, 0.51279, 0.82275, 1.3417, 2.2067, 3.6482", \
            "0.055812, 0.091755, 0.16428, 0.32536, 0.5128, 0.82276, 1.3417, 2.2067, 3.6482", \
            "0.062449, 0.093823, 0.16414, 0.32538, 0.51282, 0.82277, 1.3417, 2.2067, 3.6482", \
            "0.079637, 0.10736, 0.16897, 0.32535, 0.51285, 0.82279, 1.3417, 2.2067, 3.6482", \
            "0.10211, 0.13888, 0.19655, 0.33402, 0.51306, 0.8228, 1.3419, 2.2067, 3.6483", \
            "0.13867, 0.18507, 0.25857, 0.38753, 0.54319, 0.82845, 1.3418, 2.2069, 3.6484", \
            "0.1976, 0.25615, 0.35086, 0.51334, 0.66546, 0.91106, 1.3697, 2.2069, 3.6484", \
            "0.29601, 0.37054, 0.49077, 0.70211, 0.89921, 1.1696, 1.572, 2.3045, 3.6576");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.021574, 0.02836, 0.041318, 0.069669, 0.10249, 0.15667, 0.24735, 0.39845, 0.65025", \
            "0.036617, 0.045548, 0.058858, 0.087363, 0.12027, 0.17452, 0.26524, 0.41637, 0.66818", \
            "0.04663, 0.059023, 0.076199, 0.10505, 0.13798, 0.19227, 0.28301, 0.43415, 0.68598", \
            "0.060491, 0.078412, 0.10332, 0.14013, 0.17327, 0.22753, 0.31829, 0.46942, 0.72127", \
            "0.078418, 0.1047, 0.14177, 0.1966, 0.24151, 0.29868, 0.38929, 0.54035, 0.79215", \
            "0.099424, 0.13778, 0.19281, 0.27561, 0.34358, 0.42746, 0.53224, 0.68305, 0.9344", \
            "0.12007, 0.1753, 0.2559, 0.37962, 0.48277, 0.61068, 0.76911, 0.96401, 1.2203", \
            "0.13199, 0.21021, 0.32628, 0.508, 0.66218, 0.85608, 1.0983, 1.3954, 1.7589");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.01166, 0.020162, 0.037213, 0.07528, 0.11961, 0.19292, 0.31568, 0.52027, 0.86127", \
            "0.018708, 0.024215, 0.038371, 0.075336, 0.11964, 0.19293, 0.31569, 0.52028, 0.86127", \
            "0.026705, 0.033316, 0.044516, 0.076788, 0.1197, 0.19299, 0.3157, 0.52029, 0.86128", \
            "0.040524, 0.049635, 0.062888, 0.088109, 0.12478, 0.19344, 0.31581, 0.52036, 0.86131", \
            "0.06367, 0.0772, 0.096054, 0.1251, 0.15278, 0.20856, 0.31895, 0.52058, 0.86146", \
            "0.10159, 0.1223, 0.15083, 0.19304, 0.22852, 0.27488, 0.36002, 0.53417, 0.86178", \
            "0.16352, 0.19538, 0.2393, 0.30363, 0.35623, 0.42203, 0.50707, 0.63634, 0.90817", \
            "0.26627, 0.31464, 0.38243, 0.48179, 0.56249, 0.66189, 0.78569, 0.94157, 1.1513");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.006007, 0.006149, 0.006279, 0.006375, 0.006374, 0.006139, 0.005178, 0.002656, -0.002589", \
            "0.00584, 0.00593, 0.006061, 0.006214, 0.006259, 0.006075, 0.005169, 0.002703, -0.002495", \
            "0.005844, 0.00589, 0.00598, 0.00612, 0.00618, 0.006027, 0.005167, 0.00275, -0.002403", \
            "0.005957, 0.005947, 0.005968, 0.006045, 0.006096, 0.005972, 0.005179, 0.002851, -0.002219", \
            "0.006308, 0.006224, 0.006146, 0.006103, 0.006095, 0.005967, 0.005256, 0.003069, -0.001846", \
            "0.007177, 0.006982, 0.006761, 0.006523, 0.00639, 0.006192, 0.00554, 0.003558, -0.001094", \
            "0.009173, 0.00879, 0.008336, 0.007791, 0.007434, 0.007048, 0.006379, 0.004635, 0.0004038", \
            "0.01355, 0.01288, 0.01203, 0.01096, 0.01023, 0.009446, 0.008531, 0.006943, 0.003295");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0004175, -0.0002424, -0.0001155, -3.693e-5, -8.579e-6, 9.599e-6, 2.103e-5, 2.825e-5, 3.281e-5", \
            "-0.0006104, -0.0004294, -0.0002378, -7.952e-5, -1.307e-5, 3.24e-5, 6.234e-5, 8.125e-5, 9.322e-5", \
            "-0.0006658, -0.000523, -0.0003339, -0.0001438, -5.417e-5, 1.051e-5, 5.464e-5, 8.326e-5, 0.0001013", \
            "-0.0006238, -0.000559, -0.0004228, -0.0002328, -0.000123, -3.518e-5, 2.795e-5, 7.057e-5, 9.813e-5", \
            "-0.0003169, -0.0003717, -0.0003661, -0.0002666, -0.0001737, -8.146e-5, -3.932e-6, 5.079e-5, 8.805e-5", \
            "0.000571, 0.0003556, 0.000146, 4.851e-6, -1.79e-5, 3.752e-7, 3.831e-5, 7.753e-5, 0.0001062", \
            "0.002654, 0.002238, 0.00172, 0.001149, 0.000845, 0.0006125, 0.0004542, 0.0003549, 0.0002933", \
            "0.007159, 0.006511, 0.005594, 0.004361, 0.003542, 0.002766, 0.002087, 0.001544, 0.001131");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00365987;
      rise_capacitance : 0.00364367;
      fall_capacitance : 0.00365987;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001816, -0.001976, -0.002019, -0.002054, -0.002083, -0.002107, -0.002126");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.001832, 0.001981, 0.002022, 0.002057, 0.002086, 0.002109, 0.002129");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.0036769;
      rise_capacitance : 0.00366299;
      fall_capacitance : 0.0036769;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.001837, -0.002042, -0.00208, -0.002109, -0.002131, -0.002149, -0.002163");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.002069, 0.002092, 0.002109, 0.002127, 0.002144, 0.002158, 0.002171");
        }
      }
    }
    pin (C) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00381632;
      rise_capacitance : 0.00381618;
      fall_capacitance : 0.00381632;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0004605, -0.0004605, -0.0004605, -0.0004605, -0.0004604, -0.0004604, -0.0004603");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0004609, 0.0004609, 0.0004609, 0.0004609, 0.000461, 0.000461, 0.0004611");
        }
      }
    }
  }
}
