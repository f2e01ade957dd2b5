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
  cell (sg13g2_nor2b_1) {
    area : 9.072;
    cell_leakage_power : 170.803;
    leakage_power () {
      when : "!A&!B_N&!Y";
      value : 202.237;
    }
    leakage_power () {
      when : "!A&B_N&Y";
      value : 175.963;
    }
    leakage_power () {
      when : "A&!B_N&!Y";
      value : 183.32;
    }
    leakage_power () {
      when : "A&B_N&!Y";
      value : 121.693;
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
      function : "!A&B_N";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.023837, 0.035467, 0.057934, 0.10687, 0.16331, 0.25636, 0.41196, 0.67114, 1.103", \
            "0.034637, 0.048442, 0.070371, 0.11924, 0.17582, 0.26903, 0.42478, 0.68407, 1.116", \
            "0.041157, 0.058508, 0.08392, 0.13235, 0.1888, 0.28199, 0.43777, 0.69711, 1.1291", \
            "0.050469, 0.072577, 0.10579, 0.15943, 0.2154, 0.30832, 0.46392, 0.72322, 1.1552", \
            "0.063688, 0.092048, 0.1354, 0.20678, 0.27028, 0.36259, 0.51753, 0.77632, 1.2081", \
            "0.082026, 0.11887, 0.17524, 0.2698, 0.3557, 0.46982, 0.62744, 0.88478, 1.3153", \
            "0.10703, 0.15535, 0.22916, 0.353, 0.46708, 0.62169, 0.82965, 1.106, 1.5338", \
            "0.14138, 0.20472, 0.30196, 0.46476, 0.61455, 0.81907, 1.0997, 1.4765, 1.9751");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.018418, 0.033917, 0.064589, 0.13296, 0.21254, 0.34415, 0.56453, 0.93183, 1.544", \
            "0.02751, 0.038468, 0.065358, 0.13298, 0.21256, 0.34417, 0.56455, 0.93184, 1.544", \
            "0.033852, 0.048025, 0.071243, 0.13342, 0.21258, 0.34418, 0.56456, 0.93186, 1.544", \
            "0.044186, 0.061965, 0.088908, 0.14286, 0.21489, 0.3442, 0.56457, 0.93188, 1.544", \
            "0.061236, 0.083622, 0.11832, 0.17599, 0.23794, 0.3529, 0.56469, 0.93191, 1.5441", \
            "0.089478, 0.11819, 0.1626, 0.23801, 0.30715, 0.40746, 0.59273, 0.93574, 1.5444", \
            "0.13712, 0.17461, 0.23207, 0.32953, 0.42043, 0.54389, 0.71577, 1.0114, 1.5641", \
            "0.22069, 0.26948, 0.34488, 0.47158, 0.58912, 0.75141, 0.97497, 1.2784, 1.7545");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.015722, 0.020548, 0.029704, 0.049553, 0.072455, 0.11023, 0.1734, 0.27866, 0.45405", \
            "0.025306, 0.034068, 0.04597, 0.066061, 0.089028, 0.12687, 0.1901, 0.29539, 0.4708", \
            "0.031116, 0.042819, 0.058912, 0.082717, 0.1057, 0.14356, 0.20681, 0.3121, 0.48753", \
            "0.03893, 0.054982, 0.077428, 0.11095, 0.13873, 0.17684, 0.24008, 0.34536, 0.52078", \
            "0.048696, 0.071011, 0.10265, 0.15077, 0.19097, 0.24141, 0.3072, 0.41239, 0.58765", \
            "0.059507, 0.090542, 0.13516, 0.20409, 0.2626, 0.33654, 0.42992, 0.5471, 0.72212", \
            "0.068947, 0.11173, 0.17415, 0.27211, 0.35633, 0.4641, 0.60165, 0.77406, 0.98919", \
            "0.071729, 0.12983, 0.21612, 0.35372, 0.47362, 0.62864, 0.82892, 1.0831, 1.402");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.0077487, 0.012959, 0.025021, 0.052263, 0.083993, 0.13647, 0.22433, 0.37078, 0.61486", \
            "0.015903, 0.021078, 0.029395, 0.052982, 0.084018, 0.13648, 0.22435, 0.3708, 0.61488", \
            "0.022388, 0.029152, 0.03885, 0.058263, 0.085806, 0.13657, 0.22436, 0.37081, 0.61489", \
            "0.033142, 0.042515, 0.05557, 0.075917, 0.098017, 0.14214, 0.22467, 0.37083, 0.6149", \
            "0.050978, 0.064442, 0.082969, 0.11116, 0.1353, 0.16999, 0.24038, 0.37337, 0.61513", \
            "0.080456, 0.10024, 0.12719, 0.16757, 0.20175, 0.24558, 0.30459, 0.41397, 0.62697", \
            "0.12992, 0.15887, 0.19875, 0.2578, 0.30718, 0.37018, 0.45156, 0.55724, 0.72569", \
            "0.21607, 0.25715, 0.3157, 0.40343, 0.47614, 0.56768, 0.68474, 0.83416, 1.0259");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.005662, 0.00585, 0.006052, 0.006221, 0.006293, 0.006343, 0.006375, 0.006393, 0.006399", \
            "0.005727, 0.005754, 0.005848, 0.006016, 0.006126, 0.00622, 0.006292, 0.00634, 0.006366", \
            "0.005984, 0.005921, 0.005906, 0.005979, 0.006064, 0.006158, 0.006241, 0.006303, 0.006342", \
            "0.006628, 0.006443, 0.006268, 0.006148, 0.006133, 0.006164, 0.006219, 0.006276, 0.006319", \
            "0.008116, 0.007753, 0.007345, 0.006908, 0.006674, 0.006504, 0.006415, 0.006375, 0.006367", \
            "0.01138, 0.01076, 0.009999, 0.009071, 0.008463, 0.007882, 0.007386, 0.007022, 0.006773", \
            "0.01824, 0.01731, 0.01604, 0.01434, 0.01314, 0.01186, 0.01057, 0.009404, 0.008452", \
            "0.03236, 0.03107, 0.02917, 0.02636, 0.0242, 0.02179, 0.01917, 0.01648, 0.01394");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("-0.0007036, -0.0004221, -0.000182, -1.908e-5, 4.228e-5, 8.209e-5, 0.0001076, 0.0001234, 0.0001333", \
            "-0.0008001, -0.0006656, -0.0004448, -0.0002014, -8.092e-5, 8.089e-6, 6.947e-5, 0.0001096, 0.000135", \
            "-0.000614, -0.0006046, -0.0004907, -0.0002836, -0.0001536, -4.681e-5, 3.317e-5, 8.757e-5, 0.0001232", \
            "-2.528e-5, -0.0001936, -0.0002833, -0.0002422, -0.0001619, -6.912e-5, 1.037e-5, 7.087e-5, 0.0001128", \
            "0.00144, 0.001035, 0.000624, 0.0002944, 0.0001822, 0.0001372, 0.0001412, 0.0001502, 0.0001619", \
            "0.004705, 0.004018, 0.003152, 0.002177, 0.001635, 0.001194, 0.0008714, 0.0006537, 0.0004997", \
            "0.01159, 0.01058, 0.009165, 0.00722, 0.005901, 0.004635, 0.003506, 0.002581, 0.001874", \
            "0.02573, 0.02439, 0.02234, 0.01919, 0.0167, 0.01396, 0.0112, 0.008665, 0.006474");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.048117, 0.059698, 0.0819, 0.13052, 0.1868, 0.27972, 0.43523, 0.69435, 1.1262", \
            "0.062696, 0.074201, 0.09643, 0.14517, 0.20156, 0.29458, 0.45015, 0.70929, 1.1412", \
            "0.073398, 0.085013, 0.10725, 0.15599, 0.21246, 0.30552, 0.46114, 0.72034, 1.1522", \
            "0.088992, 0.1008, 0.12308, 0.17203, 0.2283, 0.32147, 0.47712, 0.73636, 1.1683", \
            "0.11101, 0.12353, 0.14597, 0.19481, 0.25125, 0.34441, 0.49978, 0.75901, 1.1909", \
            "0.14118, 0.15528, 0.17871, 0.2276, 0.28411, 0.37715, 0.53281, 0.79153, 1.2232", \
            "0.18212, 0.19863, 0.22464, 0.27467, 0.33138, 0.42482, 0.58074, 0.84, 1.2705", \
            "0.2382, 0.25783, 0.28819, 0.34242, 0.40012, 0.49444, 0.65153, 0.91171, 1.3434");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.019, 0.034106, 0.064617, 0.13296, 0.21254, 0.34415, 0.56453, 0.93183, 1.544", \
            "0.019135, 0.03417, 0.06463, 0.13297, 0.21256, 0.34417, 0.56455, 0.93184, 1.544", \
            "0.019727, 0.034488, 0.064763, 0.13303, 0.21259, 0.34418, 0.56458, 0.93187, 1.544", \
            "0.020949, 0.035178, 0.06509, 0.13318, 0.21264, 0.34421, 0.56462, 0.9319, 1.544", \
            "0.023853, 0.03709, 0.065871, 0.13338, 0.21283, 0.34447, 0.56488, 0.93201, 1.5441", \
            "0.029425, 0.041775, 0.068555, 0.1342, 0.21318, 0.34463, 0.56493, 0.93247, 1.5443", \
            "0.038755, 0.050796, 0.075594, 0.13786, 0.21526, 0.34581, 0.56561, 0.93278, 1.5444", \
            "0.053722, 0.065724, 0.090215, 0.14803, 0.22224, 0.35083, 0.56935, 0.93509, 1.5459");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.038981, 0.044477, 0.054191, 0.074463, 0.097554, 0.13547, 0.19877, 0.3041, 0.47955", \
            "0.053403, 0.058981, 0.068793, 0.089092, 0.11221, 0.15015, 0.21345, 0.31878, 0.49425", \
            "0.063699, 0.069562, 0.079694, 0.10014, 0.12329, 0.16118, 0.22447, 0.32981, 0.50526", \
            "0.078011, 0.084242, 0.09466, 0.1155, 0.13874, 0.17677, 0.23997, 0.34524, 0.52065", \
            "0.097037, 0.10404, 0.11515, 0.13629, 0.15951, 0.19775, 0.26169, 0.3669, 0.54218", \
            "0.12077, 0.12917, 0.14189, 0.16429, 0.18795, 0.22595, 0.28981, 0.39599, 0.57144", \
            "0.14816, 0.15866, 0.17434, 0.20002, 0.22515, 0.2644, 0.32893, 0.4354, 0.61317", \
            "0.17621, 0.18947, 0.20964, 0.24187, 0.27097, 0.31331, 0.38072, 0.49073, 0.67039");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_8x9) {
          values ("0.012842, 0.018864, 0.030754, 0.05768, 0.089309, 0.14178, 0.22968, 0.37618, 0.62032", \
            "0.013448, 0.019254, 0.030988, 0.057743, 0.08937, 0.1418, 0.2297, 0.37619, 0.62033", \
            "0.014928, 0.020641, 0.032028, 0.05827, 0.089609, 0.14185, 0.22974, 0.37622, 0.62035", \
            "0.017355, 0.022773, 0.033715, 0.059621, 0.090542, 0.14273, 0.23008, 0.37623, 0.62035", \
            "0.021691, 0.026864, 0.036941, 0.061507, 0.091796, 0.14361, 0.23144, 0.37727, 0.62061", \
            "0.028789, 0.03425, 0.043698, 0.066285, 0.095321, 0.14541, 0.23285, 0.37856, 0.62235", \
            "0.039792, 0.046398, 0.056298, 0.077015, 0.10402, 0.15234, 0.23775, 0.38247, 0.62429", \
            "0.05673, 0.065388, 0.077513, 0.098538, 0.12327, 0.16923, 0.25271, 0.39596, 0.63615");
        }
      }
      internal_power () {
        related_pin : "B_N";
        rise_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.00629, 0.00643, 0.006553, 0.006637, 0.006666, 0.006682, 0.006691, 0.006694, 0.00669", \
            "0.006182, 0.006296, 0.006422, 0.006543, 0.0066, 0.006641, 0.006667, 0.00668, 0.006683", \
            "0.006136, 0.006239, 0.006359, 0.006489, 0.006559, 0.006612, 0.006649, 0.006671, 0.006679", \
            "0.00609, 0.006181, 0.006292, 0.006423, 0.006503, 0.006571, 0.006622, 0.006655, 0.006671", \
            "0.006056, 0.006127, 0.006223, 0.006347, 0.00643, 0.006508, 0.006586, 0.006633, 0.006661", \
            "0.006068, 0.006103, 0.00617, 0.006274, 0.006351, 0.006432, 0.006515, 0.006591, 0.006636", \
            "0.006255, 0.006194, 0.006191, 0.006239, 0.006293, 0.006361, 0.006441, 0.006517, 0.006612", \
            "0.006924, 0.006617, 0.00644, 0.006349, 0.006335, 0.006351, 0.006395, 0.006461, 0.006527");
        }
        fall_power (POWER_7x7ds1_impulse_8x9) {
          values ("0.003351, 0.003436, 0.003501, 0.003547, 0.003568, 0.003587, 0.003605, 0.003624, 0.003642", \
            "0.003242, 0.003342, 0.003444, 0.003531, 0.00357, 0.003602, 0.003629, 0.003652, 0.003675", \
            "0.003217, 0.003308, 0.003416, 0.003523, 0.003574, 0.003614, 0.003647, 0.003674, 0.003699", \
            "0.003223, 0.00329, 0.003388, 0.003504, 0.003568, 0.003627, 0.003666, 0.003698, 0.003725", \
            "0.003294, 0.003316, 0.003382, 0.003487, 0.003555, 0.003622, 0.003692, 0.003727, 0.003757", \
            "0.003494, 0.003438, 0.003435, 0.003495, 0.003554, 0.003614, 0.00369, 0.00377, 0.003806", \
            "0.003973, 0.003773, 0.003635, 0.003584, 0.003599, 0.003639, 0.003694, 0.003766, 0.003864", \
            "0.005027, 0.004593, 0.004187, 0.003896, 0.003799, 0.003758, 0.00376, 0.003791, 0.00386");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00395472;
      rise_capacitance : 0.00395459;
      fall_capacitance : 0.00395472;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("-0.0008151, -0.0008151, -0.0008151, -0.0008151, -0.000815, -0.0008148, -0.0008144");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0008167, 0.0008167, 0.0008167, 0.0008168, 0.0008169, 0.0008171, 0.0008175");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00295308;
      rise_capacitance : 0.00295293;
      fall_capacitance : 0.00295308;
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          values ("0.001845, 0.001898, 0.002323, 0.003409, 0.005923, 0.01137, 0.02277");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.006793, 0.006857, 0.007295, 0.008408, 0.01095, 0.01643, 0.02785");
        }
      }
    }
  }
}
