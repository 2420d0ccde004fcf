library ({name}) {{
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.08;
  cell (sw_bnd_inv_x8) {{
    area : 290.304;
    leakage_power () {{
      when : "A";
      value : 1000;
    }}
    pin (Y) {{
      direction : output;
      function : "{function}";
      timing () {{
        related_pin : "A";
        cell_rise (constant) {{
          index_1 ("0.02, 0.16");
          index_2 ("0.1, 2");
          values ("{rise}, {rise}", "{rise}, {rise}");
        }}
        rise_transition (constant) {{
          index_1 ("0.02, 0.16");
          index_2 ("0.1, 2");
          values ("0.2, 0.2", "0.2, 0.2");
        }}
        cell_fall (constant) {{
          index_1 ("0.02, 0.16");
          index_2 ("0.1, 2");
          values ("{fall}, {fall}", "{fall}, {fall}");
        }}
        fall_transition (constant) {{
          index_1 ("0.02, 0.16");
          index_2 ("0.1, 2");
          values ("0.2, 0.2", "0.2, 0.2");
        }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (constant) {{
          index_1 ("0.02, 0.16");
          index_2 ("0.1, 2");
          values ("0.1, 0.1", "0.1, 0.1");
        }}
        fall_power (constant) {{
          index_1 ("0.02, 0.16");
          index_2 ("0.1, 2");
          values ("0.1, 0.1", "0.1, 0.1");
        }}
      }}
    }}
    pin (A) {{
      direction : input;
      rise_capacitance : 0.04;
      fall_capacitance : 0.04;
    }}
  }}
}}
