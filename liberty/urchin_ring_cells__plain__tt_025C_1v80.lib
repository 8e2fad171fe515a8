/* urchin_ring_cells__plain__tt_025C_1v80: written by urchin cells --netlist plain --corner tt_025C_1v80 from the project's own ngspice runs of the kit's plain netlists */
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
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
        index_2 ("0.0005, 0.00147641, 0.002917995, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.0751269, 0.112242, 0.2218365, 0.331431");
    }

    lu_table_template ("urchin_inv_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
        index_2 ("0.0005, 0.00178511, 0.00637323, 0.01046838, 0.01456352, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
    }

    lu_table_template ("urchin_buf_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2 ("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
    }

    lu_table_template ("urchin_clkbuf_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
        index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
    }

    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00411142;
            rise_capacitance : 0.004113289;
            fall_capacitance : 0.004109551;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.331431;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002917995, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values ("0.01500775, 0.01928649, 0.02528212, 0.03104888, 0.03932844, 0.04745152, 0.06346604, 0.08686351, 0.1101405, 0.1565525, 0.2932873, 0.4299081, 0.8332032, 1.23646", \
"0.02092755, 0.02488377, 0.03063834, 0.03630678, 0.0445603, 0.05271403, 0.06883016, 0.09236315, 0.1157385, 0.1622744, 0.299172, 0.4358574, 0.8392223, 1.242504", \
"0.03174947, 0.03764549, 0.04442153, 0.0498892, 0.05795749, 0.06600867, 0.08204835, 0.1055984, 0.1290349, 0.1757004, 0.31282, 0.4496088, 0.8531098, 1.256444", \
"0.04893386, 0.05841128, 0.06916844, 0.07789951, 0.08870874, 0.09798052, 0.114053, 0.1373911, 0.1607282, 0.2073456, 0.3445952, 0.4815146, 0.8851774, 1.288603", \
"0.06412291, 0.07674774, 0.09111619, 0.1027503, 0.1170771, 0.1292789, 0.1498569, 0.1748087, 0.197999, 0.2444426, 0.3815571, 0.5184959, 0.9222829, 1.325735", \
"0.07721452, 0.09232402, 0.1096641, 0.1237463, 0.1410841, 0.1558206, 0.1805726, 0.2104029, 0.2355906, 0.281865, 0.4187589, 0.5556444, 0.9594526, 1.362958", \
"0.1038259, 0.1232037, 0.1458614, 0.1644799, 0.1875386, 0.2071761, 0.2401137, 0.2795822, 0.312632, 0.3677453, 0.5050589, 0.6417076, 1.045355, 1.448869", \
"0.1279737, 0.1505287, 0.1772173, 0.1993746, 0.227026, 0.2506921, 0.2904953, 0.338196, 0.3780414, 0.4441512, 0.5918088, 0.7281765, 1.131502, 1.534945", \
"0.1541921, 0.1796891, 0.2101198, 0.2355952, 0.2676257, 0.2952051, 0.3418083, 0.3978168, 0.4446054, 0.5220604, 0.6912382, 0.8281659, 1.231034, 1.634319", \
"0.1793346, 0.2072964, 0.2408647, 0.2691275, 0.3048648, 0.3357974, 0.3883228, 0.4517003, 0.5047261, 0.5924733, 0.7833, 0.9283803, 1.330772, 1.733843", \
"0.227631, 0.2596247, 0.2983529, 0.3311983, 0.3730462, 0.4095464, 0.472048, 0.5481036, 0.6120462, 0.7180639, 0.9479439, 1.120581, 1.530732, 1.933304");
                }
                cell_fall ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002917995, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values ("0.009279898, 0.01117284, 0.01377359, 0.0162523, 0.01980879, 0.0233069, 0.03022984, 0.04038292, 0.05050663, 0.07072182, 0.1303474, 0.1899499, 0.3659211, 0.5418858", \
"0.01234849, 0.01515476, 0.01837312, 0.02094702, 0.02453842, 0.02807028, 0.0350428, 0.04523858, 0.05538563, 0.07562437, 0.1352784, 0.1948915, 0.3708736, 0.5468421", \
"0.01563349, 0.02005044, 0.02514397, 0.02930554, 0.03446314, 0.03887959, 0.04635281, 0.05656287, 0.06672861, 0.08699659, 0.1466806, 0.2063007, 0.3822981, 0.5582726", \
"0.01767711, 0.02470012, 0.0327773, 0.03937711, 0.04755919, 0.05455493, 0.06636743, 0.08066231, 0.09274091, 0.1134852, 0.173111, 0.2327214, 0.4086765, 0.5846507", \
"0.01653705, 0.0258503, 0.03655222, 0.0452875, 0.05610485, 0.06534643, 0.08093434, 0.09974897, 0.1155896, 0.1420958, 0.2037885, 0.2633124, 0.4392034, 0.6151135", \
"0.01368104, 0.02490171, 0.03779802, 0.04832348, 0.06135378, 0.07248006, 0.09123097, 0.1138355, 0.132839, 0.1645564, 0.2346739, 0.2940489, 0.4697924, 0.645663", \
"0.003805592, 0.01863048, 0.03567755, 0.04960459, 0.06685681, 0.08159056, 0.106408, 0.1362858, 0.1613586, 0.2030995, 0.2947956, 0.3645739, 0.5405742, 0.7162467", \
"-0.008522982, 0.009219732, 0.02966983, 0.04640211, 0.06715193, 0.08488616, 0.1147695, 0.150742, 0.1809087, 0.2310698, 0.3409243, 0.4241725, 0.6117275, 0.7870775", \
"-0.02439374, -0.00382123, 0.01997253, 0.03948074, 0.06370741, 0.08443693, 0.1194013, 0.1615114, 0.1968202, 0.2554947, 0.3837374, 0.4806306, 0.6936502, 0.869024", \
"-0.04139906, -0.01837995, 0.00833356, 0.03028286, 0.0575816, 0.08096498, 0.1204444, 0.1680336, 0.2079516, 0.2742713, 0.4190472, 0.5282302, 0.7675612, 0.9512801", \
"-0.07752197, -0.05040276, -0.01871097, 0.007437329, 0.04005188, 0.06804928, 0.1154126, 0.1726129, 0.2206451, 0.3004784, 0.4745892, 0.6055931, 0.8916631, 1.108469");
                }
                rise_transition ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002917995, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values ("0.00865997, 0.01379055, 0.02136148, 0.02892911, 0.04009668, 0.05126188, 0.07358948, 0.1065508, 0.1395104, 0.2054276, 0.400066, 0.5947029, 1.169427, 1.744159", \
"0.009440771, 0.01382961, 0.02136157, 0.02892904, 0.04009696, 0.05126236, 0.07358977, 0.1065511, 0.1395104, 0.2054296, 0.4000669, 0.5947034, 1.169429, 1.744159", \
"0.01553942, 0.01933682, 0.02460969, 0.03077525, 0.04073594, 0.05131203, 0.07358984, 0.1065508, 0.1395112, 0.2054293, 0.4000683, 0.5947062, 1.169429, 1.744159", \
"0.02536388, 0.03148291, 0.0385768, 0.04456402, 0.05192136, 0.06002636, 0.07824483, 0.1079707, 0.1396254, 0.2054296, 0.4000666, 0.5947079, 1.169432, 1.744161", \
"0.03462249, 0.0427565, 0.05185786, 0.0592816, 0.06864609, 0.07690941, 0.09188539, 0.1173526, 0.1455476, 0.2065914, 0.4000669, 0.5947076, 1.169436, 1.744172", \
"0.0424083, 0.05237381, 0.06342637, 0.0722803, 0.08323417, 0.09271527, 0.1092307, 0.1315426, 0.1567652, 0.2129908, 0.4000694, 0.5947054, 1.169432, 1.744172", \
"0.05742863, 0.0707675, 0.08580266, 0.09776618, 0.1122821, 0.1245462, 0.1452609, 0.1708428, 0.193128, 0.2401798, 0.4076197, 0.594855, 1.169437, 1.74417", \
"0.07044296, 0.08623841, 0.1044905, 0.1191754, 0.1369837, 0.1519077, 0.1767323, 0.2066747, 0.232322, 0.2771205, 0.4278879, 0.6029361, 1.169438, 1.744173", \
"0.08423722, 0.1021677, 0.1233803, 0.1407215, 0.1619139, 0.1796841, 0.2090423, 0.2439073, 0.2732501, 0.323275, 0.4609271, 0.6233519, 1.169438, 1.744172", \
"0.09730252, 0.1168988, 0.140502, 0.1600754, 0.1842313, 0.20459, 0.2382112, 0.277841, 0.3108158, 0.3662007, 0.5009018, 0.6519812, 1.174286, 1.744169", \
"0.1222307, 0.1442972, 0.171589, 0.1947132, 0.2237659, 0.2485801, 0.2898695, 0.3384463, 0.3784295, 0.4443338, 0.5923769, 0.7258381, 1.205147, 1.747741");
                }
                fall_transition ("urchin_inv_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00147641, 0.002917995, 0.00435958, 0.006487935, 0.00861629, 0.012873, 0.0191577, 0.0254424, 0.0380118, 0.0751269, 0.112242, 0.2218365, 0.331431");
                    values ("0.003562094, 0.005473447, 0.008517521, 0.01156322, 0.01605845, 0.02055448, 0.02954583, 0.04281875, 0.05609323, 0.08264047, 0.1610293, 0.2394181, 0.4708865, 0.7023568", \
"0.00586517, 0.00773513, 0.009889796, 0.01237271, 0.01637998, 0.02062187, 0.02954503, 0.04282159, 0.05609625, 0.08264352, 0.1610298, 0.2394186, 0.4708872, 0.7023578", \
"0.01001622, 0.01276575, 0.01597164, 0.01866519, 0.02210657, 0.02521299, 0.03229166, 0.04393231, 0.0563879, 0.08264487, 0.1610345, 0.2394306, 0.470891, 0.702362", \
"0.01770528, 0.02204959, 0.02693579, 0.03092287, 0.03591902, 0.04026544, 0.0477937, 0.05720203, 0.0666778, 0.08819033, 0.1611737, 0.2394369, 0.4709128, 0.7023821", \
"0.02508097, 0.03087225, 0.03731607, 0.04251158, 0.04894399, 0.05447734, 0.06394615, 0.07566952, 0.08581262, 0.1039761, 0.1677244, 0.2405318, 0.4709159, 0.7024049", \
"0.03169757, 0.03868811, 0.04644866, 0.05268051, 0.06035362, 0.06691485, 0.07806635, 0.09175342, 0.1035096, 0.1237019, 0.1804445, 0.2474981, 0.4709013, 0.7024143", \
"0.04546853, 0.05466596, 0.06492759, 0.07315815, 0.08324996, 0.09183035, 0.1062964, 0.1238573, 0.138791, 0.1641466, 0.2223409, 0.2782096, 0.4782877, 0.7024026", \
"0.05805355, 0.06902794, 0.0813415, 0.09123565, 0.1033638, 0.1136588, 0.1309583, 0.151844, 0.1695038, 0.199294, 0.2668697, 0.3207383, 0.5005692, 0.7099546", \
"0.07167035, 0.08437524, 0.09872664, 0.1102893, 0.1244725, 0.136503, 0.1566877, 0.1809746, 0.201433, 0.2357738, 0.3129692, 0.3735898, 0.53778, 0.7320578", \
"0.08468715, 0.09886197, 0.1150043, 0.1280496, 0.1440686, 0.1576602, 0.1804464, 0.2078154, 0.2308105, 0.2692863, 0.3552169, 0.422225, 0.5833751, 0.7639285", \
"0.1095903, 0.1261549, 0.1453532, 0.1609822, 0.1802302, 0.1965792, 0.223985, 0.2568468, 0.2843811, 0.330267, 0.4318917, 0.5103451, 0.6889143, 0.8475321");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608;
        cell_footprint : "sky130_fd_sc_hd__inv";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.01644568;
            rise_capacitance : 0.01645316;
            fall_capacitance : 0.01643821;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 1.03547;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("urchin_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01046838, 0.01456352, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.01329252, 0.01476492, 0.01978492, 0.0240537, 0.02819501, 0.03624131, 0.04326547, 0.05020355, 0.06393465, 0.09113385, 0.1393846, 0.187509, 0.283643, 0.455139, 0.6265926, 0.9694635", \
"0.01939463, 0.02070905, 0.02535431, 0.02944503, 0.03348979, 0.04147307, 0.04850886, 0.05548269, 0.06930286, 0.09665248, 0.1450663, 0.1932855, 0.289521, 0.4610961, 0.632587, 0.9754931", \
"0.02894419, 0.03137229, 0.03826125, 0.04313615, 0.04716453, 0.05492797, 0.06184891, 0.06875474, 0.08252053, 0.1098986, 0.1584476, 0.206777, 0.3031488, 0.4748619, 0.6464247, 0.9894029", \
"0.04439816, 0.04832512, 0.05939542, 0.06713185, 0.07373246, 0.08486985, 0.09333804, 0.1008992, 0.1145191, 0.1416669, 0.1900981, 0.2384405, 0.3349194, 0.5067745, 0.6784115, 1.021507", \
"0.05812441, 0.06331541, 0.07806241, 0.08839776, 0.09720391, 0.112001, 0.1231811, 0.1331015, 0.1504081, 0.1790528, 0.2272445, 0.2754745, 0.3718852, 0.5437669, 0.7154676, 1.058599", \
"0.07010406, 0.07625426, 0.09390597, 0.1063768, 0.1170312, 0.1349439, 0.1484609, 0.1604293, 0.1812344, 0.2152957, 0.2647219, 0.312819, 0.4090953, 0.5809146, 0.7526181, 1.095795", \
"0.09485542, 0.1026087, 0.1252542, 0.1415387, 0.155584, 0.1793623, 0.1973681, 0.213317, 0.2409927, 0.286024, 0.3486335, 0.3994936, 0.4954187, 0.666955, 0.8385586, 1.181705", \
"0.1176168, 0.1265647, 0.1529297, 0.1721004, 0.1887652, 0.2172, 0.238862, 0.2581059, 0.2915582, 0.3459716, 0.4212821, 0.4819389, 0.5821944, 0.7533875, 0.924814, 1.267821", \
"0.1425545, 0.1526068, 0.1824157, 0.2042637, 0.2233742, 0.2562165, 0.2814027, 0.3038685, 0.3430556, 0.4069502, 0.4953016, 0.5661784, 0.6810097, 0.8533273, 1.024516, 1.367282", \
"0.1666307, 0.1776012, 0.2102956, 0.2343886, 0.255551, 0.2921105, 0.3203001, 0.3455403, 0.3897314, 0.4620485, 0.5621734, 0.6423745, 0.7718075, 0.9535042, 1.124452, 1.466926", \
"0.213214, 0.2256581, 0.2630721, 0.2908575, 0.3153935, 0.3580703, 0.3912283, 0.4210934, 0.4737323, 0.5605666, 0.6814498, 0.7783289, 0.9341568, 1.148927, 1.324813, 1.666681");
                }
                cell_fall ("urchin_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01046838, 0.01456352, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.00851115, 0.009171341, 0.01139063, 0.01324377, 0.01502688, 0.01848219, 0.02150307, 0.02449448, 0.03043268, 0.04223896, 0.06324133, 0.08421565, 0.1261405, 0.2009583, 0.2757676, 0.4253789", \
"0.01102894, 0.01217021, 0.01544815, 0.01776253, 0.01971392, 0.0231982, 0.02624999, 0.0292683, 0.03524728, 0.04709883, 0.06813556, 0.08912761, 0.1310707, 0.2059009, 0.2807161, 0.4303329", \
"0.01355828, 0.01535311, 0.02051366, 0.02417544, 0.02731768, 0.03263181, 0.03667009, 0.04026681, 0.04655787, 0.05842711, 0.07949925, 0.1005097, 0.1424648, 0.2173122, 0.2921355, 0.4417603", \
"0.01436115, 0.01722881, 0.02543542, 0.03124195, 0.03622465, 0.04465468, 0.05105648, 0.0567485, 0.06668371, 0.08300851, 0.1060118, 0.1269739, 0.1689018, 0.2437231, 0.31852, 0.4681396", \
"0.01214362, 0.01594471, 0.02682495, 0.03451959, 0.04111649, 0.05226617, 0.06072564, 0.06824373, 0.08135121, 0.1028306, 0.132898, 0.1573403, 0.199589, 0.2743064, 0.349073, 0.4986227", \
"0.008378645, 0.01296693, 0.02607623, 0.03534858, 0.04329789, 0.05673056, 0.06691814, 0.07596656, 0.09173273, 0.1175353, 0.1535624, 0.1827526, 0.2304148, 0.3050302, 0.3797144, 0.5292006", \
"-0.003195443, 0.002861564, 0.02018192, 0.03243784, 0.04295308, 0.06073498, 0.07422599, 0.08620751, 0.1070718, 0.1411715, 0.1886486, 0.226972, 0.2892498, 0.3760777, 0.4507064, 0.5999022", \
"-0.01687526, -0.009651458, 0.01107956, 0.02578063, 0.03840836, 0.05978663, 0.07602021, 0.09044391, 0.1155686, 0.1566219, 0.2137139, 0.2597218, 0.3342936, 0.437865, 0.5217198, 0.6709179", \
"-0.03405119, -0.02569867, -0.001661692, 0.01544142, 0.03015556, 0.05510344, 0.07407148, 0.09093792, 0.1203374, 0.1683933, 0.235201, 0.28898, 0.3760136, 0.4965421, 0.5938525, 0.7531501", \
"-0.05216431, -0.04285553, -0.01595747, 0.003242615, 0.01978877, 0.0478825, 0.06926909, 0.08830134, 0.1215002, 0.1758144, 0.2513338, 0.3120984, 0.4103349, 0.5461376, 0.6555397, 0.8334429", \
"-0.09010756, -0.07922809, -0.04753636, -0.0247642, -0.005074769, 0.02845495, 0.05404023, 0.07684325, 0.1166821, 0.1819731, 0.2728695, 0.3460064, 0.464122, 0.6270621, 0.757963, 0.9701637");
                }
                rise_transition ("urchin_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01046838, 0.01456352, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.006686097, 0.00837782, 0.01440524, 0.01978193, 0.02515636, 0.0359023, 0.04549094, 0.05507787, 0.07424909, 0.1125888, 0.1810261, 0.2494605, 0.3863295, 0.6306539, 0.8749769, 1.363625", \
"0.007977895, 0.009220591, 0.01441737, 0.01978197, 0.0251569, 0.03590247, 0.04549018, 0.05507798, 0.07424976, 0.1125901, 0.1810263, 0.249462, 0.3863299, 0.6306548, 0.874979, 1.363627", \
"0.01354987, 0.01526958, 0.01971054, 0.02341372, 0.02762344, 0.03690499, 0.04578592, 0.05507827, 0.07425008, 0.112589, 0.181028, 0.2494636, 0.3863343, 0.6306571, 0.8749802, 1.363627", \
"0.02241592, 0.0249701, 0.03212296, 0.03721452, 0.04167766, 0.04913572, 0.05572615, 0.06297871, 0.0788116, 0.1136551, 0.1810281, 0.2494637, 0.3863351, 0.6306608, 0.8749835, 1.363631", \
"0.03064583, 0.03409186, 0.04359169, 0.05013642, 0.05572798, 0.06529194, 0.07274169, 0.07949454, 0.09235898, 0.1223552, 0.1834499, 0.2495295, 0.3863338, 0.6306588, 0.8749853, 1.363639", \
"0.03757064, 0.0417602, 0.05339585, 0.06135128, 0.06806221, 0.07933761, 0.08795444, 0.09572902, 0.1096852, 0.1359646, 0.1914926, 0.2532724, 0.386336, 0.6306626, 0.8749893, 1.363641", \
"0.05113568, 0.05657785, 0.0721537, 0.08297966, 0.09208596, 0.1071592, 0.1184224, 0.1283849, 0.1458198, 0.1751341, 0.2219012, 0.2751785, 0.3949493, 0.6306618, 0.8749898, 1.363644", \
"0.06317247, 0.06945303, 0.08790465, 0.1010385, 0.1121961, 0.130711, 0.1444748, 0.156547, 0.1773956, 0.2116225, 0.2611793, 0.3078663, 0.4162219, 0.6367973, 0.8749924, 1.363636", \
"0.07614926, 0.08312887, 0.1040844, 0.1193341, 0.1324568, 0.1544392, 0.1708392, 0.1851943, 0.209821, 0.2496037, 0.3057279, 0.3528981, 0.4502898, 0.6551861, 0.88135, 1.363645", \
"0.08859832, 0.09610199, 0.119014, 0.135969, 0.1507196, 0.1756904, 0.194451, 0.2109072, 0.2391008, 0.2842718, 0.3468894, 0.3986136, 0.4911408, 0.681963, 0.8970552, 1.364213", \
"0.1126734, 0.1209019, 0.1467146, 0.1662961, 0.1836081, 0.2134376, 0.2361926, 0.2563198, 0.2909609, 0.3462829, 0.4215384, 0.4821522, 0.5831448, 0.7525557, 0.9477117, 1.383784");
                }
                fall_transition ("urchin_inv_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01046838, 0.01456352, 0.0227538, 0.03006408, 0.03737435, 0.0519949, 0.081236, 0.1334345, 0.185633, 0.29003, 0.47639, 0.66275, 1.03547");
                    values ("0.0029296, 0.003467456, 0.00572009, 0.007882562, 0.01004439, 0.0143709, 0.01823152, 0.02209251, 0.02981321, 0.04525176, 0.07281301, 0.1003739, 0.1554968, 0.2538973, 0.3522979, 0.5490991", \
"0.005002781, 0.005748216, 0.007929759, 0.009409709, 0.01110337, 0.01484094, 0.0184084, 0.02210792, 0.02981355, 0.04525453, 0.0728193, 0.1003762, 0.1555, 0.2538989, 0.3522984, 0.5490998", \
"0.008705118, 0.009840465, 0.01305489, 0.01535613, 0.01736971, 0.02087973, 0.02356211, 0.02635621, 0.03251201, 0.04616783, 0.07281813, 0.1003778, 0.1555162, 0.25391, 0.3523073, 0.549105", \
"0.01558135, 0.01742364, 0.02249718, 0.0260106, 0.02901603, 0.03413655, 0.03808289, 0.04164732, 0.0479997, 0.05885227, 0.07992474, 0.1037802, 0.1557594, 0.2539261, 0.352322, 0.549126", \
"0.02222681, 0.02470141, 0.03146618, 0.03610179, 0.0400336, 0.04665853, 0.05170525, 0.05622335, 0.06420427, 0.07762563, 0.09720769, 0.1171015, 0.1628508, 0.2545565, 0.3523295, 0.5491702", \
"0.02826288, 0.03123981, 0.03940384, 0.04498855, 0.04971191, 0.05763252, 0.06363227, 0.06897846, 0.0783679, 0.09402494, 0.1166235, 0.1356288, 0.1760375, 0.2605905, 0.3533729, 0.5491664", \
"0.04098206, 0.04487021, 0.05561199, 0.06299681, 0.06924033, 0.07967788, 0.08754368, 0.09451799, 0.106685, 0.1267522, 0.1552982, 0.1789666, 0.2187431, 0.2894918, 0.3713153, 0.552262", \
"0.05273508, 0.05734467, 0.07016033, 0.0790217, 0.08652543, 0.09907311, 0.1085175, 0.1168791, 0.1314222, 0.155273, 0.1889194, 0.2165977, 0.2627071, 0.3305111, 0.4029325, 0.5691636", \
"0.06559406, 0.07085361, 0.08569392, 0.09601933, 0.1047837, 0.1194544, 0.1304967, 0.1402643, 0.1572274, 0.1849553, 0.2238374, 0.2556229, 0.3082312, 0.3837807, 0.4497263, 0.600826", \
"0.07798788, 0.08378382, 0.100339, 0.1119513, 0.1218341, 0.1383995, 0.1508752, 0.1619076, 0.1810562, 0.2122936, 0.2559319, 0.2914551, 0.349961, 0.4334355, 0.503078, 0.6413892", \
"0.1019529, 0.108547, 0.1279017, 0.1417068, 0.1535275, 0.1734141, 0.1884168, 0.2016901, 0.2247182, 0.2622132, 0.3143662, 0.356598, 0.4257069, 0.523398, 0.604191, 0.7403154");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__buf_4") {
        area : 7.5072;
        cell_footprint : "sky130_fd_sc_hd__buf";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002055933;
            rise_capacitance : 0.002056686;
            fall_capacitance : 0.00205518;
            max_transition : 1.5;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.561228;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("urchin_buf_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values ("0.05518103, 0.05868891, 0.06787285, 0.0918912, 0.1621879, 0.3839476, 1.096442", \
"0.05999339, 0.06349792, 0.07268166, 0.09667994, 0.1669763, 0.3887566, 1.101253", \
"0.07130222, 0.07480443, 0.08395282, 0.10783, 0.178071, 0.3999728, 1.112539", \
"0.09585185, 0.09948152, 0.1087679, 0.1325548, 0.2026742, 0.4247817, 1.137529", \
"0.1158062, 0.1199057, 0.129911, 0.1543255, 0.2244339, 0.4465294, 1.159477", \
"0.1304926, 0.1350617, 0.145865, 0.1709304, 0.2411917, 0.4631874, 1.176163", \
"0.1537681, 0.1592466, 0.171901, 0.198747, 0.2692051, 0.4911981, 1.204116", \
"0.168695, 0.1748891, 0.1891686, 0.2180481, 0.2889793, 0.5108151, 1.22366", \
"0.186696, 0.1940827, 0.2113306, 0.2450042, 0.3178488, 0.5390423, 1.25187", \
"0.1919581, 0.2001639, 0.2196712, 0.2576844, 0.333385, 0.5541, 1.266785");
                }
                cell_fall ("urchin_buf_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values ("0.09095269, 0.09470836, 0.1035489, 0.1218821, 0.1606176, 0.2607316, 0.5718762", \
"0.09647687, 0.1001568, 0.1089647, 0.1272962, 0.1660348, 0.26615, 0.5772946", \
"0.1097437, 0.1134131, 0.1222076, 0.1405019, 0.1792426, 0.2793533, 0.5905007", \
"0.1416414, 0.1453037, 0.1540783, 0.1723114, 0.2110602, 0.3112332, 0.6223959", \
"0.1788813, 0.1825351, 0.1912814, 0.2095032, 0.2482927, 0.3485391, 0.6597387", \
"0.212927, 0.2169251, 0.226373, 0.2453415, 0.2844753, 0.3848085, 0.6960028", \
"0.2786744, 0.2833363, 0.2944021, 0.3162565, 0.3581735, 0.4595769, 0.7706158", \
"0.3340743, 0.339246, 0.3515875, 0.3760008, 0.4208391, 0.5238858, 0.8348564", \
"0.4409903, 0.4469964, 0.4615366, 0.4906189, 0.5421127, 0.64887, 0.9603238", \
"0.5317371, 0.5383372, 0.5544783, 0.5870864, 0.644526, 0.7555392, 1.066982");
                }
                rise_transition ("urchin_buf_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values ("0.0128945, 0.01578755, 0.02460639, 0.05323402, 0.1497967, 0.4646187, 1.47973", \
"0.01289457, 0.01578757, 0.02460705, 0.05323737, 0.1497984, 0.4646195, 1.47973", \
"0.01289688, 0.01579195, 0.02462206, 0.05325867, 0.1498006, 0.4646191, 1.479731", \
"0.01437532, 0.01710061, 0.02551531, 0.05356572, 0.1498202, 0.464618, 1.479734", \
"0.01724465, 0.01988401, 0.02790567, 0.05497773, 0.150064, 0.4646244, 1.479734", \
"0.01986421, 0.02256051, 0.03030764, 0.05639449, 0.1505234, 0.4646296, 1.479735", \
"0.02496972, 0.02799501, 0.03574888, 0.05995468, 0.1515965, 0.4649873, 1.479747", \
"0.02921535, 0.03259746, 0.04080035, 0.06380854, 0.1527374, 0.4653361, 1.479748", \
"0.03721389, 0.04129789, 0.05083725, 0.07308084, 0.1560474, 0.4660084, 1.480164", \
"0.04386709, 0.04844102, 0.05926632, 0.0822167, 0.1601972, 0.4666101, 1.48053");
                }
                fall_transition ("urchin_buf_4") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00161188, 0.00519629, 0.0167515, 0.0540028, 0.174092, 0.561228");
                    values ("0.01697261, 0.01909584, 0.02424615, 0.03676397, 0.07295064, 0.1934719, 0.600148", \
"0.01697262, 0.01909609, 0.02424436, 0.03676429, 0.07295477, 0.1934753, 0.6001484", \
"0.01697303, 0.019097, 0.02424695, 0.03677941, 0.07296388, 0.1934877, 0.6001503", \
"0.01697866, 0.01910531, 0.02427818, 0.03685192, 0.07300093, 0.1934963, 0.600177", \
"0.01746685, 0.01953692, 0.02464615, 0.03712852, 0.07312442, 0.1935077, 0.6001787", \
"0.02021402, 0.02230295, 0.02725739, 0.03887524, 0.07380794, 0.1936405, 0.600193", \
"0.02591066, 0.02825573, 0.03382819, 0.04562882, 0.07856662, 0.195019, 0.6002153", \
"0.03087251, 0.03339777, 0.0395148, 0.0520006, 0.08366231, 0.1974313, 0.6004077", \
"0.04058942, 0.04336517, 0.05041479, 0.06472186, 0.09549732, 0.2030252, 0.6017947", \
"0.04876141, 0.05166626, 0.05935899, 0.07523438, 0.1067356, 0.2090003, 0.6032312");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632;
        cell_footprint : "sky130_fd_sc_hd__clkbuf";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003416087;
            rise_capacitance : 0.003417104;
            fall_capacitance : 0.003415071;
            max_transition : 1.5;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.909128;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("urchin_clkbuf_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.06359858, 0.06625045, 0.07361649, 0.09226803, 0.1441527, 0.3158546, 0.9129979", \
"0.06822938, 0.07088992, 0.07824525, 0.09689371, 0.1487815, 0.3204903, 0.9176312", \
"0.07922634, 0.08188172, 0.08922195, 0.1078311, 0.159676, 0.3314352, 0.9286078", \
"0.1047729, 0.1074711, 0.1148285, 0.133402, 0.1851831, 0.3570814, 0.954319", \
"0.1273033, 0.1304413, 0.138702, 0.1582696, 0.2103788, 0.3822598, 0.9796649", \
"0.1442439, 0.147756, 0.1569129, 0.1776292, 0.2303973, 0.4022582, 0.9996693", \
"0.1721779, 0.1763585, 0.1872945, 0.2107717, 0.2650889, 0.4370971, 1.034383", \
"0.1914037, 0.1960651, 0.2084101, 0.2345338, 0.2907144, 0.46268, 1.059951", \
"0.218705, 0.2241711, 0.2388763, 0.2701668, 0.3313895, 0.5035028, 1.100683", \
"0.2329036, 0.2388917, 0.2552898, 0.290706, 0.3573471, 0.5301215, 1.126991");
                }
                cell_fall ("urchin_clkbuf_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.08261435, 0.08582852, 0.09352269, 0.1106865, 0.1517329, 0.2730483, 0.6895169", \
"0.08919296, 0.09193561, 0.09925859, 0.1163907, 0.1574435, 0.2787599, 0.6952276", \
"0.1028841, 0.1055442, 0.1127973, 0.1298929, 0.170939, 0.2922654, 0.7087415", \
"0.1349296, 0.1375827, 0.1448121, 0.1618221, 0.202834, 0.3242631, 0.7408094", \
"0.1717452, 0.1744281, 0.1816945, 0.1987172, 0.2397498, 0.3612773, 0.7778413", \
"0.2042109, 0.2071956, 0.215206, 0.2331878, 0.2747356, 0.3963228, 0.8129666", \
"0.2666229, 0.2701267, 0.2795747, 0.3001793, 0.3441737, 0.4666168, 0.8831266", \
"0.3188625, 0.3227889, 0.3333586, 0.3563841, 0.4029096, 0.5264279, 0.9428376", \
"0.4187809, 0.4233763, 0.4358942, 0.4634228, 0.5160411, 0.6418459, 1.058474", \
"0.5026394, 0.5076868, 0.5216152, 0.5525971, 0.6109872, 0.7397123, 1.156164");
                }
                rise_transition ("urchin_clkbuf_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.01373727, 0.01553595, 0.02124467, 0.03973011, 0.106417, 0.3489533, 1.199721", \
"0.01373723, 0.01553599, 0.02124481, 0.03973216, 0.1064173, 0.3489538, 1.199721", \
"0.01373834, 0.01553659, 0.02124858, 0.03975214, 0.1064256, 0.3489532, 1.19972", \
"0.01468077, 0.016365, 0.02183589, 0.04006305, 0.1064913, 0.3489564, 1.199724", \
"0.01791328, 0.01963222, 0.02486431, 0.04209482, 0.1070212, 0.3489614, 1.199735", \
"0.0206943, 0.02253429, 0.02782878, 0.04438457, 0.1080137, 0.3490089, 1.199727", \
"0.02598537, 0.02813928, 0.0339711, 0.04978247, 0.1103616, 0.3495114, 1.19973", \
"0.0303343, 0.03275958, 0.03922302, 0.05510816, 0.1129345, 0.3500148, 1.199781", \
"0.03851499, 0.04137899, 0.04915328, 0.06643053, 0.1196973, 0.3511352, 1.200292", \
"0.04531771, 0.0484425, 0.0572454, 0.0763112, 0.1271882, 0.3524951, 1.200713");
                }
                fall_transition ("urchin_clkbuf_8") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.075371, 1.5");
                    index_2 ("0.0005, 0.00174681, 0.0061027, 0.0213205, 0.0744858, 0.260225, 0.909128");
                    values ("0.01454418, 0.01620115, 0.02074663, 0.03340061, 0.07488297, 0.2274897, 0.7755665", \
"0.01454484, 0.01620195, 0.02074674, 0.03340227, 0.07488534, 0.2274916, 0.7755671", \
"0.0145466, 0.01620323, 0.0207482, 0.03341611, 0.07489649, 0.2275015, 0.7755689", \
"0.01455455, 0.01621011, 0.02077677, 0.03349488, 0.0749424, 0.2274962, 0.7755887", \
"0.0154833, 0.01707486, 0.02146295, 0.03392525, 0.07511374, 0.2275229, 0.7756133", \
"0.01796426, 0.01967825, 0.02418166, 0.0360387, 0.07594529, 0.2276025, 0.7756169", \
"0.02292406, 0.02490019, 0.03001941, 0.04188864, 0.07994957, 0.228555, 0.7756006", \
"0.02722986, 0.02939864, 0.03508451, 0.04753688, 0.08395712, 0.2300952, 0.77565", \
"0.03566706, 0.03811351, 0.04479715, 0.05907738, 0.0936832, 0.2334931, 0.7766233", \
"0.04280537, 0.04540485, 0.05277321, 0.06876203, 0.1033544, 0.2372004, 0.7775054");
                }
            }
        }
    }
}
