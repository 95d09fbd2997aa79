library ("sd_derated") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    voltage_map("VPWR", 1.6);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_rise : 70.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.6;
}
