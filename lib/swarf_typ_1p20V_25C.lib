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
    index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
  }
  power_lut_template (sw_bnd_inv_x8_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
    index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
  }
  cell (sw_bnd_inv_x8) {
    area : 257.645;
    cell_leakage_power : 1419.62;
    leakage_power () {
      when : "!A";
      value : 574.916;
    }
    leakage_power () {
      when : "A";
      value : 1419.62;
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
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0205676, 0.0292754, 0.0382606, 0.0491611, 0.0600403, 0.101508, 0.169124, 0.301614, 0.570953", \
            "0.0282079, 0.0376583, 0.0466518, 0.057567, 0.0684735, 0.109962, 0.177462, 0.309866, 0.578655", \
            "0.0382161, 0.0524324, 0.0636334, 0.0747383, 0.0856181, 0.126776, 0.193751, 0.325616, 0.593527", \
            "0.050642, 0.0718892, 0.088816, 0.105293, 0.11904, 0.159379, 0.223213, 0.352885, 0.618753", \
            "0.0651888, 0.096317, 0.12167, 0.146446, 0.166977, 0.221171, 0.286434, 0.410013, 0.668194", \
            "0.0814344, 0.126232, 0.163051, 0.198986, 0.228498, 0.30445, 0.401373, 0.541498, 0.790885", \
            "0.0986377, 0.163476, 0.214246, 0.262624, 0.300569, 0.407875, 0.558198, 0.772029, 1.07147" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0134594, 0.0263709, 0.0400194, 0.0562008, 0.0722778, 0.134495, 0.257786, 0.505806, 1.00254", \
            "0.0177833, 0.0282296, 0.0405455, 0.0562445, 0.0722343, 0.134456, 0.257832, 0.505603, 1.00212", \
            "0.0274114, 0.0378555, 0.0475222, 0.0606472, 0.0747017, 0.134467, 0.257804, 0.505578, 1.00207", \
            "0.0424477, 0.0576576, 0.0692063, 0.0796502, 0.0904325, 0.141641, 0.26025, 0.505624, 1.00132", \
            "0.0653287, 0.0879994, 0.105046, 0.120807, 0.133549, 0.179935, 0.292071, 0.523387, 1.00443", \
            "0.101963, 0.135598, 0.160691, 0.183905, 0.202451, 0.273785, 0.394869, 0.612603, 1.06034", \
            "0.164719, 0.211793, 0.246037, 0.278726, 0.308657, 0.427695, 0.604696, 0.83912, 1.24432" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0206904, 0.0282861, 0.035714, 0.0443033, 0.0528834, 0.0870697, 0.155258, 0.291609, 0.562599", \
            "0.0288311, 0.0370781, 0.044443, 0.0531384, 0.0618149, 0.0960217, 0.164264, 0.300635, 0.571517", \
            "0.0402827, 0.0527769, 0.062101, 0.071162, 0.0797766, 0.114097, 0.182391, 0.3188, 0.589523", \
            "0.0557058, 0.0747606, 0.088881, 0.102511, 0.1141, 0.150541, 0.218814, 0.35521, 0.626027", \
            "0.07586, 0.104233, 0.12586, 0.14667, 0.164164, 0.217741, 0.292153, 0.428408, 0.699071", \
            "0.102142, 0.14333, 0.174904, 0.206166, 0.232726, 0.314304, 0.424893, 0.575467, 0.845891", \
            "0.135562, 0.19357, 0.239353, 0.284534, 0.32359, 0.445679, 0.613771, 0.838852, 1.14058" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0207721, 0.0247886, 0.0325206, 0.0431053, 0.05427, 0.100499, 0.193318, 0.37701, 0.741668", \
            "0.0201998, 0.0243775, 0.0320644, 0.0428572, 0.0545491, 0.100378, 0.193372, 0.377048, 0.742471", \
            "0.029373, 0.0325534, 0.0380477, 0.046626, 0.0563977, 0.100592, 0.193283, 0.376756, 0.742475", \
            "0.0463784, 0.0505088, 0.0575952, 0.0650067, 0.0717847, 0.107, 0.193556, 0.376648, 0.742277", \
            "0.0847797, 0.0802057, 0.0898739, 0.100727, 0.110089, 0.139689, 0.208158, 0.377541, 0.741637", \
            "0.172925, 0.138147, 0.142726, 0.157937, 0.171732, 0.214851, 0.276474, 0.409302, 0.744116", \
            "0.355483, 0.30039, 0.259612, 0.252826, 0.269399, 0.334447, 0.425453, 0.548372, 0.809948" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0954635, 0.0965572, 0.0971881, 0.097638, 0.0979467, 0.0985713, 0.0990889, 0.0991329, 0.099007", \
            "0.0947476, 0.0955635, 0.0961766, 0.0967232, 0.0971062, 0.0979746, 0.0986865, 0.0988684, 0.0988383", \
            "0.0946365, 0.0949674, 0.0953451, 0.0957644, 0.0961323, 0.0971179, 0.0980393, 0.0984353, 0.0985529", \
            "0.0958562, 0.0955338, 0.0954882, 0.0955672, 0.0957099, 0.0963494, 0.0972722, 0.0978553, 0.0981636", \
            "0.100145, 0.0988976, 0.0982186, 0.09773, 0.097431, 0.0970195, 0.0971948, 0.0975756, 0.0979318", \
            "0.111371, 0.108708, 0.107033, 0.105644, 0.104622, 0.102283, 0.100481, 0.0994229, 0.0990478", \
            "0.137012, 0.132358, 0.129164, 0.126374, 0.124275, 0.11897, 0.113671, 0.109166, 0.10606" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.03625, 0.0625, 0.09375, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0545523, 0.0394245, 0.0255915, 0.0120899, 0.00359824, -0.000427692, -9.83802e-05, 8.12072e-05, 0.000148254", \
            "0.0447132, 0.0301568, 0.0175355, 0.00590376, -0.000298989, -0.00213241, -0.00162107, -0.00134388, -0.00121011", \
            "0.0413065, 0.0245464, 0.012078, 0.00174639, -0.00295315, -0.00369664, -0.00297332, -0.00254809, -0.00230762", \
            "0.0480533, 0.0272822, 0.0120847, 0.00041671, -0.00413366, -0.00478545, -0.00399228, -0.00340539, -0.00305718", \
            "0.0673893, 0.041006, 0.0217413, 0.00600846, -0.00175396, -0.00436347, -0.00407635, -0.00360766, -0.003201", \
            "0.106775, 0.0721241, 0.0460699, 0.0232915, 0.00903148, 0.000213118, -0.00121792, -0.0018274, -0.00193936", \
            "0.178914, 0.138765, 0.103873, 0.0701017, 0.0443691, 0.014747, 0.00960226, 0.00581273, 0.00349017" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.049774;
      rise_capacitance : 0.0498134;
      rise_capacitance_range (0.0497363, 0.0498251);
      fall_capacitance : 0.0497347;
      fall_capacitance_range (0.0496431, 0.0497594);
      max_transition : 1.28;
    }
  }
}
