/* swarf char wrote this library from the extracted netlists that signoff signs off on. */
library (swarf_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (swarf_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : swarf_typ_1p20V_25C;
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
    cell_leakage_power : 1160.95;
    leakage_power () {
      when : "!A";
      value : 450.542;
    }
    leakage_power () {
      when : "A";
      value : 1160.95;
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
            "0.0251683, 0.0450322, 0.069022, 0.11675, 0.194317, 0.333373, 0.618402", \
            "0.0337048, 0.0533106, 0.077338, 0.12524, 0.202668, 0.341439, 0.626097", \
            "0.0460848, 0.0703653, 0.094271, 0.142279, 0.220128, 0.358728, 0.643136", \
            "0.0618228, 0.0984669, 0.128505, 0.176391, 0.252778, 0.390823, 0.674617", \
            "0.0811959, 0.135272, 0.180605, 0.243629, 0.316229, 0.44895, 0.726566", \
            "0.103801, 0.181565, 0.248783, 0.3424, 0.441469, 0.578282, 0.842755", \
            "0.130019, 0.238541, 0.335001, 0.469968, 0.618019, 0.821104, 1.11615" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0167823, 0.045695, 0.0812895, 0.151471, 0.286987, 0.562882, 1.12308", \
            "0.0197887, 0.0456918, 0.0813753, 0.151468, 0.286935, 0.562668, 1.12261", \
            "0.0298953, 0.0507425, 0.0822866, 0.151486, 0.286821, 0.562433, 1.12249", \
            "0.0460145, 0.0709436, 0.0955531, 0.155028, 0.28719, 0.562593, 1.12247", \
            "0.0707086, 0.108014, 0.137708, 0.18445, 0.304181, 0.570708, 1.1229", \
            "0.108948, 0.165472, 0.210166, 0.26914, 0.382607, 0.637831, 1.16567", \
            "0.171247, 0.254545, 0.321633, 0.409696, 0.569789, 0.839188, 1.34355" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0224554, 0.0374022, 0.0545326, 0.0885486, 0.156397, 0.288521, 0.543892", \
            "0.0309891, 0.046184, 0.0634518, 0.0975134, 0.165443, 0.29743, 0.552801", \
            "0.0430451, 0.0639512, 0.0814204, 0.115583, 0.183545, 0.315387, 0.570693", \
            "0.0592831, 0.0912519, 0.115994, 0.152029, 0.219928, 0.351673, 0.607209", \
            "0.0805166, 0.128799, 0.166464, 0.219412, 0.293297, 0.424911, 0.680203", \
            "0.107422, 0.178189, 0.235168, 0.316009, 0.425974, 0.572259, 0.827267", \
            "0.139786, 0.241473, 0.325374, 0.44688, 0.61465, 0.836681, 1.12291" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0146098, 0.0352424, 0.0594483, 0.107499, 0.194681, 0.363638, 0.704315", \
            "0.0177866, 0.0352322, 0.0596869, 0.107453, 0.194368, 0.363427, 0.704492", \
            "0.0272732, 0.0415908, 0.0621798, 0.107246, 0.194306, 0.363482, 0.704348", \
            "0.0427645, 0.0606651, 0.0767504, 0.113723, 0.194227, 0.363308, 0.704391", \
            "0.0681435, 0.092605, 0.114073, 0.145816, 0.209012, 0.363924, 0.704154", \
            "0.114832, 0.143992, 0.175538, 0.220269, 0.277386, 0.396019, 0.706", \
            "0.234018, 0.226998, 0.27276, 0.340316, 0.428623, 0.535996, 0.772577" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.103647, 0.105399, 0.10612, 0.106283, 0.105897, 0.105828, 0.106706", \
            "0.102219, 0.103838, 0.104809, 0.105354, 0.105321, 0.105484, 0.106486", \
            "0.101223, 0.102264, 0.103173, 0.103986, 0.104381, 0.104928, 0.106158", \
            "0.10167, 0.101691, 0.102061, 0.102628, 0.103213, 0.104154, 0.105727", \
            "0.105279, 0.103897, 0.103286, 0.102809, 0.102747, 0.103626, 0.105397", \
            "0.115741, 0.112249, 0.110137, 0.107781, 0.105752, 0.105123, 0.106167", \
            "0.140778, 0.134037, 0.129525, 0.124112, 0.118482, 0.113981, 0.111754" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00583683, 0.00499165, 0.00563914, 0.00609097, 0.00635458, 0.00651207, 0.00658391", \
            "0.00316329, 0.00310793, 0.00403188, 0.00475635, 0.00521434, 0.00548364, 0.00562229", \
            "0.00271505, 0.00132319, 0.00228842, 0.00326011, 0.0039695, 0.00440976, 0.00465972", \
            "0.00619502, 0.000675674, 0.0012006, 0.00206397, 0.00292923, 0.00356037, 0.00395795", \
            "0.0147993, 0.00276975, 0.00219753, 0.00223647, 0.00273805, 0.00336278, 0.00383906", \
            "0.0344306, 0.010902, 0.0081099, 0.00635795, 0.00533982, 0.00508152, 0.0052198", \
            "0.0766182, 0.0344385, 0.0250375, 0.0200332, 0.0156775, 0.0125435, 0.0107803" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0470782;
      rise_capacitance : 0.047103;
      rise_capacitance_range (0.0470823, 0.0471069);
      fall_capacitance : 0.0470534;
      fall_capacitance_range (0.0470517, 0.0471002);
      max_transition : 1.28;
    }
  }
}
