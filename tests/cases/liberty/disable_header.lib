library (x) {
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    lu_table_template (t) {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (sky130_fd_sc_hd__ebufn_2) {
        pin (Z) {
            capacitance : 0.003;
