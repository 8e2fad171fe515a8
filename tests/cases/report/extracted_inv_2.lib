/* made-up inv_2 tables on a 4 by 3 grid around the second simulation's point */
library ("urchin_ring_cells__extracted__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);

    lu_table_template ("urchin_inv_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
        index_2 ("0.0005, 0.00435958, 0.02");
    }

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0041;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.021, 0.043, 0.101", \
                        "0.0247, 0.0485, 0.1086", \
                        "0.027, 0.0512, 0.112", \
                        "0.041, 0.066, 0.131");
                }
                cell_fall ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.012, 0.025, 0.061", \
                        "0.0147, 0.0298, 0.0686", \
                        "0.016, 0.0318, 0.072", \
                        "0.024, 0.043, 0.089");
                }
                rise_transition ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.019, 0.052, 0.171", \
                        "0.0222, 0.05595, 0.1756", \
                        "0.024, 0.0571, 0.176", \
                        "0.046, 0.075, 0.191");
                }
                fall_transition ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.011, 0.031, 0.097", \
                        "0.0147, 0.0346, 0.1021", \
                        "0.017, 0.0354, 0.103", \
                        "0.038, 0.052, 0.118");
                }
            }
        }
    }
}
