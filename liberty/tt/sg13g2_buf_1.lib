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
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 95.9536;
    leakage_power () {
      when : "!A&!X";
      value : 108.236;
    }
    leakage_power () {
      when : "A&X";
      value : 83.6714;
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
        cell_rise (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0451471, 0.0550687, 0.0726159, 0.110069, 0.153179, 0.224279, 0.34322, 0.541396, 0.871658", \
            "0.0771663, 0.0871185, 0.104547, 0.142149, 0.185394, 0.256606, 0.375629, 0.573862, 0.904159", \
            "0.0995314, 0.110275, 0.12799, 0.165624, 0.208867, 0.280027, 0.399065, 0.597301, 0.927608", \
            "0.131039, 0.14367, 0.162161, 0.199667, 0.24297, 0.314274, 0.432843, 0.630934, 0.961205", \
            "0.173447, 0.189313, 0.210382, 0.248231, 0.291179, 0.362325, 0.481333, 0.678853, 1.00867", \
            "0.229747, 0.249919, 0.276282, 0.317319, 0.360198, 0.430989, 0.549841, 0.747569, 1.07749", \
            "0.304885, 0.330063, 0.364371, 0.414645, 0.460203, 0.531647, 0.651142, 0.849556, 1.17931");
        }
        rise_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0141723, 0.0254282, 0.0489009, 0.102238, 0.164538, 0.26762, 0.440246, 0.727969, 1.20752", \
            "0.0159943, 0.0263099, 0.0491628, 0.102301, 0.164599, 0.267671, 0.440276, 0.727988, 1.20752", \
            "0.0195658, 0.0289356, 0.0506472, 0.102776, 0.164818, 0.267793, 0.440348, 0.728027, 1.20755", \
            "0.0260671, 0.0344936, 0.0538204, 0.104321, 0.165826, 0.268465, 0.440632, 0.728122, 1.20763", \
            "0.0361336, 0.0448549, 0.0614455, 0.107634, 0.167584, 0.269812, 0.441874, 0.729128, 1.20815", \
            "0.0509966, 0.0614342, 0.0773423, 0.117112, 0.172803, 0.272472, 0.443659, 0.730342, 1.20917", \
            "0.0736204, 0.0863948, 0.105134, 0.140547, 0.189436, 0.282942, 0.450536, 0.734849, 1.21186");
        }
        cell_fall (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0494151, 0.0586523, 0.073531, 0.103778, 0.13822, 0.194899, 0.289632, 0.447416, 0.710325", \
            "0.080561, 0.0899448, 0.104953, 0.13541, 0.169941, 0.226692, 0.321478, 0.479293, 0.742227", \
            "0.101948, 0.112202, 0.12795, 0.15893, 0.193474, 0.250284, 0.345041, 0.502839, 0.765766", \
            "0.130946, 0.142801, 0.159642, 0.191021, 0.225903, 0.283142, 0.378066, 0.535654, 0.798513", \
            "0.16769, 0.182255, 0.201532, 0.234113, 0.26894, 0.325866, 0.421101, 0.579638, 0.842427", \
            "0.211991, 0.230321, 0.254144, 0.290487, 0.326144, 0.382983, 0.477826, 0.636041, 0.900625", \
            "0.262318, 0.285231, 0.316017, 0.360735, 0.40021, 0.458976, 0.554902, 0.713826, 0.977518");
        }
        fall_transition (TIMING_DELAY_7x7ds1_impulse_7x9) {
          values ("0.0136714, 0.0221762, 0.0392236, 0.0782388, 0.124296, 0.200774, 0.32896, 0.542639, 0.898792", \
            "0.0153443, 0.0232228, 0.0396976, 0.078435, 0.124343, 0.200832, 0.328991, 0.54265, 0.898804", \
            "0.0188511, 0.0263453, 0.0421416, 0.0796298, 0.125013, 0.201042, 0.329084, 0.542715, 0.898831", \
            "0.0250593, 0.0319577, 0.0462136, 0.0822322, 0.127151, 0.202569, 0.33001, 0.542878, 0.898969", \
            "0.0348456, 0.0418749, 0.0545221, 0.0871387, 0.130014, 0.204466, 0.331838, 0.544599, 0.900151", \
            "0.0495449, 0.0577575, 0.0700654, 0.0984685, 0.137628, 0.209136, 0.334607, 0.547262, 0.901902", \
            "0.0720051, 0.0820949, 0.096433, 0.122718, 0.157006, 0.223226, 0.344407, 0.553169, 0.907009");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00352906, 0.00374142, 0.00391356, 0.00401393, 0.00404171, 0.00405491, 0.00406, 0.00406277, 0.00406392", \
            "0.00324298, 0.00337124, 0.00352007, 0.00367055, 0.00374364, 0.00379594, 0.00382906, 0.00384985, 0.00386206", \
            "0.00329739, 0.00338835, 0.00351389, 0.00366218, 0.00374748, 0.003817, 0.00386614, 0.00389798, 0.00391726", \
            "0.00359133, 0.00363449, 0.00372424, 0.00385475, 0.00394187, 0.00402312, 0.00409633, 0.00414027, 0.00416973", \
            "0.0043944, 0.00437068, 0.00440974, 0.0045044, 0.00458187, 0.0046634, 0.00474175, 0.00481492, 0.00485977", \
            "0.00627988, 0.00613887, 0.00610438, 0.00614102, 0.0061948, 0.00626401, 0.00634066, 0.00641733, 0.006484", \
            "0.010428, 0.0100662, 0.00989672, 0.00983745, 0.00984595, 0.00988334, 0.0099416, 0.0100113, 0.0100867");
        }
        fall_power (POWER_7x7ds1_impulse_7x9) {
          values ("0.00748451, 0.00772103, 0.00789215, 0.00798541, 0.00801387, 0.00803008, 0.00803945, 0.00804484, 0.00804813", \
            "0.00724022, 0.00739624, 0.00757056, 0.00772762, 0.00779638, 0.00784309, 0.00787356, 0.00789255, 0.00790433", \
            "0.00730474, 0.00741895, 0.00757378, 0.00774073, 0.0078269, 0.0078923, 0.00793538, 0.00796347, 0.00798125", \
            "0.00761047, 0.00766899, 0.00778691, 0.00794547, 0.00804103, 0.00812274, 0.00818832, 0.00822791, 0.00825391", \
            "0.00843165, 0.00840896, 0.00847048, 0.00859724, 0.00869031, 0.00877992, 0.00885791, 0.00892612, 0.00896743", \
            "0.0103419, 0.0101823, 0.0101573, 0.0102242, 0.0102986, 0.0103836, 0.0104674, 0.010542, 0.010606", \
            "0.01451, 0.0141244, 0.0139401, 0.0138998, 0.0139299, 0.013989, 0.0140636, 0.0141403, 0.0142126");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.00279867;
      rise_capacitance : 0.00279851;
      fall_capacitance : 0.00279867;
    }
  }
}
