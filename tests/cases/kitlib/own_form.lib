library (sd_lo_10y) {
  /*
   * Corner lo_10y at 27 C.
   * A cell (sd_note) { in a note stays a note }.
   */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  default_max_transition : 1.5;
  voltage_map (VDDL, 1.2);
  voltage_map (VDDH, 1.8);
  voltage_map (VSS, 0);
  operating_conditions (hd_lo_10y) {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : hd_lo_10y;
  lu_table_template (sd_inv_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.5");
    index_2 ("0.0005, 0.005, 0.05");
  }
  cell (sd_inv) {
    area : 3.7536;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : A;
        cell_rise (sd_inv_delay) {
          values ( \
            "0.01, 0.02, 0.03", \
            "0.04, 0.05, 0.06", \
            "0.07, 0.08, 0.09" \
          );
        }
      }
    }
  }
}
