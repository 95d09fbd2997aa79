/* ----------------------------------------------------------------------
 * kit_small_tt_025C_1v80.lib  Kit-form header with a 2 x 2 index
 * ---------------------------------------------------------------------- */
library ("sd_kitsmall_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0500000000, 0.0600000000");
                    index_2("0.0050000000, 0.0060000000");
                    values("0.05, 0.06", \
                        "0.06, 0.07");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
