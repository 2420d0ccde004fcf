/* swarf char wrote this library from the extracted netlists that signoff signs off on. */
library (swarf_slow_1p08V_125C) {
  comment : "Every input edge is a straight ramp, and a table's input transition is its 20% to 80% time. cell_leakage_power is the worst input state.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 125;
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
  operating_conditions (swarf_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : swarf_slow_1p08V_125C;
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
    cell_leakage_power : 7331.88;
    leakage_power () {
      when : "!A";
      value : 1323.7;
    }
    leakage_power () {
      when : "A";
      value : 7331.88;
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
            "0.0322397, 0.0627988, 0.100005, 0.172233, 0.280316, 0.48719, 0.923848", \
            "0.040857, 0.0714683, 0.10884, 0.18113, 0.289104, 0.495734, 0.9317", \
            "0.0574648, 0.0892682, 0.126662, 0.199085, 0.307029, 0.513461, 0.948584", \
            "0.0800889, 0.124982, 0.162931, 0.235203, 0.343178, 0.549653, 0.983173", \
            "0.10948, 0.178461, 0.232638, 0.306297, 0.409844, 0.613997, 1.04451", \
            "0.14535, 0.24945, 0.333146, 0.437462, 0.545205, 0.737618, 1.15234", \
            "0.18692, 0.339254, 0.466016, 0.618391, 0.77984, 1.01272, 1.40646" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0240009, 0.0686245, 0.123846, 0.230415, 0.432065, 0.851123, 1.71122", \
            "0.0247761, 0.068608, 0.123805, 0.230355, 0.431954, 0.850875, 1.71066", \
            "0.0333327, 0.0698508, 0.123785, 0.230197, 0.431714, 0.850655, 1.70966", \
            "0.052488, 0.0832777, 0.128563, 0.230046, 0.431753, 0.850418, 1.70902", \
            "0.0828265, 0.124765, 0.160717, 0.242409, 0.435589, 0.850998, 1.70803", \
            "0.129598, 0.195118, 0.244903, 0.310164, 0.486921, 0.884565, 1.7173", \
            "0.202496, 0.305637, 0.382563, 0.474629, 0.669449, 1.05059, 1.84401" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0291661, 0.0538053, 0.0823008, 0.139094, 0.252561, 0.477664, 0.916636", \
            "0.0380904, 0.0628594, 0.0914107, 0.148314, 0.261865, 0.486852, 0.925826", \
            "0.0542509, 0.0811907, 0.109844, 0.166825, 0.280435, 0.5054, 0.944435", \
            "0.0768143, 0.1166, 0.14722, 0.204201, 0.317817, 0.542637, 0.981751", \
            "0.107301, 0.16888, 0.215152, 0.279573, 0.392991, 0.617688, 1.05669", \
            "0.146442, 0.24084, 0.312477, 0.411374, 0.544371, 0.768571, 1.20707", \
            "0.195002, 0.335163, 0.445033, 0.598116, 0.803115, 1.07245, 1.5098" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0232496, 0.0533912, 0.0915321, 0.168956, 0.320747, 0.612325, 1.20925", \
            "0.0238302, 0.0532372, 0.0915316, 0.168904, 0.32055, 0.612114, 1.20935", \
            "0.0320542, 0.055203, 0.0914307, 0.168832, 0.32042, 0.611815, 1.20955", \
            "0.0523044, 0.0698415, 0.0984045, 0.169148, 0.320348, 0.611688, 1.20917", \
            "0.0876489, 0.109624, 0.132857, 0.187097, 0.321865, 0.61187, 1.20958", \
            "0.158633, 0.175094, 0.208378, 0.260284, 0.360907, 0.616496, 1.20974", \
            "0.304391, 0.282586, 0.332423, 0.408507, 0.512379, 0.698739, 1.21892" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0751817, 0.0763062, 0.0766685, 0.0766636, 0.0753828, 0.0733673, 0.0713159", \
            "0.0743957, 0.075626, 0.0761682, 0.076343, 0.0752068, 0.0732783, 0.0712804", \
            "0.073743, 0.0747628, 0.0754131, 0.0757947, 0.0748922, 0.0731172, 0.0712037", \
            "0.0734962, 0.0740231, 0.0745516, 0.0750171, 0.0744143, 0.0728771, 0.0711103", \
            "0.0743178, 0.0740892, 0.0741943, 0.0743869, 0.0739423, 0.0726842, 0.0711376", \
            "0.0775805, 0.0762296, 0.0756058, 0.0750074, 0.0741963, 0.0729715, 0.0716285", \
            "0.0861918, 0.0830301, 0.0812179, 0.0792193, 0.0771489, 0.0751109, 0.0734414" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0209242, 0.00879838, 0.00674784, 0.00681489, 0.00695233, 0.00701615, 0.00702985", \
            "0.0183549, 0.00736935, 0.0058785, 0.00611498, 0.00634217, 0.00645296, 0.00649812", \
            "0.0158417, 0.00574701, 0.0047651, 0.00520337, 0.00556882, 0.00575848, 0.00585685", \
            "0.0173426, 0.00451438, 0.00369983, 0.00425417, 0.0047743, 0.00508812, 0.00526171", \
            "0.0243144, 0.0054223, 0.00331351, 0.00365991, 0.0041994, 0.00462559, 0.00489206", \
            "0.0370705, 0.0104308, 0.00489861, 0.00436389, 0.00445152, 0.00473245, 0.005009", \
            "0.0604461, 0.0238012, 0.0111033, 0.00858922, 0.00732034, 0.00666926, 0.00647455" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0392192;
      rise_capacitance : 0.0392548;
      rise_capacitance_range (0.0391966, 0.0392572);
      fall_capacitance : 0.0391836;
      fall_capacitance_range (0.0391488, 0.0392128);
      max_transition : 1.28;
    }
  }
}
