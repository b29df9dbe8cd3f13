library ("pulse_margin_hd__tt_025C_1v80") {
    /* Written by pulse-margin (commit 3e2bbb0, plan ci) from its own ngspice runs and the ekv2 model. */
    /* Delay and transition tables are predicted, not simulated at this corner. */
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
    slew_derate_from_library : 1;
    default_max_transition : 3.45;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    lu_table_template ("del_1_28_28") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.006083885;
        leakage_power () {
            when : "!A";
            value : 0.0009005806;
        }
        leakage_power () {
            when : "A";
            value : 0.01126719;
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
            capacitance : 0.008224622;
            rise_capacitance : 0.008225244;
            fall_capacitance : 0.008224;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.563059;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01389865, 0.01641952, 0.01835267, 0.02022946, 0.02209215, 0.0239707, 0.02700475, 0.02999548, 0.03294011, 0.03584903, 0.03872001, 0.04155695, 0.0471504, 0.05158822, 0.05598408, 0.06032202, 0.06463809, 0.07318797, 0.08172543, 0.09885406, 0.1161756, 0.1442422, 0.1721912, 0.2278391, 0.3386719, 0.51696, 0.6953442, 1.053419", \
                        "0.01972676, 0.02209408, 0.02396266, 0.02579505, 0.02761155, 0.0294283, 0.03231862, 0.03515869, 0.0380003, 0.04083681, 0.04366641, 0.04648469, 0.05207527, 0.05653372, 0.06094988, 0.06534137, 0.06970756, 0.07838175, 0.08701185, 0.1042705, 0.1216724, 0.1498551, 0.1778911, 0.2336885, 0.3445734, 0.5228893, 0.7013141, 1.059447", \
                        "0.02534866, 0.02839236, 0.0305662, 0.03254485, 0.03437128, 0.03618259, 0.03907732, 0.041938, 0.04476862, 0.04756385, 0.05032715, 0.05307157, 0.05855576, 0.06298097, 0.06739492, 0.07179145, 0.07616911, 0.08487179, 0.09353029, 0.1108238, 0.1282252, 0.1563808, 0.1844397, 0.2403028, 0.3514002, 0.5298281, 0.7082611, 1.066387", \
                        "0.02995726, 0.03367305, 0.03628991, 0.0386673, 0.04084337, 0.04288925, 0.04591053, 0.04876391, 0.05158579, 0.05439031, 0.05718016, 0.05995195, 0.06543159, 0.0698078, 0.07417012, 0.07853318, 0.08289773, 0.09161322, 0.1003018, 0.1176069, 0.1349819, 0.1630901, 0.1911197, 0.2469796, 0.3581575, 0.5367426, 0.7152299, 1.073323", \
                        "0.03876948, 0.04382269, 0.04732249, 0.05049144, 0.05336899, 0.05600675, 0.05993978, 0.06356617, 0.06693951, 0.07008868, 0.07306017, 0.07586007, 0.08134115, 0.08573773, 0.09012608, 0.09449903, 0.09885302, 0.1075238, 0.1161843, 0.1335336, 0.1509293, 0.1789619, 0.2069073, 0.2626824, 0.3738446, 0.5525748, 0.7312004, 1.089439", \
                        "0.04621311, 0.05243492, 0.0566458, 0.06047297, 0.06395451, 0.06711579, 0.07178347, 0.07610144, 0.08013983, 0.0839199, 0.08747711, 0.09085848, 0.09710472, 0.1017841, 0.1061876, 0.1105413, 0.1148873, 0.1235709, 0.1322413, 0.1495661, 0.1669643, 0.1950198, 0.2229767, 0.278663, 0.3897491, 0.5684799, 0.7471535, 1.105455", \
                        "0.05360478, 0.06100992, 0.06600012, 0.07050572, 0.07461664, 0.07837182, 0.08388262, 0.08890342, 0.09356397, 0.09794643, 0.1021153, 0.1060636, 0.1133903, 0.1188564, 0.123964, 0.1288231, 0.1334529, 0.1421827, 0.1508245, 0.1681402, 0.1855106, 0.2135628, 0.2415291, 0.2972588, 0.4082415, 0.5869345, 0.7656078, 1.123907", \
                        "0.06020937, 0.06863832, 0.07431545, 0.07943642, 0.08410743, 0.08840212, 0.0947064, 0.1004499, 0.1057517, 0.1106902, 0.1153479, 0.1197574, 0.1280736, 0.1342607, 0.1400595, 0.1455442, 0.1507359, 0.1604914, 0.1695322, 0.1867894, 0.2041362, 0.2321536, 0.2601207, 0.3158681, 0.4268621, 0.6054864, 0.7841386, 1.142387", \
                        "0.07209782, 0.08218716, 0.08903749, 0.09520688, 0.1008589, 0.1060573, 0.1137555, 0.1207881, 0.1272759, 0.1333188, 0.1389922, 0.1443512, 0.1542711, 0.1616772, 0.1686776, 0.1753241, 0.1816272, 0.193362, 0.2041763, 0.2238231, 0.2415905, 0.269494, 0.2974211, 0.3531494, 0.4642193, 0.6427774, 0.8213578, 1.17947", \
                        "0.0847468, 0.09623186, 0.1042074, 0.111367, 0.1179171, 0.1239892, 0.1330074, 0.1412628, 0.1489259, 0.1560801, 0.1627944, 0.1691605, 0.1808979, 0.1896348, 0.1978384, 0.2055775, 0.2129422, 0.2267555, 0.2394968, 0.2624343, 0.2829761, 0.3127956, 0.3405941, 0.3962476, 0.5073201, 0.6859435, 0.8644492, 1.222391", \
                        "0.09681299, 0.1094473, 0.1183331, 0.1263198, 0.1336386, 0.1404129, 0.1504964, 0.1598053, 0.1684597, 0.1765542, 0.1841804, 0.1914063, 0.2047843, 0.2147547, 0.2240925, 0.2328926, 0.2412564, 0.2568609, 0.2712631, 0.2973557, 0.320582, 0.3539564, 0.3839055, 0.4394618, 0.5504532, 0.7291071, 0.9076538, 1.265437", \
                        "0.1086479, 0.122155, 0.1318594, 0.1405991, 0.1485226, 0.155887, 0.166894, 0.1770657, 0.1865851, 0.1954986, 0.2039216, 0.2118793, 0.2267348, 0.2377801, 0.248165, 0.2579788, 0.2672641, 0.2846008, 0.3005674, 0.3294436, 0.3552178, 0.3920888, 0.424897, 0.4828518, 0.5936952, 0.7723347, 0.9508684, 1.308613", \
                        "0.1201947, 0.134481, 0.1449068, 0.154378, 0.1629037, 0.1707473, 0.1825396, 0.1934923, 0.2037261, 0.2133494, 0.2224906, 0.2311334, 0.2472667, 0.2592887, 0.2706513, 0.2813179, 0.2915123, 0.3104453, 0.3278976, 0.3594003, 0.38751, 0.4277319, 0.4633859, 0.5259035, 0.6369925, 0.8155566, 0.9940956, 1.351819", \
                        "0.1330587, 0.1485165, 0.1593418, 0.1696264, 0.1788559, 0.1871925, 0.1998711, 0.2115594, 0.2225813, 0.2329717, 0.2427586, 0.2521244, 0.2696118, 0.2826566, 0.2949672, 0.3066362, 0.3177181, 0.3383873, 0.3574313, 0.3918047, 0.4224309, 0.4662683, 0.5051326, 0.5727539, 0.6869905, 0.86544, 1.043983, 1.401679", \
                        "0.1458542, 0.1619845, 0.1736769, 0.1842832, 0.19399, 0.2031835, 0.2164766, 0.2288703, 0.2406043, 0.2517737, 0.2621883, 0.272178, 0.2908589, 0.304885, 0.3180539, 0.3305751, 0.3424738, 0.3647247, 0.3852837, 0.4223489, 0.4553289, 0.502634, 0.5444645, 0.6171928, 0.7371314, 0.9153967, 1.093859, 1.451497", \
                        "0.158179, 0.1753593, 0.1875111, 0.1987868, 0.2091548, 0.2186744, 0.2327092, 0.2459036, 0.2581834, 0.2699066, 0.2809361, 0.2915309, 0.311259, 0.3261277, 0.3401449, 0.3534221, 0.3661249, 0.3898172, 0.4117437, 0.4513717, 0.4865953, 0.537109, 0.5818355, 0.6595268, 0.7868826, 0.965394, 1.143771, 1.501337", \
                        "0.1703931, 0.1882409, 0.200836, 0.212529, 0.223522, 0.2336733, 0.2483223, 0.2623378, 0.2749911, 0.2874273, 0.2990722, 0.3099426, 0.3310138, 0.3465401, 0.3613865, 0.3754551, 0.388816, 0.4138712, 0.4371011, 0.4790843, 0.516453, 0.5700141, 0.6175721, 0.6999465, 0.8345155, 1.015419, 1.19376, 1.551226", \
                        "0.1942461, 0.2134729, 0.227138, 0.2398431, 0.2517399, 0.2626304, 0.2786456, 0.2937935, 0.3076267, 0.3212192, 0.3338281, 0.3458717, 0.3685374, 0.3857382, 0.4019096, 0.417332, 0.4320128, 0.4595701, 0.4850611, 0.5313949, 0.5727437, 0.6320598, 0.6846667, 0.7760957, 0.9246658, 1.115741, 1.293807, 1.651064", \
                        "0.2175421, 0.2378731, 0.2525011, 0.2661389, 0.2787044, 0.2902482, 0.3078391, 0.323738, 0.3387202, 0.3534066, 0.3669624, 0.3799367, 0.4043798, 0.4229742, 0.4400009, 0.4568145, 0.4728972, 0.5025553, 0.5302564, 0.5804037, 0.6253948, 0.6899812, 0.7473334, 0.8471861, 1.009123, 1.21551, 1.393969, 1.750964", \
                        "0.2439147, 0.2653888, 0.2809243, 0.2952901, 0.3087404, 0.3211049, 0.3395919, 0.3572358, 0.3735273, 0.3886767, 0.4035035, 0.417448, 0.4436717, 0.4634603, 0.4823082, 0.5003971, 0.5170513, 0.5496904, 0.57928, 0.633717, 0.6824223, 0.7525177, 0.814917, 0.9235676, 1.100196, 1.323849, 1.509247, 1.86582", \
                        "0.2698628, 0.2923521, 0.308739, 0.3239822, 0.3378323, 0.3510369, 0.370938, 0.3894663, 0.4068029, 0.4231137, 0.4386373, 0.4534846, 0.4809663, 0.5023047, 0.522493, 0.5416271, 0.5600371, 0.5944263, 0.626099, 0.6844691, 0.7365184, 0.8117668, 0.8787549, 0.9956527, 1.18611, 1.426549, 1.624209, 1.980771", \
                        "0.2955735, 0.3190271, 0.336151, 0.3520737, 0.366654, 0.380378, 0.4012306, 0.4205611, 0.43909, 0.4557799, 0.4727124, 0.488316, 0.5174838, 0.5397068, 0.5609346, 0.5814691, 0.6009279, 0.637457, 0.6714437, 0.7331098, 0.7884279, 0.8682234, 0.9395979, 1.06416, 1.267823, 1.524358, 1.734334, 2.095783", \
                        "0.3210529, 0.3453945, 0.3631802, 0.3797218, 0.3948974, 0.4093827, 0.4306271, 0.4512194, 0.4704131, 0.4882987, 0.5053961, 0.5223121, 0.5532959, 0.5762617, 0.5984704, 0.6201214, 0.6402661, 0.6788921, 0.7141681, 0.7792025, 0.8383729, 0.9226643, 0.997975, 1.129717, 1.345649, 1.617845, 1.839725, 2.211037", \
                        "0.3463221, 0.3715036, 0.3898541, 0.4070542, 0.4229359, 0.4376917, 0.4601709, 0.4812206, 0.5011869, 0.5197879, 0.5383196, 0.5545728, 0.5878239, 0.6119201, 0.6355413, 0.6577461, 0.6789819, 0.7187798, 0.756779, 0.8243435, 0.8865451, 0.9748531, 1.054207, 1.192753, 1.420378, 1.707572, 1.941319, 2.326438", \
                        "0.3714588, 0.3973311, 0.416345, 0.4340172, 0.4505113, 0.4658221, 0.4889962, 0.5105568, 0.5309328, 0.5510436, 0.5696734, 0.5879283, 0.6207622, 0.6466111, 0.671266, 0.6943488, 0.7158142, 0.7583291, 0.7973099, 0.8690718, 0.9325075, 1.025769, 1.108487, 1.253667, 1.492295, 1.794022, 2.039263, 2.44167", \
                        "0.3839829, 0.4101981, 0.4294727, 0.4475226, 0.4641538, 0.4797808, 0.5030002, 0.5251562, 0.5462655, 0.5663778, 0.5855383, 0.603249, 0.638212, 0.6641589, 0.6886351, 0.7123713, 0.7341198, 0.7775304, 0.8173793, 0.8903288, 0.9550775, 1.050681, 1.135207, 1.283436, 1.527313, 1.836127, 2.086981, 2.498178", \
                        "0.3964825, 0.4230341, 0.4425504, 0.460799, 0.4777719, 0.4935666, 0.5173924, 0.5395941, 0.5608879, 0.5812122, 0.6006392, 0.6191881, 0.6538969, 0.681105, 0.7061282, 0.7296406, 0.7531783, 0.7966007, 0.8371775, 0.9114009, 0.9776004, 1.075203, 1.161562, 1.312746, 1.561777, 1.877591, 2.133926, 2.553713", \
                        "0.4214146, 0.448533, 0.4685311, 0.4873147, 0.5047739, 0.5210547, 0.545602, 0.5687267, 0.5905336, 0.6111699, 0.6314326, 0.6508856, 0.6872416, 0.7145692, 0.7405062, 0.7649084, 0.7891418, 0.833252, 0.8760195, 0.9530074, 1.022841, 1.123198, 1.212478, 1.370081, 1.629159, 1.958588, 2.2257, 2.66215");
                }
                cell_fall ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.008969688, 0.01013891, 0.01094968, 0.011707, 0.01248651, 0.0132906, 0.01459359, 0.01588721, 0.01718393, 0.01844522, 0.01969139, 0.02092003, 0.02333467, 0.02524374, 0.02713079, 0.02899691, 0.03085143, 0.03453138, 0.03819347, 0.04556601, 0.05309844, 0.06538298, 0.07759297, 0.1019038, 0.1502242, 0.2279405, 0.3057515, 0.462073", \
                        "0.011581, 0.01342018, 0.01470593, 0.01582874, 0.01686931, 0.01787129, 0.01939898, 0.02079971, 0.02205769, 0.02328885, 0.02450665, 0.02570788, 0.02808372, 0.02998013, 0.03187489, 0.0337686, 0.03563584, 0.0393437, 0.04303814, 0.05044079, 0.05796047, 0.07021051, 0.08241245, 0.106724, 0.1551184, 0.2329071, 0.3107216, 0.4669978", \
                        "0.01321515, 0.01560073, 0.01729277, 0.01878804, 0.02014692, 0.02143841, 0.02339631, 0.02519118, 0.02685256, 0.02839939, 0.0298541, 0.03123227, 0.03378877, 0.03568436, 0.03756444, 0.03943141, 0.04129229, 0.04500487, 0.04872382, 0.05618512, 0.06373131, 0.07595375, 0.08812091, 0.1123815, 0.1607301, 0.2385425, 0.3164018, 0.4727561", \
                        "0.01440511, 0.01723623, 0.01917819, 0.02098054, 0.0226262, 0.02413614, 0.02642058, 0.02853295, 0.03050008, 0.03233645, 0.03406469, 0.03569567, 0.0387298, 0.04098833, 0.04311947, 0.04513841, 0.04703826, 0.05074831, 0.05445719, 0.06191452, 0.06947466, 0.08172382, 0.0939038, 0.1181291, 0.1664194, 0.2441937, 0.3220528, 0.4784408", \
                        "0.01566761, 0.01941896, 0.0220321, 0.02438267, 0.02654266, 0.02856854, 0.03157171, 0.03427751, 0.03677376, 0.03911919, 0.04135392, 0.04347411, 0.04742842, 0.05037881, 0.05314559, 0.05576186, 0.05825763, 0.06293673, 0.06727707, 0.07523608, 0.08275913, 0.09498501, 0.1071742, 0.1314456, 0.1797022, 0.2573646, 0.3351613, 0.4915007", \
                        "0.01574313, 0.02028284, 0.02345099, 0.02629382, 0.0289068, 0.0313559, 0.03498107, 0.03830207, 0.04133946, 0.04415655, 0.04679191, 0.04928529, 0.05397005, 0.05749173, 0.0608059, 0.06394818, 0.06693595, 0.0725155, 0.07768027, 0.08714041, 0.09575434, 0.1083363, 0.1204832, 0.1447264, 0.1930278, 0.2706688, 0.348389, 0.5046269", \
                        "0.01499914, 0.02034272, 0.02407925, 0.027418, 0.03049466, 0.03335998, 0.03762046, 0.04150929, 0.04509512, 0.0484438, 0.05157372, 0.05451496, 0.05995956, 0.06401661, 0.06786104, 0.07152121, 0.0750081, 0.08152985, 0.08756822, 0.09852281, 0.1084746, 0.1229379, 0.1359163, 0.1600917, 0.2083503, 0.2860434, 0.3637352, 0.5198407", \
                        "0.01367454, 0.01977152, 0.02399489, 0.02780133, 0.03127655, 0.03450586, 0.03933272, 0.04373852, 0.04780604, 0.05160026, 0.05515917, 0.05851889, 0.0647353, 0.06934113, 0.07366513, 0.07775879, 0.08167398, 0.08903762, 0.09585486, 0.1082311, 0.1193732, 0.1355591, 0.1500359, 0.1755357, 0.2236921, 0.3013735, 0.3791137, 0.5351405", \
                        "0.009985859, 0.0174013, 0.02250202, 0.02711473, 0.03131588, 0.03520267, 0.04099576, 0.04627766, 0.05118983, 0.0557632, 0.06007002, 0.06413024, 0.07166582, 0.07727226, 0.08253457, 0.08750182, 0.09221211, 0.1010286, 0.1091857, 0.124078, 0.1374531, 0.1567344, 0.17391, 0.2040909, 0.254546, 0.3320577, 0.4097869, 0.5658869", \
                        "0.0045384, 0.01332865, 0.01933149, 0.0247077, 0.02966384, 0.03425013, 0.0409928, 0.04716223, 0.05289393, 0.05825335, 0.06327537, 0.06803902, 0.07690843, 0.08348133, 0.08966383, 0.09551345, 0.1010596, 0.111428, 0.1209972, 0.1383693, 0.1540241, 0.1765214, 0.1965229, 0.2314695, 0.289253, 0.3675817, 0.4451653, 0.6012606", \
                        "-0.001586838, 0.008271623, 0.01510355, 0.02122438, 0.02679494, 0.03197645, 0.03965043, 0.04662853, 0.05305503, 0.05909336, 0.06478593, 0.07017917, 0.08016111, 0.08763554, 0.09466384, 0.1012692, 0.1075492, 0.1193154, 0.1301446, 0.1498194, 0.1674847, 0.1928995, 0.2154639, 0.2548087, 0.3195775, 0.4032728, 0.4806784, 0.6366198", \
                        "-0.00823135, 0.002624728, 0.01011855, 0.01688686, 0.02309982, 0.02884699, 0.03728837, 0.04502653, 0.05217034, 0.05881364, 0.06506181, 0.07100749, 0.08208642, 0.09032407, 0.09806198, 0.1054092, 0.112389, 0.1253801, 0.137403, 0.1591577, 0.1787056, 0.2067738, 0.2317228, 0.2751323, 0.3463952, 0.438145, 0.5163038, 0.6719916", \
                        "-0.01527163, -0.003473745, 0.004641354, 0.01195053, 0.01871135, 0.02500202, 0.03422779, 0.04260522, 0.05038606, 0.05765957, 0.06446878, 0.07089252, 0.08290806, 0.09191193, 0.1003536, 0.1083165, 0.1159031, 0.1301244, 0.1431914, 0.1669123, 0.1881843, 0.2187787, 0.245876, 0.29315, 0.3704904, 0.4697742, 0.5520916, 0.7074658", \
                        "-0.02370575, -0.01095899, -0.002118187, 0.005743907, 0.01303667, 0.0198699, 0.02996577, 0.03911098, 0.04750669, 0.05539852, 0.06281627, 0.06983818, 0.08286537, 0.0925989, 0.1018004, 0.1105173, 0.1187666, 0.1341912, 0.1484742, 0.1742671, 0.1974196, 0.2306961, 0.260217, 0.3115843, 0.3955844, 0.5031039, 0.5920817, 0.7485022", \
                        "-0.03237065, -0.01879771, -0.009318101, -0.000867898, 0.006882446, 0.01416912, 0.02504512, 0.03491492, 0.04398039, 0.05241253, 0.06038604, 0.0679253, 0.08196281, 0.09241744, 0.1022626, 0.1116202, 0.1205305, 0.1371371, 0.1524678, 0.180273, 0.2051936, 0.2409582, 0.2727435, 0.3279557, 0.4182589, 0.533606, 0.6287562, 0.7896024", \
                        "-0.0411935, -0.02688567, -0.01685425, -0.007858546, 0.0003812862, 0.008075446, 0.01961312, 0.03014547, 0.03984904, 0.04886534, 0.05729202, 0.06532284, 0.08030038, 0.09148196, 0.1019562, 0.1118851, 0.1213733, 0.1391329, 0.1554909, 0.185178, 0.2117228, 0.2499082, 0.2837873, 0.3427387, 0.4390069, 0.5617394, 0.6629184, 0.8308449", \
                        "-0.05013772, -0.03516828, -0.02462947, -0.01515109, -0.006447455, 0.001667763, 0.01378405, 0.02490934, 0.03518482, 0.04477783, 0.05372491, 0.06218379, 0.07801665, 0.08985296, 0.1009756, 0.1114888, 0.1214847, 0.1402784, 0.1577038, 0.189079, 0.2172677, 0.2576989, 0.293587, 0.3560791, 0.4580447, 0.5879197, 0.6947926, 0.871851", \
                        "-0.0682902, -0.05218494, -0.04076959, -0.03041913, -0.02091067, -0.01200299, 0.00125357, 0.01339221, 0.02470316, 0.03526623, 0.0451969, 0.05459318, 0.0719553, 0.08498462, 0.09727186, 0.1089029, 0.1199941, 0.1406482, 0.1598534, 0.1946379, 0.2257042, 0.2704305, 0.3101452, 0.3792249, 0.4919232, 0.6352673, 0.752935, 0.9471503", \
                        "-0.08687106, -0.06966653, -0.05752761, -0.04640374, -0.03615194, -0.02658506, -0.01225188, 0.0008638079, 0.01301244, 0.02445105, 0.03521291, 0.0454241, 0.06438471, 0.07845465, 0.09173588, 0.104372, 0.1164293, 0.139005, 0.1598324, 0.1976294, 0.2315747, 0.2801517, 0.3233288, 0.3985897, 0.5213621, 0.6772693, 0.8050376, 1.015531", \
                        "-0.1086879, -0.09025771, -0.07732757, -0.06546939, -0.05444242, -0.04414509, -0.02874436, -0.01456683, -0.00145224, 0.01082253, 0.02242431, 0.03344932, 0.05401498, 0.0693809, 0.08381626, 0.09741114, 0.1104422, 0.1349372, 0.1576273, 0.1986228, 0.235484, 0.2882816, 0.3353415, 0.4171552, 0.5506844, 0.7201812, 0.858826, 1.086887", \
                        "-0.1309131, -0.1113761, -0.0976554, -0.08511181, -0.07339424, -0.06243655, -0.04607348, -0.03096745, -0.01688365, -0.003747557, 0.008599459, 0.02035107, 0.04231477, 0.05878439, 0.07430346, 0.08897784, 0.1029085, 0.1290996, 0.1534399, 0.1976329, 0.2370964, 0.2940582, 0.3444708, 0.432453, 0.5761248, 0.7583701, 0.9074374, 1.152009", \
                        "-0.1534647, -0.1329347, -0.1184526, -0.105246, -0.09294245, -0.08132375, -0.06401188, -0.04808986, -0.03316071, -0.01920908, -0.006089269, 0.006350989, 0.02960551, 0.04705611, 0.06353753, 0.07919459, 0.09407419, 0.1218726, 0.1477114, 0.1948867, 0.2369355, 0.2975988, 0.3513364, 0.4451644, 0.5983866, 0.792867, 0.9516748, 1.212042", \
                        "-0.1762745, -0.1548379, -0.1396328, -0.1258232, -0.1129072, -0.1007542, -0.08252801, -0.06579729, -0.05016702, -0.03540692, -0.02155138, -0.008367095, 0.01603747, 0.03440429, 0.05177991, 0.06831701, 0.08403721, 0.1135643, 0.1407309, 0.1905722, 0.2352421, 0.2993046, 0.3563551, 0.4555769, 0.6180065, 0.8241067, 0.9922557, 1.267707", \
                        "-0.1993055, -0.1770366, -0.1611693, -0.1466916, -0.1332655, -0.1206409, -0.1015869, -0.0840067, -0.06767393, -0.05231954, -0.03768333, -0.0238748, 0.001853257, 0.02104759, 0.03923025, 0.05649134, 0.07302318, 0.1040504, 0.132782, 0.1849557, 0.2321081, 0.2995694, 0.3595588, 0.4640666, 0.6352209, 0.8524689, 1.029521, 1.319492", \
                        "-0.2225164, -0.1994764, -0.1829788, -0.1679408, -0.1539503, -0.1408051, -0.1210043, -0.1027812, -0.08568584, -0.0696587, -0.05444491, -0.0400559, -0.01307655, 0.006968518, 0.02599554, 0.04401934, 0.06123155, 0.09367429, 0.1237669, 0.1783383, 0.2276787, 0.2986229, 0.3613273, 0.4710734, 0.6504137, 0.8783457, 1.064159, 1.368113", \
                        "-0.2341843, -0.2107801, -0.1939825, -0.1786766, -0.1644, -0.1510318, -0.1308971, -0.1122366, -0.0948509, -0.07852444, -0.06301865, -0.04824063, -0.02080406, -0.0002947869, 0.01912625, 0.03752239, 0.05508994, 0.0881777, 0.1189398, 0.1747208, 0.225066, 0.2976811, 0.3617382, 0.4739653, 0.6573337, 0.8904595, 1.08059, 1.391278", \
                        "-0.2458878, -0.2221298, -0.2050474, -0.1894597, -0.174941, -0.1613145, -0.1408074, -0.1219231, -0.1041947, -0.08748654, -0.0717045, -0.05672536, -0.02864422, -0.007630924, 0.01213687, 0.03087521, 0.04875854, 0.08250143, 0.1139122, 0.1709352, 0.2222396, 0.2964272, 0.3618722, 0.4764911, 0.6638914, 0.9020555, 1.096397, 1.413755", \
                        "-0.269407, -0.2449543, -0.2273412, -0.2112097, -0.1962081, -0.1821157, -0.160953, -0.1413036, -0.1229704, -0.1057767, -0.08950675, -0.07380972, -0.044595, -0.02274919, -0.002235322, 0.01707439, 0.03567558, 0.07069392, 0.1033146, 0.1626111, 0.2159143, 0.2930505, 0.3613768, 0.4805785, 0.6757984, 0.9238468, 1.126335, 1.456755");
                }
                rise_transition ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007347204, 0.01031306, 0.0126862, 0.01506847, 0.01742984, 0.01975992, 0.02349715, 0.02724854, 0.03101184, 0.03478499, 0.03856629, 0.04235425, 0.04994553, 0.0560777, 0.06221637, 0.06835981, 0.07450581, 0.08679833, 0.09908174, 0.1236028, 0.1480478, 0.1874329, 0.2268573, 0.3057808, 0.4637848, 0.7187316, 0.9736223, 1.482913", \
                        "0.008240303, 0.01086249, 0.01303414, 0.01526163, 0.01749946, 0.01973984, 0.02343927, 0.02721064, 0.03098921, 0.03477352, 0.03856328, 0.04235813, 0.04996138, 0.05610223, 0.06224831, 0.06839713, 0.07454702, 0.0868449, 0.09913372, 0.1236629, 0.1481054, 0.1874698, 0.2268753, 0.3057769, 0.4637815, 0.7187317, 0.9736216, 1.48291", \
                        "0.01097044, 0.01322182, 0.01510189, 0.01706237, 0.01904788, 0.02104398, 0.0243384, 0.02775502, 0.03127462, 0.03487569, 0.03854693, 0.04228393, 0.04989945, 0.0560459, 0.0621957, 0.06834819, 0.07450261, 0.08681341, 0.09911624, 0.1236693, 0.1481305, 0.1875137, 0.2269262, 0.305821, 0.4637863, 0.7187255, 0.9736181, 1.482908", \
                        "0.01362093, 0.01624755, 0.01806194, 0.01981351, 0.02158704, 0.02336824, 0.02633319, 0.02944675, 0.03268492, 0.03602468, 0.03945437, 0.04295616, 0.05014863, 0.05608614, 0.06213543, 0.0682833, 0.07443967, 0.08674947, 0.09905272, 0.123623, 0.1481067, 0.1875168, 0.2269459, 0.3058559, 0.4638172, 0.7187276, 0.9736123, 1.482904", \
                        "0.01899312, 0.02232457, 0.02462267, 0.02673502, 0.02867811, 0.03045782, 0.0330313, 0.03560949, 0.03831322, 0.04114005, 0.04407805, 0.04711909, 0.05345918, 0.05877335, 0.0642341, 0.06982383, 0.07551825, 0.08716684, 0.0990741, 0.1234738, 0.1479645, 0.1874221, 0.2269016, 0.305868, 0.4638675, 0.7187687, 0.973629, 1.482894", \
                        "0.0235787, 0.02754446, 0.03029158, 0.03276974, 0.0350245, 0.03710385, 0.04014965, 0.04298153, 0.04563931, 0.04813981, 0.05072192, 0.05339566, 0.05900981, 0.06377324, 0.06872312, 0.07383152, 0.07906841, 0.089872, 0.1010333, 0.1241289, 0.1479173, 0.1872705, 0.2267698, 0.3058145, 0.4638748, 0.7187995, 0.9736581, 1.48291", \
                        "0.02836268, 0.03300459, 0.03618869, 0.0390477, 0.04164023, 0.04401917, 0.04752581, 0.05076501, 0.0537705, 0.05661084, 0.05933909, 0.06194858, 0.06699449, 0.07126337, 0.07570515, 0.08031531, 0.0850789, 0.09500722, 0.1053699, 0.127035, 0.1496256, 0.1874429, 0.2265883, 0.3056698, 0.4638449, 0.7188126, 0.9736813, 1.482936", \
                        "0.03275071, 0.03800971, 0.04160492, 0.04484819, 0.04775569, 0.05040726, 0.05432243, 0.05792847, 0.06127853, 0.06443893, 0.06742203, 0.07026559, 0.07569923, 0.07980444, 0.08388588, 0.08811976, 0.09249257, 0.1016301, 0.1112507, 0.1316168, 0.1530453, 0.1892868, 0.2270599, 0.3054851, 0.463775, 0.7188067, 0.9736918, 1.482958", \
                        "0.04056643, 0.04695345, 0.05135476, 0.05529117, 0.05881527, 0.06202059, 0.06673459, 0.07099759, 0.07496519, 0.07868209, 0.08220208, 0.08554197, 0.09181114, 0.09652709, 0.1010227, 0.1053839, 0.1095838, 0.1176941, 0.1261579, 0.1441968, 0.163532, 0.196827, 0.2320511, 0.3064387, 0.4634471, 0.718754, 0.9736832, 1.482983", \
                        "0.04831396, 0.05590372, 0.06110881, 0.06581194, 0.07004054, 0.07386389, 0.07945017, 0.08450617, 0.08918485, 0.09351008, 0.09758621, 0.1014249, 0.1086524, 0.1140719, 0.1191768, 0.1240559, 0.1287283, 0.137628, 0.1460927, 0.1624074, 0.1797626, 0.2099851, 0.2425465, 0.3123662, 0.4633236, 0.7184936, 0.9736381, 1.482983", \
                        "0.05501324, 0.06367749, 0.06967528, 0.0750848, 0.07993313, 0.08436127, 0.09082438, 0.09667419, 0.1020202, 0.1069668, 0.1116285, 0.1159988, 0.1241238, 0.1301638, 0.1358797, 0.1413408, 0.1465307, 0.1562936, 0.1654402, 0.1825822, 0.1987209, 0.2264824, 0.2565691, 0.3222007, 0.4666558, 0.7180496, 0.9734499, 1.482962", \
                        "0.06107572, 0.07060034, 0.07732065, 0.0833458, 0.08882326, 0.09380679, 0.1010966, 0.107703, 0.1137259, 0.1193414, 0.1245283, 0.1294366, 0.1384974, 0.1452074, 0.1515102, 0.1574519, 0.1631464, 0.1738529, 0.1837755, 0.2020625, 0.2190266, 0.2451889, 0.2732363, 0.3349129, 0.4731469, 0.717781, 0.9730665, 1.482923", \
                        "0.06696471, 0.07721065, 0.08432455, 0.09092318, 0.09689955, 0.1023911, 0.1104561, 0.1177748, 0.1244861, 0.1307005, 0.1364719, 0.1419242, 0.1518681, 0.1593004, 0.1661493, 0.1726934, 0.178839, 0.1904027, 0.2011571, 0.2207159, 0.2386114, 0.2652919, 0.2917674, 0.3499382, 0.4822647, 0.7199521, 0.972586, 1.482812", \
                        "0.07372471, 0.08432927, 0.09223719, 0.09916438, 0.105652, 0.111708, 0.1203886, 0.128532, 0.1359323, 0.1427934, 0.1492463, 0.1552454, 0.166322, 0.1744487, 0.1820581, 0.1891953, 0.1959234, 0.20852, 0.2201066, 0.2412329, 0.2603118, 0.2885362, 0.3146584, 0.3695199, 0.495398, 0.7252775, 0.9723388, 1.482476", \
                        "0.07995124, 0.09153605, 0.09947441, 0.107191, 0.1142662, 0.1203688, 0.1298716, 0.1386241, 0.1466597, 0.1539993, 0.1610957, 0.1676434, 0.1797449, 0.1886573, 0.1969468, 0.2046968, 0.2120696, 0.2256835, 0.2381641, 0.2607399, 0.2811187, 0.3107805, 0.3382173, 0.3909118, 0.5108051, 0.7331934, 0.9746581, 1.482002", \
                        "0.08639568, 0.09815787, 0.1067061, 0.1146148, 0.1218936, 0.1286124, 0.1387322, 0.1478512, 0.1565248, 0.1645335, 0.1721412, 0.1792153, 0.192349, 0.2019819, 0.211005, 0.2194218, 0.2272663, 0.2420014, 0.2553623, 0.279389, 0.3010662, 0.3323429, 0.3609168, 0.4135645, 0.528212, 0.7433674, 0.9793006, 1.481445", \
                        "0.09249212, 0.1049075, 0.1139672, 0.1224377, 0.1298324, 0.1366426, 0.1474242, 0.156837, 0.1662685, 0.1745659, 0.182631, 0.1905071, 0.2042221, 0.2146827, 0.2242528, 0.233289, 0.2418148, 0.2574891, 0.271802, 0.297369, 0.3202004, 0.3531853, 0.3829649, 0.4371227, 0.5472756, 0.7554754, 0.9859408, 1.480838", \
                        "0.1043343, 0.1174991, 0.127318, 0.1362562, 0.1444425, 0.1520372, 0.1636192, 0.1740861, 0.1843799, 0.1933645, 0.2022944, 0.2108183, 0.2265969, 0.2381213, 0.248974, 0.2590863, 0.2687056, 0.2865139, 0.3026075, 0.3312895, 0.3566116, 0.3928078, 0.4253065, 0.4832686, 0.5893165, 0.784448, 1.004518, 1.483693", \
                        "0.1161898, 0.1299854, 0.1402594, 0.149627, 0.1584365, 0.1669494, 0.1788633, 0.190566, 0.201518, 0.2111739, 0.2208234, 0.2299858, 0.2470994, 0.2596837, 0.2721625, 0.2831578, 0.2934675, 0.3132697, 0.331161, 0.3628862, 0.3907029, 0.4301098, 0.4653192, 0.5273131, 0.6348615, 0.8187889, 1.028987, 1.492967", \
                        "0.129538, 0.143996, 0.1546444, 0.1648274, 0.173967, 0.1828168, 0.1963627, 0.2081084, 0.2195163, 0.2307235, 0.2408305, 0.2507463, 0.26927, 0.2831926, 0.2962395, 0.3083203, 0.3205516, 0.3415701, 0.3616229, 0.3966631, 0.4273317, 0.4706106, 0.5087107, 0.5756792, 0.6891495, 0.8635151, 1.062828, 1.510001", \
                        "0.1429568, 0.1580029, 0.1689527, 0.1793122, 0.1894707, 0.1984053, 0.2120342, 0.2250852, 0.237231, 0.2488008, 0.2598726, 0.270462, 0.2909066, 0.3054486, 0.3192641, 0.3325439, 0.344979, 0.3683888, 0.390111, 0.4280799, 0.4617006, 0.5087677, 0.5500083, 0.6217704, 0.7414713, 0.9125103, 1.1019, 1.532933", \
                        "0.1561953, 0.1716289, 0.1829584, 0.1937731, 0.2041615, 0.2136056, 0.2277291, 0.2415982, 0.2542846, 0.2673193, 0.2781257, 0.289377, 0.3109043, 0.3268247, 0.3416532, 0.3553592, 0.3686788, 0.3936582, 0.4165315, 0.4575934, 0.4940299, 0.5449048, 0.589233, 0.6657325, 0.7920813, 0.9644532, 1.145334, 1.560864", \
                        "0.1693879, 0.1850919, 0.1967828, 0.2080522, 0.2188562, 0.2282365, 0.2436406, 0.2572815, 0.2708205, 0.284185, 0.2965513, 0.3074994, 0.3295922, 0.3469222, 0.3627595, 0.3771472, 0.3916228, 0.417917, 0.4428733, 0.486687, 0.5244643, 0.5789952, 0.6266496, 0.7080127, 0.8411093, 1.018532, 1.192425, 1.592992", \
                        "0.1825962, 0.198415, 0.2105215, 0.2220453, 0.2329511, 0.2431608, 0.258221, 0.2728245, 0.2867992, 0.3008126, 0.3129293, 0.3265096, 0.3481678, 0.3661649, 0.3822988, 0.3980539, 0.4130679, 0.441524, 0.4666471, 0.5138287, 0.5536609, 0.6120976, 0.6623233, 0.7487789, 0.8886082, 1.072853, 1.242202, 1.628754", \
                        "0.1957264, 0.2118027, 0.2239541, 0.2359469, 0.2470794, 0.2575107, 0.2731194, 0.2884825, 0.3033231, 0.3164521, 0.330032, 0.3423414, 0.3674461, 0.3850271, 0.4017342, 0.4183005, 0.4349403, 0.4634193, 0.4905848, 0.5387116, 0.5826883, 0.6431751, 0.6967084, 0.7879585, 0.9346389, 1.125504, 1.294101, 1.667909", \
                        "0.2023186, 0.2183896, 0.2307102, 0.242549, 0.2541331, 0.2645732, 0.2810226, 0.2960959, 0.3104415, 0.32431, 0.3377936, 0.3517305, 0.3751664, 0.3936128, 0.4115117, 0.4281251, 0.4453158, 0.474365, 0.5019972, 0.5516241, 0.5967235, 0.6581964, 0.7132442, 0.8070162, 0.9571057, 1.151351, 1.320708, 1.688629", \
                        "0.2089263, 0.2249449, 0.2374396, 0.2495191, 0.2610347, 0.2717916, 0.2879881, 0.3037917, 0.318531, 0.33274, 0.3464716, 0.3598318, 0.3851303, 0.4026904, 0.420753, 0.4385647, 0.454278, 0.4850108, 0.5132891, 0.5642408, 0.6101797, 0.672998, 0.7294904, 0.8257635, 0.9792305, 1.176919, 1.347688, 1.710016", \
                        "0.2221834, 0.2382646, 0.2509302, 0.2631, 0.2747776, 0.2858324, 0.3024116, 0.318105, 0.3334072, 0.3484601, 0.3621679, 0.3754374, 0.4011527, 0.4205461, 0.4390781, 0.457401, 0.4738493, 0.5070114, 0.5355001, 0.5885778, 0.635111, 0.7020283, 0.7618552, 0.8623121, 1.022582, 1.227376, 1.402422, 1.754749");
                }
                fall_transition ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003509877, 0.004476328, 0.005289366, 0.006129011, 0.007001405, 0.007897033, 0.009394347, 0.01092959, 0.01246498, 0.01400018, 0.01553461, 0.0170677, 0.02012804, 0.02259247, 0.02505609, 0.02751906, 0.02998168, 0.03490682, 0.039833, 0.04969233, 0.05956515, 0.07549603, 0.0914203, 0.1232557, 0.1868995, 0.2895227, 0.3921564, 0.5975033", \
                        "0.005528308, 0.00679267, 0.007671337, 0.008476613, 0.009214607, 0.009916477, 0.0111105, 0.01234941, 0.01362719, 0.0149367, 0.01627475, 0.01763575, 0.02043185, 0.02274258, 0.02509569, 0.02749176, 0.02994106, 0.03488853, 0.03982949, 0.04969269, 0.05956516, 0.07549544, 0.09141943, 0.1232553, 0.1869017, 0.2895262, 0.3921579, 0.5974998", \
                        "0.007359076, 0.008913491, 0.01001243, 0.0109847, 0.01191015, 0.01281904, 0.01421446, 0.0154946, 0.01663487, 0.01773356, 0.01886506, 0.02003231, 0.02246186, 0.02449545, 0.02658762, 0.02872826, 0.03091856, 0.035424, 0.04006662, 0.04964526, 0.05953956, 0.07549568, 0.0914201, 0.1232549, 0.1869003, 0.2895258, 0.3921605, 0.5975049", \
                        "0.009062908, 0.0108865, 0.01216063, 0.01329757, 0.01434904, 0.01536199, 0.01693662, 0.01841733, 0.0197801, 0.02104415, 0.02224768, 0.02337983, 0.02550963, 0.02730395, 0.02917066, 0.03109974, 0.03308411, 0.03719874, 0.04147779, 0.05044121, 0.05980016, 0.07542881, 0.09140464, 0.1232559, 0.1868999, 0.2895243, 0.3921594, 0.5975072", \
                        "0.01265322, 0.01504979, 0.01671083, 0.01816795, 0.01949907, 0.02074738, 0.02263145, 0.02439087, 0.02603314, 0.02760251, 0.02910041, 0.03053778, 0.03320634, 0.0351624, 0.03703032, 0.03882296, 0.04050637, 0.04389266, 0.04747045, 0.0551566, 0.06340639, 0.07751653, 0.09229351, 0.1231801, 0.1868997, 0.2895234, 0.3921566, 0.5975046", \
                        "0.01598854, 0.01887055, 0.02085688, 0.02261523, 0.02419666, 0.02565433, 0.02783603, 0.0298495, 0.0317357, 0.03351626, 0.03521144, 0.03682953, 0.03987578, 0.04218948, 0.04439745, 0.04646703, 0.04841162, 0.05209909, 0.05558973, 0.06229703, 0.06956321, 0.08231007, 0.09594874, 0.1248543, 0.1867969, 0.2895252, 0.3921563, 0.5975018", \
                        "0.01963734, 0.02300293, 0.02531393, 0.02737517, 0.02921414, 0.03091067, 0.03341249, 0.03570332, 0.0378283, 0.03983687, 0.04174867, 0.04357098, 0.04699281, 0.04957576, 0.05202756, 0.0543595, 0.0566064, 0.06085813, 0.06473426, 0.07192341, 0.07858949, 0.08992764, 0.1023075, 0.1292367, 0.187882, 0.2894695, 0.3921583, 0.5975005", \
                        "0.02312939, 0.02694961, 0.02948417, 0.03180891, 0.03392482, 0.03585652, 0.03865168, 0.04119496, 0.04355315, 0.04577751, 0.04787121, 0.04987783, 0.05365102, 0.05649559, 0.0591885, 0.06175587, 0.06421005, 0.06883644, 0.07317864, 0.08106357, 0.08826339, 0.09907324, 0.1103417, 0.1353126, 0.1910501, 0.2893889, 0.3921249, 0.5975013", \
                        "0.02957785, 0.03420343, 0.03729218, 0.03998464, 0.04252196, 0.04488618, 0.0482939, 0.05138208, 0.05416931, 0.05677603, 0.05922925, 0.06156251, 0.06598168, 0.06927901, 0.07241847, 0.0753991, 0.07825921, 0.08363343, 0.08863833, 0.09777848, 0.1061024, 0.118204, 0.12941, 0.1512481, 0.2016104, 0.2933234, 0.3921194, 0.5974946", \
                        "0.03642595, 0.0418355, 0.04552139, 0.04863084, 0.05154063, 0.05433521, 0.05840847, 0.06204163, 0.0653224, 0.06837186, 0.07125458, 0.0739403, 0.07896084, 0.08274352, 0.0863506, 0.08978342, 0.09304065, 0.09918747, 0.1049005, 0.115335, 0.1247423, 0.1384545, 0.1508743, 0.17345, 0.2184532, 0.3035661, 0.3967871, 0.5972362", \
                        "0.04305201, 0.04905689, 0.05328148, 0.05681589, 0.05999881, 0.0630571, 0.0677292, 0.07188109, 0.07565303, 0.07912199, 0.08233239, 0.08536723, 0.09105877, 0.09526324, 0.09925048, 0.10306, 0.1067124, 0.1135899, 0.1199587, 0.1315398, 0.1419944, 0.1571668, 0.1708505, 0.1953245, 0.2389387, 0.3176885, 0.406142, 0.5985659", \
                        "0.04973419, 0.05615203, 0.06069862, 0.06468333, 0.06816659, 0.0714237, 0.07645642, 0.0810988, 0.08531426, 0.08916926, 0.0927789, 0.09615659, 0.1023543, 0.1070332, 0.1114251, 0.1155826, 0.1195646, 0.1270703, 0.1340808, 0.1467727, 0.1581562, 0.1747083, 0.1895941, 0.2160214, 0.2616258, 0.3348871, 0.4188617, 0.6037931", \
                        "0.05627689, 0.06312888, 0.06783348, 0.07221874, 0.07604927, 0.07953736, 0.08487493, 0.08983659, 0.09445407, 0.09870662, 0.1026348, 0.1063442, 0.1131636, 0.118162, 0.1229333, 0.1274629, 0.1317723, 0.1398706, 0.1474207, 0.1612032, 0.173501, 0.1912972, 0.207341, 0.2357038, 0.2839951, 0.354568, 0.4341035, 0.6121816", \
                        "0.06352753, 0.0708397, 0.07588643, 0.0805181, 0.08475905, 0.08856344, 0.09425828, 0.09953897, 0.1044997, 0.1091391, 0.1135146, 0.1175374, 0.1249701, 0.1304976, 0.1356182, 0.1404711, 0.1451627, 0.1539249, 0.1620817, 0.1769485, 0.1903169, 0.209481, 0.2267515, 0.2572703, 0.3086946, 0.3795256, 0.4543784, 0.6250022", \
                        "0.07047067, 0.07824143, 0.0837108, 0.08860797, 0.09311681, 0.09725706, 0.1033077, 0.1089487, 0.1142074, 0.119135, 0.1237896, 0.1282257, 0.1362614, 0.1422007, 0.1477795, 0.1530103, 0.1579598, 0.1673561, 0.1760928, 0.1920276, 0.2063032, 0.2268921, 0.2452584, 0.2778385, 0.3323568, 0.4060477, 0.4770816, 0.6405752", \
                        "0.07707685, 0.08535563, 0.09119499, 0.09644046, 0.1012456, 0.105641, 0.1120514, 0.118031, 0.1236212, 0.1288357, 0.1337851, 0.1384593, 0.1471521, 0.1534571, 0.1594255, 0.1650472, 0.1703659, 0.1802696, 0.1895435, 0.2064564, 0.2216652, 0.2435723, 0.2630826, 0.2975354, 0.3551394, 0.43218, 0.501671, 0.6584441", \
                        "0.08341782, 0.0922335, 0.09839594, 0.10399, 0.1090921, 0.113796, 0.1206037, 0.1268458, 0.132751, 0.1382654, 0.1434879, 0.1484028, 0.1575602, 0.1643797, 0.1706712, 0.1766342, 0.182305, 0.1928259, 0.202506, 0.2203991, 0.2364937, 0.2595999, 0.2802431, 0.3165088, 0.3770936, 0.4574142, 0.5276509, 0.6782735", \
                        "0.09554982, 0.1054275, 0.1121721, 0.1183692, 0.1240701, 0.1293324, 0.1370463, 0.1439048, 0.1501999, 0.1563277, 0.1620988, 0.1675421, 0.1776181, 0.1850959, 0.1921758, 0.1988352, 0.2050428, 0.2167747, 0.2275105, 0.2470194, 0.2647542, 0.2902437, 0.3129085, 0.3527021, 0.4188986, 0.5058869, 0.5807632, 0.722902", \
                        "0.1072529, 0.1179787, 0.1253694, 0.1320414, 0.1382536, 0.1440353, 0.1525441, 0.1602077, 0.167131, 0.1734521, 0.1797767, 0.1857245, 0.196779, 0.2049531, 0.2125833, 0.2198325, 0.2267291, 0.2394127, 0.251152, 0.272391, 0.2914076, 0.3191824, 0.343823, 0.3869345, 0.458386, 0.5517141, 0.6312873, 0.7726654", \
                        "0.1203751, 0.13186, 0.1399062, 0.147192, 0.153888, 0.1601651, 0.1694592, 0.1779147, 0.1856872, 0.1927362, 0.1992994, 0.2056606, 0.2177594, 0.2267168, 0.2350321, 0.242902, 0.2503408, 0.2643166, 0.2770414, 0.3002037, 0.3208337, 0.3507957, 0.3775239, 0.424195, 0.5013385, 0.6017491, 0.6867438, 0.8337519", \
                        "0.1333145, 0.1454184, 0.1540405, 0.1617954, 0.1689783, 0.1757223, 0.1857518, 0.1948921, 0.2032576, 0.2110626, 0.2182796, 0.2249986, 0.2378046, 0.2475222, 0.2566146, 0.2651225, 0.2731291, 0.2880412, 0.3019098, 0.3267127, 0.34906, 0.38087, 0.4096369, 0.4597676, 0.54244, 0.6494762, 0.7394759, 0.8943922", \
                        "0.1461847, 0.1587595, 0.1679296, 0.1760631, 0.1837646, 0.1908374, 0.2014662, 0.2112479, 0.2201766, 0.2285934, 0.2364883, 0.2437787, 0.2571408, 0.267487, 0.277281, 0.2864495, 0.2951064, 0.31103, 0.3257243, 0.3522102, 0.376079, 0.4099886, 0.4404796, 0.4939998, 0.5817663, 0.6952198, 0.7901018, 0.9524699", \
                        "0.1590208, 0.171923, 0.1814712, 0.1901934, 0.1981119, 0.2057046, 0.2168273, 0.2271436, 0.2366843, 0.2455067, 0.2539414, 0.2617545, 0.2762249, 0.2868218, 0.2971973, 0.3069704, 0.3162805, 0.33328, 0.3488812, 0.3769579, 0.402106, 0.4382442, 0.470211, 0.5268531, 0.6196511, 0.7391639, 0.838894, 1.008767", \
                        "0.1718988, 0.1850042, 0.1949379, 0.2039125, 0.2122591, 0.2203275, 0.2320458, 0.2426579, 0.2526691, 0.262139, 0.2708487, 0.2792341, 0.2945748, 0.3058625, 0.316436, 0.3269161, 0.3367544, 0.3549718, 0.371369, 0.4009836, 0.4274141, 0.4655068, 0.49928, 0.5586591, 0.6561929, 0.7816318, 0.8862095, 1.063157", \
                        "0.1848171, 0.1980363, 0.2082993, 0.2175825, 0.2262508, 0.2345081, 0.2468519, 0.2581422, 0.2684141, 0.2782014, 0.2874391, 0.2963405, 0.3125169, 0.3245322, 0.3355236, 0.3461402, 0.356586, 0.3758713, 0.3933665, 0.4243729, 0.4521211, 0.4919174, 0.5275551, 0.5893603, 0.6917334, 0.8229997, 0.932052, 1.115659", \
                        "0.1913171, 0.2045671, 0.2149425, 0.2243734, 0.2331536, 0.241595, 0.2542725, 0.2656081, 0.2761721, 0.2861676, 0.2956042, 0.304532, 0.3213461, 0.3336789, 0.3449243, 0.3557307, 0.3662776, 0.3861046, 0.4040837, 0.4358382, 0.4642322, 0.5048524, 0.5413753, 0.6044812, 0.7092182, 0.843243, 0.9543897, 1.141387", \
                        "0.1978255, 0.2110954, 0.2215708, 0.2311374, 0.2400707, 0.2486035, 0.2614741, 0.2733418, 0.2840449, 0.2940654, 0.30369, 0.3129698, 0.3300125, 0.3425757, 0.3541905, 0.3652398, 0.3759108, 0.3962022, 0.4146465, 0.4471424, 0.4761755, 0.5176519, 0.5549976, 0.6194466, 0.7264341, 0.8631754, 0.9764488, 1.16675", \
                        "0.2108675, 0.2241475, 0.234798, 0.2446151, 0.2537572, 0.2626093, 0.2759667, 0.288041, 0.2992026, 0.3098253, 0.3199176, 0.3291804, 0.3468508, 0.3600293, 0.3723872, 0.3841247, 0.395046, 0.4159658, 0.4353256, 0.4696354, 0.4996883, 0.5429853, 0.5817234, 0.6488934, 0.7601063, 0.9022496, 1.019723, 1.21663");
                }
            }
        }
    }
}
