library ("between_tt_n40C_0v40") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_2_3") {
                    index_1 ("1.0, 3.0");
                    index_2 ("0.1, 0.2, 0.4");
                    values ("2.0, 3.0, 5.0", "4.0, 7.0, 13.0");
                }
                cell_rise ("del_1_2_3") {
                    index_1 ("1.0, 3.0");
                    index_2 ("0.1, 0.2, 0.4");
                    values ("20.0, 30.0, 50.0", "40.0, 70.0, 130.0");
                }
                fall_transition ("del_1_2_3") {
                    index_1 ("1.0, 3.0");
                    index_2 ("0.1, 0.2, 0.4");
                    values ("1.0, 2.0, 4.0", "2.0, 3.0, 6.0");
                }
                rise_transition ("del_1_2_3") {
                    index_1 ("1.0, 3.0");
                    index_2 ("0.1, 0.2, 0.4");
                    values ("10.0, 20.0, 40.0", "20.0, 30.0, 60.0");
                }
            }
        }
    }
}
