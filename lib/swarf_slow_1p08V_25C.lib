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
    cell_leakage_power : 75.3014;
    leakage_power () {
      when : "!A";
      value : 62.3954;
    }
    leakage_power () {
      when : "A";
      value : 75.3014;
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
            "0.0329994, 0.0635355, 0.100668, 0.175809, 0.319486, 0.580093, 1.09224", \
            "0.0424901, 0.0731046, 0.110351, 0.185696, 0.329355, 0.589455, 1.10093", \
            "0.061494, 0.0924974, 0.12986, 0.205442, 0.34911, 0.608684, 1.11924", \
            "0.0903084, 0.132127, 0.169454, 0.245124, 0.389155, 0.648239, 1.15809", \
            "0.131312, 0.197422, 0.248125, 0.325009, 0.467361, 0.723694, 1.2316", \
            "0.187179, 0.292249, 0.372522, 0.481162, 0.622674, 0.86659, 1.36164", \
            "0.259114, 0.424778, 0.552575, 0.724204, 0.923784, 1.17088, 1.6415" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0235419, 0.0675357, 0.122184, 0.230064, 0.443347, 0.872052, 1.73405", \
            "0.0238993, 0.0674857, 0.122017, 0.230082, 0.443358, 0.871918, 1.7341", \
            "0.030356, 0.0680213, 0.122163, 0.230038, 0.443314, 0.871774, 1.73362", \
            "0.0483618, 0.0783849, 0.125144, 0.230073, 0.443335, 0.871931, 1.73382", \
            "0.0787283, 0.1154, 0.150588, 0.238654, 0.443466, 0.871792, 1.73354", \
            "0.129019, 0.184673, 0.228549, 0.295263, 0.468379, 0.87569, 1.73317", \
            "0.208559, 0.299015, 0.365947, 0.452358, 0.601569, 0.971563, 1.7658" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0287891, 0.0515816, 0.078085, 0.130982, 0.233252, 0.435589, 0.852677", \
            "0.0385562, 0.0615536, 0.0881686, 0.141128, 0.243395, 0.445766, 0.862909", \
            "0.0570581, 0.0817116, 0.108358, 0.161453, 0.263715, 0.466197, 0.883423", \
            "0.0851421, 0.121219, 0.149248, 0.202343, 0.304553, 0.507009, 0.924276", \
            "0.126081, 0.183888, 0.22602, 0.284611, 0.386748, 0.589163, 1.00628", \
            "0.183229, 0.276903, 0.344137, 0.43479, 0.55211, 0.754082, 1.17087", \
            "0.258835, 0.409738, 0.518581, 0.663457, 0.848137, 1.08613, 1.50154" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0179917, 0.0477085, 0.082817, 0.149976, 0.282069, 0.559312, 1.13918", \
            "0.0187672, 0.0478558, 0.0828706, 0.149913, 0.281922, 0.559302, 1.13925", \
            "0.0257583, 0.0490677, 0.0827681, 0.149777, 0.281868, 0.559431, 1.13937", \
            "0.042596, 0.0611937, 0.0882917, 0.149942, 0.282008, 0.559516, 1.13898", \
            "0.0707077, 0.0965681, 0.1174, 0.163845, 0.282929, 0.559364, 1.13952", \
            "0.118798, 0.158449, 0.188153, 0.228124, 0.314722, 0.561445, 1.13934", \
            "0.198155, 0.263058, 0.307927, 0.367712, 0.448335, 0.628166, 1.1434" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0771019, 0.0780951, 0.0782992, 0.0779304, 0.0763983, 0.0750318, 0.0733612", \
            "0.0761516, 0.0772827, 0.0776729, 0.0774949, 0.0761232, 0.0748259, 0.0732086", \
            "0.0751844, 0.0762048, 0.0767248, 0.0767865, 0.0756807, 0.0745055, 0.0729713", \
            "0.0743485, 0.0750816, 0.0755705, 0.0758004, 0.0750409, 0.0740622, 0.0726804", \
            "0.0738847, 0.0742656, 0.0745732, 0.0747621, 0.0742924, 0.0735473, 0.0724168", \
            "0.0741203, 0.0740735, 0.074132, 0.0741109, 0.0737226, 0.0731346, 0.072339", \
            "0.0757303, 0.0750825, 0.0747858, 0.0744213, 0.0738745, 0.0732417, 0.0727051" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.00532102, 0.0061727, 0.00643524, 0.0065906, 0.00668471, 0.0067561, 0.00677625", \
            "0.00407412, 0.00522786, 0.00566628, 0.00594903, 0.00612322, 0.0062353, 0.00628172", \
            "0.00278202, 0.00399749, 0.00460812, 0.00507508, 0.00538393, 0.00557073, 0.00566456", \
            "0.00181462, 0.00274611, 0.00341923, 0.00406208, 0.00455882, 0.00488158, 0.00505123", \
            "0.00139417, 0.00184345, 0.00237993, 0.0030636, 0.00372971, 0.00423511, 0.00453421", \
            "0.00178367, 0.00163178, 0.00187968, 0.00235714, 0.00302196, 0.00367471, 0.00415713", \
            "0.0037084, 0.00269748, 0.00253021, 0.00257255, 0.00291255, 0.00349037, 0.0040829" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0408719;
      rise_capacitance : 0.0409076;
      rise_capacitance_range (0.0408876, 0.0409122);
      fall_capacitance : 0.0408361;
      fall_capacitance_range (0.0408296, 0.0408876);
      max_transition : 1.28;
    }
  }
}
