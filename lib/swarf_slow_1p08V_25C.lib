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
    cell_leakage_power : 67.1395;
    leakage_power () {
      when : "!A";
      value : 62.3062;
    }
    leakage_power () {
      when : "A";
      value : 67.1395;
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
            "0.0319623, 0.0627614, 0.100713, 0.17771, 0.322556, 0.566631, 1.06396", \
            "0.0414942, 0.0723132, 0.110368, 0.187517, 0.332316, 0.576452, 1.07364", \
            "0.0603971, 0.0917881, 0.129891, 0.207185, 0.351973, 0.596228, 1.09307", \
            "0.0885523, 0.131385, 0.169521, 0.246847, 0.39154, 0.635959, 1.13218", \
            "0.128807, 0.196352, 0.248166, 0.326709, 0.46908, 0.711613, 1.20629", \
            "0.183541, 0.290669, 0.372436, 0.482823, 0.622816, 0.855024, 1.33937", \
            "0.253291, 0.422349, 0.552279, 0.725865, 0.920653, 1.15901, 1.62094" \
          );
        }
        rise_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0229277, 0.0680418, 0.12403, 0.234208, 0.45052, 0.88172, 1.74755", \
            "0.023366, 0.0679727, 0.123964, 0.234189, 0.450536, 0.881681, 1.74727", \
            "0.0300322, 0.068446, 0.123869, 0.234181, 0.450474, 0.881692, 1.74735", \
            "0.0483393, 0.0791402, 0.1269, 0.234196, 0.450449, 0.881503, 1.74753", \
            "0.0781765, 0.116306, 0.152766, 0.242563, 0.450439, 0.881679, 1.74715", \
            "0.127903, 0.185562, 0.230737, 0.29879, 0.476637, 0.889669, 1.74758", \
            "0.207184, 0.300358, 0.368363, 0.455813, 0.614018, 0.997234, 1.79414" \
          );
        }
        cell_fall (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.028589, 0.05198, 0.0791254, 0.133136, 0.241051, 0.456877, 0.88685", \
            "0.0383803, 0.0619244, 0.0891351, 0.143256, 0.25121, 0.467075, 0.89699", \
            "0.0568242, 0.0820953, 0.109377, 0.163559, 0.271591, 0.487475, 0.917322", \
            "0.0849697, 0.121661, 0.150219, 0.204423, 0.312507, 0.528408, 0.95811", \
            "0.125744, 0.184611, 0.227318, 0.286662, 0.394628, 0.610474, 1.04017", \
            "0.182791, 0.278087, 0.346163, 0.437607, 0.559633, 0.775197, 1.20453", \
            "0.257911, 0.411942, 0.521887, 0.667911, 0.857524, 1.1057, 1.53445" \
          );
        }
        fall_transition (sw_bnd_inv_x8_timing) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0175353, 0.0478115, 0.0835279, 0.155305, 0.298942, 0.584796, 1.14729", \
            "0.0182377, 0.0478281, 0.0836051, 0.15525, 0.298887, 0.584775, 1.14716", \
            "0.0255308, 0.0493296, 0.0836817, 0.155263, 0.298925, 0.584547, 1.14717", \
            "0.0420471, 0.060918, 0.0887222, 0.155336, 0.298948, 0.584635, 1.147", \
            "0.0706588, 0.0967872, 0.117544, 0.16881, 0.299432, 0.584466, 1.14704", \
            "0.119191, 0.158779, 0.188706, 0.231791, 0.330299, 0.586951, 1.14711", \
            "0.199971, 0.264446, 0.309247, 0.371831, 0.461199, 0.65185, 1.15247" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0726368, 0.0737904, 0.0742725, 0.0747365, 0.0746717, 0.0742721, 0.0731945", \
            "0.0719624, 0.073234, 0.07388, 0.074497, 0.074548, 0.0741906, 0.0731593", \
            "0.0713671, 0.0725133, 0.0732714, 0.0740641, 0.0743077, 0.0740492, 0.0730772", \
            "0.0709017, 0.0717704, 0.072488, 0.073391, 0.0738781, 0.0737811, 0.0729329", \
            "0.0706891, 0.0712077, 0.0717445, 0.0725633, 0.0732497, 0.0733612, 0.0727097", \
            "0.071014, 0.0710885, 0.071356, 0.0718901, 0.0725553, 0.072814, 0.0724254", \
            "0.0725133, 0.0719417, 0.071801, 0.0718701, 0.0721845, 0.0723523, 0.0721457" \
          );
        }
        fall_power (sw_bnd_inv_x8_energy) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28");
          index_2 ("0.01, 0.0625, 0.125, 0.25, 0.5, 1, 2");
          values ( \
            "0.0294942, 0.0135228, 0.00671082, 0.00621978, 0.00633028, 0.00639944, 0.00641631", \
            "0.0260275, 0.0113851, 0.0058003, 0.00559039, 0.00578097, 0.00588665, 0.00593538", \
            "0.0222121, 0.00892231, 0.00461188, 0.00472622, 0.00505126, 0.00523444, 0.00532231", \
            "0.0207685, 0.00673851, 0.00333, 0.00371393, 0.00422341, 0.00453946, 0.00470458", \
            "0.0237045, 0.00589445, 0.00219518, 0.00266591, 0.00334767, 0.00384477, 0.00414327", \
            "0.0303291, 0.00788348, 0.00167745, 0.00179159, 0.00247344, 0.00312432, 0.00359717", \
            "0.0411054, 0.0125332, 0.00234765, 0.00157486, 0.00192101, 0.00250097, 0.00308957" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0378394;
      rise_capacitance : 0.037877;
      rise_capacitance_range (0.0378043, 0.0378982);
      fall_capacitance : 0.0378017;
      fall_capacitance_range (0.0377047, 0.0378333);
      max_transition : 1.28;
    }
  }
}
