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
    cell_leakage_power : 1121.67;
    leakage_power () {
      when : "!A";
      value : 472.077;
    }
    leakage_power () {
      when : "A";
      value : 1121.67;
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
            "0.0230538, 0.0428336, 0.066687, 0.114207, 0.191712, 0.330942, 0.61603", \
            "0.0313833, 0.0512273, 0.0750753, 0.122723, 0.200079, 0.339046, 0.623509", \
            "0.0427832, 0.0684089, 0.0921863, 0.139906, 0.217425, 0.355988, 0.640395", \
            "0.0576227, 0.0960225, 0.126551, 0.174288, 0.249986, 0.387971, 0.671393", \
            "0.07581, 0.132441, 0.178584, 0.241691, 0.313396, 0.445442, 0.722569", \
            "0.0977892, 0.17868, 0.247081, 0.340676, 0.438613, 0.57596, 0.840406", \
            "0.123364, 0.236117, 0.334329, 0.470022, 0.617334, 0.821946, 1.1181" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0152239, 0.0440334, 0.0795097, 0.149411, 0.284933, 0.560962, 1.12079", \
            "0.0189307, 0.0441176, 0.079435, 0.149385, 0.28473, 0.560754, 1.12104", \
            "0.0290409, 0.0497493, 0.0808853, 0.149403, 0.284779, 0.560621, 1.12033", \
            "0.0446308, 0.0699856, 0.0941483, 0.153124, 0.285092, 0.560608, 1.12032", \
            "0.0677552, 0.106019, 0.136009, 0.182323, 0.302842, 0.569354, 1.12101", \
            "0.103385, 0.161145, 0.206202, 0.265338, 0.382478, 0.637748, 1.16527", \
            "0.161386, 0.245467, 0.3134, 0.401665, 0.568847, 0.839598, 1.34376" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0205111, 0.0350923, 0.0519598, 0.0854068, 0.149573, 0.276565, 0.538135", \
            "0.0286004, 0.0439613, 0.0609059, 0.0944071, 0.158522, 0.285494, 0.547159", \
            "0.0397213, 0.0615458, 0.0789381, 0.112493, 0.176615, 0.303735, 0.565401", \
            "0.0548495, 0.0880662, 0.113147, 0.149032, 0.213139, 0.340222, 0.601858", \
            "0.0745649, 0.124235, 0.162551, 0.215866, 0.286768, 0.413561, 0.674761", \
            "0.0986823, 0.171878, 0.229715, 0.311093, 0.418674, 0.561476, 0.821882", \
            "0.127819, 0.232462, 0.317377, 0.439892, 0.605833, 0.822209, 1.11847" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0117995, 0.0308114, 0.0538851, 0.0964909, 0.181199, 0.359782, 0.734482", \
            "0.0157966, 0.0316115, 0.0537437, 0.0964742, 0.181261, 0.360031, 0.734593", \
            "0.0249954, 0.0383518, 0.0565655, 0.0964486, 0.181088, 0.359625, 0.734523", \
            "0.0398293, 0.0575835, 0.0716286, 0.103124, 0.181662, 0.35984, 0.734659", \
            "0.0626615, 0.0892082, 0.110312, 0.136823, 0.197173, 0.360591, 0.734822", \
            "0.0993664, 0.140042, 0.171506, 0.212379, 0.266967, 0.393221, 0.735362", \
            "0.159163, 0.219325, 0.268036, 0.332882, 0.414221, 0.534912, 0.80452" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0954544, 0.0970105, 0.097575, 0.0975742, 0.0970733, 0.0969953, 0.0978285", \
            "0.0943633, 0.095685, 0.0964228, 0.0967237, 0.0964757, 0.0965584, 0.0974739", \
            "0.0938848, 0.0945496, 0.0951669, 0.095626, 0.0956817, 0.0960158, 0.0970993", \
            "0.094976, 0.0946417, 0.0947307, 0.0948918, 0.0950308, 0.0955961, 0.096877", \
            "0.09948, 0.0977534, 0.0969406, 0.0961656, 0.0956757, 0.0960714, 0.0973975", \
            "0.111468, 0.107602, 0.105362, 0.102887, 0.10067, 0.0997142, 0.100309", \
            "0.139485, 0.13231, 0.127724, 0.122384, 0.116961, 0.112658, 0.11045" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00412916, 0.00482416, 0.00539132, 0.00575485, 0.00597008, 0.00610334, 0.00615862", \
            "0.0022743, 0.00324276, 0.00403086, 0.00461596, 0.00498911, 0.00520725, 0.00531908", \
            "0.00168144, 0.00187742, 0.00267697, 0.00344867, 0.00402684, 0.00437401, 0.0045664", \
            "0.00339603, 0.00178276, 0.00217422, 0.00281936, 0.00350285, 0.00398837, 0.00429025", \
            "0.00922849, 0.00466182, 0.00413129, 0.00400239, 0.00430505, 0.00473978, 0.00506845", \
            "0.0236411, 0.014001, 0.011908, 0.010081, 0.00892531, 0.00846217, 0.00841205", \
            "0.0558123, 0.0375128, 0.0327645, 0.027844, 0.023465, 0.0201957, 0.0182124" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0424623;
      rise_capacitance : 0.0424845;
      rise_capacitance_range (0.0424643, 0.042489);
      fall_capacitance : 0.0424402;
      fall_capacitance_range (0.0424316, 0.0424827);
      max_transition : 1.28;
    }
  }
}
