/* fit_inv.lib  Two-by-two sd_inv tables for the method B reader tests */
library (fit_inv) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (sd_inv_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.002");
  }
  cell (sd_inv) {
    leakage_power () {
      when : "!A";
      value : 0.0213;
    }
    leakage_power () {
      when : "A";
      value : 79.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00165;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (sd_inv_delay) {
          values ("0.011, 0.012", "0.013, 0.014");
        }
        cell_fall (sd_inv_delay) {
          values ("0.021, 0.022", "0.023, 0.024");
        }
        rise_transition (sd_inv_delay) {
          values ("0.031, 0.032", "0.033, 0.034");
        }
        fall_transition (sd_inv_delay) {
          values ("0.041, 0.042", "0.043, 0.044");
        }
      }
    }
  }
}
