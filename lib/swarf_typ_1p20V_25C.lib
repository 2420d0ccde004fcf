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
    cell_leakage_power : 1088.95;
    leakage_power () {
      when : "!A";
      value : 445.901;
    }
    leakage_power () {
      when : "A";
      value : 1088.95;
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
            "0.0230953, 0.0428411, 0.0667401, 0.114337, 0.19078, 0.330065, 0.615394", \
            "0.0313465, 0.05122, 0.0751575, 0.122862, 0.19913, 0.338187, 0.622982", \
            "0.0428621, 0.0684204, 0.0922556, 0.140024, 0.216458, 0.355135, 0.639301", \
            "0.0576614, 0.0960347, 0.12662, 0.174327, 0.248657, 0.386331, 0.669599", \
            "0.0756014, 0.132358, 0.178597, 0.241461, 0.311638, 0.443317, 0.719845", \
            "0.0972708, 0.178352, 0.246979, 0.339379, 0.436041, 0.573714, 0.838014", \
            "0.122217, 0.235723, 0.334131, 0.466127, 0.612678, 0.819575, 1.11852" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0152538, 0.0440866, 0.0796212, 0.149618, 0.284657, 0.560857, 1.12143", \
            "0.0188463, 0.0441289, 0.0795776, 0.149463, 0.284581, 0.560648, 1.1209", \
            "0.0289938, 0.0498838, 0.0810375, 0.149583, 0.284559, 0.560331, 1.12061", \
            "0.044308, 0.0700546, 0.0943311, 0.15327, 0.284677, 0.56031, 1.11988", \
            "0.0680454, 0.106267, 0.136231, 0.182354, 0.303242, 0.569527, 1.12077", \
            "0.103864, 0.161915, 0.207024, 0.265553, 0.384869, 0.640668, 1.16782", \
            "0.163192, 0.247655, 0.315466, 0.403841, 0.577502, 0.848092, 1.34887" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0206838, 0.0355382, 0.0526406, 0.086698, 0.154652, 0.289008, 0.551516", \
            "0.0288923, 0.0444051, 0.0615498, 0.0956662, 0.163685, 0.29792, 0.560471", \
            "0.0401987, 0.0621273, 0.0796436, 0.113802, 0.181812, 0.31603, 0.578452", \
            "0.0553903, 0.0888905, 0.114031, 0.1503, 0.218292, 0.352476, 0.615016", \
            "0.0751705, 0.125309, 0.163826, 0.217378, 0.291683, 0.425699, 0.688115", \
            "0.0997891, 0.17349, 0.231676, 0.313352, 0.424004, 0.572985, 0.834823", \
            "0.129503, 0.234711, 0.320175, 0.443266, 0.612001, 0.836516, 1.1302" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0131273, 0.0318658, 0.0552138, 0.102147, 0.193405, 0.369131, 0.730232", \
            "0.0166484, 0.0325023, 0.055335, 0.102148, 0.19329, 0.369105, 0.729629", \
            "0.0262483, 0.0388358, 0.0577619, 0.10222, 0.193143, 0.368925, 0.729856", \
            "0.041657, 0.0581929, 0.0726168, 0.108874, 0.193363, 0.369042, 0.729713", \
            "0.0683302, 0.0903911, 0.11079, 0.141687, 0.20872, 0.370041, 0.729731", \
            "0.12709, 0.142024, 0.172499, 0.216734, 0.277234, 0.40183, 0.731165", \
            "0.258547, 0.225235, 0.269877, 0.337275, 0.427197, 0.541815, 0.79785" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0938339, 0.0953968, 0.0960156, 0.0961535, 0.0956954, 0.0955456, 0.0963929", \
            "0.0929431, 0.0942935, 0.0950749, 0.0954774, 0.0952767, 0.0952833, 0.0962157", \
            "0.092549, 0.0932725, 0.0939523, 0.0945214, 0.0946004, 0.0948626, 0.0959535", \
            "0.0934238, 0.0931704, 0.0933362, 0.0936279, 0.0938167, 0.0943426, 0.0956291", \
            "0.0972632, 0.0955952, 0.094848, 0.0941847, 0.0937757, 0.0941773, 0.0955312", \
            "0.10767, 0.103835, 0.101614, 0.0991761, 0.0970031, 0.0960636, 0.0966989", \
            "0.132064, 0.124897, 0.120286, 0.114905, 0.109422, 0.105046, 0.102815" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0169191, 0.00543912, 0.00546074, 0.00583107, 0.00605392, 0.00618163, 0.00623607", \
            "0.013421, 0.00371265, 0.0041134, 0.00470837, 0.00508865, 0.0053012, 0.0054137", \
            "0.0135103, 0.0021771, 0.00269508, 0.00347804, 0.00405453, 0.00440511, 0.00459943", \
            "0.0195745, 0.00199097, 0.00193049, 0.00258168, 0.00325877, 0.00374533, 0.00405615", \
            "0.0316875, 0.00518728, 0.00319508, 0.00304307, 0.0033276, 0.00375267, 0.00408549", \
            "0.0553042, 0.0161327, 0.00929826, 0.00737499, 0.00616737, 0.00568542, 0.00561737", \
            "0.101852, 0.0469679, 0.0265098, 0.0211342, 0.0166434, 0.0133169, 0.0113316" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0407771;
      rise_capacitance : 0.040801;
      rise_capacitance_range (0.0407789, 0.0408026);
      fall_capacitance : 0.0407533;
      fall_capacitance_range (0.0407438, 0.040795);
      max_transition : 1.28;
    }
  }
}
