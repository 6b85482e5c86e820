/* made-up inv_8 with internal_power and leakage_power, for the readers of tests/test_power.py */
library (x) {
    time_unit : "1ns";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions (tt_025C_1v80) {
        voltage : 1.8;
    }
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_derate_from_library : 1.0;
    power_lut_template (p) {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (sky130_fd_sc_hd__inv_8) {
        leakage_power () {
            when : "!A";
            value : 0.0277;
        }
        leakage_power () {
            when : "A";
            value : 0.0477;
        }
        pin (A) {
            capacitance : 0.016;
        }
        pin (Y) {
            internal_power () {
                related_pin : "A";
                ${rise} (p) {
                    index_1 ("0.01, 0.02");
                    index_2 ("0.0005, 0.001");
                    values ("0.0365, 0.0367", "0.0362, 0.0364");
                }
                ${fall} (p) {
                    index_1 ("0.01, 0.02");
                    index_2 ("0.0005, 0.001");
                    values ("-0.0159, -0.0156", "-0.0169, -0.0141");
                }
            }
        }
    }
}
