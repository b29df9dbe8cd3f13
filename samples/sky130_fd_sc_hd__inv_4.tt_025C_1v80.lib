library ("pulse_margin_hd__tt_025C_1v80") {
    /* Written by pulse-margin (commit b902555, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_30_29") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.006077161;
        leakage_power () {
            when : "!A";
            value : 0.0009005806;
        }
        leakage_power () {
            when : "A";
            value : 0.01125374;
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
            capacitance : 0.008224514;
            rise_capacitance : 0.008225185;
            fall_capacitance : 0.008223843;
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
                cell_rise ("del_1_30_29") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.023438, 3.053906, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.01533169, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01389865, 0.01641952, 0.01835267, 0.02022946, 0.02209215, 0.0239707, 0.02700475, 0.02999548, 0.03294011, 0.03584903, 0.03872001, 0.04155695, 0.04437099, 0.0471504, 0.05158822, 0.05598408, 0.06032202, 0.06463809, 0.07318797, 0.08172543, 0.09885406, 0.1161756, 0.1442422, 0.1721912, 0.2278391, 0.3386719, 0.51696, 0.6953442, 1.053419", \
                        "0.01972676, 0.02209409, 0.02396252, 0.02579481, 0.02761135, 0.02942818, 0.03231861, 0.03515869, 0.0380003, 0.04083681, 0.04366641, 0.04648469, 0.04928793, 0.05207527, 0.05653372, 0.06094988, 0.06534137, 0.06970756, 0.07838175, 0.08701185, 0.1042705, 0.1216724, 0.1498551, 0.1778911, 0.2336885, 0.3445734, 0.5228893, 0.7013141, 1.059447", \
                        "0.02534866, 0.02839238, 0.03056592, 0.03254405, 0.03437018, 0.03618143, 0.03907638, 0.04193738, 0.04476829, 0.04756372, 0.05032712, 0.05307157, 0.05581314, 0.05855576, 0.06298097, 0.06739492, 0.07179145, 0.07616911, 0.08487179, 0.09353029, 0.1108238, 0.1282252, 0.1563808, 0.1844397, 0.2403028, 0.3514002, 0.5298281, 0.7082611, 1.066387", \
                        "0.02995726, 0.03367309, 0.03628919, 0.03866566, 0.04084121, 0.04288707, 0.04590829, 0.04876202, 0.05158432, 0.05438925, 0.05717944, 0.0599515, 0.06270117, 0.06543148, 0.06980778, 0.07417012, 0.07853318, 0.08289773, 0.09161322, 0.1003018, 0.1176069, 0.1349819, 0.1630901, 0.1911197, 0.2469796, 0.3581575, 0.5367426, 0.7152299, 1.073323", \
                        "0.03876948, 0.04382272, 0.04732297, 0.05049087, 0.05336699, 0.05600401, 0.05993649, 0.06356287, 0.06693477, 0.07008471, 0.07305686, 0.07585734, 0.07860319, 0.08133939, 0.08573655, 0.09012533, 0.09449859, 0.09885278, 0.1075237, 0.1161843, 0.1335336, 0.1509293, 0.1789619, 0.2069073, 0.2626824, 0.3738446, 0.5525748, 0.7312004, 1.089439", \
                        "0.04621401, 0.05243486, 0.05664804, 0.060476, 0.06395638, 0.0671156, 0.07178118, 0.07609799, 0.080136, 0.08391612, 0.08747358, 0.0908537, 0.09404062, 0.09710078, 0.1017812, 0.1061854, 0.1105397, 0.1148862, 0.1235704, 0.1322412, 0.1495661, 0.1669643, 0.1950198, 0.2229767, 0.278663, 0.3897491, 0.5684799, 0.7471535, 1.105455", \
                        "0.05360854, 0.06100978, 0.06600402, 0.07051216, 0.07462301, 0.07837626, 0.08388333, 0.08890156, 0.09356103, 0.09794251, 0.102111, 0.1060595, 0.109812, 0.1133869, 0.1188535, 0.1239599, 0.1288201, 0.1334506, 0.1421815, 0.150824, 0.1681401, 0.1855106, 0.2135628, 0.2415291, 0.2972588, 0.4082415, 0.5869345, 0.7656078, 1.123907", \
                        "0.06021667, 0.06863808, 0.07432077, 0.07944583, 0.08411773, 0.08841072, 0.09471059, 0.1004504, 0.1057495, 0.1106869, 0.1153441, 0.1197537, 0.12401, 0.1280691, 0.134257, 0.1400564, 0.1455417, 0.1507321, 0.1604894, 0.1695312, 0.1867892, 0.2041362, 0.2321536, 0.2601207, 0.3158681, 0.4268621, 0.6054864, 0.7841386, 1.142387", \
                        "0.07211135, 0.08218673, 0.08904515, 0.09522198, 0.1008769, 0.1060742, 0.1137673, 0.1207942, 0.1272769, 0.1333171, 0.1389878, 0.144345, 0.1494148, 0.1542655, 0.161672, 0.1686719, 0.1753192, 0.1816235, 0.19336, 0.2041752, 0.2238227, 0.2415905, 0.2694941, 0.2974212, 0.3531494, 0.4642193, 0.6427774, 0.8213578, 1.17947", \
                        "0.08476291, 0.09623123, 0.1042177, 0.1113881, 0.1179443, 0.1240171, 0.13303, 0.1412789, 0.1489349, 0.1560826, 0.1627912, 0.1691527, 0.1751575, 0.180888, 0.1896231, 0.1978263, 0.2055694, 0.2129352, 0.2267496, 0.2394936, 0.2624339, 0.2829761, 0.3127957, 0.3405942, 0.3962477, 0.5073201, 0.6859435, 0.8644492, 1.222391", \
                        "0.0968243, 0.1094465, 0.1183436, 0.1263488, 0.1336766, 0.1404542, 0.1505334, 0.1598335, 0.1684805, 0.1765668, 0.1841851, 0.1914039, 0.1982361, 0.2047712, 0.2147396, 0.2240765, 0.2328756, 0.2412396, 0.2568506, 0.2712557, 0.2973529, 0.3205819, 0.3539565, 0.3839056, 0.4394619, 0.5504533, 0.7291071, 0.9076538, 1.265437", \
                        "0.1085636, 0.1221285, 0.1318552, 0.1406248, 0.1485743, 0.1559446, 0.1669505, 0.1771126, 0.1866197, 0.1955232, 0.2039385, 0.2118872, 0.2195003, 0.2267268, 0.237763, 0.2481417, 0.2579584, 0.2672422, 0.2845794, 0.3005524, 0.3294353, 0.3552152, 0.392089, 0.4248971, 0.482852, 0.5936953, 0.7723347, 0.9508684, 1.308613", \
                        "0.1199968, 0.1342589, 0.1447966, 0.1543739, 0.1629446, 0.170821, 0.1826191, 0.1935642, 0.2037839, 0.2133916, 0.2225194, 0.2311536, 0.2393697, 0.247269, 0.2592777, 0.2706304, 0.2812901, 0.2914802, 0.310418, 0.3278719, 0.3593859, 0.3875021, 0.4277313, 0.4633862, 0.5259037, 0.6369926, 0.8155566, 0.9940956, 1.351819", \
                        "0.132813, 0.1481351, 0.1592387, 0.1694968, 0.1787752, 0.1872435, 0.1999773, 0.2116645, 0.2226738, 0.2330463, 0.2428138, 0.2521622, 0.2610881, 0.2696285, 0.282659, 0.2949549, 0.3066128, 0.3176867, 0.3383478, 0.3573985, 0.3917786, 0.4224153, 0.4662635, 0.5051331, 0.5727542, 0.6869907, 0.86544, 1.043983, 1.401679", \
                        "0.145336, 0.161563, 0.1733412, 0.184071, 0.1941076, 0.2029953, 0.2165713, 0.229009, 0.240736, 0.2518886, 0.2622818, 0.2722489, 0.2817866, 0.2908913, 0.3049006, 0.3180562, 0.3305619, 0.3424484, 0.3646845, 0.3852381, 0.4223144, 0.4553048, 0.5026228, 0.544462, 0.6171933, 0.7371316, 0.9153967, 1.093859, 1.451497", \
                        "0.15764, 0.1746075, 0.1869816, 0.1984601, 0.2089042, 0.2184826, 0.2325502, 0.2459338, 0.2583543, 0.2700658, 0.281075, 0.2916453, 0.3016919, 0.3113236, 0.3261603, 0.3401591, 0.3534239, 0.3661114, 0.389781, 0.4116966, 0.4513301, 0.4865629, 0.5370886, 0.5818279, 0.6595279, 0.7868828, 0.965394, 1.143771, 1.501337", \
                        "0.1697207, 0.1876166, 0.2004602, 0.212522, 0.2232962, 0.233456, 0.2483591, 0.262151, 0.2751733, 0.2874343, 0.2992166, 0.3101066, 0.3209677, 0.3311227, 0.3466066, 0.3614194, 0.375468, 0.388817, 0.4138438, 0.4370562, 0.479032, 0.5164129, 0.5699894, 0.6175555, 0.6999483, 0.8345158, 1.015419, 1.19376, 1.551226", \
                        "0.1937468, 0.2127456, 0.2265931, 0.2395029, 0.2513081, 0.262332, 0.2782177, 0.2936072, 0.3075815, 0.3211214, 0.3335312, 0.3459652, 0.3574452, 0.3687552, 0.3859051, 0.4020252, 0.4174021, 0.4320472, 0.4595694, 0.4850338, 0.5313396, 0.5726919, 0.6320229, 0.6846404, 0.7760891, 0.9246666, 1.115741, 1.293807, 1.651064", \
                        "0.2171555, 0.2372997, 0.251996, 0.2658123, 0.278495, 0.2902527, 0.3075234, 0.3235391, 0.3390008, 0.3531473, 0.3668294, 0.379997, 0.3923924, 0.4044998, 0.4232618, 0.4402338, 0.4569902, 0.473019, 0.5025929, 0.5302545, 0.5803574, 0.625338, 0.6899316, 0.7473003, 0.8471633, 1.009126, 1.21551, 1.39397, 1.750964", \
                        "0.2436677, 0.2650096, 0.2804315, 0.295137, 0.3086804, 0.3210349, 0.3396787, 0.3569884, 0.3732, 0.3883782, 0.4033826, 0.416941, 0.43086, 0.4435547, 0.4637441, 0.4824555, 0.5002691, 0.5173148, 0.5498363, 0.5793343, 0.6336959, 0.68237, 0.7524707, 0.8148699, 0.9235431, 1.100199, 1.323849, 1.509247, 1.86582", \
                        "0.2697392, 0.2922186, 0.3083698, 0.3238289, 0.3380941, 0.3510535, 0.3708573, 0.3892106, 0.4064201, 0.4228755, 0.4383822, 0.4533419, 0.467235, 0.4811599, 0.5021161, 0.5228921, 0.5417431, 0.5596291, 0.594721, 0.6262722, 0.6844826, 0.7364829, 0.8117155, 0.8787221, 0.9956254, 1.186105, 1.42655, 1.624209, 1.980771", \
                        "0.2955003, 0.319062, 0.3359424, 0.3520407, 0.3668853, 0.3808619, 0.40135, 0.4206681, 0.4389039, 0.4560569, 0.4724232, 0.4881506, 0.5033693, 0.5174835, 0.5399508, 0.5609981, 0.5817589, 0.6004825, 0.6377203, 0.6710596, 0.7332119, 0.7884223, 0.868174, 0.9395579, 1.064121, 1.267804, 1.524362, 1.734334, 2.095783", \
                        "0.3210427, 0.3454846, 0.363077, 0.3795823, 0.3951731, 0.4093873, 0.4311477, 0.451321, 0.4704398, 0.4883719, 0.5056767, 0.5222321, 0.5379884, 0.553066, 0.5763033, 0.5986396, 0.6201712, 0.6400308, 0.6791367, 0.7146647, 0.7794404, 0.838428, 0.9226236, 0.9979307, 1.12968, 1.345616, 1.61786, 1.839725, 2.211037", \
                        "0.346312, 0.3715893, 0.3898924, 0.406944, 0.4230019, 0.4378509, 0.4604604, 0.4814817, 0.5011264, 0.5200284, 0.5381683, 0.5551733, 0.5717687, 0.5876144, 0.6119028, 0.6357795, 0.6575492, 0.6789172, 0.7195332, 0.7574417, 0.8247446, 0.8867132, 0.9748374, 1.054161, 1.192746, 1.420376, 1.707585, 1.94132, 2.326438", \
                        "0.3713939, 0.3974509, 0.4163909, 0.4340971, 0.4506907, 0.466202, 0.4892962, 0.5108116, 0.5315398, 0.5512026, 0.5697738, 0.5875577, 0.6045673, 0.6212918, 0.6465239, 0.6714873, 0.6947439, 0.7167997, 0.7577533, 0.7978389, 0.8691498, 0.9328242, 1.025804, 1.108444, 1.253653, 1.492287, 1.794034, 2.039268, 2.44167", \
                        "0.377647, 0.4038931, 0.4229812, 0.4407773, 0.457539, 0.4729287, 0.4963141, 0.5187235, 0.5391685, 0.5589127, 0.5777191, 0.5955607, 0.6131175, 0.629709, 0.6556357, 0.6798603, 0.7036652, 0.725646, 0.7676633, 0.8074021, 0.880056, 0.9441635, 1.03833, 1.121844, 1.268591, 1.509869, 1.815174, 2.06323, 2.470057", \
                        "0.3807693, 0.4070648, 0.4262128, 0.4441258, 0.4609996, 0.4764147, 0.4999868, 0.5220838, 0.542928, 0.562525, 0.5814745, 0.5997973, 0.6170724, 0.6339782, 0.6591363, 0.6845608, 0.7082194, 0.7304823, 0.7730444, 0.8122997, 0.8851756, 0.9498238, 1.044564, 1.128516, 1.276019, 1.518602, 1.825674, 2.075133, 2.48415", \
                        "0.3838927, 0.4102735, 0.4295038, 0.4475192, 0.464408, 0.4799446, 0.5034189, 0.525984, 0.5466406, 0.5663752, 0.5853884, 0.6035731, 0.6211782, 0.6379369, 0.6638965, 0.6884654, 0.7122336, 0.7351926, 0.7780156, 0.8171717, 0.8903777, 0.9554772, 1.050758, 1.135169, 1.283418, 1.527302, 1.836137, 2.08699, 2.498178", \
                        "0.3963765, 0.4230684, 0.4426347, 0.4607422, 0.4778995, 0.4937768, 0.517621, 0.5405155, 0.5614978, 0.5817933, 0.6009151, 0.6195691, 0.6374011, 0.6544171, 0.6809196, 0.7058358, 0.7299727, 0.7537015, 0.7966626, 0.8369399, 0.911172, 0.9780868, 1.075332, 1.161536, 1.312724, 1.561762, 1.877599, 2.133946, 2.553713", \
                        "0.4212849, 0.4485393, 0.4685642, 0.4872942, 0.5047817, 0.5212167, 0.5459092, 0.5690167, 0.5910351, 0.6119135, 0.6318161, 0.650885, 0.6692355, 0.6869911, 0.7143509, 0.7405453, 0.765191, 0.789537, 0.8344388, 0.8761658, 0.9536629, 1.022644, 1.123461, 1.212498, 1.370053, 1.629137, 1.958589, 2.225724, 2.66215");
                }
                cell_fall ("del_1_30_29") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.023438, 3.053906, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.01533169, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.008969688, 0.01013891, 0.01094968, 0.011707, 0.01248651, 0.0132906, 0.01459359, 0.01588721, 0.01718393, 0.01844522, 0.01969139, 0.02092003, 0.02213521, 0.02333467, 0.02524374, 0.02713079, 0.02899691, 0.03085143, 0.03453138, 0.03819347, 0.04556601, 0.05309844, 0.06538298, 0.07759297, 0.1019038, 0.1502242, 0.2279405, 0.3057515, 0.462073", \
                        "0.011581, 0.01342018, 0.01470592, 0.01582874, 0.01686931, 0.01787129, 0.01939898, 0.02079971, 0.02205769, 0.02328885, 0.02450665, 0.02570788, 0.02690035, 0.02808372, 0.02998013, 0.03187489, 0.0337686, 0.03563584, 0.0393437, 0.04303814, 0.05044079, 0.05796047, 0.07021051, 0.08241245, 0.106724, 0.1551184, 0.2329071, 0.3107216, 0.4669978", \
                        "0.01321515, 0.01560073, 0.01729274, 0.01878798, 0.02014689, 0.02143841, 0.02339632, 0.02519118, 0.02685256, 0.02839939, 0.0298541, 0.03123227, 0.03254449, 0.03378877, 0.03568436, 0.03756444, 0.03943141, 0.04129229, 0.04500487, 0.04872382, 0.05618512, 0.06373131, 0.07595375, 0.08812091, 0.1123815, 0.1607301, 0.2385425, 0.3164018, 0.4727561", \
                        "0.01440792, 0.01723734, 0.01917844, 0.02098067, 0.02262616, 0.02413614, 0.02642068, 0.02853306, 0.03050013, 0.03233644, 0.03406466, 0.03569567, 0.03724887, 0.0387298, 0.04098833, 0.04311947, 0.04513841, 0.04703826, 0.05074831, 0.05445719, 0.06191452, 0.06947466, 0.08172382, 0.0939038, 0.1181291, 0.1664194, 0.2441937, 0.3220528, 0.4784408", \
                        "0.01569456, 0.01943789, 0.02204194, 0.02438659, 0.02654476, 0.0285701, 0.03157267, 0.03427823, 0.03677454, 0.03912, 0.04135464, 0.04347467, 0.04549651, 0.04742863, 0.0503788, 0.05314551, 0.05576184, 0.05825763, 0.06293673, 0.06727707, 0.07523608, 0.08275913, 0.09498501, 0.1071742, 0.1314456, 0.1797022, 0.2573646, 0.3351613, 0.4915007", \
                        "0.01579094, 0.02032056, 0.02347563, 0.02630632, 0.02891332, 0.03136049, 0.03498468, 0.03830499, 0.0413419, 0.04415872, 0.04679393, 0.04928729, 0.05167409, 0.0539718, 0.05749307, 0.06080679, 0.06394865, 0.0669361, 0.07251539, 0.07768026, 0.08714041, 0.09575434, 0.1083363, 0.1204832, 0.1447264, 0.1930278, 0.2706688, 0.348389, 0.5046269", \
                        "0.01504614, 0.02038642, 0.02411569, 0.0274385, 0.03050549, 0.03336728, 0.03762646, 0.04151482, 0.04510042, 0.0484487, 0.05157825, 0.05451924, 0.05730779, 0.05996346, 0.06402029, 0.06786437, 0.07152402, 0.07501033, 0.08153097, 0.08756853, 0.09852278, 0.1084746, 0.1229379, 0.1359163, 0.1600917, 0.2083503, 0.2860434, 0.3637352, 0.5198407", \
                        "0.01368382, 0.01979589, 0.02402749, 0.02782558, 0.03128932, 0.0345137, 0.03933915, 0.04374484, 0.04781263, 0.05160713, 0.05516621, 0.05852582, 0.06171256, 0.06474183, 0.0693474, 0.07367108, 0.0777644, 0.08167912, 0.08904151, 0.0958574, 0.1082316, 0.1193732, 0.1355591, 0.1500359, 0.1755357, 0.2236921, 0.3013735, 0.3791137, 0.5351405", \
                        "0.009847993, 0.01731701, 0.02247196, 0.02710867, 0.031315, 0.03520241, 0.04099333, 0.04627728, 0.05119139, 0.05576711, 0.06007622, 0.06413804, 0.06799302, 0.07167571, 0.07728301, 0.08254553, 0.08751285, 0.09222304, 0.1010389, 0.1091948, 0.124084, 0.1374563, 0.156735, 0.17391, 0.2040909, 0.254546, 0.3320577, 0.4097869, 0.5658869", \
                        "0.004212963, 0.01309077, 0.01917203, 0.0246074, 0.02959437, 0.03419726, 0.0409632, 0.04713705, 0.05287238, 0.05823882, 0.06326609, 0.06803473, 0.07257847, 0.07691288, 0.08349017, 0.08967548, 0.09552713, 0.1010746, 0.1114441, 0.1210134, 0.1383836, 0.1540351, 0.1765274, 0.1965253, 0.2314696, 0.289253, 0.3675817, 0.4451653, 0.6012606", \
                        "-0.002077518, 0.007899963, 0.0148161, 0.02101191, 0.02662727, 0.03183402, 0.03954369, 0.04655602, 0.05300172, 0.05904071, 0.06474318, 0.07014688, 0.07526795, 0.08014431, 0.08762951, 0.09466649, 0.1012777, 0.1075614, 0.1193328, 0.1301646, 0.1498405, 0.167504, 0.1929136, 0.2154728, 0.2548108, 0.3195775, 0.4032728, 0.4806784, 0.6366198", \
                        "-0.008834533, 0.002167139, 0.009733044, 0.0165806, 0.02283846, 0.02860987, 0.03708752, 0.04486793, 0.05205043, 0.05872505, 0.06498112, 0.07092605, 0.07660754, 0.08203413, 0.0902881, 0.09804025, 0.1053998, 0.1123894, 0.125392, 0.1374216, 0.1591825, 0.1787314, 0.2067962, 0.23174, 0.27514, 0.3463952, 0.438145, 0.5163038, 0.6719916", \
                        "-0.01588238, -0.003953402, 0.004198915, 0.01158729, 0.01838317, 0.02468577, 0.0339373, 0.0423554, 0.05017919, 0.05749204, 0.06433534, 0.07077785, 0.07692474, 0.08279958, 0.09183303, 0.1002949, 0.1082751, 0.1158772, 0.1301222, 0.1432023, 0.1669364, 0.1882135, 0.2188082, 0.2459016, 0.2931653, 0.3704921, 0.4697742, 0.5520916, 0.7074658", \
                        "-0.0242308, -0.01139915, -0.002569105, 0.005358108, 0.01267902, 0.01950072, 0.02959251, 0.0387675, 0.04720257, 0.05513477, 0.0625906, 0.06964645, 0.07634705, 0.08271617, 0.09245668, 0.1016837, 0.1104257, 0.1186961, 0.134156, 0.1484654, 0.174284, 0.1974482, 0.230731, 0.260251, 0.3116094, 0.3955915, 0.5031039, 0.5920817, 0.7485022", \
                        "-0.03275862, -0.01915743, -0.009722071, -0.001238106, 0.006535143, 0.01379475, 0.02462332, 0.03449913, 0.0435941, 0.052062, 0.06007152, 0.06764568, 0.07487912, 0.08174507, 0.09223014, 0.1020854, 0.1114616, 0.1204028, 0.1370555, 0.1524233, 0.1802753, 0.2052157, 0.2409947, 0.2727836, 0.3279903, 0.4182738, 0.533606, 0.6287562, 0.7896024", \
                        "-0.04143297, -0.02714715, -0.0171852, -0.008182351, 0.00007104938, 0.007729701, 0.01918509, 0.02968632, 0.03940064, 0.04844402, 0.05690183, 0.06496354, 0.07264275, 0.08000038, 0.0912261, 0.1017306, 0.1116718, 0.1211723, 0.1389942, 0.1553987, 0.1851536, 0.2117321, 0.2499418, 0.2838305, 0.3427819, 0.439031, 0.5617414, 0.6629184, 0.8308449", \
                        "-0.05024818, -0.03533176, -0.02488653, -0.01541452, -0.006704635, 0.0013718, 0.01338296, 0.02444088, 0.03469894, 0.04430409, 0.05327474, 0.06175973, 0.06988439, 0.07764404, 0.08951975, 0.100682, 0.1112249, 0.1212347, 0.1400724, 0.1575549, 0.1890155, 0.217257, 0.2577248, 0.2936296, 0.3561292, 0.4580787, 0.5879263, 0.6947926, 0.871851", \
                        "-0.06828979, -0.05220734, -0.04088355, -0.03058121, -0.02105482, -0.01217503, 0.0009634065, 0.01298827, 0.02422211, 0.0347514, 0.04467807, 0.05408422, 0.06297919, 0.07147758, 0.08453174, 0.09684498, 0.1085029, 0.119626, 0.1403244, 0.1595674, 0.1944705, 0.2256218, 0.2704253, 0.3101747, 0.3792817, 0.4919764, 0.6352888, 0.7529372, 0.9471503", \
                        "-0.08686459, -0.06965056, -0.0575368, -0.04648811, -0.03623261, -0.02664973, -0.01240563, 0.0005842416, 0.0126191, 0.0239773, 0.03469716, 0.04489213, 0.05457921, 0.06385468, 0.07793539, 0.09122597, 0.1038736, 0.1159444, 0.1385642, 0.1594356, 0.1973361, 0.2313908, 0.2800877, 0.3233275, 0.3986421, 0.5214314, 0.6773096, 0.80505, 1.015531", \
                        "-0.1087236, -0.09021409, -0.07730506, -0.06549058, -0.05448663, -0.04415887, -0.02876294, -0.01468711, -0.001696737, 0.01046573, 0.02198325, 0.03295722, 0.04344415, 0.05348328, 0.06883981, 0.0832709, 0.09686048, 0.1098859, 0.1343812, 0.157098, 0.1981828, 0.2351639, 0.2881176, 0.3352788, 0.4171872, 0.5507654, 0.7202445, 0.8588566, 1.086887", \
                        "-0.1310174, -0.1113516, -0.09763875, -0.08508212, -0.0734343, -0.06244117, -0.04601698, -0.03095142, -0.01697218, -0.003954829, 0.008284504, 0.01995223, 0.03111416, 0.04182952, 0.05827036, 0.07376949, 0.08842698, 0.1023395, 0.1284941, 0.1528153, 0.1970636, 0.2366326, 0.293774, 0.3443161, 0.4324462, 0.5762083, 0.758455, 0.9074898, 1.152013", \
                        "-0.1536532, -0.1329265, -0.1184197, -0.1052558, -0.09295384, -0.08134672, -0.06394352, -0.04798504, -0.03311589, -0.01926691, -0.006258621, 0.006080111, 0.01787707, 0.02919569, 0.04659939, 0.06305166, 0.07868071, 0.09353297, 0.1212712, 0.1470541, 0.1941961, 0.2363312, 0.2971843, 0.351074, 0.4450988, 0.5984622, 0.7929703, 0.9517503, 1.212058", \
                        "-0.1765594, -0.154876, -0.1396406, -0.1258372, -0.1129569, -0.1007792, -0.08250944, -0.06566972, -0.05002745, -0.03533647, -0.02157923, -0.008498593, 0.003881458, 0.01573416, 0.0340187, 0.05135869, 0.06786648, 0.08355249, 0.1130049, 0.1400899, 0.1898159, 0.2345087, 0.2987595, 0.3559731, 0.4554295, 0.6180626, 0.8242238, 0.9923537, 1.26774", \
                        "-0.1996898, -0.177128, -0.1612103, -0.1467624, -0.1333596, -0.1206591, -0.1015553, -0.08390963, -0.0675221, -0.05215286, -0.03759774, -0.02387323, -0.01085117, 0.001671418, 0.02075743, 0.03887631, 0.05611035, 0.07261271, 0.1035579, 0.1321934, 0.1841881, 0.2312721, 0.2988756, 0.3590502, 0.463819, 0.6352456, 0.8525942, 1.02964, 1.319545", \
                        "-0.2230007, -0.1996297, -0.1830845, -0.168033, -0.1540435, -0.140901, -0.1210536, -0.1026759, -0.08554985, -0.06947239, -0.05431625, -0.03993876, -0.0261784, -0.013134, 0.0067872, 0.02572743, 0.04370233, 0.06089378, 0.09326394, 0.123254, 0.1776013, 0.226795, 0.2977866, 0.3606941, 0.470726, 0.6503934, 0.8784728, 1.064296, 1.368188", \
                        "-0.228854, -0.2052935, -0.1885944, -0.1733878, -0.1593036, -0.1459792, -0.1259785, -0.1074199, -0.09012287, -0.07387832, -0.058561, -0.04403299, -0.03010582, -0.01695916, 0.003180356, 0.02233189, 0.04049195, 0.05785771, 0.09056134, 0.120888, 0.1758307, 0.2255231, 0.2973236, 0.3609011, 0.4722108, 0.65389, 0.8845948, 1.072595, 1.379868", \
                        "-0.2317829, -0.2081289, -0.1913576, -0.1760806, -0.1619117, -0.1485767, -0.128435, -0.1098025, -0.09241175, -0.07599486, -0.06069362, -0.04609221, -0.0320882, -0.01887655, 0.00137743, 0.02062161, 0.03887163, 0.05632519, 0.08919237, 0.1196853, 0.1749275, 0.2248588, 0.2970593, 0.3609759, 0.4728969, 0.6555996, 0.8876044, 1.076686, 1.385639", \
                        "-0.2347149, -0.2109671, -0.1941213, -0.1787749, -0.1645206, -0.1511635, -0.130919, -0.1121949, -0.09472068, -0.07831482, -0.06283419, -0.048159, -0.0341081, -0.02080174, -0.0004196614, 0.01890596, 0.03724251, 0.05478293, 0.0878115, 0.1184704, 0.174012, 0.2241764, 0.2967776, 0.3610342, 0.473564, 0.6572857, 0.890585, 1.080735, 1.391365", \
                        "-0.2464653, -0.2223493, -0.2052198, -0.1896071, -0.1750767, -0.1614534, -0.1409034, -0.1218003, -0.1040571, -0.08727837, -0.07147307, -0.05665634, -0.04225744, -0.02858526, -0.007699248, 0.01196632, 0.03063582, 0.04848195, 0.08217804, 0.1134889, 0.1702614, 0.2213545, 0.2954684, 0.3610909, 0.4760339, 0.6638122, 0.9021775, 1.096549, 1.413854", \
                        "-0.2700556, -0.2452525, -0.2275699, -0.2114268, -0.1963889, -0.1822848, -0.1610369, -0.1413452, -0.1229297, -0.1056737, -0.08919902, -0.07358661, -0.05873124, -0.04452296, -0.02275383, -0.002303783, 0.01692269, 0.03546966, 0.07044623, 0.1029871, 0.1620223, 0.2150646, 0.2920065, 0.3604436, 0.4800027, 0.6756462, 0.9239565, 1.126498, 1.456877");
                }
                rise_transition ("del_1_30_29") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.023438, 3.053906, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.01533169, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007347204, 0.01031306, 0.0126862, 0.01506847, 0.01742984, 0.01975992, 0.02349715, 0.02724854, 0.03101184, 0.03478499, 0.03856629, 0.04235425, 0.04614768, 0.04994553, 0.0560777, 0.06221637, 0.06835981, 0.07450581, 0.08679833, 0.09908174, 0.1236028, 0.1480478, 0.1874329, 0.2268573, 0.3057808, 0.4637848, 0.7187316, 0.9736223, 1.482913", \
                        "0.008240418, 0.01086248, 0.01303442, 0.01526201, 0.01749974, 0.01973998, 0.02343928, 0.02721064, 0.03098921, 0.03477352, 0.03856328, 0.04235813, 0.04615765, 0.04996138, 0.05610223, 0.06224831, 0.06839713, 0.07454702, 0.0868449, 0.09913372, 0.1236629, 0.1481054, 0.1874698, 0.2268753, 0.3057769, 0.4637815, 0.7187317, 0.9736216, 1.48291", \
                        "0.01097085, 0.01322179, 0.01510266, 0.01706381, 0.0190495, 0.02104543, 0.0243394, 0.02775563, 0.03127494, 0.03487582, 0.03854696, 0.04228393, 0.04609019, 0.04989945, 0.0560459, 0.0621957, 0.06834819, 0.07450261, 0.08681341, 0.09911624, 0.1236693, 0.1481305, 0.1875137, 0.2269262, 0.305821, 0.4637863, 0.7187255, 0.9736181, 1.482908", \
                        "0.01362152, 0.0162475, 0.01806286, 0.01981561, 0.02158975, 0.02337097, 0.02633548, 0.02944854, 0.03268626, 0.03602562, 0.039455, 0.04295655, 0.04652669, 0.05014873, 0.05608615, 0.06213543, 0.0682833, 0.07443967, 0.08674947, 0.09905272, 0.123623, 0.1481067, 0.1875168, 0.2269459, 0.3058559, 0.4638172, 0.7187276, 0.9736123, 1.482904", \
                        "0.01899328, 0.02232455, 0.02462225, 0.02673593, 0.0286806, 0.03046125, 0.03303517, 0.03561325, 0.03831664, 0.04114305, 0.0440806, 0.04712122, 0.05025247, 0.05346057, 0.05877428, 0.0642347, 0.06982418, 0.07551844, 0.08716688, 0.0990741, 0.1234738, 0.1479645, 0.1874221, 0.2269016, 0.305868, 0.4638675, 0.7187687, 0.973629, 1.482894", \
                        "0.02357656, 0.02754428, 0.03028873, 0.03276627, 0.03502254, 0.03710408, 0.04015232, 0.04298536, 0.04564349, 0.04814392, 0.05072574, 0.0533991, 0.05616141, 0.05901246, 0.06377531, 0.06872467, 0.07383266, 0.07906921, 0.08987236, 0.1010335, 0.1241289, 0.1479173, 0.1872705, 0.2267698, 0.3058145, 0.4638748, 0.7187995, 0.9736581, 1.48291", \
                        "0.02835602, 0.03300352, 0.03618255, 0.03903847, 0.04163132, 0.04401254, 0.04752343, 0.050766, 0.0537735, 0.05661481, 0.0593434, 0.06195285, 0.06444627, 0.06699814, 0.07126639, 0.0757076, 0.08031726, 0.08508041, 0.09500805, 0.1053704, 0.1270351, 0.1496256, 0.1874429, 0.2265883, 0.3056698, 0.4638449, 0.7188126, 0.9736813, 1.482936", \
                        "0.03273903, 0.03800749, 0.04159529, 0.04483277, 0.04773924, 0.05039299, 0.05431335, 0.05792404, 0.06127777, 0.0644408, 0.06742541, 0.07026971, 0.07302985, 0.07570354, 0.07980829, 0.08388909, 0.08812233, 0.09249461, 0.1016313, 0.1112514, 0.1316169, 0.1530453, 0.1892868, 0.2270599, 0.3054851, 0.463775, 0.7188067, 0.9736918, 1.482958", \
                        "0.04054647, 0.04694943, 0.05133963, 0.05526401, 0.05878348, 0.06199024, 0.06671063, 0.07098009, 0.07495346, 0.07867519, 0.08219904, 0.08554186, 0.08874704, 0.09181454, 0.09653148, 0.1010272, 0.1053879, 0.1095872, 0.1176962, 0.126159, 0.1441971, 0.163532, 0.196827, 0.2320511, 0.3064387, 0.4634471, 0.718754, 0.9736832, 1.482983", \
                        "0.04829107, 0.05589992, 0.06109065, 0.06577581, 0.06999368, 0.07381547, 0.07940846, 0.08447195, 0.08915826, 0.09349037, 0.09757241, 0.101416, 0.1051105, 0.1086506, 0.1140737, 0.1191806, 0.1240605, 0.128733, 0.1376317, 0.146095, 0.1624078, 0.1797626, 0.2099851, 0.2425465, 0.3123662, 0.4633236, 0.7184936, 0.9736381, 1.482983", \
                        "0.05499679, 0.06367728, 0.06965399, 0.0750429, 0.0798749, 0.08429649, 0.09076349, 0.09662374, 0.1019778, 0.1069324, 0.1116019, 0.115979, 0.1201461, 0.1241146, 0.1301605, 0.1358804, 0.141344, 0.1465352, 0.1562985, 0.165444, 0.1825834, 0.1987209, 0.2264823, 0.256569, 0.3222006, 0.4666558, 0.7180496, 0.9734499, 1.482962", \
                        "0.06109122, 0.07059575, 0.07728612, 0.08329056, 0.08875624, 0.09372806, 0.1010144, 0.1076299, 0.1136672, 0.1192941, 0.1244877, 0.1294039, 0.1340338, 0.1384788, 0.1451972, 0.1515061, 0.157452, 0.1631494, 0.1738581, 0.1837806, 0.2020647, 0.2190266, 0.2451885, 0.2732362, 0.3349128, 0.4731469, 0.717781, 0.9730665, 1.482923", \
                        "0.06691899, 0.07728501, 0.08436175, 0.09083399, 0.09680704, 0.1022992, 0.1103535, 0.1176746, 0.1244001, 0.1306331, 0.1364202, 0.1418802, 0.1470072, 0.1518382, 0.1592816, 0.1661389, 0.1726892, 0.1788391, 0.1904074, 0.2011628, 0.2207191, 0.2386116, 0.2652907, 0.291767, 0.3499381, 0.4822647, 0.7199521, 0.972586, 1.482812", \
                        "0.07342672, 0.0843082, 0.09205832, 0.09911512, 0.1056016, 0.1115747, 0.1202648, 0.1284007, 0.1358085, 0.142688, 0.1491639, 0.1551844, 0.1608882, 0.1662812, 0.1744177, 0.1820384, 0.1891842, 0.1959188, 0.2085229, 0.2201123, 0.2412371, 0.2603122, 0.2885336, 0.3146565, 0.3695198, 0.4953979, 0.7252775, 0.9723388, 1.482476", \
                        "0.07980057, 0.09121553, 0.09937806, 0.1070771, 0.1137971, 0.1204141, 0.1297062, 0.1384644, 0.1464974, 0.1538492, 0.1609684, 0.1675432, 0.1737459, 0.1796919, 0.1886191, 0.1969159, 0.2046768, 0.2120583, 0.2256834, 0.2381689, 0.260745, 0.2811193, 0.3107764, 0.338213, 0.3909112, 0.510805, 0.7331934, 0.9746581, 1.482002", \
                        "0.08608188, 0.09804982, 0.1066739, 0.1144947, 0.121761, 0.1285101, 0.1387768, 0.1477869, 0.1563267, 0.164338, 0.1719627, 0.1790634, 0.1858322, 0.1922586, 0.2019307, 0.2109705, 0.2193924, 0.2272465, 0.2419968, 0.2553653, 0.2793945, 0.301067, 0.3323374, 0.3609097, 0.4135617, 0.5282119, 0.7433673, 0.9793006, 1.481445", \
                        "0.0923884, 0.1044025, 0.113554, 0.1217263, 0.1295401, 0.1364296, 0.1470711, 0.1569555, 0.1660238, 0.1745732, 0.1824552, 0.1902981, 0.1971997, 0.2040778, 0.2145926, 0.2242038, 0.2332586, 0.241788, 0.2574785, 0.2718022, 0.2973746, 0.3202015, 0.3531783, 0.3829549, 0.4371164, 0.5472754, 0.7554754, 0.9859408, 1.480838", \
                        "0.104311, 0.1173368, 0.1270405, 0.1360945, 0.1444282, 0.1517815, 0.1636383, 0.1739465, 0.1842332, 0.1934225, 0.2026777, 0.2107169, 0.2189006, 0.2263224, 0.2379078, 0.2488265, 0.2589978, 0.2686607, 0.2864941, 0.3025984, 0.331294, 0.3566131, 0.3927984, 0.4252908, 0.4832532, 0.5893157, 0.784448, 1.004518, 1.483693", \
                        "0.1163882, 0.1300034, 0.1401353, 0.1496072, 0.1584165, 0.1663931, 0.1786235, 0.1902409, 0.2007049, 0.2112431, 0.220869, 0.2298684, 0.2387272, 0.2469636, 0.2593245, 0.2718692, 0.2829386, 0.2933197, 0.3132277, 0.3311489, 0.3628873, 0.3907045, 0.4300991, 0.4652986, 0.5272875, 0.634854, 0.8187887, 1.028987, 1.492967", \
                        "0.1298789, 0.1441349, 0.1549446, 0.1647864, 0.1740457, 0.182851, 0.1956955, 0.2077748, 0.2193394, 0.2306337, 0.2406445, 0.2511996, 0.2600395, 0.2693962, 0.2828496, 0.2960576, 0.3084737, 0.3202257, 0.3414014, 0.36157, 0.3966594, 0.4273333, 0.4705999, 0.5086862, 0.5756423, 0.6891285, 0.863515, 1.062828, 1.510001", \
                        "0.1433439, 0.1580488, 0.169348, 0.179555, 0.1892463, 0.1986605, 0.2120959, 0.2249499, 0.2371153, 0.248502, 0.2596931, 0.2702515, 0.2809782, 0.2904975, 0.3056518, 0.3187699, 0.3324006, 0.345496, 0.3680329, 0.3899191, 0.4280734, 0.4617019, 0.5087592, 0.5499825, 0.6217235, 0.7414335, 0.9125091, 1.1019, 1.532933", \
                        "0.1566559, 0.1716071, 0.1832599, 0.1939363, 0.2041508, 0.2132816, 0.227853, 0.2413519, 0.2540622, 0.2662671, 0.2779141, 0.2890717, 0.2996699, 0.3105967, 0.3263606, 0.3415255, 0.3549941, 0.3692508, 0.3933369, 0.4170251, 0.4575032, 0.4940305, 0.5449006, 0.5892089, 0.6656778, 0.7920254, 0.9644436, 1.145334, 1.560864", \
                        "0.1696709, 0.185116, 0.1970018, 0.2084922, 0.218805, 0.2288998, 0.2433405, 0.257433, 0.2706864, 0.2835967, 0.2955336, 0.3070196, 0.3183684, 0.3294713, 0.3465975, 0.3624073, 0.3770451, 0.3919304, 0.4176166, 0.4422737, 0.4864403, 0.5244305, 0.5789978, 0.6266305, 0.7079534, 0.8410355, 1.018508, 1.192425, 1.592992", \
                        "0.1826487, 0.198466, 0.2104728, 0.222395, 0.2332727, 0.2435648, 0.2584699, 0.2729885, 0.2871876, 0.3003274, 0.3127073, 0.3250579, 0.3365652, 0.3479629, 0.3658343, 0.3817518, 0.3981944, 0.4131181, 0.4405878, 0.465837, 0.5133827, 0.5535143, 0.6121, 0.6623129, 0.7487183, 0.8885172, 1.072811, 1.2422, 1.628754", \
                        "0.1955556, 0.2115561, 0.2238632, 0.235752, 0.2470257, 0.257404, 0.273412, 0.2888378, 0.3028957, 0.3164496, 0.3297487, 0.3424861, 0.3547837, 0.3661707, 0.3847286, 0.4011422, 0.4175962, 0.4335688, 0.4641687, 0.4899436, 0.538661, 0.5823746, 0.6431593, 0.6967104, 0.7879006, 0.9345325, 1.125439, 1.29409, 1.667909", \
                        "0.1987924, 0.214754, 0.2271757, 0.2392078, 0.2504743, 0.2614461, 0.2773558, 0.291623, 0.3066015, 0.3204195, 0.3337381, 0.3467637, 0.3586201, 0.3705193, 0.3885861, 0.4064742, 0.4226674, 0.4391992, 0.4692939, 0.4963105, 0.5448392, 0.5894085, 0.6506851, 0.7050217, 0.7974703, 0.9458046, 1.13839, 1.307339, 1.678177", \
                        "0.20042, 0.2164861, 0.2289859, 0.2409024, 0.2520986, 0.2631981, 0.2790037, 0.2940393, 0.3085193, 0.3227742, 0.3360386, 0.3485101, 0.3609786, 0.3725738, 0.3919557, 0.4084224, 0.4250404, 0.4414333, 0.4712698, 0.4993022, 0.5482921, 0.5928763, 0.6544161, 0.7091444, 0.8022255, 0.9514093, 1.144842, 1.314004, 1.683381", \
                        "0.2020362, 0.2181052, 0.2306225, 0.2424756, 0.25382, 0.2648434, 0.2810877, 0.2954879, 0.3105032, 0.3247255, 0.3380749, 0.3509448, 0.363092, 0.3750659, 0.3935419, 0.4114197, 0.4281032, 0.4438036, 0.4737371, 0.5022875, 0.5516096, 0.5963126, 0.6581501, 0.7132517, 0.8069612, 0.9569923, 1.151276, 1.32069, 1.688629", \
                        "0.2085123, 0.2246247, 0.2371411, 0.2495046, 0.2608817, 0.2718775, 0.2883999, 0.3030308, 0.3182828, 0.3323299, 0.3462556, 0.3591156, 0.3716248, 0.3838964, 0.4025115, 0.42081, 0.4378863, 0.4534477, 0.4849233, 0.5136304, 0.5645785, 0.6096654, 0.6729055, 0.7294974, 0.8257124, 0.9791108, 1.176832, 1.347663, 1.710016", \
                        "0.2214981, 0.2377333, 0.2505607, 0.262821, 0.2746427, 0.285797, 0.3025828, 0.3185098, 0.3334414, 0.3479559, 0.362042, 0.3756303, 0.3886987, 0.4011848, 0.4204449, 0.438657, 0.4567406, 0.4731404, 0.5054313, 0.5353507, 0.5878137, 0.6354311, 0.7018043, 0.761846, 0.8622723, 1.022452, 1.227265, 1.402378, 1.754749");
                }
                fall_transition ("del_1_30_29") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5, 1.74375, 1.9875, 2.23125, 2.475, 2.71875, 2.9625, 3.023438, 3.053906, 3.084375, 3.20625, 3.45");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01243747, 0.01388458, 0.01533169, 0.0167788, 0.01911264, 0.02144647, 0.02378031, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003509877, 0.004476328, 0.005289366, 0.006129011, 0.007001405, 0.007897033, 0.009394347, 0.01092959, 0.01246498, 0.01400018, 0.01553461, 0.0170677, 0.01859895, 0.02012804, 0.02259247, 0.02505609, 0.02751906, 0.02998168, 0.03490682, 0.039833, 0.04969233, 0.05956515, 0.07549603, 0.0914203, 0.1232557, 0.1868995, 0.2895227, 0.3921564, 0.5975033", \
                        "0.005528308, 0.00679267, 0.007671337, 0.008476635, 0.009214607, 0.009916477, 0.0111105, 0.01234941, 0.01362719, 0.0149367, 0.01627475, 0.01763575, 0.01902365, 0.02043185, 0.02274258, 0.02509569, 0.02749176, 0.02994106, 0.03488853, 0.03982949, 0.04969269, 0.05956516, 0.07549544, 0.09141943, 0.1232553, 0.1869017, 0.2895262, 0.3921579, 0.5974998", \
                        "0.007359076, 0.008913491, 0.01001243, 0.0109847, 0.01191015, 0.01281904, 0.01421439, 0.0154946, 0.01663487, 0.01773356, 0.01886506, 0.02003231, 0.02123292, 0.02246186, 0.02449545, 0.02658762, 0.02872826, 0.03091856, 0.035424, 0.04006662, 0.04964526, 0.05953956, 0.07549568, 0.0914201, 0.1232549, 0.1869003, 0.2895258, 0.3921605, 0.5975049", \
                        "0.00906243, 0.0108865, 0.01216069, 0.01329761, 0.01434905, 0.01536199, 0.01693655, 0.01841725, 0.01977978, 0.02104406, 0.02224768, 0.02337983, 0.02443172, 0.02550963, 0.02730395, 0.02917066, 0.03109974, 0.03308411, 0.03719874, 0.04147779, 0.05044121, 0.05980016, 0.07542881, 0.09140464, 0.1232559, 0.1868999, 0.2895243, 0.3921594, 0.5975072", \
                        "0.01264863, 0.01504979, 0.01671117, 0.01816839, 0.01949947, 0.02074767, 0.02263128, 0.02439012, 0.02603201, 0.02760127, 0.02909928, 0.03053694, 0.03191657, 0.03320532, 0.03516207, 0.0370303, 0.03882296, 0.04050637, 0.04389266, 0.04747045, 0.0551566, 0.06340639, 0.07751653, 0.09229351, 0.1231801, 0.1868997, 0.2895234, 0.3921566, 0.5975046", \
                        "0.01598041, 0.01887055, 0.02085703, 0.02261624, 0.02419757, 0.02565516, 0.02783629, 0.02984866, 0.0317337, 0.03351337, 0.03520798, 0.03682586, 0.03837906, 0.03987249, 0.042187, 0.04439603, 0.04646493, 0.04841069, 0.05209907, 0.05558973, 0.06229703, 0.06956321, 0.08231007, 0.09594874, 0.1248543, 0.1867969, 0.2895252, 0.3921563, 0.5975018", \
                        "0.01962934, 0.02300293, 0.02531085, 0.02737076, 0.02921547, 0.03091199, 0.03341368, 0.03570339, 0.0378266, 0.03983334, 0.04174356, 0.04356466, 0.04530792, 0.04698531, 0.04956829, 0.05202076, 0.05435377, 0.05660195, 0.06085445, 0.064733, 0.07192341, 0.07858949, 0.08992764, 0.1023075, 0.1292367, 0.187882, 0.2894695, 0.3921583, 0.5975005", \
                        "0.02312781, 0.02694961, 0.02948722, 0.03180188, 0.03392024, 0.03585792, 0.03865347, 0.04119696, 0.04355342, 0.04577527, 0.0478664, 0.04987071, 0.05179544, 0.05364056, 0.05648376, 0.0591763, 0.06174405, 0.06419915, 0.06882828, 0.07317357, 0.081062, 0.08826339, 0.09907324, 0.1103417, 0.1353126, 0.1910501, 0.2893889, 0.3921249, 0.5975013", \
                        "0.02980645, 0.03430538, 0.03735525, 0.0400462, 0.04253346, 0.04488617, 0.04830823, 0.05139305, 0.05417483, 0.05678053, 0.05923239, 0.06156152, 0.06381505, 0.06597236, 0.06926441, 0.07240004, 0.07537824, 0.07823709, 0.08361138, 0.08861853, 0.09776559, 0.1060956, 0.1182034, 0.12941, 0.1512481, 0.2016104, 0.2933234, 0.3921194, 0.5974946", \
                        "0.03717243, 0.04232249, 0.04579387, 0.04884263, 0.05171358, 0.0544335, 0.05844288, 0.06207275, 0.06536176, 0.068402, 0.07126629, 0.07395341, 0.07651148, 0.07896747, 0.08274017, 0.08633792, 0.08976336, 0.09301497, 0.09915511, 0.1048661, 0.1153042, 0.1247189, 0.1384417, 0.1508711, 0.17345, 0.2184532, 0.3035661, 0.3967871, 0.5972362", \
                        "0.04417526, 0.04990924, 0.05380537, 0.05722599, 0.06036245, 0.06334885, 0.06786972, 0.07195496, 0.07570927, 0.07918036, 0.08239555, 0.08541869, 0.08830512, 0.09108206, 0.09528158, 0.09926012, 0.1030571, 0.106698, 0.1135589, 0.1199182, 0.1314943, 0.1419536, 0.1571379, 0.170832, 0.1953228, 0.2389387, 0.3176885, 0.406142, 0.5985659", \
                        "0.05087604, 0.05714243, 0.06143112, 0.06521051, 0.06867796, 0.07190402, 0.07679041, 0.08128009, 0.08542157, 0.08926139, 0.09286143, 0.09624067, 0.09940956, 0.1024277, 0.1070641, 0.1114589, 0.1156067, 0.1195775, 0.1270556, 0.1340465, 0.1467202, 0.1581016, 0.1746624, 0.1895597, 0.2160111, 0.2616258, 0.3348871, 0.4188617, 0.6037931", \
                        "0.05729715, 0.06405262, 0.06873808, 0.07282375, 0.07660121, 0.08013679, 0.08540004, 0.09020281, 0.09467294, 0.09883947, 0.1027553, 0.1064566, 0.1099459, 0.1132723, 0.1182685, 0.1229912, 0.1275108, 0.1318148, 0.1398869, 0.1474069, 0.1611533, 0.173439, 0.1912362, 0.20729, 0.2356746, 0.2839942, 0.354568, 0.4341035, 0.6121816", \
                        "0.06435528, 0.07163444, 0.07679309, 0.08123906, 0.08532023, 0.08917848, 0.09494265, 0.1001131, 0.1049177, 0.1094156, 0.1136749, 0.1176876, 0.121489, 0.1251119, 0.1306349, 0.1357519, 0.1405763, 0.1452211, 0.1539798, 0.1621083, 0.176916, 0.1902565, 0.2094085, 0.2266822, 0.257223, 0.3086875, 0.3795256, 0.4543784, 0.6250022", \
                        "0.07108384, 0.07887798, 0.08447016, 0.08932553, 0.09369981, 0.09783962, 0.1040421, 0.1096813, 0.1148156, 0.1195946, 0.1241164, 0.1284427, 0.1325159, 0.136437, 0.1423746, 0.1479466, 0.1531719, 0.15811, 0.1674363, 0.1761601, 0.192029, 0.2062565, 0.2268163, 0.2451759, 0.2777727, 0.3323381, 0.4060477, 0.4770816, 0.6405752", \
                        "0.07748004, 0.08582548, 0.09179205, 0.09707446, 0.1017929, 0.1061672, 0.1127748, 0.1188381, 0.1243797, 0.1294669, 0.1342775, 0.1388287, 0.1431913, 0.14734, 0.1536593, 0.159631, 0.1652447, 0.1705564, 0.1804194, 0.1896441, 0.2065013, 0.2216456, 0.2435019, 0.262993, 0.2974505, 0.3550987, 0.4321786, 0.501671, 0.6584441", \
                        "0.08363586, 0.09254396, 0.09884318, 0.1044994, 0.1095747, 0.1142508, 0.1212045, 0.1276556, 0.1335956, 0.1390353, 0.1441333, 0.1489203, 0.1534702, 0.1578709, 0.1645889, 0.1708999, 0.1768708, 0.182533, 0.1930357, 0.2026599, 0.220491, 0.236514, 0.2595435, 0.2801563, 0.3164079, 0.3770361, 0.4574087, 0.5276509, 0.6782735", \
                        "0.09552977, 0.105488, 0.1123604, 0.1186466, 0.1243672, 0.1296259, 0.137414, 0.144469, 0.151053, 0.1572135, 0.1629561, 0.1683073, 0.1733733, 0.178167, 0.185504, 0.1924748, 0.1990925, 0.2053256, 0.217064, 0.2277797, 0.2471966, 0.2648693, 0.2902447, 0.3128444, 0.3525834, 0.4188059, 0.5058618, 0.5807613, 0.722902", \
                        "0.1071197, 0.117923, 0.1253813, 0.1321703, 0.1383897, 0.1441766, 0.1527198, 0.1605072, 0.1676418, 0.1743252, 0.1806721, 0.1866117, 0.1922397, 0.1975178, 0.2055459, 0.2130574, 0.2202179, 0.2270361, 0.239751, 0.2515019, 0.2726896, 0.2916255, 0.3192721, 0.3438104, 0.3868326, 0.458253, 0.551656, 0.6312754, 0.7726654", \
                        "0.1202611, 0.1317546, 0.1399107, 0.1472602, 0.1539479, 0.1601821, 0.1694739, 0.177985, 0.1858986, 0.1931448, 0.200008, 0.2065467, 0.2127345, 0.21861, 0.2274626, 0.2356592, 0.2434314, 0.2507992, 0.2646704, 0.2774392, 0.3006061, 0.3211701, 0.351008, 0.3776, 0.4241253, 0.5011767, 0.6016547, 0.6867091, 0.8337519", \
                        "0.1332915, 0.1454208, 0.1540912, 0.1618631, 0.1691093, 0.1757189, 0.185674, 0.1948018, 0.203247, 0.211198, 0.2185958, 0.2255609, 0.2322507, 0.2386523, 0.2483293, 0.2573377, 0.265751, 0.2736804, 0.2885036, 0.3023171, 0.3272012, 0.3495073, 0.381225, 0.4098332, 0.4597549, 0.5422663, 0.6493453, 0.739409, 0.8943874", \
                        "0.1462841, 0.1588641, 0.1679998, 0.1763213, 0.1839415, 0.1909339, 0.2013427, 0.2110944, 0.2199989, 0.2285199, 0.236559, 0.2440139, 0.251053, 0.2578605, 0.2682791, 0.2780279, 0.2871288, 0.295712, 0.3115394, 0.3262058, 0.3527379, 0.376624, 0.410432, 0.4408277, 0.494063, 0.5816307, 0.6950557, 0.7900023, 0.9524519", \
                        "0.1592602, 0.1721968, 0.1817494, 0.1905177, 0.1985074, 0.2058863, 0.2168185, 0.2269535, 0.2364687, 0.2452572, 0.2538186, 0.2617706, 0.2693559, 0.2765672, 0.2875519, 0.2979204, 0.3076459, 0.3169016, 0.3338037, 0.3493759, 0.3774926, 0.4027309, 0.4388025, 0.4706882, 0.5270268, 0.619552, 0.7389546, 0.8387614, 1.00873", \
                        "0.1722661, 0.185438, 0.1953213, 0.2044636, 0.2128721, 0.22059, 0.2320347, 0.2425148, 0.2524865, 0.2618723, 0.2705647, 0.2790727, 0.2871842, 0.2946792, 0.3062256, 0.317144, 0.3275613, 0.3373513, 0.3554845, 0.3718463, 0.4015381, 0.4280928, 0.4661705, 0.4998347, 0.558955, 0.6561346, 0.7814003, 0.886045, 1.063098", \
                        "0.185279, 0.1986019, 0.2087764, 0.2182399, 0.2269191, 0.2350622, 0.2470685, 0.2579615, 0.2682403, 0.2779861, 0.2872523, 0.2960137, 0.3043459, 0.3124493, 0.3246649, 0.3358933, 0.3467704, 0.3571479, 0.3763515, 0.3938062, 0.4248979, 0.4528102, 0.4926752, 0.5282284, 0.5898141, 0.6917317, 0.8227555, 0.9318585, 1.115576", \
                        "0.1885433, 0.2019027, 0.2121216, 0.2216356, 0.2305132, 0.2385636, 0.2507761, 0.2617715, 0.2721218, 0.281954, 0.2913261, 0.3001843, 0.3085695, 0.3168591, 0.3292508, 0.3405489, 0.3515115, 0.3620065, 0.3814739, 0.3991716, 0.4306343, 0.4588748, 0.4991798, 0.5351963, 0.5974267, 0.7005153, 0.8329152, 0.9430571, 1.128477", \
                        "0.1901699, 0.2035461, 0.2138011, 0.2233532, 0.2322243, 0.2404452, 0.2525826, 0.2636716, 0.2740496, 0.2837338, 0.2933515, 0.3022718, 0.3106815, 0.3190363, 0.3315063, 0.3428674, 0.3538734, 0.3644221, 0.3840219, 0.4018396, 0.4334896, 0.4618968, 0.5024217, 0.5386584, 0.6012414, 0.7048899, 0.8379708, 0.9486226, 1.134896", \
                        "0.191799, 0.205188, 0.2154693, 0.2250594, 0.2339246, 0.2422789, 0.2544441, 0.2655775, 0.2759969, 0.2859173, 0.2953734, 0.304352, 0.3128428, 0.3212043, 0.3337222, 0.3451749, 0.3562306, 0.3668304, 0.3865612, 0.4044992, 0.4363375, 0.4649124, 0.5056556, 0.5421054, 0.6050389, 0.7092501, 0.843, 0.9541732, 1.14129", \
                        "0.1983335, 0.211747, 0.222144, 0.2319111, 0.2408962, 0.2493464, 0.2618501, 0.2731283, 0.2838285, 0.2938061, 0.303412, 0.3129003, 0.3214031, 0.3297986, 0.3425417, 0.3543421, 0.3656016, 0.376457, 0.3966328, 0.4150351, 0.4476105, 0.4768391, 0.5185066, 0.5557824, 0.6200768, 0.7264938, 0.8629558, 0.9762119, 1.166641", \
                        "0.2114189, 0.2248646, 0.2354136, 0.2454289, 0.2547094, 0.2634799, 0.2763472, 0.2882163, 0.2991863, 0.3097487, 0.3195073, 0.3289365, 0.3379843, 0.3466712, 0.3599523, 0.3723811, 0.3842842, 0.3953862, 0.4163551, 0.4356543, 0.4700299, 0.500299, 0.543918, 0.5826106, 0.6495954, 0.7602444, 0.9020771, 1.019464, 1.216496");
                }
            }
        }
    }
}
