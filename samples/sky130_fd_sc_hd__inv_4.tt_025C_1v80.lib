library ("pulse_margin_hd__tt_025C_1v80") {
    /* Written by pulse-margin (commit 3216b27, plan ci) from its own ngspice runs and the ekv2 model. */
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
            capacitance : 0.008224932;
            rise_capacitance : 0.008225711;
            fall_capacitance : 0.008224153;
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
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01389865, 0.01641952, 0.01835267, 0.02022946, 0.02209215, 0.0239707, 0.02700475, 0.02999548, 0.03294011, 0.03584903, 0.03872001, 0.04155695, 0.0471504, 0.05158822, 0.05598408, 0.06032202, 0.06463809, 0.07318797, 0.08172543, 0.09885406, 0.1161756, 0.1442422, 0.1721912, 0.2278391, 0.3386719, 0.51696, 0.6953442, 1.053419", \
                        "0.01972676, 0.02209408, 0.02396266, 0.02579505, 0.02761155, 0.0294283, 0.03231862, 0.03515869, 0.0380003, 0.04083681, 0.04366641, 0.04648469, 0.05207527, 0.05653372, 0.06094988, 0.06534137, 0.06970756, 0.07838175, 0.08701185, 0.1042705, 0.1216724, 0.1498551, 0.1778911, 0.2336885, 0.3445734, 0.5228893, 0.7013141, 1.059447", \
                        "0.02534866, 0.02839236, 0.0305662, 0.03254485, 0.03437128, 0.03618259, 0.03907732, 0.041938, 0.04476862, 0.04756385, 0.05032715, 0.05307157, 0.05855576, 0.06298097, 0.06739492, 0.07179145, 0.07616911, 0.08487179, 0.09353029, 0.1108238, 0.1282252, 0.1563808, 0.1844397, 0.2403028, 0.3514002, 0.5298281, 0.7082611, 1.066387", \
                        "0.02995726, 0.03367305, 0.03628991, 0.0386673, 0.04084337, 0.04288925, 0.04591053, 0.04876391, 0.05158579, 0.05439031, 0.05718016, 0.05995195, 0.06543159, 0.0698078, 0.07417012, 0.07853318, 0.08289773, 0.09161322, 0.1003018, 0.1176069, 0.1349819, 0.1630901, 0.1911197, 0.2469796, 0.3581575, 0.5367426, 0.7152299, 1.073323", \
                        "0.03876948, 0.04382269, 0.04732268, 0.0504917, 0.05336916, 0.05600675, 0.05993978, 0.06356617, 0.06693951, 0.07008868, 0.07306017, 0.07586007, 0.08134115, 0.08573773, 0.09012608, 0.09449903, 0.09885302, 0.1075238, 0.1161843, 0.1335336, 0.1509293, 0.1789619, 0.2069073, 0.2626824, 0.3738446, 0.5525748, 0.7312004, 1.089439", \
                        "0.04621378, 0.05243492, 0.05664562, 0.06047311, 0.06395478, 0.06711579, 0.07178302, 0.07610132, 0.08013972, 0.08391986, 0.08747711, 0.09085847, 0.09710472, 0.1017841, 0.1061876, 0.1105413, 0.1148873, 0.1235709, 0.1322413, 0.1495661, 0.1669643, 0.1950198, 0.2229767, 0.278663, 0.3897491, 0.5684799, 0.7471535, 1.105455", \
                        "0.05360751, 0.06100992, 0.06599899, 0.07050448, 0.07461573, 0.07837106, 0.0838815, 0.08890196, 0.09356257, 0.09794605, 0.1021148, 0.1060633, 0.1133903, 0.1188564, 0.123964, 0.1288231, 0.1334529, 0.1421827, 0.1508245, 0.1681402, 0.1855106, 0.2135628, 0.2415291, 0.2972588, 0.4082415, 0.5869345, 0.7656078, 1.123907", \
                        "0.06021446, 0.06863832, 0.07431322, 0.07943334, 0.0841045, 0.08839959, 0.09470387, 0.100447, 0.1057484, 0.1106873, 0.1153455, 0.1197568, 0.1280728, 0.1342604, 0.1400594, 0.1455442, 0.1507359, 0.1604914, 0.1695322, 0.1867894, 0.2041362, 0.2321536, 0.2601207, 0.3158681, 0.4268621, 0.6054864, 0.7841386, 1.142387", \
                        "0.07210621, 0.08218716, 0.08903297, 0.09520018, 0.1008517, 0.1060505, 0.1137493, 0.1207813, 0.1272681, 0.1333115, 0.1389845, 0.1443433, 0.1542658, 0.161673, 0.1686756, 0.1753223, 0.1816262, 0.1933619, 0.2041763, 0.2238231, 0.2415905, 0.269494, 0.2974211, 0.3531494, 0.4642193, 0.6427774, 0.8213578, 1.17947", \
                        "0.08475407, 0.09623186, 0.1042011, 0.1113565, 0.1179061, 0.1239791, 0.132998, 0.1412534, 0.1489152, 0.1560677, 0.1627802, 0.1691448, 0.1808842, 0.1896213, 0.1978257, 0.2055698, 0.2129358, 0.2267522, 0.2394951, 0.2624343, 0.2829761, 0.3127956, 0.3405941, 0.3962476, 0.5073201, 0.6859435, 0.8644492, 1.222391", \
                        "0.09681189, 0.1094473, 0.1183237, 0.1263087, 0.1336264, 0.1404028, 0.1504877, 0.1597949, 0.1684489, 0.1765415, 0.1841651, 0.1913883, 0.204762, 0.2147338, 0.2240729, 0.2328735, 0.2412384, 0.2568508, 0.271256, 0.2973535, 0.3205819, 0.3539564, 0.3839055, 0.4394618, 0.5504532, 0.7291071, 0.9076538, 1.265437", \
                        "0.1085796, 0.1221288, 0.1318329, 0.1405776, 0.1485138, 0.1558814, 0.166892, 0.1770612, 0.186576, 0.1954869, 0.2039089, 0.2118631, 0.2267114, 0.2377524, 0.2481345, 0.2579537, 0.2672391, 0.2845781, 0.3005518, 0.3294367, 0.3552152, 0.3920888, 0.424897, 0.4828518, 0.5936952, 0.7723347, 0.9508684, 1.308613", \
                        "0.1199959, 0.1343416, 0.1448435, 0.1543212, 0.1628753, 0.1707475, 0.1825493, 0.1935009, 0.2037285, 0.2133443, 0.2224797, 0.2311207, 0.2472469, 0.2592618, 0.2706191, 0.2812822, 0.2914747, 0.3104153, 0.3278706, 0.3593858, 0.387502, 0.4277308, 0.4633859, 0.5259035, 0.6369925, 0.8155566, 0.9940956, 1.351819", \
                        "0.1326806, 0.1481879, 0.1591671, 0.169508, 0.1787718, 0.1871602, 0.1998965, 0.2115891, 0.2226059, 0.2329867, 0.2427625, 0.2521187, 0.2695982, 0.2826367, 0.2949385, 0.3066008, 0.3176781, 0.3383433, 0.3573962, 0.3917779, 0.4224151, 0.4662625, 0.5051322, 0.5727539, 0.6869905, 0.86544, 1.043983, 1.401679", \
                        "0.1453063, 0.161453, 0.1733621, 0.1840737, 0.1938327, 0.2030866, 0.2164814, 0.2289233, 0.240657, 0.2518176, 0.2622194, 0.272195, 0.2908523, 0.3048714, 0.3180345, 0.3305458, 0.3424365, 0.3646781, 0.3852347, 0.4223133, 0.4553045, 0.5026193, 0.5444605, 0.6171929, 0.7371314, 0.9153967, 1.093859, 1.451497", \
                        "0.1696531, 0.1874072, 0.2002904, 0.212161, 0.223222, 0.2334285, 0.2481975, 0.2623379, 0.2750767, 0.2875406, 0.2991776, 0.3100332, 0.3310664, 0.3465626, 0.3613858, 0.3754427, 0.3887982, 0.4138333, 0.4370504, 0.4790303, 0.5164124, 0.5699899, 0.617555, 0.6999459, 0.8345155, 1.015419, 1.19376, 1.551226", \
                        "0.1816567, 0.2000474, 0.2136194, 0.2259326, 0.2375437, 0.2480115, 0.2634332, 0.2779915, 0.2915584, 0.304609, 0.3165534, 0.3281481, 0.3502441, 0.3664424, 0.3819924, 0.3967206, 0.41073, 0.4370462, 0.4613889, 0.5056352, 0.5450801, 0.6016049, 0.6517312, 0.7387306, 0.8803302, 1.065543, 1.243772, 1.601165", \
                        "0.1935707, 0.2126314, 0.2264695, 0.2394553, 0.2514073, 0.2623011, 0.2783866, 0.2936545, 0.3076202, 0.321326, 0.333994, 0.3460497, 0.3686829, 0.3858464, 0.4019789, 0.4173663, 0.4320201, 0.4595546, 0.4850258, 0.5313374, 0.5726912, 0.6320235, 0.6846417, 0.7760845, 0.9246661, 1.115741, 1.293807, 1.651064", \
                        "0.2169857, 0.2371672, 0.2518651, 0.2657715, 0.2784845, 0.2899707, 0.3075116, 0.3234802, 0.3385795, 0.3533987, 0.367083, 0.3801448, 0.4046258, 0.4231896, 0.4401751, 0.4569437, 0.472983, 0.5025727, 0.530244, 0.5803548, 0.6253373, 0.6899321, 0.7473019, 0.8471622, 1.009125, 1.21551, 1.393969, 1.750964", \
                        "0.2435103, 0.2648568, 0.2804232, 0.2949905, 0.3086276, 0.3210066, 0.3393205, 0.3569164, 0.373269, 0.3885276, 0.4034828, 0.4175599, 0.4439753, 0.4637948, 0.4826165, 0.500663, 0.5172684, 0.5498091, 0.5793199, 0.6336932, 0.6823694, 0.7524712, 0.8148716, 0.9235462, 1.100193, 1.323849, 1.509247, 1.86582", \
                        "0.269605, 0.2919908, 0.3083538, 0.3237687, 0.3377984, 0.351064, 0.3708495, 0.3892027, 0.4064987, 0.4228653, 0.438491, 0.4534611, 0.4812012, 0.5026873, 0.5229165, 0.5420326, 0.5604015, 0.5946866, 0.6262534, 0.6844793, 0.7364825, 0.8117159, 0.8787241, 0.9956292, 1.186097, 1.42655, 1.624209, 1.980771", \
                        "0.2954397, 0.318816, 0.3358694, 0.3519159, 0.3666725, 0.3804824, 0.4012867, 0.4204688, 0.4388368, 0.4554954, 0.472481, 0.4881807, 0.5175916, 0.5400184, 0.5613979, 0.5819823, 0.6014323, 0.6378742, 0.671748, 0.7332079, 0.7884222, 0.8681742, 0.9395598, 1.064125, 1.267801, 1.524362, 1.734334, 2.095783", \
                        "0.3210078, 0.3453002, 0.3629866, 0.3795996, 0.3949364, 0.4095258, 0.4307814, 0.451277, 0.4703133, 0.4880587, 0.5051345, 0.5221023, 0.5532896, 0.5764533, 0.5988607, 0.620666, 0.6408693, 0.6794619, 0.7146367, 0.7794356, 0.8384286, 0.9226234, 0.9979323, 1.129685, 1.345616, 1.617853, 1.839725, 2.211037", \
                        "0.3463208, 0.3714831, 0.3897335, 0.4069521, 0.4229719, 0.4378433, 0.4603792, 0.4813909, 0.5012335, 0.519681, 0.5380948, 0.554336, 0.5877268, 0.6120015, 0.6358176, 0.6582159, 0.6796075, 0.7194783, 0.757409, 0.8247391, 0.8867148, 0.9748373, 1.054162, 1.192751, 1.420384, 1.707577, 1.94132, 2.326438", \
                        "0.371467, 0.3973337, 0.4162818, 0.4339233, 0.4505274, 0.4659588, 0.4892271, 0.5107989, 0.5310974, 0.5510747, 0.5695616, 0.5877209, 0.6206042, 0.6465999, 0.671436, 0.6947097, 0.7163633, 0.7591091, 0.7980845, 0.8696417, 0.9328274, 1.025805, 1.108445, 1.253658, 1.492296, 1.794026, 2.039269, 2.44167", \
                        "0.3839946, 0.4101962, 0.4294306, 0.4474324, 0.4641552, 0.4799031, 0.5032331, 0.5254195, 0.5464778, 0.5664697, 0.5854924, 0.6030798, 0.6380365, 0.6641095, 0.6887568, 0.7126797, 0.7346166, 0.7783236, 0.8182143, 0.8909861, 0.9554812, 1.050759, 1.135169, 1.283422, 1.527312, 1.836129, 2.086991, 2.498178", \
                        "0.3964969, 0.4230282, 0.4425237, 0.460713, 0.4777563, 0.4936709, 0.5176219, 0.5398721, 0.5611388, 0.5813597, 0.6006544, 0.6190741, 0.6537133, 0.6810233, 0.7062054, 0.7298988, 0.753623, 0.7973851, 0.8380629, 0.9121439, 0.9780917, 1.075335, 1.161536, 1.312729, 1.561772, 1.877589, 2.13394, 2.553713", \
                        "0.4214331, 0.4485206, 0.4685154, 0.4872367, 0.5047222, 0.5211143, 0.5458108, 0.5690172, 0.5908345, 0.6114117, 0.6315583, 0.6508866, 0.6870728, 0.7144428, 0.7405072, 0.7650743, 0.7894869, 0.8339568, 0.8769665, 0.9539114, 1.023513, 1.123467, 1.212499, 1.370057, 1.629147, 1.958587, 2.225717, 2.66215");
                }
                cell_fall ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.008969688, 0.01013891, 0.01094968, 0.011707, 0.01248651, 0.0132906, 0.01459359, 0.01588721, 0.01718393, 0.01844522, 0.01969139, 0.02092003, 0.02333467, 0.02524374, 0.02713079, 0.02899691, 0.03085143, 0.03453138, 0.03819347, 0.04556601, 0.05309844, 0.06538298, 0.07759297, 0.1019038, 0.1502242, 0.2279405, 0.3057515, 0.462073", \
                        "0.011581, 0.01342018, 0.01470592, 0.01582874, 0.01686931, 0.01787129, 0.01939898, 0.02079971, 0.02205769, 0.02328885, 0.02450665, 0.02570788, 0.02808372, 0.02998013, 0.03187489, 0.0337686, 0.03563584, 0.0393437, 0.04303814, 0.05044079, 0.05796047, 0.07021051, 0.08241245, 0.106724, 0.1551184, 0.2329071, 0.3107216, 0.4669978", \
                        "0.01321515, 0.01560073, 0.01729274, 0.01878797, 0.02014689, 0.02143841, 0.02339632, 0.02519118, 0.02685256, 0.02839939, 0.0298541, 0.03123227, 0.03378877, 0.03568436, 0.03756444, 0.03943141, 0.04129229, 0.04500487, 0.04872382, 0.05618512, 0.06373131, 0.07595375, 0.08812091, 0.1123815, 0.1607301, 0.2385425, 0.3164018, 0.4727561", \
                        "0.01440792, 0.01723734, 0.01917842, 0.02098065, 0.02262615, 0.02413614, 0.02642069, 0.02853307, 0.03050014, 0.03233644, 0.03406466, 0.03569567, 0.0387298, 0.04098833, 0.04311947, 0.04513841, 0.04703826, 0.05074831, 0.05445719, 0.06191452, 0.06947466, 0.08172382, 0.0939038, 0.1181291, 0.1664194, 0.2441937, 0.3220528, 0.4784408", \
                        "0.01569454, 0.01943786, 0.02204188, 0.02438649, 0.02654466, 0.02857003, 0.03157267, 0.03427828, 0.03677461, 0.03912007, 0.04135471, 0.04347472, 0.04742866, 0.05037881, 0.05314551, 0.05576184, 0.05825763, 0.06293673, 0.06727707, 0.07523608, 0.08275913, 0.09498501, 0.1071742, 0.1314456, 0.1797022, 0.2573646, 0.3351613, 0.4915007", \
                        "0.01579091, 0.02032051, 0.02347553, 0.02630615, 0.02891312, 0.0313603, 0.03498456, 0.03830496, 0.04134196, 0.04415884, 0.04679409, 0.04928745, 0.05397195, 0.0574932, 0.06080688, 0.06394871, 0.06693613, 0.07251539, 0.07768026, 0.08714041, 0.09575434, 0.1083363, 0.1204832, 0.1447264, 0.1930278, 0.2706688, 0.348389, 0.5046269", \
                        "0.01504611, 0.02038636, 0.02411566, 0.02743834, 0.03050522, 0.03336697, 0.03762617, 0.04151463, 0.04510035, 0.04844875, 0.0515784, 0.05451947, 0.05996376, 0.0640206, 0.06786465, 0.07152427, 0.07501053, 0.08153108, 0.08756857, 0.09852278, 0.1084746, 0.1229379, 0.1359163, 0.1600917, 0.2083503, 0.2860434, 0.3637352, 0.5198407", \
                        "0.01368382, 0.01979586, 0.02402787, 0.02782563, 0.03128913, 0.03451337, 0.03933875, 0.04374445, 0.04781235, 0.05160702, 0.05516624, 0.05852599, 0.06474219, 0.06934783, 0.07367154, 0.07776485, 0.08167954, 0.08904182, 0.09585761, 0.1082317, 0.1193732, 0.1355591, 0.1500359, 0.1755357, 0.2236921, 0.3013735, 0.3791137, 0.5351405", \
                        "0.009846585, 0.01731754, 0.02247486, 0.02711157, 0.03131629, 0.03520243, 0.04099305, 0.04627689, 0.0511909, 0.05576656, 0.06007573, 0.06413775, 0.07167584, 0.07728339, 0.0825461, 0.08751354, 0.09222379, 0.1010396, 0.1091955, 0.1240844, 0.1374565, 0.156735, 0.17391, 0.2040909, 0.254546, 0.3320577, 0.4097869, 0.5658869", \
                        "0.004207315, 0.01309349, 0.01918105, 0.0246181, 0.02960301, 0.03420242, 0.04096396, 0.04713704, 0.05287248, 0.05823865, 0.06326567, 0.06803414, 0.07691227, 0.08348994, 0.08967568, 0.09552764, 0.1010753, 0.1114451, 0.1210145, 0.1383845, 0.1540358, 0.1765277, 0.1965254, 0.2314696, 0.289253, 0.3675817, 0.4451653, 0.6012606", \
                        "-0.00208837, 0.007905645, 0.01483329, 0.02103398, 0.02664777, 0.03184991, 0.0395518, 0.04655853, 0.05300241, 0.05904136, 0.06474397, 0.07014716, 0.08014385, 0.08762877, 0.09466581, 0.1012774, 0.1075617, 0.1193337, 0.1301658, 0.1498419, 0.1675052, 0.1929143, 0.2154731, 0.2548108, 0.3195775, 0.4032728, 0.4806784, 0.6366198", \
                        "-0.008850365, 0.002175908, 0.009758599, 0.01661501, 0.02287288, 0.02863918, 0.03710733, 0.04487944, 0.05205558, 0.05872734, 0.06498275, 0.07092921, 0.08203501, 0.09028809, 0.09803968, 0.105399, 0.1123887, 0.1253922, 0.1374225, 0.1591841, 0.1787329, 0.2067973, 0.2317407, 0.2751401, 0.3463952, 0.438145, 0.5163038, 0.6719916", \
                        "-0.0159022, -0.003941835, 0.004231751, 0.01163334, 0.01843153, 0.02472921, 0.03396975, 0.04237877, 0.05019421, 0.05750047, 0.06433977, 0.07078093, 0.08280334, 0.09183495, 0.1002956, 0.108275, 0.1158765, 0.1301215, 0.1432025, 0.1669378, 0.1882152, 0.2188097, 0.2459026, 0.2931657, 0.3704921, 0.4697742, 0.5520916, 0.7074658", \
                        "-0.02425334, -0.01138508, -0.002530467, 0.005415057, 0.01274177, 0.01955959, 0.02963976, 0.03880435, 0.04723084, 0.05515494, 0.06260389, 0.06965431, 0.08272078, 0.09246064, 0.1016874, 0.1104277, 0.1186968, 0.1341554, 0.1484646, 0.1742849, 0.1974498, 0.2307327, 0.2602524, 0.3116101, 0.3955915, 0.5031039, 0.5920817, 0.7485022", \
                        "-0.03278136, -0.01914193, -0.009681407, -0.001174362, 0.006609037, 0.01386672, 0.02468426, 0.03454921, 0.04363466, 0.05209464, 0.0600966, 0.06766383, 0.08175371, 0.09223665, 0.102091, 0.1114674, 0.1204063, 0.1370562, 0.1524228, 0.1802751, 0.205217, 0.2409966, 0.2727853, 0.3279914, 0.4182739, 0.533606, 0.6287562, 0.7896024", \
                        "-0.0502624, -0.03531733, -0.0248567, -0.01535376, -0.006622554, 0.001459075, 0.01346409, 0.02451315, 0.03476176, 0.04435814, 0.05332112, 0.06179958, 0.0776712, 0.08953822, 0.1006946, 0.1112354, 0.1212438, 0.1400797, 0.157558, 0.1890152, 0.2172566, 0.2577263, 0.2936315, 0.3561307, 0.4580792, 0.5879263, 0.6947926, 0.871851", \
                        "-0.05920146, -0.04367772, -0.03277042, -0.02284558, -0.01368176, -0.005179473, 0.007377798, 0.01893393, 0.02969405, 0.03978362, 0.04923857, 0.05818283, 0.07479871, 0.08725949, 0.09903254, 0.1101512, 0.1207294, 0.1404815, 0.1588899, 0.1920665, 0.2218392, 0.2644926, 0.3023776, 0.3682509, 0.4756838, 0.612381, 0.7247369, 0.9105072", \
                        "-0.06828232, -0.05220004, -0.04086274, -0.03055072, -0.0209885, -0.01209123, 0.001051495, 0.01307282, 0.02430034, 0.03482214, 0.04474135, 0.0541407, 0.07152284, 0.08456874, 0.09687333, 0.1085242, 0.1196424, 0.1403369, 0.1595786, 0.1944733, 0.2256217, 0.2704255, 0.3101763, 0.3792836, 0.4919773, 0.6352889, 0.7529372, 0.9471503", \
                        "-0.08683108, -0.06965306, -0.05751756, -0.04648068, -0.0362094, -0.02659129, -0.01232586, 0.0006690803, 0.01270271, 0.02405703, 0.03477157, 0.04496066, 0.06391246, 0.07798601, 0.09127059, 0.1039103, 0.1159742, 0.138584, 0.1594511, 0.1973447, 0.2313934, 0.2800874, 0.3233281, 0.3986441, 0.5214326, 0.6773098, 0.80505, 1.015531", \
                        "-0.1086341, -0.09023195, -0.07728481, -0.06548907, -0.05449965, -0.04415623, -0.02871221, -0.01461723, -0.001619846, 0.01054415, 0.02206059, 0.03303189, 0.05355006, 0.06890036, 0.08332598, 0.09691075, 0.109931, 0.1344141, 0.1571215, 0.1981978, 0.2351713, 0.2881189, 0.3352787, 0.4171888, 0.5507669, 0.7202449, 0.8588566, 1.086887", \
                        "-0.1308616, -0.1113474, -0.09762167, -0.08510188, -0.07344094, -0.06247608, -0.04601526, -0.03091247, -0.01691524, -0.00388949, 0.00835362, 0.02002268, 0.04189825, 0.05833515, 0.0738302, 0.08848386, 0.1023928, 0.1285392, 0.1528502, 0.1970856, 0.2366458, 0.2937784, 0.3443172, 0.4324472, 0.5762101, 0.7584556, 0.9074899, 1.152013", \
                        "-0.1534246, -0.132909, -0.1184234, -0.1052358, -0.09297689, -0.0813769, -0.06400099, -0.04798835, -0.03309114, -0.01922529, -0.006207611, 0.006136704, 0.02925765, 0.04666187, 0.06311248, 0.0787394, 0.09358941, 0.1213229, 0.1470985, 0.1942246, 0.2363504, 0.2971917, 0.3510772, 0.4450993, 0.5984639, 0.7929711, 0.9517505, 1.212058", \
                        "-0.1762493, -0.1548184, -0.1396009, -0.1258133, -0.1129341, -0.1008103, -0.08255439, -0.06572657, -0.05004103, -0.03532785, -0.02155482, -0.008464087, 0.01578086, 0.03407099, 0.05141356, 0.06792173, 0.08360739, 0.1130579, 0.1401397, 0.1898516, 0.2345333, 0.2987685, 0.3559787, 0.4554307, 0.6180643, 0.8242247, 0.9923539, 1.26774", \
                        "-0.1992941, -0.1770245, -0.1611601, -0.1466778, -0.1332844, -0.1206924, -0.101637, -0.08399254, -0.06755368, -0.0521805, -0.03759823, -0.02386756, 0.001695883, 0.02079198, 0.0389181, 0.05615654, 0.07266109, 0.1036081, 0.1322431, 0.184229, 0.2313011, 0.298892, 0.3590573, 0.4638221, 0.6352469, 0.8525953, 1.02964, 1.319545", \
                        "-0.2225143, -0.1994709, -0.1829728, -0.1679219, -0.1539604, -0.1408475, -0.1210665, -0.102805, -0.08562562, -0.06950677, -0.0543, -0.03996716, -0.01313731, 0.006797922, 0.02574931, 0.04373294, 0.06093043, 0.09330708, 0.1233001, 0.1776448, 0.2268271, 0.2978066, 0.3607004, 0.4707302, 0.6503945, 0.8784739, 1.064296, 1.368188", \
                        "-0.2341841, -0.2107771, -0.1939784, -0.1786564, -0.1644055, -0.1510688, -0.1309614, -0.1122751, -0.09481824, -0.07838584, -0.06285636, -0.04812094, -0.02082059, -0.0004227103, 0.01891578, 0.03726293, 0.05481149, 0.08784944, 0.1185133, 0.1740551, 0.2242095, 0.2967991, 0.361047, 0.4735691, 0.6572868, 0.8905862, 1.080735, 1.391365", \
                        "-0.2458878, -0.2221287, -0.2050452, -0.1894626, -0.1749422, -0.1613457, -0.1408713, -0.1219735, -0.1041841, -0.08737664, -0.07153528, -0.05657919, -0.02862049, -0.007717089, 0.01196289, 0.03064466, 0.04850087, 0.0822097, 0.1135275, 0.1703033, 0.2213882, 0.2954912, 0.3611051, 0.4760398, 0.6638135, 0.9021787, 1.096549, 1.413854", \
                        "-0.269407, -0.2449543, -0.2273426, -0.2112124, -0.1962027, -0.1821354, -0.161011, -0.1413698, -0.1229959, -0.1057302, -0.0893555, -0.07363269, -0.04450363, -0.02275754, -0.002336671, 0.01690487, 0.03546518, 0.07046184, 0.1030144, 0.1620596, 0.2150979, 0.2920304, 0.3604602, 0.4800095, 0.6756482, 0.9239576, 1.126499, 1.456877");
                }
                rise_transition ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007347204, 0.01031306, 0.0126862, 0.01506847, 0.01742984, 0.01975992, 0.02349715, 0.02724854, 0.03101184, 0.03478499, 0.03856629, 0.04235425, 0.04994553, 0.0560777, 0.06221637, 0.06835981, 0.07450581, 0.08679833, 0.09908174, 0.1236028, 0.1480478, 0.1874329, 0.2268573, 0.3057808, 0.4637848, 0.7187316, 0.9736223, 1.482913", \
                        "0.008240303, 0.01086249, 0.01303414, 0.01526163, 0.01749946, 0.01973984, 0.02343927, 0.02721064, 0.03098921, 0.03477352, 0.03856328, 0.04235813, 0.04996138, 0.05610223, 0.06224831, 0.06839713, 0.07454702, 0.0868449, 0.09913372, 0.1236629, 0.1481054, 0.1874698, 0.2268753, 0.3057769, 0.4637815, 0.7187317, 0.9736216, 1.48291", \
                        "0.01097044, 0.01322182, 0.01510189, 0.01706237, 0.01904788, 0.02104398, 0.0243384, 0.02775502, 0.03127462, 0.03487569, 0.03854693, 0.04228393, 0.04989945, 0.0560459, 0.0621957, 0.06834819, 0.07450261, 0.08681341, 0.09911624, 0.1236693, 0.1481305, 0.1875137, 0.2269262, 0.305821, 0.4637863, 0.7187255, 0.9736181, 1.482908", \
                        "0.01362093, 0.01624755, 0.01806194, 0.01981351, 0.02158704, 0.02336824, 0.02633319, 0.02944675, 0.03268492, 0.03602468, 0.03945437, 0.04295616, 0.05014863, 0.05608614, 0.06213543, 0.0682833, 0.07443967, 0.08674947, 0.09905272, 0.123623, 0.1481067, 0.1875168, 0.2269459, 0.3058559, 0.4638172, 0.7187276, 0.9736123, 1.482904", \
                        "0.01899312, 0.02232457, 0.02462266, 0.02673502, 0.02867811, 0.03045782, 0.03303132, 0.0356095, 0.03831322, 0.04114005, 0.04407805, 0.04711909, 0.05345918, 0.05877335, 0.0642341, 0.06982383, 0.07551825, 0.08716684, 0.0990741, 0.1234738, 0.1479645, 0.1874221, 0.2269016, 0.305868, 0.4638675, 0.7187687, 0.973629, 1.482894", \
                        "0.02357792, 0.02754413, 0.03029113, 0.03276936, 0.03502438, 0.03710385, 0.04014971, 0.04298167, 0.04563946, 0.04813993, 0.05072198, 0.05339568, 0.05900981, 0.06377324, 0.06872312, 0.07383152, 0.07906841, 0.089872, 0.1010333, 0.1241289, 0.1479173, 0.1872705, 0.2267698, 0.3058145, 0.4638748, 0.7187995, 0.9736581, 1.48291", \
                        "0.02835962, 0.03300283, 0.03618679, 0.03904584, 0.04163882, 0.04401837, 0.04752579, 0.05076533, 0.05377096, 0.05661135, 0.05933957, 0.06194897, 0.06699465, 0.0712634, 0.07570515, 0.08031531, 0.0850789, 0.09500722, 0.1053699, 0.127035, 0.1496256, 0.1874429, 0.2265883, 0.3056698, 0.4638449, 0.7188126, 0.9736813, 1.482936", \
                        "0.03274509, 0.03800614, 0.04160118, 0.04484425, 0.04775222, 0.05040468, 0.05432134, 0.05792853, 0.06127925, 0.06443988, 0.06742305, 0.07026659, 0.0757, 0.07980494, 0.08388614, 0.08811984, 0.09249258, 0.1016301, 0.1112507, 0.1316168, 0.1530453, 0.1892868, 0.2270599, 0.3054851, 0.463775, 0.7188067, 0.9736918, 1.482958", \
                        "0.0405573, 0.04694694, 0.05134907, 0.05528404, 0.05880771, 0.06201383, 0.0667299, 0.07099498, 0.07496441, 0.07868274, 0.0822037, 0.08554414, 0.0918135, 0.09652925, 0.1010245, 0.1053853, 0.1095848, 0.1176945, 0.1261579, 0.1441968, 0.163532, 0.196827, 0.2320511, 0.3064387, 0.4634471, 0.718754, 0.9736832, 1.482983", \
                        "0.0483063, 0.055897, 0.06110548, 0.06580722, 0.07003227, 0.07385389, 0.07944151, 0.08449929, 0.08918038, 0.09350792, 0.09758605, 0.1014263, 0.1086558, 0.1140759, 0.1191808, 0.1240595, 0.1287315, 0.1376301, 0.1460938, 0.1624075, 0.1797626, 0.2099851, 0.2425465, 0.3123662, 0.4633236, 0.7184936, 0.9736381, 1.482983", \
                        "0.05501466, 0.06367529, 0.0696752, 0.07508784, 0.07992992, 0.08435149, 0.0908116, 0.09666466, 0.1020119, 0.1069604, 0.1116248, 0.1159976, 0.1241263, 0.1301681, 0.135885, 0.1413464, 0.146536, 0.1562978, 0.1654431, 0.182583, 0.1987209, 0.2264824, 0.2565691, 0.3222007, 0.4666558, 0.7180496, 0.9734499, 1.482962", \
                        "0.06105381, 0.07059409, 0.07731105, 0.08334814, 0.08882996, 0.09380161, 0.101079, 0.1076855, 0.1137145, 0.1193336, 0.1245204, 0.1294311, 0.1384972, 0.1452103, 0.1515152, 0.1574581, 0.1631532, 0.1738591, 0.1837803, 0.2020644, 0.2190266, 0.2451886, 0.2732363, 0.3349129, 0.4731469, 0.717781, 0.9730665, 1.482923", \
                        "0.06687964, 0.07715673, 0.08429156, 0.090898, 0.0968955, 0.1023928, 0.1104362, 0.1177462, 0.1244616, 0.1306854, 0.1364643, 0.1419169, 0.1518636, 0.1593004, 0.1661526, 0.172699, 0.178846, 0.1904103, 0.2011637, 0.220719, 0.2386116, 0.2652908, 0.2917672, 0.3499382, 0.4822647, 0.7199521, 0.972586, 1.482812", \
                        "0.07355442, 0.08419413, 0.09213956, 0.09908744, 0.1056007, 0.1116838, 0.12037, 0.1284922, 0.1358874, 0.1427559, 0.149222, 0.1552336, 0.1663155, 0.1744433, 0.1820576, 0.1891985, 0.1959292, 0.2085281, 0.2201145, 0.2412373, 0.2603123, 0.2885337, 0.3146566, 0.3695199, 0.495398, 0.7252775, 0.9723388, 1.482476", \
                        "0.07971281, 0.09131963, 0.09930433, 0.1070447, 0.1141501, 0.1202898, 0.1298275, 0.1385773, 0.1465952, 0.1539336, 0.161041, 0.1676056, 0.179737, 0.1886528, 0.1969409, 0.2046956, 0.2120724, 0.2256909, 0.2381726, 0.2607455, 0.2811194, 0.3107766, 0.3382132, 0.3909114, 0.5108051, 0.7331934, 0.9746581, 1.482002", \
                        "0.09225721, 0.104611, 0.1137189, 0.1221915, 0.1295923, 0.1364347, 0.1472764, 0.1567196, 0.1661577, 0.1744488, 0.1825054, 0.1903886, 0.2041454, 0.2146455, 0.2242445, 0.2332891, 0.2418101, 0.2574907, 0.2718086, 0.2973759, 0.3202016, 0.3531784, 0.3829551, 0.4371167, 0.5472756, 0.7554754, 0.9859408, 1.480838", \
                        "0.09834048, 0.1111055, 0.1202521, 0.129207, 0.1368388, 0.1441755, 0.1554787, 0.165708, 0.175323, 0.1840312, 0.1928228, 0.200893, 0.2153891, 0.226636, 0.2368097, 0.2464443, 0.2555998, 0.2723066, 0.2875858, 0.3146508, 0.33869, 0.3733186, 0.4044207, 0.460538, 0.5677622, 0.7692445, 0.9944024, 1.4813", \
                        "0.1043018, 0.1173197, 0.1270875, 0.1360458, 0.1441788, 0.1517536, 0.163369, 0.1738752, 0.1841888, 0.1931699, 0.2020993, 0.2106198, 0.2264139, 0.2379805, 0.2488839, 0.2590427, 0.2686951, 0.2865123, 0.3026076, 0.3312958, 0.3566133, 0.3927985, 0.4252909, 0.4832535, 0.5893159, 0.784448, 1.004518, 1.483693", \
                        "0.1163038, 0.1299645, 0.1401485, 0.1494981, 0.1582835, 0.1667067, 0.1785648, 0.190281, 0.2012526, 0.2109148, 0.220548, 0.2296973, 0.2468128, 0.2594179, 0.2719436, 0.2829974, 0.2933659, 0.3132549, 0.3311627, 0.3628898, 0.3907048, 0.430099, 0.4652985, 0.5272879, 0.6348543, 0.8187889, 1.028987, 1.492967", \
                        "0.1297388, 0.1440933, 0.1546856, 0.1648188, 0.1739362, 0.1827299, 0.1961184, 0.2077983, 0.2191981, 0.2304061, 0.2405052, 0.2503981, 0.2688664, 0.2827941, 0.295862, 0.3079903, 0.3202847, 0.3414373, 0.3615905, 0.3966628, 0.4273335, 0.4705998, 0.508686, 0.5756424, 0.6891289, 0.8635151, 1.062828, 1.510001", \
                        "0.1431766, 0.1581614, 0.1690682, 0.1794063, 0.1895383, 0.1984353, 0.2119467, 0.2248407, 0.236915, 0.2484602, 0.2595166, 0.2700849, 0.2904502, 0.3049295, 0.3187449, 0.3320466, 0.3445277, 0.368076, 0.3899439, 0.4280794, 0.461702, 0.5087589, 0.5499821, 0.6217234, 0.7414339, 0.9125093, 1.1019, 1.532933", \
                        "0.1563824, 0.1718013, 0.1831028, 0.1939118, 0.2042946, 0.2137139, 0.2277597, 0.2415063, 0.2540417, 0.2670015, 0.2777706, 0.2889932, 0.3104461, 0.3262749, 0.3410201, 0.3547159, 0.3680569, 0.3931435, 0.4161734, 0.4575091, 0.4940305, 0.5449003, 0.5892084, 0.6656775, 0.7920258, 0.9644439, 1.145334, 1.560864", \
                        "0.1695038, 0.1852392, 0.196919, 0.2081964, 0.2190148, 0.2283894, 0.2437463, 0.25731, 0.2707234, 0.2839453, 0.2962347, 0.307136, 0.3291464, 0.346391, 0.3621175, 0.3764031, 0.3908553, 0.4172078, 0.4423015, 0.4864428, 0.5244286, 0.5789973, 0.6266298, 0.7079528, 0.8410358, 1.018508, 1.192425, 1.592992", \
                        "0.1826135, 0.1985051, 0.2106254, 0.2221638, 0.2331031, 0.2433288, 0.2583689, 0.2729268, 0.2868242, 0.3007106, 0.3126942, 0.3261965, 0.3477521, 0.3656637, 0.381693, 0.3973213, 0.4122169, 0.4406473, 0.4658646, 0.5133791, 0.5535062, 0.6120979, 0.6623121, 0.7487175, 0.8885173, 1.072811, 1.2422, 1.628754", \
                        "0.1956416, 0.2118096, 0.2240143, 0.2360141, 0.2471983, 0.2576682, 0.2732863, 0.2886263, 0.3034233, 0.3164729, 0.3299263, 0.3421121, 0.3670786, 0.3845691, 0.4011738, 0.4176196, 0.4341195, 0.4624131, 0.4896145, 0.5380353, 0.5823569, 0.643153, 0.6967094, 0.7878996, 0.9345323, 1.12544, 1.29409, 1.667909", \
                        "0.2021936, 0.21835, 0.2307449, 0.2425885, 0.2542267, 0.2647168, 0.2811916, 0.2962505, 0.3105644, 0.3243754, 0.3377537, 0.3515568, 0.3748298, 0.393181, 0.4109777, 0.4274725, 0.4445269, 0.4733232, 0.5009452, 0.5508326, 0.5962888, 0.65814, 0.7132503, 0.8069601, 0.9569921, 1.151276, 1.32069, 1.688629", \
                        "0.2087679, 0.2248646, 0.2374464, 0.2495325, 0.2610976, 0.2719162, 0.2881546, 0.3039533, 0.3186708, 0.3328389, 0.346488, 0.3597237, 0.3848294, 0.402288, 0.4202479, 0.4379424, 0.4535219, 0.4839597, 0.5121656, 0.5633359, 0.6096351, 0.6728903, 0.7294946, 0.8257113, 0.9791104, 1.176832, 1.347663, 1.710016", \
                        "0.2219765, 0.2381204, 0.2508751, 0.2630648, 0.2747704, 0.2859047, 0.3025601, 0.3182704, 0.3335638, 0.3485967, 0.362265, 0.3754496, 0.4009378, 0.4202112, 0.4386369, 0.4568451, 0.4731637, 0.5060218, 0.534277, 0.5874587, 0.6343347, 0.7017758, 0.7618377, 0.862271, 1.022451, 1.227265, 1.402378, 1.754749");
                }
                fall_transition ("del_1_28_28") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003509877, 0.004476328, 0.005289366, 0.006129011, 0.007001405, 0.007897033, 0.009394347, 0.01092959, 0.01246498, 0.01400018, 0.01553461, 0.0170677, 0.02012804, 0.02259247, 0.02505609, 0.02751906, 0.02998168, 0.03490682, 0.039833, 0.04969233, 0.05956515, 0.07549603, 0.0914203, 0.1232557, 0.1868995, 0.2895227, 0.3921564, 0.5975033", \
                        "0.005528308, 0.00679267, 0.007671337, 0.008476636, 0.009214607, 0.009916477, 0.0111105, 0.01234941, 0.01362719, 0.0149367, 0.01627475, 0.01763575, 0.02043185, 0.02274258, 0.02509569, 0.02749176, 0.02994106, 0.03488853, 0.03982949, 0.04969269, 0.05956516, 0.07549544, 0.09141943, 0.1232553, 0.1869017, 0.2895262, 0.3921579, 0.5974998", \
                        "0.007359076, 0.008913491, 0.01001243, 0.0109847, 0.01191015, 0.01281904, 0.01421439, 0.0154946, 0.01663487, 0.01773356, 0.01886506, 0.02003231, 0.02246186, 0.02449545, 0.02658762, 0.02872826, 0.03091856, 0.035424, 0.04006662, 0.04964526, 0.05953956, 0.07549568, 0.0914201, 0.1232549, 0.1869003, 0.2895258, 0.3921605, 0.5975049", \
                        "0.00906243, 0.0108865, 0.01216069, 0.01329761, 0.01434905, 0.01536199, 0.01693655, 0.01841725, 0.01977976, 0.02104405, 0.02224768, 0.02337983, 0.02550963, 0.02730395, 0.02917066, 0.03109974, 0.03308411, 0.03719874, 0.04147779, 0.05044121, 0.05980016, 0.07542881, 0.09140464, 0.1232559, 0.1868999, 0.2895243, 0.3921594, 0.5975072", \
                        "0.01264864, 0.01504979, 0.01671117, 0.01816839, 0.01949947, 0.02074767, 0.02263127, 0.02439008, 0.02603196, 0.0276012, 0.02909922, 0.0305369, 0.03320527, 0.03516206, 0.0370303, 0.03882296, 0.04050637, 0.04389266, 0.04747045, 0.0551566, 0.06340639, 0.07751653, 0.09229351, 0.1231801, 0.1868997, 0.2895234, 0.3921566, 0.5975046", \
                        "0.01598042, 0.01887055, 0.02085701, 0.02261622, 0.02419757, 0.02565516, 0.02783627, 0.0298486, 0.03173359, 0.03351321, 0.0352078, 0.03682567, 0.03987232, 0.04218687, 0.04439596, 0.04646484, 0.04841065, 0.05209907, 0.05558973, 0.06229703, 0.06956321, 0.08231007, 0.09594874, 0.1248543, 0.1867969, 0.2895252, 0.3921563, 0.5975018", \
                        "0.01962935, 0.02300293, 0.02531085, 0.02737069, 0.02921544, 0.03091199, 0.03341367, 0.03570334, 0.03782649, 0.03983314, 0.04174329, 0.04356433, 0.04698493, 0.04956791, 0.05202042, 0.05435348, 0.05660172, 0.06085429, 0.06473294, 0.07192341, 0.07858949, 0.08992764, 0.1023075, 0.1292367, 0.187882, 0.2894695, 0.3921583, 0.5975005", \
                        "0.02312781, 0.02694961, 0.02948711, 0.03180188, 0.03392027, 0.03585792, 0.03865355, 0.04119697, 0.04355335, 0.04577511, 0.04786612, 0.04987032, 0.05364002, 0.05648316, 0.05917568, 0.06174345, 0.0641986, 0.06882788, 0.07317331, 0.08106192, 0.08826339, 0.09907324, 0.1103417, 0.1353126, 0.1910501, 0.2893889, 0.3921249, 0.5975013", \
                        "0.02981246, 0.03430797, 0.03735661, 0.04004712, 0.04253356, 0.04488617, 0.04830826, 0.05139333, 0.05417514, 0.05678088, 0.05923237, 0.06156134, 0.06597186, 0.06926365, 0.0723991, 0.07537718, 0.07823597, 0.08361027, 0.08861754, 0.09776495, 0.1060953, 0.1182034, 0.12941, 0.1512481, 0.2016104, 0.2933234, 0.3921194, 0.5974946", \
                        "0.03719631, 0.04233659, 0.04580246, 0.04884875, 0.05171807, 0.05443639, 0.05844416, 0.06207325, 0.06536228, 0.0684029, 0.07126686, 0.07395433, 0.0789676, 0.08273983, 0.08633726, 0.08976233, 0.09301366, 0.09915348, 0.1048644, 0.1153027, 0.1247177, 0.1384411, 0.1508709, 0.17345, 0.2184532, 0.3035661, 0.3967871, 0.5972362", \
                        "0.04422108, 0.04993891, 0.05382588, 0.05724129, 0.06037442, 0.0633581, 0.06787569, 0.07195908, 0.07571085, 0.07918186, 0.08239693, 0.08542051, 0.0910833, 0.09528281, 0.09926034, 0.1030568, 0.1066972, 0.1135574, 0.1199162, 0.1314921, 0.1419516, 0.1571365, 0.1708312, 0.1953227, 0.2389387, 0.3176885, 0.406142, 0.5985659", \
                        "0.0509429, 0.05718805, 0.06146447, 0.06523637, 0.06869887, 0.07192107, 0.07680278, 0.08128927, 0.08542871, 0.08926524, 0.09286441, 0.09624345, 0.1024306, 0.1070659, 0.1114611, 0.1156082, 0.1195778, 0.1270547, 0.1340448, 0.1467176, 0.158099, 0.1746602, 0.1895581, 0.2160106, 0.2616258, 0.3348871, 0.4188617, 0.6037931", \
                        "0.05738099, 0.06411218, 0.06878316, 0.07285973, 0.07663091, 0.0801617, 0.0854194, 0.09021822, 0.09468535, 0.09884983, 0.1027644, 0.1064616, 0.1132765, 0.1182731, 0.1229943, 0.1275133, 0.1318175, 0.1398874, 0.1474061, 0.1611509, 0.173436, 0.1912333, 0.2072876, 0.2356733, 0.2839941, 0.354568, 0.4341035, 0.6121816", \
                        "0.06445089, 0.07170551, 0.07684805, 0.08128472, 0.0853586, 0.08921134, 0.09496959, 0.1001359, 0.104937, 0.1094321, 0.1136893, 0.1177006, 0.1251192, 0.1306414, 0.1357575, 0.1405816, 0.1452249, 0.1539832, 0.1621096, 0.1769144, 0.1902536, 0.2094051, 0.226679, 0.2572208, 0.3086871, 0.3795256, 0.4543784, 0.6250022", \
                        "0.07118079, 0.07895404, 0.08453573, 0.08937708, 0.09374432, 0.09787827, 0.1040753, 0.1097108, 0.1148418, 0.1196178, 0.1241369, 0.1284611, 0.136453, 0.1423847, 0.1479556, 0.1531797, 0.1581181, 0.1674409, 0.1761643, 0.1920288, 0.2062543, 0.2268127, 0.2451721, 0.2777697, 0.3323373, 0.4060477, 0.4770816, 0.6405752", \
                        "0.08369861, 0.09260615, 0.09889796, 0.1045537, 0.1096199, 0.1142918, 0.1212429, 0.127694, 0.1336329, 0.1390706, 0.1441662, 0.1489508, 0.1578974, 0.1646133, 0.1709228, 0.1768872, 0.1825478, 0.1930476, 0.2026695, 0.2204965, 0.236515, 0.2595408, 0.2801521, 0.3164034, 0.3770335, 0.4574085, 0.5276509, 0.6782735", \
                        "0.08965369, 0.09913525, 0.1057188, 0.1117126, 0.1171326, 0.1220945, 0.1294564, 0.1362181, 0.142503, 0.1482998, 0.1537358, 0.1587855, 0.1681729, 0.1752471, 0.1818738, 0.1881629, 0.1941246, 0.2052593, 0.2154058, 0.2340593, 0.2508954, 0.2750867, 0.2967746, 0.33472, 0.3982298, 0.4819953, 0.5544996, 0.699824", \
                        "0.09550477, 0.1055001, 0.1123644, 0.1186681, 0.1243976, 0.1296544, 0.1374456, 0.1445066, 0.151095, 0.157257, 0.1629991, 0.1683488, 0.1782048, 0.1855391, 0.1925077, 0.1991237, 0.2053555, 0.2170851, 0.2277975, 0.2472084, 0.2648762, 0.2902451, 0.3128413, 0.3525781, 0.4188018, 0.5058608, 0.5807613, 0.722902", \
                        "0.1070271, 0.1178531, 0.1252974, 0.1321171, 0.1383752, 0.1441753, 0.152732, 0.1605329, 0.1676788, 0.1743699, 0.1807207, 0.1866614, 0.1975659, 0.2055916, 0.2131008, 0.2202592, 0.2270757, 0.2397877, 0.2515298, 0.2727102, 0.29164, 0.319277, 0.3438103, 0.3868273, 0.4582475, 0.5516536, 0.6312749, 0.7726654", \
                        "0.1200717, 0.131622, 0.1396861, 0.1470766, 0.1538366, 0.1601232, 0.1694414, 0.1779841, 0.1859181, 0.1931801, 0.2000543, 0.2065998, 0.2186673, 0.2275192, 0.2357141, 0.2434844, 0.2508504, 0.2647184, 0.2774841, 0.3006384, 0.321195, 0.3510219, 0.3776048, 0.424122, 0.5011699, 0.6016506, 0.6867077, 0.8337519", \
                        "0.1330242, 0.1451538, 0.1537706, 0.1615869, 0.1688229, 0.175565, 0.1855936, 0.1947478, 0.2032373, 0.2112128, 0.2186295, 0.2256083, 0.2387143, 0.2483947, 0.2574028, 0.2658151, 0.2737429, 0.288563, 0.3023735, 0.3272465, 0.349544, 0.3812506, 0.4098447, 0.4597549, 0.5422589, 0.6493397, 0.7394063, 0.8943872", \
                        "0.1459588, 0.1585231, 0.1676695, 0.1758281, 0.1835654, 0.1906242, 0.2012083, 0.2109974, 0.2199304, 0.2285046, 0.2365709, 0.2440468, 0.2579203, 0.268349, 0.2781015, 0.2872027, 0.2957852, 0.3116102, 0.3262738, 0.3527987, 0.3766733, 0.410469, 0.4408545, 0.4940695, 0.5816235, 0.6950486, 0.7899983, 0.9524512", \
                        "0.1588789, 0.1717447, 0.1812432, 0.1899826, 0.1979162, 0.2054788, 0.2165251, 0.2268029, 0.2363602, 0.2451855, 0.2538003, 0.2617811, 0.2766174, 0.2876206, 0.2979987, 0.3077281, 0.3169844, 0.3338854, 0.3494554, 0.3775658, 0.4027934, 0.4388516, 0.4707257, 0.5270363, 0.6195476, 0.7389463, 0.838756, 1.008729", \
                        "0.1718353, 0.1848936, 0.1947479, 0.2037414, 0.2120865, 0.2201191, 0.2317363, 0.2422755, 0.2522663, 0.2617569, 0.2704899, 0.2790536, 0.2947134, 0.306287, 0.317222, 0.3276484, 0.3374423, 0.3555765, 0.371937, 0.4016238, 0.4281689, 0.4662323, 0.4998848, 0.558973, 0.6561319, 0.7813911, 0.8860383, 1.063096", \
                        "0.1848056, 0.1979865, 0.2081546, 0.217449, 0.2261219, 0.2343357, 0.2465604, 0.257754, 0.2679673, 0.2777542, 0.2870118, 0.2959584, 0.3124613, 0.3247134, 0.335966, 0.3468582, 0.3572442, 0.376453, 0.3939077, 0.4249958, 0.4529, 0.49275, 0.5282912, 0.5898522, 0.6917324, 0.8227458, 0.9318506, 1.115573", \
                        "0.1913163, 0.2045408, 0.2148223, 0.2242541, 0.2330472, 0.2414445, 0.2539966, 0.2652262, 0.2757178, 0.2856926, 0.2951515, 0.3040859, 0.3212032, 0.3337623, 0.3452431, 0.3563171, 0.366928, 0.3866672, 0.4046059, 0.4364415, 0.4650092, 0.5057341, 0.5421748, 0.6050853, 0.7092536, 0.8429902, 0.9541647, 1.141287", \
                        "0.1978255, 0.2110858, 0.2214752, 0.2310286, 0.2399852, 0.2484762, 0.2612171, 0.272971, 0.2835901, 0.2935716, 0.3032101, 0.312509, 0.329783, 0.3425721, 0.3544047, 0.3656858, 0.3765549, 0.3967427, 0.4151468, 0.4477206, 0.4769427, 0.5185904, 0.5558584, 0.6201291, 0.7265001, 0.862946, 0.9762029, 1.166637", \
                        "0.2108675, 0.2241475, 0.2347498, 0.2445279, 0.2537046, 0.2625283, 0.2757536, 0.2877031, 0.2987628, 0.309319, 0.319393, 0.3286784, 0.346452, 0.3598727, 0.3724292, 0.3843608, 0.395482, 0.4164709, 0.4357756, 0.4701518, 0.5004162, 0.5440172, 0.5826999, 0.6496588, 0.7602597, 0.9020676, 1.019454, 1.216491");
                }
            }
        }
    }
}
