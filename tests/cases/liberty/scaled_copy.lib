library (x) {
    cell (c) {
        pin (A) {
            receiver_capacitance () {
                receiver_capacitance1_rise (t) {
                    values ("0.001, 0.002");
                }
            }
        }
        pin (Y) {
            timing () {
                cell_rise (t) {
                    index_1 ("0.01, 0.1");
                    values ("0.1, 0.2", \
                        "0.3, 0.4");
                }
                rise_transition (t) {
                    values ("0.05, 0.06");
                }
                receiver_capacitance1_rise (t) {
                    values ("0.001, 0.002");
                }
                output_current_rise () {
                    vector (ccs) {
                        index_1 ("0.01");
                        values ("1.5, 2.5");
                    }
                }
            }
        }
    }
}
