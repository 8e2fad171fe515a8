/* urchin_vco__tt_025C_1v80: written by urchin macro --corner tt_025C_1v80 from the project's own ngspice runs of netlist/urchin_vco.spice at VCTRL 0.9 V */
library ("urchin_vco__tt_025C_1v80") {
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);

    lu_table_template ("urchin_vco_en_out") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
    }

    cell ("urchin_vco") {
        /* area: lower bound, no layout exists: the kit areas of the two kit cells plus the gate area W x L of every sky130_fd_pr device */
        area : 21.2997;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pin ("EN") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002043023;
            rise_capacitance : 0.002055962;
            fall_capacitance : 0.002030084;
            max_transition : 1.5;
        }
        pin ("VCTRL") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.03061905;
            rise_capacitance : 0.03058881;
            fall_capacitance : 0.03064929;
        }
        pin ("OUT") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1564141;
            max_transition : 1.5;
            timing () {
                related_pin : "EN";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("0.5970341, 0.6005737, 0.6089636, 0.6267254, 0.6675563, 0.7669743", \
                        "0.6011836, 0.6047273, 0.613113, 0.6308758, 0.6717067, 0.7711249", \
                        "0.6112879, 0.6148295, 0.6232155, 0.6409783, 0.6818094, 0.7812275", \
                        "0.6326052, 0.6361426, 0.644534, 0.6622946, 0.7031258, 0.8025437", \
                        "0.6617264, 0.6652685, 0.6736562, 0.691419, 0.7322497, 0.8316677", \
                        "0.692709, 0.6962466, 0.7046372, 0.7223984, 0.7632297, 0.8626477", \
                        "0.7047888, 0.7083253, 0.7167015, 0.7344413, 0.775247, 0.8746639");
                }
                fall_transition ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("0.01245933, 0.01477593, 0.02028455, 0.03396618, 0.07653667, 0.2010695", \
                        "0.01246347, 0.01476664, 0.02028711, 0.0339718, 0.07653604, 0.2010696", \
                        "0.01246321, 0.01476536, 0.02028689, 0.03397213, 0.0765363, 0.2010696", \
                        "0.01246198, 0.01477648, 0.02028209, 0.03396696, 0.07653689, 0.2010692", \
                        "0.01246102, 0.014772, 0.02028696, 0.03396995, 0.07653584, 0.2010696", \
                        "0.01246215, 0.01477394, 0.02028125, 0.03396959, 0.07653669, 0.2010689", \
                        "0.01243828, 0.01475036, 0.02025211, 0.03392543, 0.0765093, 0.2010694");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("1.156103, 1.160229, 1.169621, 1.189437, 1.240911, 1.375335", \
                        "1.160258, 1.164385, 1.173778, 1.193587, 1.245067, 1.379492", \
                        "1.170354, 1.174481, 1.183874, 1.203689, 1.255163, 1.389588", \
                        "1.191672, 1.195798, 1.205189, 1.225005, 1.276478, 1.410903", \
                        "1.220797, 1.224924, 1.234316, 1.254132, 1.305605, 1.44003", \
                        "1.251735, 1.255861, 1.265252, 1.285068, 1.336542, 1.470965", \
                        "1.258521, 1.262644, 1.272021, 1.291806, 1.343263, 1.477469");
                }
                rise_transition ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("0.01580236, 0.01838586, 0.02465819, 0.04335502, 0.1122575, 0.3115486", \
                        "0.01580785, 0.0183934, 0.02465536, 0.04335302, 0.1122583, 0.3115489", \
                        "0.01581009, 0.01839368, 0.0246546, 0.04335244, 0.1122583, 0.3115489", \
                        "0.01581205, 0.01838674, 0.02466191, 0.04335391, 0.1122567, 0.3115483", \
                        "0.01579452, 0.01839222, 0.02465753, 0.04335449, 0.1122579, 0.3115488", \
                        "0.01581925, 0.01839476, 0.02466211, 0.0433525, 0.1122577, 0.3115486", \
                        "0.01579407, 0.01837256, 0.02464207, 0.04333952, 0.1122544, 0.3115545");
                }
            }
        }
    }
}
