library ("pulse_margin_hd__tt_125C_1v80") {
    /* Written by pulse-margin (commit f800c8f, plan ci) from its own ngspice runs and the ekv2 model. */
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
    slew_derate_from_library : 1;
    default_max_transition : 3.45;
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
    lu_table_template ("del_1_20_20") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.2912426;
        leakage_power () {
            when : "!A";
            value : 0.1879142;
        }
        leakage_power () {
            when : "A";
            value : 0.394571;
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
            capacitance : 0.008573972;
            rise_capacitance : 0.008574056;
            fall_capacitance : 0.008573889;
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
                cell_rise ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.368812, 0.563059");
                    values ("0.01342159, 0.01427931, 0.01538256, 0.01704866, 0.01869552, 0.02030743, 0.02186011, 0.02745976, 0.03260351, 0.03746429, 0.04201426, 0.05839939, 0.07413956, 0.08933855, 0.1040575, 0.154986, 0.2047577, 0.302389, 0.6226063, 0.9403137", \
                        "0.0177526, 0.01899056, 0.020012, 0.0221722, 0.02382009, 0.02511959, 0.02653228, 0.03205836, 0.03714717, 0.04192402, 0.0464371, 0.0629408, 0.07884428, 0.09414111, 0.1090456, 0.1596094, 0.2094873, 0.3076432, 0.6285108, 0.9461593", \
                        "0.02150676, 0.02302348, 0.024595, 0.0268966, 0.02895661, 0.03090315, 0.03250791, 0.03786931, 0.04298459, 0.0476274, 0.05213005, 0.06848464, 0.08424499, 0.09953527, 0.1144158, 0.1655353, 0.2153632, 0.3133096, 0.634964, 0.952938", \
                        "0.02425139, 0.02612058, 0.02803183, 0.03080616, 0.03328843, 0.03552492, 0.03755978, 0.04383618, 0.0490566, 0.05385248, 0.05824867, 0.07433101, 0.09002791, 0.10526, 0.1201132, 0.1709368, 0.2211838, 0.3193279, 0.640363, 0.9595788", \
                        "0.02684382, 0.0290473, 0.03128105, 0.03452502, 0.03737762, 0.03998036, 0.04235462, 0.04965447, 0.05572568, 0.06097397, 0.06562521, 0.08125543, 0.09689495, 0.1121014, 0.126929, 0.1775016, 0.2275518, 0.3263306, 0.6470072, 0.9657771", \
                        "0.02925036, 0.03178462, 0.03409424, 0.03780749, 0.0409529, 0.04379016, 0.04644897, 0.05464327, 0.0614634, 0.0673787, 0.07261193, 0.08855366, 0.1038694, 0.119078, 0.1338961, 0.1842812, 0.2341616, 0.3326866, 0.653862, 0.9722958", \
                        "0.03402795, 0.03674054, 0.0395483, 0.04354447, 0.04728892, 0.05059415, 0.05352394, 0.0632838, 0.07115878, 0.07821112, 0.08446953, 0.1030323, 0.1183533, 0.1332898, 0.1480697, 0.1982146, 0.2478432, 0.3459651, 0.6680163, 0.9859303", \
                        "0.03860282, 0.04168822, 0.04489125, 0.04945277, 0.05358489, 0.0573369, 0.06075306, 0.0715749, 0.08087724, 0.08869872, 0.09577533, 0.1175123, 0.1349449, 0.1499908, 0.1646491, 0.2145053, 0.2640388, 0.3618116, 0.6835218, 1.002166", \
                        "0.04237649, 0.04590344, 0.04945749, 0.05460104, 0.05921368, 0.06330451, 0.0670957, 0.07914974, 0.08923641, 0.09812805, 0.1058811, 0.1298745, 0.1496984, 0.1664642, 0.1813074, 0.2309441, 0.2803478, 0.3779782, 0.6987038, 1.018709", \
                        "0.049604, 0.05377165, 0.0573532, 0.06384391, 0.06914144, 0.07355338, 0.07801267, 0.0921757, 0.1040424, 0.1144091, 0.1236883, 0.1514381, 0.1745982, 0.194903, 0.2126548, 0.2641084, 0.3132044, 0.4108154, 0.7300411, 1.049067", \
                        "0.05783668, 0.06228734, 0.06667773, 0.07293528, 0.0792414, 0.08452575, 0.08909084, 0.1052716, 0.1185292, 0.1303462, 0.1410309, 0.1729236, 0.199527, 0.2224677, 0.2427598, 0.3020465, 0.3513823, 0.448468, 0.767163, 1.084985", \
                        "0.06529133, 0.07019798, 0.0751328, 0.08204094, 0.08839167, 0.09442251, 0.09973274, 0.1167822, 0.1316449, 0.1444539, 0.1562667, 0.1919969, 0.2213143, 0.247214, 0.2699336, 0.3358496, 0.389901, 0.4865823, 0.8049583, 1.121821", \
                        "0.07924756, 0.0849915, 0.09005979, 0.09872344, 0.1059174, 0.112387, 0.1186125, 0.1381468, 0.1549787, 0.1702251, 0.1834563, 0.224365, 0.2592257, 0.2895988, 0.31707, 0.3934019, 0.4581343, 0.5631306, 0.8805722, 1.196989", \
                        "0.09569927, 0.1013298, 0.1072706, 0.115747, 0.1243346, 0.1317872, 0.1382669, 0.1601198, 0.1788318, 0.1958983, 0.2114403, 0.2568899, 0.2962494, 0.3311628, 0.3625213, 0.4518066, 0.5244785, 0.6467357, 0.9676603, 1.284786", \
                        "0.1102733, 0.1167534, 0.1234564, 0.1327205, 0.1412183, 0.1496579, 0.1571873, 0.180465, 0.2010694, 0.219367, 0.2361701, 0.2867717, 0.3294634, 0.3675795, 0.4024279, 0.5024226, 0.5844844, 0.7194808, 1.055689, 1.371291", \
                        "0.1377663, 0.1458825, 0.1535772, 0.1649471, 0.1742301, 0.1830719, 0.1915527, 0.218729, 0.2415748, 0.2621551, 0.2813769, 0.339064, 0.3894214, 0.4332993, 0.4727175, 0.5882704, 0.6855528, 0.8473509, 1.231945, 1.546166", \
                        "0.1689566, 0.1777986, 0.1855532, 0.1992734, 0.2104797, 0.219498, 0.2288933, 0.2586671, 0.2848943, 0.307834, 0.3287239, 0.3932226, 0.4484402, 0.499114, 0.5443296, 0.6733062, 0.7852217, 0.9716502, 1.414146, 1.747916", \
                        "0.2005433, 0.2091244, 0.2183078, 0.2315668, 0.2448881, 0.2556807, 0.2646168, 0.2966249, 0.3249601, 0.3505329, 0.3736594, 0.4427328, 0.5034426, 0.5579373, 0.6073839, 0.7498385, 0.8717936, 1.078715, 1.572739, 1.946601", \
                        "0.2306501, 0.2406691, 0.2498069, 0.2633021, 0.2762291, 0.2896004, 0.3003007, 0.3337015, 0.3632478, 0.3906323, 0.4157371, 0.4897557, 0.5541771, 0.6128574, 0.6660198, 0.8218479, 0.9521774, 1.176204, 1.72004, 2.126316", \
                        "0.2603491, 0.270764, 0.2813499, 0.2956086, 0.3087511, 0.3214496, 0.333583, 0.3697488, 0.4009456, 0.4291843, 0.455847, 0.5347782, 0.6030755, 0.6648917, 0.721813, 0.886132, 1.026089, 1.264715, 1.854404, 2.289621");
                }
                cell_fall ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.368812, 0.563059");
                    values ("0.00980813, 0.01038753, 0.01107144, 0.01202778, 0.01292772, 0.01379448, 0.01462844, 0.01771418, 0.0205671, 0.02322953, 0.02573066, 0.03502415, 0.04379473, 0.05224456, 0.06043598, 0.08874822, 0.1166497, 0.1715635, 0.3506203, 0.5281934", \
                        "0.01252854, 0.01339345, 0.01432775, 0.01563403, 0.01684977, 0.01797319, 0.01901866, 0.02216442, 0.02506479, 0.02770241, 0.03019806, 0.03931063, 0.04807684, 0.05657033, 0.06483458, 0.09340815, 0.1212865, 0.1759183, 0.3557315, 0.5336025", \
                        "0.0140553, 0.01526517, 0.01652956, 0.01828298, 0.01989218, 0.02136563, 0.02272694, 0.02680852, 0.03023807, 0.03322346, 0.03588716, 0.04471811, 0.053439, 0.06188206, 0.07010575, 0.09839364, 0.1263762, 0.1815036, 0.3607377, 0.5390255", \
                        "0.01483031, 0.01635911, 0.01772835, 0.01999828, 0.02189451, 0.0235777, 0.02522492, 0.03013252, 0.03423548, 0.03779532, 0.04096662, 0.0504158, 0.05895034, 0.06738304, 0.07560162, 0.1037172, 0.1315442, 0.1864861, 0.3661245, 0.5440603", \
                        "0.01565688, 0.01733218, 0.01903129, 0.02136872, 0.02362701, 0.02564155, 0.02738534, 0.03310887, 0.03776318, 0.04192289, 0.04561864, 0.05657106, 0.06549938, 0.07381383, 0.08201356, 0.1100341, 0.1377283, 0.1924556, 0.372565, 0.5502094", \
                        "0.01610132, 0.01797095, 0.01988651, 0.02252143, 0.02494927, 0.0272117, 0.0292856, 0.03539133, 0.04076796, 0.04520869, 0.04938948, 0.06174213, 0.07175204, 0.08033937, 0.088478, 0.1164315, 0.1440555, 0.1986092, 0.3787127, 0.5565501", \
                        "0.0162402, 0.01845606, 0.02074234, 0.02389792, 0.02679113, 0.02946443, 0.03195053, 0.03923281, 0.04538149, 0.05085171, 0.05560287, 0.0700602, 0.08204798, 0.09229878, 0.1013237, 0.1292761, 0.1568458, 0.2112258, 0.3904161, 0.5694517", \
                        "0.01589688, 0.01847883, 0.02091201, 0.02468613, 0.02798041, 0.03092082, 0.03381306, 0.0422991, 0.04945904, 0.05573161, 0.06135747, 0.077688, 0.09143316, 0.1033666, 0.1139331, 0.1442353, 0.1716402, 0.2260483, 0.4044666, 0.5827878", \
                        "0.01536774, 0.01814193, 0.02094735, 0.0248827, 0.02862485, 0.03196166, 0.03492913, 0.04451429, 0.05243583, 0.05949004, 0.06583037, 0.08424798, 0.09936655, 0.1125318, 0.1243797, 0.1584358, 0.1865633, 0.2407258, 0.4188676, 0.5966317", \
                        "0.01329989, 0.01659162, 0.01983947, 0.02455912, 0.02885301, 0.03276229, 0.03639529, 0.04717308, 0.05664248, 0.06478012, 0.07220184, 0.09425827, 0.1123637, 0.1279645, 0.1418079, 0.1818077, 0.2149931, 0.2704044, 0.4482478, 0.625184", \
                        "0.009716457, 0.01380645, 0.01732524, 0.02298577, 0.02782443, 0.03232096, 0.03655177, 0.04896417, 0.05954487, 0.06901131, 0.07742809, 0.1025321, 0.1235575, 0.1417732, 0.157978, 0.2034561, 0.2417705, 0.3045139, 0.4822904, 0.6588651", \
                        "0.006246702, 0.01037625, 0.014557, 0.02060637, 0.02615978, 0.03097443, 0.03543349, 0.04953419, 0.06127067, 0.07171761, 0.0811527, 0.1086573, 0.1320814, 0.1525701, 0.1707714, 0.2221063, 0.2641809, 0.3346524, 0.5162558, 0.6930343", \
                        "-0.001571316, 0.002933315, 0.007515613, 0.01461607, 0.02113752, 0.02698298, 0.03235339, 0.04801989, 0.06210392, 0.07415299, 0.08532119, 0.1176986, 0.1448005, 0.1687352, 0.1901813, 0.2515501, 0.3018051, 0.3837164, 0.5848544, 0.7608761", \
                        "-0.01254236, -0.006977168, -0.001772322, 0.006050771, 0.0133685, 0.02025157, 0.02660242, 0.04447077, 0.05992021, 0.0741623, 0.08670067, 0.1237619, 0.1548466, 0.1821331, 0.2066678, 0.2768336, 0.335433, 0.4309676, 0.6610554, 0.8396462", \
                        "-0.02394648, -0.01731937, -0.01185047, -0.003116797, 0.004551115, 0.0117948, 0.01884149, 0.03925905, 0.0563051, 0.07160796, 0.08587901, 0.1267388, 0.1613976, 0.1917312, 0.219074, 0.2963873, 0.3618835, 0.4696874, 0.7260468, 0.9189722", \
                        "-0.04690694, -0.03969118, -0.03245443, -0.02301587, -0.01383075, -0.005745092, 0.001447572, 0.02455443, 0.04531843, 0.06318557, 0.07938313, 0.1273144, 0.1675467, 0.2031618, 0.2351917, 0.3261929, 0.4022037, 0.5299034, 0.833405, 1.062168", \
                        "-0.07513754, -0.06725374, -0.0593761, -0.04843283, -0.03785779, -0.02825229, -0.01925319, 0.00490679, 0.02788288, 0.0485647, 0.06726974, 0.1214168, 0.1678796, 0.2083381, 0.2449081, 0.3490193, 0.4360823, 0.5812946, 0.9340409, 1.194164", \
                        "-0.1042585, -0.09602, -0.08800563, -0.07527445, -0.06451971, -0.05362321, -0.04318412, -0.0154339, 0.007733455, 0.03031713, 0.05145789, 0.1120317, 0.1626344, 0.2081284, 0.2487309, 0.363851, 0.4607837, 0.6224699, 1.016207, 1.309032", \
                        "-0.1340233, -0.1251704, -0.116696, -0.1033932, -0.09114625, -0.08064804, -0.06988658, -0.0378565, -0.01251526, 0.01041511, 0.03333137, 0.0993083, 0.1544248, 0.2035003, 0.2481164, 0.3730989, 0.4784762, 0.6548768, 1.084591, 1.40734", \
                        "-0.1638168, -0.1546338, -0.1459375, -0.131584, -0.118772, -0.1071624, -0.0962818, -0.06131493, -0.03421118, -0.00949652, 0.01307784, 0.08452036, 0.1440096, 0.1959516, 0.243627, 0.3783355, 0.49172, 0.6814124, 1.142606, 1.493492");
                }
                rise_transition ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.368812, 0.563059");
                    values ("0.007334553, 0.00840088, 0.009628238, 0.01182048, 0.01402137, 0.01613758, 0.01819585, 0.02555553, 0.03251583, 0.03939261, 0.04614513, 0.06879336, 0.09119247, 0.1133991, 0.1354197, 0.2079672, 0.280072, 0.4234758, 0.8881896, 1.352021", \
                        "0.009388196, 0.01062591, 0.01134124, 0.01333972, 0.01513466, 0.01682372, 0.01858153, 0.02534854, 0.03217842, 0.03904909, 0.0457674, 0.06862497, 0.09117602, 0.1134193, 0.1355234, 0.2078492, 0.2799314, 0.4235932, 0.8887473, 1.35248", \
                        "0.01254122, 0.01383243, 0.01507235, 0.01689031, 0.01856202, 0.02013261, 0.02161167, 0.02716608, 0.03334581, 0.03963247, 0.0459571, 0.06840777, 0.0909116, 0.1131756, 0.1352625, 0.2079728, 0.2800451, 0.4235209, 0.8890765, 1.353053", \
                        "0.01513838, 0.01665715, 0.01812139, 0.02021263, 0.02213191, 0.02390104, 0.02555379, 0.03047539, 0.03580624, 0.04160344, 0.04751236, 0.06864816, 0.09082372, 0.1130899, 0.1351486, 0.2077077, 0.2800479, 0.4236051, 0.8887562, 1.353511", \
                        "0.01761287, 0.01935163, 0.02104912, 0.0234695, 0.02561651, 0.02763791, 0.02951377, 0.03489896, 0.03972554, 0.04489505, 0.05036335, 0.07008433, 0.09124132, 0.1130802, 0.1351494, 0.207577, 0.2797938, 0.4237019, 0.8886298, 1.352925", \
                        "0.01966869, 0.02170722, 0.02349505, 0.02633011, 0.02867144, 0.03082258, 0.03292815, 0.03896417, 0.04403319, 0.04883047, 0.05390559, 0.07239789, 0.09251199, 0.1136742, 0.1352563, 0.2075485, 0.2796634, 0.4234678, 0.8886614, 1.352849", \
                        "0.02341251, 0.02564238, 0.02784664, 0.03106676, 0.03398478, 0.0365256, 0.03876498, 0.04605188, 0.05184755, 0.05716196, 0.06194095, 0.07874667, 0.09707455, 0.1165982, 0.1370189, 0.2076533, 0.2796322, 0.4232094, 0.8888788, 1.352709", \
                        "0.0271558, 0.02973101, 0.03220571, 0.03587512, 0.03914698, 0.04216523, 0.04488242, 0.05294121, 0.05996257, 0.06568919, 0.07104804, 0.08753145, 0.104454, 0.122462, 0.1414087, 0.2088065, 0.2798301, 0.4231972, 0.8887753, 1.352969", \
                        "0.03062593, 0.03340131, 0.03617702, 0.04023187, 0.04374303, 0.04712033, 0.05022487, 0.05928818, 0.0670078, 0.07372951, 0.07936058, 0.09708371, 0.1130287, 0.1299607, 0.1477303, 0.2116492, 0.2805944, 0.423381, 0.8883397, 1.353466", \
                        "0.03704672, 0.04012396, 0.04317066, 0.04789489, 0.05203662, 0.05590722, 0.05944718, 0.07022489, 0.07933825, 0.08736076, 0.09450485, 0.1146343, 0.1319182, 0.1473532, 0.1636469, 0.2221231, 0.2861017, 0.42428, 0.8880771, 1.352458", \
                        "0.04410465, 0.04760569, 0.05076085, 0.05595082, 0.06063895, 0.06505463, 0.06901757, 0.08099297, 0.09156512, 0.1008766, 0.1092369, 0.133146, 0.1522843, 0.1693636, 0.1846811, 0.2389674, 0.2983146, 0.4282243, 0.8882992, 1.35192", \
                        "0.05069134, 0.05455175, 0.05821101, 0.06349797, 0.06847213, 0.07328066, 0.07771449, 0.0907585, 0.1024825, 0.1127182, 0.1220302, 0.1488935, 0.1712201, 0.1898143, 0.2066448, 0.2585008, 0.3144259, 0.4372353, 0.8887202, 1.351977", \
                        "0.06385152, 0.06788478, 0.07173033, 0.07797892, 0.08348401, 0.08851837, 0.09344882, 0.108829, 0.1217714, 0.1334816, 0.144416, 0.1764127, 0.2029756, 0.2260152, 0.2461026, 0.3021996, 0.3531642, 0.4654753, 0.8913384, 1.35281", \
                        "0.07942, 0.08339561, 0.08736156, 0.09324392, 0.09961622, 0.1053414, 0.1107301, 0.1274138, 0.1425582, 0.1554117, 0.1672698, 0.2036502, 0.2341654, 0.2609198, 0.2849747, 0.3503795, 0.4040813, 0.507681, 0.9051891, 1.35473", \
                        "0.09351258, 0.09809549, 0.1028983, 0.1085311, 0.114626, 0.1209767, 0.1268394, 0.1446117, 0.1607568, 0.1755695, 0.1888667, 0.2278607, 0.2619879, 0.2917024, 0.3185325, 0.3928073, 0.4534714, 0.5546851, 0.9303326, 1.360342", \
                        "0.1199683, 0.1251466, 0.1308176, 0.1391644, 0.1447491, 0.1507324, 0.1570521, 0.1776907, 0.1951708, 0.2118634, 0.2270387, 0.2727444, 0.3103584, 0.3453044, 0.3774113, 0.4663074, 0.5402422, 0.6578763, 1.002323, 1.398488", \
                        "0.1502856, 0.1562157, 0.161054, 0.1713632, 0.1794969, 0.1851017, 0.190811, 0.2129421, 0.2330777, 0.2506476, 0.2669158, 0.3178173, 0.3622051, 0.3997081, 0.4353524, 0.5378571, 0.62253, 0.7622537, 1.104632, 1.472191", \
                        "0.1813697, 0.187036, 0.1927318, 0.2017739, 0.2119038, 0.2198021, 0.2253922, 0.246891, 0.2683568, 0.2881472, 0.3054648, 0.3593968, 0.4079018, 0.4504678, 0.4896091, 0.6026606, 0.696131, 0.8545633, 1.219839, 1.564929", \
                        "0.2128614, 0.2182446, 0.2238648, 0.2327461, 0.2422661, 0.2521919, 0.2596801, 0.2810676, 0.3025589, 0.3235411, 0.3429557, 0.3986332, 0.4510445, 0.4972084, 0.5397427, 0.6589445, 0.7635127, 0.9356354, 1.339856, 1.668557", \
                        "0.244853, 0.2496486, 0.2551217, 0.2636815, 0.2732737, 0.2829108, 0.2921648, 0.315637, 0.3367013, 0.3579274, 0.3784285, 0.4380489, 0.4908795, 0.5408992, 0.585928, 0.7151512, 0.8268105, 1.010416, 1.450634, 1.778407");
                }
                fall_transition ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.368812, 0.563059");
                    values ("0.00368609, 0.004226011, 0.004791426, 0.005825928, 0.0068498, 0.007875035, 0.00890657, 0.01249704, 0.01616575, 0.01977992, 0.02335102, 0.03504781, 0.04661408, 0.05812662, 0.06961143, 0.1068293, 0.1440447, 0.2184356, 0.4581579, 0.6978253", \
                        "0.005738251, 0.006497631, 0.007167616, 0.008206637, 0.009172383, 0.0100727, 0.01092751, 0.01370997, 0.01685885, 0.02010996, 0.0234336, 0.03473741, 0.0463759, 0.0579582, 0.06949314, 0.106849, 0.1440708, 0.2183287, 0.458387, 0.6981489", \
                        "0.007934062, 0.008858518, 0.009682645, 0.01090517, 0.0120535, 0.0131453, 0.01418909, 0.01708562, 0.01972798, 0.02253271, 0.02550148, 0.03559908, 0.04652205, 0.05783714, 0.06939901, 0.1066801, 0.1439473, 0.2184317, 0.4582481, 0.6982034", \
                        "0.009899545, 0.01095958, 0.01192024, 0.01332065, 0.01458868, 0.01578395, 0.01696249, 0.02026094, 0.02321054, 0.0259262, 0.02862363, 0.03777938, 0.04785479, 0.05856721, 0.06964153, 0.1066325, 0.1438629, 0.2182914, 0.4582694, 0.6980238", \
                        "0.01190499, 0.01313325, 0.01420711, 0.0158597, 0.01729917, 0.01862379, 0.01986997, 0.02359358, 0.02680718, 0.02984134, 0.03268333, 0.04122778, 0.05048664, 0.06045265, 0.07094874, 0.1066713, 0.1438414, 0.2182077, 0.4583937, 0.6980516", \
                        "0.01375758, 0.01513926, 0.01634285, 0.01816694, 0.01979555, 0.02126562, 0.0226359, 0.02665049, 0.03021669, 0.03337002, 0.03646078, 0.04518772, 0.05388882, 0.06320951, 0.07311089, 0.1074355, 0.1438531, 0.2181977, 0.4583527, 0.6981194", \
                        "0.01714321, 0.01880893, 0.02022005, 0.0223995, 0.02432004, 0.0260589, 0.02766995, 0.03235163, 0.03642301, 0.04013223, 0.04347513, 0.0532283, 0.06183915, 0.07035557, 0.07930792, 0.1107991, 0.1452603, 0.2182704, 0.458135, 0.698382", \
                        "0.02072884, 0.02269467, 0.02428565, 0.02688154, 0.02907197, 0.03103778, 0.03290801, 0.03826408, 0.042933, 0.04713087, 0.05100116, 0.06166024, 0.07116338, 0.07984203, 0.08818985, 0.1171443, 0.149242, 0.2192439, 0.4580466, 0.697973", \
                        "0.02429698, 0.02641814, 0.028231, 0.03100687, 0.0335526, 0.03576311, 0.0377586, 0.04374657, 0.04887637, 0.05356557, 0.05784238, 0.06963532, 0.07986482, 0.0891336, 0.09784318, 0.1252218, 0.1552685, 0.221804, 0.4581349, 0.6978624", \
                        "0.03110051, 0.03355283, 0.03562691, 0.03882148, 0.04172409, 0.0444415, 0.04696724, 0.05375444, 0.05986699, 0.06523053, 0.07023688, 0.08403079, 0.09587502, 0.106492, 0.1162424, 0.1439029, 0.1712752, 0.2318394, 0.4584951, 0.6978738", \
                        "0.03842874, 0.04109852, 0.04374692, 0.04730521, 0.05052064, 0.05361366, 0.05648201, 0.06442488, 0.07130212, 0.07755583, 0.08328197, 0.09887733, 0.1123883, 0.1244748, 0.1355012, 0.165919, 0.1929845, 0.2488151, 0.4620838, 0.6982988", \
                        "0.04523089, 0.04838094, 0.0509942, 0.05529874, 0.05891884, 0.0623064, 0.06553272, 0.07421918, 0.08197866, 0.08892032, 0.09533226, 0.1125425, 0.1274205, 0.1408432, 0.1531584, 0.1866244, 0.2153918, 0.2691833, 0.4701323, 0.6993762", \
                        "0.05881941, 0.0621043, 0.06511363, 0.07000314, 0.0743708, 0.07864763, 0.082326, 0.09261431, 0.1014537, 0.1097413, 0.117333, 0.1376992, 0.1550358, 0.1704618, 0.1846393, 0.223819, 0.257078, 0.3140521, 0.4971248, 0.7103661", \
                        "0.0744675, 0.07821028, 0.08140144, 0.08648971, 0.09125548, 0.09580787, 0.1002132, 0.1123013, 0.1225707, 0.1317144, 0.1403299, 0.1637956, 0.1838311, 0.2016361, 0.2177563, 0.2620145, 0.2998981, 0.3642996, 0.5399342, 0.7367397", \
                        "0.0897045, 0.09361421, 0.09684503, 0.1029658, 0.1080583, 0.1129398, 0.1176835, 0.1308649, 0.1424025, 0.152745, 0.1620723, 0.1881009, 0.210173, 0.2300656, 0.2482584, 0.2969007, 0.3389632, 0.4100325, 0.5892997, 0.7734774", \
                        "0.1178223, 0.1233789, 0.1268189, 0.1337955, 0.1389287, 0.1456695, 0.1515281, 0.1658216, 0.179056, 0.191917, 0.2029358, 0.2328537, 0.2590275, 0.2819182, 0.3032717, 0.361162, 0.4094047, 0.4924194, 0.6943084, 0.8657748", \
                        "0.1503981, 0.1554963, 0.1609597, 0.1676119, 0.1741832, 0.1811459, 0.1873048, 0.2037367, 0.2181269, 0.2329556, 0.2467366, 0.2811222, 0.3102222, 0.3369397, 0.3611642, 0.4269579, 0.4831058, 0.5761601, 0.8059672, 0.9857778", \
                        "0.1836283, 0.1891191, 0.1947857, 0.2013633, 0.2083111, 0.2152736, 0.2220945, 0.240592, 0.2571972, 0.2722348, 0.2865596, 0.3262707, 0.3590269, 0.3878076, 0.4149558, 0.4874916, 0.5501735, 0.6543687, 0.9072228, 1.1047", \
                        "0.215594, 0.2219744, 0.2268743, 0.2349522, 0.240921, 0.2494114, 0.2566063, 0.2772263, 0.294406, 0.3105499, 0.3243124, 0.3695291, 0.4050126, 0.4366061, 0.4655901, 0.5455237, 0.6126197, 0.7274473, 1.001434, 1.215465", \
                        "0.2492341, 0.2545999, 0.2600418, 0.2644608, 0.273567, 0.2816914, 0.2874989, 0.3111831, 0.3311559, 0.3465916, 0.363495, 0.4089979, 0.4496213, 0.4834208, 0.5149535, 0.6007408, 0.6719805, 0.7960162, 1.089886, 1.319095");
                }
            }
        }
    }
}
