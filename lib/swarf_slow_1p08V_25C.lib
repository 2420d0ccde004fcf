/* swarf char wrote this library from the extracted netlists that signoff signs off on. */
library (swarf_slow_1p08V_25C) {
  comment : "Every input edge is a straight ramp, and a table's input transition is its 20% to 80% time. cell_leakage_power is the worst input state.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.08;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (swarf_slow_1p08V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.08;
  }
  default_operating_conditions : swarf_slow_1p08V_25C;
  lu_table_template (sw_bnd_inv_x8_timing) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
  }
  power_lut_template (sw_bnd_inv_x8_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
  }
  cell (sw_bnd_inv_x8) {
    area : 290.304;
    cell_leakage_power : 71.8419;
    leakage_power () {
      when : "!A";
      value : 61.3123;
    }
    leakage_power () {
      when : "A";
      value : 71.8419;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0329966, 0.0636683, 0.100922, 0.176396, 0.318818, 0.577367, 1.09119", \
            "0.0425126, 0.0730888, 0.110592, 0.186252, 0.328607, 0.586807, 1.09995", \
            "0.0614222, 0.0925367, 0.130135, 0.205946, 0.348364, 0.606049, 1.11819", \
            "0.0902854, 0.132227, 0.169707, 0.245565, 0.388263, 0.645611, 1.15669", \
            "0.131411, 0.197483, 0.248342, 0.325346, 0.466159, 0.720634, 1.22844", \
            "0.18702, 0.292295, 0.3727, 0.481354, 0.620926, 0.863242, 1.35697", \
            "0.258636, 0.424608, 0.552615, 0.724213, 0.921459, 1.16759, 1.63753" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0235426, 0.0677281, 0.122517, 0.23053, 0.443281, 0.871863, 1.7342", \
            "0.0238132, 0.0676916, 0.122481, 0.2305, 0.443242, 0.871736, 1.73397", \
            "0.0304762, 0.0682725, 0.122443, 0.230463, 0.4432, 0.871467, 1.734", \
            "0.0483866, 0.0784172, 0.125268, 0.230371, 0.443156, 0.871522, 1.73369", \
            "0.0783825, 0.115641, 0.150929, 0.238791, 0.443065, 0.871484, 1.73344", \
            "0.128673, 0.184685, 0.228596, 0.295229, 0.468951, 0.876232, 1.73283", \
            "0.209007, 0.299857, 0.366183, 0.452581, 0.60439, 0.97455, 1.76742" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0290982, 0.0523555, 0.0792554, 0.133037, 0.240485, 0.453908, 0.870278", \
            "0.0388741, 0.0622718, 0.0893315, 0.143193, 0.250673, 0.464061, 0.880423", \
            "0.0574753, 0.0824362, 0.109584, 0.163492, 0.271086, 0.484376, 0.900767", \
            "0.0859312, 0.122071, 0.150411, 0.204404, 0.311996, 0.525222, 0.941673", \
            "0.127151, 0.185235, 0.227646, 0.286661, 0.394146, 0.607249, 1.02361", \
            "0.184933, 0.27905, 0.346591, 0.437594, 0.559219, 0.771985, 1.18803", \
            "0.261666, 0.413281, 0.522464, 0.667786, 0.856882, 1.10274, 1.51802" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0182727, 0.0487278, 0.0847572, 0.156745, 0.299025, 0.572139, 1.13236", \
            "0.019077, 0.0490147, 0.0846406, 0.156825, 0.298939, 0.572147, 1.13232", \
            "0.0259894, 0.0499599, 0.0848383, 0.156834, 0.29884, 0.572033, 1.1322", \
            "0.0428152, 0.0622898, 0.0898528, 0.15689, 0.298749, 0.571978, 1.13249", \
            "0.071276, 0.097395, 0.118616, 0.170504, 0.299182, 0.571949, 1.13255", \
            "0.120348, 0.159522, 0.188973, 0.233373, 0.330067, 0.574092, 1.1324", \
            "0.201455, 0.264981, 0.309694, 0.37309, 0.461489, 0.6389, 1.1374" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0754628, 0.0765115, 0.0768177, 0.0767431, 0.0754423, 0.0737365, 0.0721392", \
            "0.0746668, 0.0758498, 0.0763369, 0.0764302, 0.0752658, 0.0736438, 0.0720915", \
            "0.0738813, 0.0749584, 0.0755659, 0.0758731, 0.0749453, 0.0734704, 0.072003", \
            "0.0731671, 0.0739829, 0.0745664, 0.0750168, 0.0744031, 0.0731678, 0.0718476", \
            "0.0727632, 0.0732186, 0.0736176, 0.0739974, 0.0736524, 0.072741, 0.0716637", \
            "0.0729944, 0.072999, 0.0731197, 0.07322, 0.0729265, 0.0722905, 0.071564", \
            "0.074444, 0.0738228, 0.0735529, 0.0732368, 0.0727329, 0.0721216, 0.0716516" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00909789, 0.00626253, 0.00645981, 0.00663792, 0.00674898, 0.00680494, 0.00681632", \
            "0.00738071, 0.00533571, 0.00572062, 0.00602595, 0.00621657, 0.00631147, 0.00635344", \
            "0.00546513, 0.00412471, 0.00469819, 0.00518463, 0.00550874, 0.00567914, 0.00577053", \
            "0.00490318, 0.00288995, 0.00353624, 0.00419707, 0.00470606, 0.00501081, 0.00517867", \
            "0.00597244, 0.00198798, 0.00248299, 0.00318221, 0.0038588, 0.00434567, 0.00464677", \
            "0.00834694, 0.00174181, 0.0018839, 0.00236924, 0.00304106, 0.00368184, 0.00415891", \
            "0.0131807, 0.00266644, 0.00224645, 0.00228116, 0.00262025, 0.00318778, 0.00377834" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0392962;
      rise_capacitance : 0.0393322;
      rise_capacitance_range (0.03929, 0.0393336);
      fall_capacitance : 0.0392602;
      fall_capacitance_range (0.0392441, 0.0392964);
      max_transition : 1.28;
    }
  }
}
