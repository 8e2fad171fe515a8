/* made-up inv_2 tables on a 4 by 3 grid around the second simulation's point */
library ("urchin_ring_cells__plain__tt_025C_1v80") {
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
                    values ("0.018, 0.039, 0.095", \
                        "0.0212, 0.0442, 0.1021", \
                        "0.023, 0.0466, 0.105", \
                        "0.036, 0.061, 0.124");
                }
                cell_fall ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.01, 0.022, 0.057", \
                        "0.0122, 0.02705, 0.0636", \
                        "0.013, 0.0293, 0.066", \
                        "0.021, 0.039, 0.083");
                }
                rise_transition ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.017, 0.049, 0.165", \
                        "0.0197, 0.05255, 0.1691", \
                        "0.021, 0.0533, 0.169", \
                        "0.043, 0.071, 0.185");
                }
                fall_transition ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.2");
                    index_2 ("0.0005, 0.00435958, 0.02");
                    values ("0.01, 0.029, 0.093", \
                        "0.0132, 0.03245, 0.0976", \
                        "0.015, 0.0331, 0.098", \
                        "0.035, 0.049, 0.112");
                }
            }
        }
    }
}
