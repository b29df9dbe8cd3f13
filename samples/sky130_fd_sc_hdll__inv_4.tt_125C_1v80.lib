library ("pulse_margin_hdll__tt_125C_1v80") {
    /* Written by pulse-margin (commit c73ad99, plan ci) from its own ngspice runs and the ekv2 model. */
    /* This is a training corner: the correction was fitted on transients here, and the tables are predicted from it. */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 0.75;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 125;
    operating_conditions ("tt_125C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 125;
    }
    default_operating_conditions : "tt_125C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("del_1_17_17") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.1606577;
        leakage_power () {
            when : "!A";
            value : 0.08834934;
        }
        leakage_power () {
            when : "A";
            value : 0.232966;
        }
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
            capacitance : 0.009370014;
            rise_capacitance : 0.009370083;
            fall_capacitance : 0.009369944;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.377665;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_17_17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01252021, 0.01470544, 0.01629623, 0.01779617, 0.02078879, 0.02536133, 0.0297284, 0.03799862, 0.049804, 0.06128716, 0.08470145, 0.1204639, 0.1557113, 0.2256003, 0.3306074, 0.4358219, 0.6481484", \
                        "0.01680357, 0.01888053, 0.02031342, 0.02171084, 0.02458081, 0.02885337, 0.0329913, 0.04115739, 0.05306421, 0.06472469, 0.08825614, 0.1241575, 0.1595523, 0.2295761, 0.3345982, 0.4398321, 0.6521553", \
                        "0.02055772, 0.02319037, 0.02491565, 0.02647647, 0.02938036, 0.03363075, 0.03772889, 0.04561367, 0.0574283, 0.06914245, 0.09267173, 0.1285067, 0.1639328, 0.2340925, 0.3392789, 0.4445512, 0.6568672", \
                        "0.02340709, 0.02652095, 0.0285545, 0.03038273, 0.03381199, 0.03840652, 0.04248141, 0.05038204, 0.062014, 0.07370695, 0.09730214, 0.1330358, 0.1684227, 0.2385977, 0.3438893, 0.4492135, 0.6615795", \
                        "0.02602232, 0.02964442, 0.03201899, 0.03413745, 0.03808902, 0.04339435, 0.04792574, 0.05583972, 0.06745325, 0.07904593, 0.1026744, 0.1383952, 0.1737241, 0.2438686, 0.3491975, 0.4545956, 0.6670001", \
                        "0.02820124, 0.03228629, 0.03496767, 0.0373686, 0.04179326, 0.04773891, 0.05281092, 0.06130727, 0.07289564, 0.08445274, 0.1080399, 0.1438147, 0.1791176, 0.2492165, 0.3545382, 0.4599586, 0.6724131", \
                        "0.03177552, 0.03666977, 0.0398971, 0.04278465, 0.04811261, 0.05516018, 0.06121584, 0.07137662, 0.08380906, 0.09532925, 0.1188263, 0.154638, 0.1899943, 0.2600246, 0.3653122, 0.4707595, 0.6832208", \
                        "0.03525925, 0.04087061, 0.04460397, 0.04797354, 0.05418611, 0.06240938, 0.06940722, 0.08126142, 0.09571705, 0.1079349, 0.1313512, 0.1671312, 0.2025211, 0.2726143, 0.3778525, 0.4832683, 0.6957148", \
                        "0.03839795, 0.04459811, 0.0487611, 0.05251625, 0.05944551, 0.06869578, 0.07659725, 0.08992566, 0.1062829, 0.119973, 0.1439713, 0.1796961, 0.2150765, 0.285224, 0.3904759, 0.4958701, 0.7082432", \
                        "0.04399311, 0.05113017, 0.05590818, 0.06031798, 0.06846285, 0.07937397, 0.08883666, 0.10472, 0.1244045, 0.1408938, 0.1688041, 0.2050194, 0.2403095, 0.3104315, 0.4157522, 0.5211539, 0.7334614", \
                        "0.04986736, 0.05785562, 0.06326871, 0.0682431, 0.07740472, 0.08978825, 0.1006573, 0.1192068, 0.1421266, 0.1613855, 0.1940058, 0.2342385, 0.2696133, 0.3396286, 0.4449393, 0.5503234, 0.7626141", \
                        "0.05560718, 0.06421314, 0.07000985, 0.07547653, 0.0853685, 0.09907708, 0.1110735, 0.1315263, 0.1573181, 0.1792731, 0.2159523, 0.2612131, 0.2989159, 0.3689322, 0.4741193, 0.5795528, 0.7918147", \
                        "0.06561447, 0.07573369, 0.08235872, 0.0884676, 0.09991724, 0.1152336, 0.1289511, 0.1532574, 0.1836717, 0.2096346, 0.2538938, 0.307994, 0.3530356, 0.4277067, 0.5328432, 0.6380695, 0.8502741", \
                        "0.07585913, 0.08692974, 0.09469898, 0.1015703, 0.1145381, 0.1319195, 0.1470739, 0.1745068, 0.2093215, 0.2392792, 0.2902333, 0.3538242, 0.4061984, 0.4928371, 0.6006612, 0.7058983, 0.9176905", \
                        "0.08565512, 0.09709744, 0.1055934, 0.113436, 0.1277149, 0.1469875, 0.1637242, 0.1931678, 0.2316747, 0.2650092, 0.3224897, 0.3937017, 0.4527222, 0.5506486, 0.668694, 0.7740488, 0.9855013", \
                        "0.09523195, 0.106886, 0.1157916, 0.1240265, 0.1398377, 0.1606273, 0.178885, 0.210784, 0.252098, 0.2882625, 0.3509126, 0.4287212, 0.4946685, 0.6022159, 0.7326457, 0.8418732, 1.053407", \
                        "0.1042363, 0.1166733, 0.1253609, 0.1339524, 0.1508262, 0.1736052, 0.1930618, 0.2272149, 0.2709005, 0.3098509, 0.3767142, 0.4614472, 0.5326429, 0.6497582, 0.7915777, 0.9094824, 1.121612");
                }
                cell_fall ("del_1_17_17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009882777, 0.01108607, 0.01196013, 0.01281362, 0.01452034, 0.01705153, 0.0195233, 0.02426758, 0.03113622, 0.03785654, 0.05152838, 0.07244755, 0.09306831, 0.1338737, 0.1951865, 0.2566426, 0.3806588", \
                        "0.01280078, 0.0143618, 0.01541852, 0.01638274, 0.01813815, 0.0207013, 0.02313328, 0.0277242, 0.03454992, 0.04133601, 0.05500199, 0.07584746, 0.09648813, 0.137408, 0.1987982, 0.2602782, 0.3842578", \
                        "0.01468341, 0.0166759, 0.01802557, 0.0192388, 0.02152625, 0.02463882, 0.02729351, 0.03195868, 0.0387255, 0.04546963, 0.05921675, 0.08000817, 0.1005937, 0.1414616, 0.2029005, 0.2644319, 0.3884991", \
                        "0.01615194, 0.01846549, 0.02002908, 0.02146976, 0.02407947, 0.02769041, 0.03083603, 0.03612982, 0.04292362, 0.04964271, 0.06338765, 0.08426324, 0.1048137, 0.1456258, 0.2070219, 0.2685524, 0.3926192", \
                        "0.01751149, 0.02017621, 0.02194563, 0.02357821, 0.02658394, 0.03058647, 0.03417057, 0.04027981, 0.04776927, 0.05447558, 0.06818306, 0.0891018, 0.1097151, 0.1504898, 0.211826, 0.2733419, 0.3974094", \
                        "0.01855404, 0.02152669, 0.02352297, 0.02533768, 0.02870025, 0.03311815, 0.0370254, 0.04384457, 0.05222903, 0.05934446, 0.07300177, 0.09392303, 0.1145696, 0.1554034, 0.216702, 0.2781675, 0.4021954", \
                        "0.02001817, 0.02355217, 0.02590297, 0.02806617, 0.03204688, 0.03733204, 0.04189129, 0.04978379, 0.05979425, 0.06821012, 0.08275707, 0.1035942, 0.1242519, 0.1651644, 0.2265259, 0.2879302, 0.4118494", \
                        "0.02104616, 0.02513644, 0.02786807, 0.03034775, 0.03494341, 0.0410714, 0.04639015, 0.05544659, 0.06693862, 0.07674758, 0.09340754, 0.1148495, 0.1354482, 0.1763753, 0.2378031, 0.2992663, 0.4230943", \
                        "0.02161719, 0.02621909, 0.02926598, 0.03205461, 0.0371883, 0.04404456, 0.05001293, 0.0602106, 0.07298669, 0.08400056, 0.1026846, 0.1261522, 0.1467357, 0.1875959, 0.2490435, 0.3105426, 0.4343952", \
                        "0.02197581, 0.02743205, 0.03106767, 0.03438435, 0.04044993, 0.04855679, 0.05562807, 0.0677544, 0.08295323, 0.09596083, 0.1182264, 0.1458699, 0.1691652, 0.210195, 0.2715412, 0.3330481, 0.4570208", \
                        "0.02153757, 0.02790808, 0.03211921, 0.0359054, 0.04295644, 0.05228146, 0.06041951, 0.07439387, 0.09196688, 0.1069971, 0.1327463, 0.164745, 0.1915827, 0.2365294, 0.2976207, 0.3590316, 0.4829686", \
                        "0.02064323, 0.02768614, 0.03248132, 0.03678364, 0.04456144, 0.05501505, 0.06406185, 0.07963829, 0.09927498, 0.1160781, 0.1448897, 0.1807467, 0.2108077, 0.2609475, 0.3238942, 0.3851374, 0.5089289", \
                        "0.01779185, 0.02625384, 0.03180004, 0.0369054, 0.04625493, 0.05853114, 0.06925556, 0.08754955, 0.1106557, 0.1304715, 0.1644847, 0.2070494, 0.2427714, 0.302381, 0.3753595, 0.4377673, 0.5610715", \
                        "0.01355529, 0.02340207, 0.02996262, 0.03574384, 0.04630142, 0.06057921, 0.07283619, 0.09397126, 0.1204295, 0.1431753, 0.1822441, 0.2311876, 0.2725527, 0.3415495, 0.42609, 0.4970091, 0.6216466", \
                        "0.009145958, 0.01976452, 0.02709116, 0.03370045, 0.0452351, 0.06086477, 0.07467659, 0.09829434, 0.1278152, 0.1530995, 0.1964472, 0.2511308, 0.297212, 0.3745773, 0.4692949, 0.5489457, 0.6827318", \
                        "0.004912733, 0.01584867, 0.02363623, 0.03086134, 0.04361391, 0.06018614, 0.0751801, 0.1011716, 0.1335769, 0.1610714, 0.2084454, 0.2680418, 0.3183693, 0.4032684, 0.5072436, 0.5946552, 0.7411298", \
                        "0.0005952382, 0.01201944, 0.01986452, 0.02751085, 0.04127455, 0.05910353, 0.0749293, 0.1027784, 0.1378196, 0.1677074, 0.2186544, 0.2827468, 0.3370998, 0.428602, 0.5410571, 0.6357247, 0.7942796");
                }
                rise_transition ("del_1_17_17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.0104104, 0.0137798, 0.01628043, 0.01874785, 0.02376288, 0.03143091, 0.03903283, 0.05411181, 0.0767154, 0.0992878, 0.1446472, 0.2133106, 0.2818239, 0.4185954, 0.6249142, 0.8313034, 1.244712", \
                        "0.01216423, 0.01494619, 0.01710713, 0.01930679, 0.0239898, 0.0314687, 0.03901599, 0.0540759, 0.07668143, 0.09925643, 0.1446324, 0.2132993, 0.2818315, 0.4186458, 0.6248744, 0.8313109, 1.244742", \
                        "0.01527711, 0.01793157, 0.01975594, 0.02163234, 0.02573951, 0.03247288, 0.03946827, 0.0540141, 0.07664123, 0.09926435, 0.1446305, 0.2132914, 0.2817767, 0.4186176, 0.6249329, 0.8312521, 1.244686", \
                        "0.01788556, 0.0210095, 0.02308831, 0.02486638, 0.02852543, 0.03464982, 0.04108732, 0.0546905, 0.07650783, 0.09916878, 0.1446507, 0.2132899, 0.281763, 0.4185985, 0.6248764, 0.8312965, 1.244756", \
                        "0.02067583, 0.0241847, 0.026531, 0.02860384, 0.03245975, 0.03802878, 0.04391132, 0.05653144, 0.07713763, 0.09902259, 0.1445623, 0.213307, 0.2817704, 0.4186081, 0.6248686, 0.8312018, 1.244741", \
                        "0.02333779, 0.02719628, 0.0297661, 0.03207968, 0.03625584, 0.04196392, 0.04742501, 0.05917652, 0.07864695, 0.0996061, 0.1444035, 0.2132789, 0.2818148, 0.418582, 0.6249022, 0.8312841, 1.244668", \
                        "0.02807298, 0.0326884, 0.03567376, 0.03837662, 0.04329425, 0.04974843, 0.05552486, 0.06607099, 0.08357596, 0.1028229, 0.1449332, 0.2130667, 0.2817685, 0.4186266, 0.6248978, 0.8311847, 1.244616", \
                        "0.03255363, 0.03799691, 0.04149658, 0.04466284, 0.05039628, 0.05784419, 0.06426453, 0.07547526, 0.09134236, 0.1088909, 0.148157, 0.2132139, 0.2815109, 0.4186077, 0.6249073, 0.8312733, 1.24469", \
                        "0.03635759, 0.04247514, 0.04645455, 0.05004136, 0.05658103, 0.06505801, 0.07226728, 0.08453584, 0.1003798, 0.1166181, 0.153366, 0.215396, 0.2814907, 0.4184615, 0.6249225, 0.8312563, 1.24469", \
                        "0.04286454, 0.05023019, 0.0550277, 0.0592755, 0.06713812, 0.07744611, 0.08623035, 0.1009954, 0.1191642, 0.1349441, 0.1676967, 0.2243551, 0.2860586, 0.4181032, 0.624739, 0.8312687, 1.244721", \
                        "0.04939217, 0.05787856, 0.06337987, 0.06828927, 0.07736005, 0.08954061, 0.09986611, 0.1172428, 0.1384106, 0.1564584, 0.1880657, 0.2397893, 0.2970199, 0.4217421, 0.6243468, 0.8310519, 1.244652", \
                        "0.05564428, 0.06451844, 0.07072687, 0.07628178, 0.0865453, 0.09990023, 0.1117312, 0.1318173, 0.1559151, 0.1758727, 0.2103871, 0.2586931, 0.3121414, 0.4302584, 0.6252284, 0.8306882, 1.244638", \
                        "0.0674919, 0.0770628, 0.08371656, 0.09010604, 0.1023989, 0.1184984, 0.1325279, 0.1562374, 0.1857124, 0.2102308, 0.2508429, 0.3019354, 0.3499265, 0.4570917, 0.6379506, 0.8330205, 1.243951", \
                        "0.08071185, 0.09098041, 0.09815064, 0.1052056, 0.1181576, 0.1370006, 0.1532694, 0.1804306, 0.2150794, 0.2439848, 0.2922157, 0.3503019, 0.4001724, 0.4981864, 0.6655241, 0.8487168, 1.244052", \
                        "0.09358773, 0.1042947, 0.1117399, 0.1190271, 0.1330217, 0.1529717, 0.1715653, 0.2024791, 0.2411392, 0.2738889, 0.3279427, 0.3938694, 0.4493227, 0.5454069, 0.7019701, 0.8747424, 1.252967", \
                        "0.105933, 0.1173391, 0.1248824, 0.1328247, 0.1473928, 0.1681956, 0.1880679, 0.2220174, 0.2645596, 0.3008631, 0.3608295, 0.4343957, 0.494209, 0.5965975, 0.7445444, 0.9085851, 1.270644", \
                        "0.1181724, 0.1295831, 0.1388561, 0.146783, 0.1616751, 0.1829242, 0.2033381, 0.2403056, 0.2864678, 0.3252047, 0.3913231, 0.4706423, 0.5362106, 0.6461851, 0.7911242, 0.9474936, 1.295304");
                }
                fall_transition ("del_1_17_17") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004803153, 0.006537253, 0.007857509, 0.009183035, 0.01185782, 0.01588428, 0.01990926, 0.02793845, 0.04002044, 0.05210026, 0.0763007, 0.11285, 0.1493762, 0.2223657, 0.3325116, 0.4426646, 0.6630617", \
                        "0.006941713, 0.008419789, 0.00937963, 0.01039763, 0.01264992, 0.0162826, 0.02002376, 0.02779758, 0.03995038, 0.05208834, 0.07629145, 0.1128517, 0.1493648, 0.2223865, 0.332508, 0.442677, 0.6630937", \
                        "0.008774116, 0.01068163, 0.01197348, 0.01313655, 0.01533623, 0.01849603, 0.02179537, 0.02876638, 0.03997084, 0.0518374, 0.07623873, 0.1128497, 0.149377, 0.2223846, 0.3325254, 0.4426663, 0.6631109", \
                        "0.01050677, 0.01269486, 0.01417627, 0.01551758, 0.01800719, 0.02161879, 0.02462343, 0.03090883, 0.04124879, 0.05231793, 0.07598518, 0.1128004, 0.149374, 0.2223802, 0.3325076, 0.4426723, 0.6630643", \
                        "0.01240912, 0.01495011, 0.01661996, 0.01812194, 0.02087731, 0.02474056, 0.0283044, 0.03428816, 0.04371812, 0.05401371, 0.07638279, 0.1126, 0.1493171, 0.2223763, 0.3325131, 0.4426746, 0.6631087", \
                        "0.01420911, 0.01707317, 0.01894105, 0.02061519, 0.02361297, 0.02773196, 0.03152184, 0.03824739, 0.0469488, 0.0565275, 0.07769941, 0.1126144, 0.1491386, 0.2223755, 0.3325352, 0.4426895, 0.6631015", \
                        "0.01764915, 0.02105847, 0.02329892, 0.02527386, 0.02872558, 0.03340901, 0.03763103, 0.04515025, 0.05482549, 0.06325696, 0.08225411, 0.1146653, 0.1494518, 0.2221783, 0.3325285, 0.4426778, 0.6631274", \
                        "0.02147591, 0.02540517, 0.02794783, 0.03026674, 0.03422527, 0.0394503, 0.04419573, 0.05253988, 0.06329773, 0.0726074, 0.08968733, 0.1193833, 0.1521119, 0.2220989, 0.3323829, 0.442681, 0.6631098", \
                        "0.02514824, 0.02958639, 0.03238967, 0.0349514, 0.03942184, 0.04511931, 0.05032429, 0.05950421, 0.07120733, 0.08132298, 0.09863214, 0.1259329, 0.1566703, 0.2239372, 0.3321315, 0.4425492, 0.6631312", \
                        "0.03228677, 0.03735254, 0.04069136, 0.04370765, 0.04905797, 0.05577961, 0.06167968, 0.07230073, 0.08585428, 0.09743863, 0.1172079, 0.1427463, 0.1699397, 0.2314957, 0.3340539, 0.4421306, 0.6629751", \
                        "0.03949153, 0.04566915, 0.04950604, 0.05295312, 0.05905215, 0.06705108, 0.07382667, 0.08573082, 0.1012209, 0.1144163, 0.1367207, 0.1646499, 0.189857, 0.2454722, 0.3414943, 0.4448712, 0.6626073", \
                        "0.04630397, 0.0530185, 0.05757248, 0.06150211, 0.06833935, 0.077256, 0.0850842, 0.09820501, 0.115326, 0.1300539, 0.154656, 0.1855351, 0.2120645, 0.2636319, 0.353285, 0.4520012, 0.6627408", \
                        "0.05925619, 0.06676768, 0.07190959, 0.07677306, 0.08532837, 0.09583941, 0.1050902, 0.1211587, 0.1409153, 0.1583517, 0.1873524, 0.2231251, 0.2539595, 0.3069488, 0.3862422, 0.4761274, 0.6734941", \
                        "0.073291, 0.08170317, 0.08771775, 0.09316959, 0.1025805, 0.1153606, 0.1261116, 0.1445047, 0.1677608, 0.187368, 0.2209236, 0.2620908, 0.297043, 0.3568543, 0.4344119, 0.5154509, 0.6990584", \
                        "0.08737377, 0.09598078, 0.1027487, 0.1089698, 0.1195238, 0.1332513, 0.1459304, 0.166282, 0.1922991, 0.2143662, 0.2517128, 0.2975409, 0.3365981, 0.4027404, 0.4863771, 0.5630547, 0.7340344", \
                        "0.1008985, 0.1102133, 0.117362, 0.1241647, 0.1357648, 0.1505523, 0.1641723, 0.1870644, 0.2151243, 0.2395698, 0.2800229, 0.330506, 0.3734144, 0.4452232, 0.5357898, 0.6151674, 0.7759786", \
                        "0.1134581, 0.1246241, 0.132088, 0.1392679, 0.1514215, 0.1673834, 0.1813588, 0.2072254, 0.2372721, 0.2630856, 0.3070022, 0.3614385, 0.4076462, 0.4852256, 0.5824854, 0.6662785, 0.8228936");
                }
            }
        }
    }
}
