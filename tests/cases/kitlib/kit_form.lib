library ("sd_kitform_tt") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt") {
        voltage : 1.6000000000;
        process : 2.0000000000;
        temperature : 100.00000000;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    /* A commented cell ("sd_ghost") { stays out of the header } */
    voltage_map("VGND", 0.0000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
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
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("sd_two_arcs") {
        area : 3.7500000000;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) + (!B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.1, 0.2, 0.3", \
                        "0.4, 0.5, 0.6", \
                        "0.7, 0.8, 0.9");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06", \
                        "0.07, 0.08, 0.09");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06", \
                        "0.07, 0.08, 0.09");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
            timing () {
                fall_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06", \
                        "0.07, 0.08, 0.09");
                }
                related_pin : "B";
                rise_transition ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0500000000");
                    values("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06", \
                        "0.07, 0.08, 0.09");
                }
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("sd_two_arcs_2") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.01, 0.02, 0.03", \
                        "0.04, 0.05, 0.06", \
                        "0.07, 0.08, 0.09");
                }
                related_pin : "A";
            }
        }
    }

    cell ("sd_tap") {
        area : 0.4600000000;
    }
}
