/* small typical-corner library for the reader tests, values made up */
library ("case_tt_027C_1v75") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    default_max_transition : 1.2;
    default_operating_conditions : "case_typical";
    operating_conditions ("case_typical") {
        voltage : 1.75;
        process : 1.0;
        temperature : 27.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_first_3x3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    // supplies
    voltage_map("VPWR", 1.75);
    voltage_map("VGND", 0.0);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 27.0;
    nom_voltage : 1.75;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;

    cell ("case_inv") {
        area : 2.5;
        cell_footprint : "case_inv";
        /* a brace in a comment } and one in a string below */
        cell_description : "inverter {";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.02, 0.1, 0.4");
                    index_2("0.001, 0.01, 0.05");
                    values("0.11, 0.12, 0.13", \
                           "0.21, 0.22, 0.23", \
                           "0.31, 0.32, 0.33");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.02, 0.1, 0.4");
                    index_2("0.001, 0.01, 0.05");
                    values("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.02, 0.1, 0.4");
                    index_2("0.001, 0.01, 0.05");
                    values("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.02, 0.1, 0.4");
                    index_2("0.001, 0.01, 0.05");
                    values("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
                }
            }
        }
    }

    cell ("case_nand") {
        area : 3.125;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0.03, 0.2, 0.6");
                    index_2("0.002, 0.02, 0.08");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.03, 0.2, 0.6");
                    index_2("0.002, 0.02, 0.08");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
            timing () {
                related_pin : "B";
                cell_fall ("delay_3x3") {
                    index_1("0.03, 0.2, 0.6");
                    index_2("0.002, 0.02, 0.08");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.03, 0.2, 0.6");
                    index_2("0.002, 0.02, 0.08");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }

    cell ("case_tap") {
        area : 1.0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
    }
}
