/* urchin_vco__tt_027C_1v80: written by urchin macro --corner tt_027C_1v80 from the project's own ngspice runs of netlist/urchin_vco.spice at VCTRL 0.9 V */
library ("urchin_vco__tt_027C_1v80") {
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
    nom_temperature : 27;
    nom_voltage : 1.8;
    operating_conditions ("tt_027C_1v80") {
        process : 1;
        temperature : 27;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_027C_1v80";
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
            capacitance : 0.002044403;
            rise_capacitance : 0.002057686;
            fall_capacitance : 0.00203112;
            max_transition : 1.5;
        }
        pin ("VCTRL") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.03060999;
            rise_capacitance : 0.03058165;
            fall_capacitance : 0.03063833;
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
                    values ("0.5958645, 0.5993991, 0.6077984, 0.6255998, 0.6665366, 0.7662425", \
                        "0.6000013, 0.6035398, 0.6119364, 0.6297397, 0.670676, 0.7703819", \
                        "0.6100847, 0.6136234, 0.6220198, 0.6398231, 0.6807594, 0.7804654", \
                        "0.6313797, 0.6349159, 0.6433131, 0.661116, 0.702053, 0.8017588", \
                        "0.6604532, 0.6639885, 0.672388, 0.6901893, 0.731126, 0.8308319", \
                        "0.6913306, 0.6948711, 0.7032653, 0.7210687, 0.7620055, 0.8617114", \
                        "0.7034371, 0.7069675, 0.7153536, 0.733133, 0.774045, 0.8737497");
                }
                fall_transition ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("0.01246062, 0.01478022, 0.0203105, 0.03404368, 0.07675277, 0.2017039", \
                        "0.01245655, 0.01477792, 0.02031408, 0.03404777, 0.07675376, 0.2017044", \
                        "0.01245732, 0.0147775, 0.02031427, 0.03404805, 0.07675386, 0.2017044", \
                        "0.01245968, 0.0147734, 0.02030785, 0.03404853, 0.07675368, 0.2017044", \
                        "0.01246015, 0.01478063, 0.02031028, 0.03404269, 0.07675252, 0.2017038", \
                        "0.01246188, 0.01476914, 0.02031393, 0.0340503, 0.0767546, 0.2017047", \
                        "0.01244222, 0.01475421, 0.02027507, 0.03400498, 0.07672603, 0.2017046");
                }
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("1.153661, 1.157789, 1.167183, 1.187007, 1.238422, 1.372521", \
                        "1.157802, 1.161928, 1.171329, 1.191153, 1.242568, 1.37666", \
                        "1.167885, 1.172011, 1.181412, 1.201236, 1.252651, 1.386744", \
                        "1.189176, 1.193303, 1.202705, 1.222527, 1.273944, 1.408035", \
                        "1.218241, 1.222369, 1.231768, 1.251592, 1.303008, 1.4371", \
                        "1.249099, 1.253225, 1.262627, 1.28245, 1.333866, 1.467957", \
                        "1.255896, 1.260018, 1.269406, 1.289198, 1.340597, 1.474462");
                }
                rise_transition ("urchin_vco_en_out") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.00520193, 0.0167788, 0.0541202, 0.1564141");
                    values ("0.01582562, 0.01841832, 0.0247031, 0.04337493, 0.1121627, 0.3112035", \
                        "0.0158179, 0.0184082, 0.02470479, 0.04337584, 0.1121617, 0.3112036", \
                        "0.01581698, 0.01840723, 0.02470459, 0.04337601, 0.1121616, 0.3112036", \
                        "0.0158182, 0.01841625, 0.02469498, 0.04337336, 0.1121627, 0.3112031", \
                        "0.01582557, 0.01841767, 0.02470401, 0.04337499, 0.1121626, 0.3112035", \
                        "0.01580508, 0.01841048, 0.02469936, 0.04337693, 0.1121615, 0.3112035", \
                        "0.01578235, 0.0183886, 0.02467875, 0.04336358, 0.1121581, 0.3112097");
                }
            }
        }
    }
}
