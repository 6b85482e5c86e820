            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                when : "${when}";
                ${kind} (t) {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("1, 2", "3, 4");
                }
            }
