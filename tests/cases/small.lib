library ("small_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    slew_derate_from_library : 1.0;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25.0;
    }
    cell ("small_inv") {
        area : 1.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("small_inv_2") {
        /* A brace in a comment } and one in a string below must not end the group. */
        area : 2.5;
        cell_footprint : "small_inv}";
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("small_buf") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.001;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
