library (kit_one_state) {
  leakage_power_unit : "1pW";
  cell (sg13g2_inv_8) {
    cell_leakage_power : 503.8;
    leakage_power () {
      value : 348.3;
      when : "!A&Y";
    }
  }
}
