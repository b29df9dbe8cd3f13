library ("pulse_margin_hd__tt_025C_1v80") {
    /* Written by pulse-margin (commit c73ad99, plan ci) from its own ngspice runs and the ekv2 model. */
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
    default_max_transition : 1.5;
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
    lu_table_template ("del_1_23_24") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.005885131;
        leakage_power () {
            when : "!A";
            value : 0.0009005806;
        }
        leakage_power () {
            when : "A";
            value : 0.01086968;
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
            capacitance : 0.008227093;
            rise_capacitance : 0.008227184;
            fall_capacitance : 0.008227002;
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
                cell_rise ("del_1_23_24") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.022293, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01389767, 0.01640496, 0.01834516, 0.02021852, 0.02207084, 0.02394825, 0.02699181, 0.02999064, 0.0329408, 0.03587007, 0.04158041, 0.04719628, 0.05603263, 0.06467302, 0.0732251, 0.08175708, 0.1161369, 0.1441811, 0.1721147, 0.2277678, 0.3386132, 0.5169435, 0.695365, 1.05341", \
                        "0.01981973, 0.02217266, 0.02401136, 0.02582842, 0.02764024, 0.02944889, 0.03231245, 0.0351375, 0.03797886, 0.04082191, 0.04648704, 0.05209722, 0.06098276, 0.06974619, 0.07841219, 0.08705009, 0.1216541, 0.1498222, 0.1778612, 0.2336051, 0.3444936, 0.5228769, 0.7013372, 1.059448", \
                        "0.02549619, 0.02858718, 0.03076444, 0.03269949, 0.03448773, 0.03628168, 0.03915701, 0.04200658, 0.04480797, 0.0475727, 0.0530439, 0.0585405, 0.0674087, 0.07619154, 0.0849007, 0.09354142, 0.1282094, 0.1563346, 0.1843931, 0.2402563, 0.3513703, 0.529834, 0.7083004, 1.066406", \
                        "0.03011931, 0.03385655, 0.03646127, 0.03881347, 0.04099518, 0.04304022, 0.04603734, 0.04887553, 0.05169621, 0.05449824, 0.0600048, 0.06544026, 0.07415924, 0.08290026, 0.09163304, 0.1003206, 0.1349729, 0.1630695, 0.1910876, 0.2469308, 0.3581287, 0.5367296, 0.7152426, 1.073324", \
                        "0.03473076, 0.0391606, 0.04224815, 0.04500587, 0.04752131, 0.04987844, 0.05339251, 0.0566472, 0.059658, 0.06245116, 0.06799506, 0.07347166, 0.08218727, 0.09084444, 0.09953091, 0.1082115, 0.1429223, 0.170948, 0.1989132, 0.2547459, 0.3659505, 0.5446973, 0.723268, 1.081381", \
                        "0.0388372, 0.04392715, 0.04745223, 0.05059341, 0.05342827, 0.05607026, 0.06001857, 0.06364251, 0.06701252, 0.07020012, 0.07598716, 0.08147649, 0.09023567, 0.09889873, 0.1075451, 0.1161978, 0.1509256, 0.1789274, 0.206861, 0.2626333, 0.3738161, 0.5526202, 0.7312969, 1.089436", \
                        "0.04610587, 0.05237016, 0.05669626, 0.06056235, 0.064013, 0.06714568, 0.07180921, 0.07615596, 0.08019842, 0.08397303, 0.09088295, 0.09720548, 0.1063176, 0.1150224, 0.1236658, 0.1322978, 0.1669658, 0.1949711, 0.2229174, 0.2785923, 0.3897089, 0.5685366, 0.7472651, 1.105531", \
                        "0.05351712, 0.06093625, 0.06602774, 0.07063055, 0.07473376, 0.07843514, 0.08388196, 0.08887014, 0.09355597, 0.09797729, 0.106095, 0.1134073, 0.1240177, 0.1335705, 0.1422966, 0.1509326, 0.1855211, 0.2135189, 0.2414469, 0.2971542, 0.4081846, 0.5869977, 0.7657356, 1.124004", \
                        "0.06022949, 0.06866491, 0.07442703, 0.07965055, 0.08436238, 0.08856991, 0.09474087, 0.1004147, 0.1056732, 0.1106125, 0.1197677, 0.1280838, 0.1400513, 0.1507526, 0.1605765, 0.1696332, 0.2041379, 0.2321073, 0.2600296, 0.3157401, 0.4267694, 0.6055096, 0.784242, 1.142513", \
                        "0.07192163, 0.08197938, 0.08886204, 0.095136, 0.100797, 0.1059291, 0.1137397, 0.1205826, 0.1269861, 0.1332285, 0.1441891, 0.1541327, 0.1686296, 0.1815803, 0.1933104, 0.2041255, 0.2416007, 0.2694425, 0.297288, 0.3529663, 0.4640293, 0.6427491, 0.821433, 1.179602", \
                        "0.08421206, 0.09583546, 0.103696, 0.110965, 0.1178101, 0.1238336, 0.1327122, 0.1408458, 0.1485939, 0.1556226, 0.1687863, 0.1807138, 0.1976254, 0.2128209, 0.2266614, 0.239406, 0.2829392, 0.3127223, 0.340469, 0.3960053, 0.5070414, 0.6857761, 0.8644608, 1.222508", \
                        "0.09664567, 0.1094233, 0.1181364, 0.1261911, 0.133583, 0.1403883, 0.1504425, 0.1595785, 0.1680843, 0.1760242, 0.1908336, 0.2042553, 0.2237081, 0.2410369, 0.2567057, 0.2711629, 0.3204457, 0.3538462, 0.3837392, 0.4392149, 0.5501229, 0.7288139, 0.9075009, 1.265501", \
                        "0.1088442, 0.1227348, 0.1323085, 0.1409647, 0.1489851, 0.1563936, 0.167255, 0.1772683, 0.1864905, 0.1952566, 0.2114824, 0.2263449, 0.2477385, 0.2669532, 0.284475, 0.3004757, 0.3551121, 0.3918597, 0.4247254, 0.4825614, 0.5932497, 0.7719168, 0.9506142, 1.308587", \
                        "0.1207489, 0.1356987, 0.1458873, 0.1552749, 0.1639064, 0.1718928, 0.1836169, 0.1942973, 0.2042088, 0.2135747, 0.2310602, 0.2469468, 0.2701289, 0.2910163, 0.3101324, 0.327878, 0.3874001, 0.4276436, 0.4631476, 0.5256117, 0.6364895, 0.8150443, 0.9937029, 1.351695", \
                        "0.1341202, 0.1499575, 0.1610428, 0.171188, 0.1805264, 0.1891299, 0.2016365, 0.2132156, 0.2238719, 0.2338469, 0.2525465, 0.2695501, 0.2947725, 0.3174057, 0.3380834, 0.3573121, 0.4223856, 0.4662364, 0.5049832, 0.5724698, 0.6865227, 0.8648674, 1.043425, 1.401391", \
                        "0.1472311, 0.1638313, 0.1756185, 0.1861254, 0.1961288, 0.2053723, 0.2191567, 0.231407, 0.2428213, 0.2534157, 0.2730998, 0.2912832, 0.3180753, 0.3424485, 0.3646238, 0.3851754, 0.4555571, 0.5026678, 0.5444782, 0.616875, 0.7365815, 0.9146609, 1.093194, 1.451057", \
                        "0.1601724, 0.1774337, 0.1895781, 0.2008647, 0.2112409, 0.221187, 0.2357169, 0.24898, 0.2609805, 0.2722112, 0.2931338, 0.3122236, 0.340522, 0.3661905, 0.3898764, 0.4117951, 0.4868499, 0.5372381, 0.5819232, 0.6592973, 0.7863617, 0.9645697, 1.143054, 1.500755", \
                        "0.1659011, 0.1837237, 0.1964918, 0.2079918, 0.2187908, 0.2287911, 0.2437035, 0.2575183, 0.2698522, 0.2814941, 0.3028556, 0.3222753, 0.3514916, 0.3779333, 0.4022789, 0.4246454, 0.5019766, 0.5539515, 0.6000336, 0.6798054, 0.8105017, 0.989551, 1.16799, 1.525636", \
                        "0.1726525, 0.1902341, 0.2033875, 0.2148888, 0.226094, 0.2360777, 0.2516248, 0.2658264, 0.2786171, 0.2904745, 0.312421, 0.3324927, 0.3622162, 0.3893992, 0.4142552, 0.4373538, 0.5168727, 0.5705087, 0.6175873, 0.6999442, 0.8340272, 1.014594, 1.192917, 1.550512", \
                        "0.1851399, 0.2030547, 0.2165812, 0.2285943, 0.2402784, 0.2510806, 0.2671929, 0.2818875, 0.2956983, 0.3081411, 0.331047, 0.3521862, 0.3832501, 0.411493, 0.4377375, 0.4619851, 0.5456897, 0.6023801, 0.6520663, 0.7388623, 0.8798767, 1.064725, 1.242743, 1.60029", \
                        "0.1982716, 0.2155275, 0.2290595, 0.2420577, 0.2541341, 0.2653788, 0.2821848, 0.2977716, 0.3120257, 0.3253949, 0.3492151, 0.3714223, 0.4033872, 0.4331912, 0.460559, 0.4859552, 0.57329, 0.6328866, 0.6853816, 0.776327, 0.9242163, 1.114871, 1.292685, 1.650086", \
                        "0.2109862, 0.2281132, 0.2421937, 0.2551936, 0.2677582, 0.2793356, 0.2971473, 0.312963, 0.3278819, 0.3419881, 0.3669976, 0.3897686, 0.4235105, 0.4541551, 0.4824199, 0.509047, 0.6002532, 0.6625015, 0.7175964, 0.8126269, 0.9671056, 1.165047, 1.342701, 1.699931", \
                        "0.2234462, 0.2407334, 0.2545165, 0.268195, 0.2810023, 0.2932581, 0.3112929, 0.3279274, 0.3435728, 0.3579382, 0.3844462, 0.4078491, 0.4428413, 0.4742912, 0.5041967, 0.5314097, 0.6265499, 0.6911431, 0.7484719, 0.8475274, 1.009059, 1.214659, 1.392888, 1.749845");
                }
                cell_fall ("del_1_23_24") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.022293, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.008909656, 0.01015308, 0.01101216, 0.01174443, 0.01250689, 0.01331508, 0.01462769, 0.01591943, 0.01720402, 0.01847782, 0.0209765, 0.02341178, 0.02722758, 0.03093876, 0.03459262, 0.03822955, 0.05308448, 0.0654367, 0.07770076, 0.1020328, 0.1503135, 0.2279195, 0.305645, 0.4620809", \
                        "0.01157777, 0.0134056, 0.01468963, 0.01580839, 0.01686794, 0.01790849, 0.01949741, 0.02093943, 0.02226538, 0.0234897, 0.02587894, 0.02821211, 0.03193549, 0.0356503, 0.03934743, 0.04302868, 0.05794873, 0.07025426, 0.08249774, 0.1068397, 0.1552116, 0.2328805, 0.3106015, 0.4670007", \
                        "0.0132061, 0.01559249, 0.01727913, 0.01875678, 0.02012703, 0.02145462, 0.0234773, 0.02531793, 0.02701345, 0.02858806, 0.03143863, 0.03401042, 0.03774869, 0.04141238, 0.04506765, 0.04874554, 0.0637465, 0.07601247, 0.0882089, 0.1124915, 0.1608104, 0.2385153, 0.3162968, 0.4727554", \
                        "0.01435286, 0.01719811, 0.01915472, 0.02093094, 0.02258092, 0.02413015, 0.02648347, 0.02864726, 0.03064662, 0.03250894, 0.03589298, 0.03893738, 0.04330749, 0.04722581, 0.05087457, 0.05453591, 0.06951411, 0.08180842, 0.09401257, 0.1182484, 0.1665044, 0.2441584, 0.3219407, 0.4784381", \
                        "0.01513927, 0.01847409, 0.02078661, 0.02284062, 0.02476543, 0.02658475, 0.02929634, 0.03174845, 0.03403651, 0.03618162, 0.04009904, 0.0436204, 0.04869633, 0.05322691, 0.05737188, 0.0612344, 0.07616832, 0.08845706, 0.1006706, 0.1249367, 0.1731257, 0.2507237, 0.3284698, 0.4849633", \
                        "0.01551801, 0.01932203, 0.02193346, 0.02426895, 0.02643977, 0.02851408, 0.0315788, 0.0343513, 0.03688822, 0.03926124, 0.04363966, 0.04759501, 0.05329473, 0.05838377, 0.06304326, 0.06735624, 0.08284951, 0.09511563, 0.1073214, 0.1316015, 0.1797966, 0.2573233, 0.3350343, 0.4914879", \
                        "0.01551656, 0.02012308, 0.02329992, 0.02613381, 0.02875093, 0.03123949, 0.03496576, 0.03834091, 0.04141202, 0.04425202, 0.04942586, 0.05410973, 0.0609212, 0.06701606, 0.0725652, 0.07771431, 0.09582127, 0.1085072, 0.1206657, 0.1449044, 0.1931422, 0.2706328, 0.3482662, 0.5046046", \
                        "0.01471737, 0.02015017, 0.02388491, 0.02721146, 0.030292, 0.03321411, 0.03756794, 0.04151929, 0.04515146, 0.04852552, 0.05460429, 0.060065, 0.06794896, 0.07504405, 0.08153371, 0.08754399, 0.1085075, 0.1230626, 0.1361141, 0.160292, 0.2084743, 0.2860109, 0.3636144, 0.5198334", \
                        "0.01341728, 0.01954569, 0.02380805, 0.02755873, 0.03104855, 0.03434138, 0.03927692, 0.04374243, 0.04784714, 0.05166357, 0.05861006, 0.06481095, 0.07371864, 0.08169532, 0.08900772, 0.0957908, 0.119346, 0.1356646, 0.1501958, 0.1757691, 0.2238259, 0.3013512, 0.3789956, 0.5351314", \
                        "0.009766146, 0.0172166, 0.02228008, 0.02686618, 0.03109417, 0.0350193, 0.04092251, 0.04629648, 0.05125057, 0.05583861, 0.06421559, 0.07173745, 0.08257381, 0.09216189, 0.1009425, 0.1090854, 0.1373554, 0.1567653, 0.174012, 0.2042741, 0.2546904, 0.3320197, 0.4096592, 0.5658837", \
                        "0.004277247, 0.01296884, 0.01913292, 0.02446533, 0.02940161, 0.03410318, 0.04101564, 0.04723291, 0.05300272, 0.05836788, 0.06817288, 0.07698877, 0.0896785, 0.1010138, 0.1113492, 0.1208148, 0.1538745, 0.1764897, 0.1965672, 0.2315971, 0.2893549, 0.3675314, 0.4450047, 0.6012493", \
                        "-0.001855004, 0.007713498, 0.01468147, 0.02079003, 0.02653531, 0.03178889, 0.03969342, 0.0468258, 0.05328913, 0.05932494, 0.07034496, 0.08034695, 0.09471761, 0.1075012, 0.119205, 0.1300348, 0.1673036, 0.1928384, 0.215467, 0.2549166, 0.319695, 0.4032506, 0.4804857, 0.6365536", \
                        "-0.008555438, 0.002007059, 0.009434473, 0.01618093, 0.02257318, 0.02851883, 0.03729198, 0.04517442, 0.05250746, 0.05918704, 0.07132057, 0.08227394, 0.09819995, 0.1124018, 0.1252782, 0.1372565, 0.1784617, 0.2066846, 0.23171, 0.275177, 0.3464652, 0.4380275, 0.5161113, 0.6719134", \
                        "-0.01552098, -0.004010256, 0.00400267, 0.01118163, 0.01797277, 0.02437029, 0.03391965, 0.04259548, 0.05051662, 0.0580679, 0.07132376, 0.08325377, 0.1005122, 0.1159769, 0.1300817, 0.1430467, 0.1880463, 0.2186062, 0.24585, 0.2931598, 0.3705572, 0.4696612, 0.5519158, 0.7073632", \
                        "-0.02380391, -0.01142974, -0.00261634, 0.005056049, 0.01226956, 0.01914269, 0.02954378, 0.03895161, 0.0475191, 0.05561859, 0.07037136, 0.08333633, 0.1020448, 0.1188673, 0.1341986, 0.1483985, 0.1972676, 0.2306036, 0.2601034, 0.3115998, 0.3956135, 0.5030386, 0.5917841, 0.748333", \
                        "-0.03220154, -0.01922237, -0.009696728, -0.00137316, 0.006196022, 0.01345064, 0.0244521, 0.03464718, 0.04390843, 0.05251397, 0.06826474, 0.0824981, 0.1026578, 0.1206818, 0.1372534, 0.1524433, 0.2049668, 0.2409655, 0.2726032, 0.3279892, 0.4182541, 0.5334877, 0.6284522, 0.7894332", \
                        "-0.04058096, -0.02722718, -0.01713095, -0.008192943, -0.0001193802, 0.007434231, 0.01904298, 0.02977403, 0.03973309, 0.04889377, 0.06549771, 0.08070127, 0.1024854, 0.1216497, 0.1392139, 0.1555519, 0.2115585, 0.2498676, 0.2837962, 0.3426883, 0.4389633, 0.5616194, 0.6626924, 0.8307117", \
                        "-0.04472564, -0.03128737, -0.02093994, -0.0117713, -0.003401642, 0.004338352, 0.01616194, 0.02710711, 0.03734835, 0.0468373, 0.06407788, 0.07960439, 0.1020849, 0.1218331, 0.1399341, 0.1566991, 0.2145235, 0.2539179, 0.2888873, 0.3494646, 0.4486483, 0.5749609, 0.678904, 0.851355", \
                        "-0.04884263, -0.03537011, -0.0247999, -0.01539122, -0.006834266, 0.001161759, 0.01319418, 0.02448027, 0.03492987, 0.04467929, 0.06246197, 0.07840734, 0.1014909, 0.1218571, 0.1404747, 0.1577074, 0.2172157, 0.257589, 0.2936683, 0.355921, 0.4579916, 0.5878298, 0.6945707, 0.8716017", \
                        "-0.05719171, -0.043554, -0.03267164, -0.02277334, -0.01378069, -0.005403346, 0.007121983, 0.01877781, 0.02977774, 0.04005792, 0.05881955, 0.07546084, 0.09982038, 0.1215283, 0.1410482, 0.1591797, 0.2218925, 0.2643922, 0.3023796, 0.3680746, 0.4755709, 0.6122213, 0.7244623, 0.9102013", \
                        "-0.0654985, -0.05172021, -0.04068796, -0.03037052, -0.02099759, -0.01222122, 0.0008711391, 0.01288696, 0.02434392, 0.03502646, 0.05475141, 0.07216916, 0.09758693, 0.12053, 0.1410341, 0.1600622, 0.2257706, 0.2705224, 0.3102366, 0.3792664, 0.4918815, 0.6350828, 0.7526677, 0.946838", \
                        "-0.07416557, -0.05982189, -0.0487985, -0.03815217, -0.02838409, -0.01927762, -0.005667722, 0.006799265, 0.01857176, 0.02964116, 0.05019917, 0.06859741, 0.09499408, 0.1189763, 0.1405043, 0.1603556, 0.2290192, 0.2758288, 0.3170933, 0.3894713, 0.5070045, 0.6566822, 0.779451, 0.9819133", \
                        "-0.08271865, -0.06788805, -0.05696052, -0.0460894, -0.03595046, -0.02655004, -0.0124255, 0.0005410388, 0.01257295, 0.0240765, 0.04529315, 0.06446396, 0.09203229, 0.1167644, 0.1395586, 0.1601827, 0.2317666, 0.2804134, 0.32345, 0.3987576, 0.5211746, 0.6770445, 0.8048404, 1.015369");
                }
                rise_transition ("del_1_23_24") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.022293, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007299044, 0.01022493, 0.01258789, 0.01494109, 0.01729791, 0.01967058, 0.02350829, 0.02733849, 0.031161, 0.03497565, 0.0425978, 0.05020121, 0.06243596, 0.07465477, 0.08686714, 0.09908603, 0.1480478, 0.1875839, 0.2270991, 0.3061224, 0.4640578, 0.7186595, 0.9733729, 1.482868", \
                        "0.008294885, 0.0108259, 0.01295513, 0.01514053, 0.01742706, 0.0197725, 0.02356835, 0.02736457, 0.03116306, 0.03496625, 0.04256801, 0.05016067, 0.06240161, 0.07462991, 0.08685385, 0.09907866, 0.148048, 0.1875897, 0.227124, 0.3061308, 0.4640043, 0.7186759, 0.9732696, 1.482925", \
                        "0.01122845, 0.01339581, 0.01515995, 0.01702418, 0.01898464, 0.02102387, 0.024416, 0.02790647, 0.03146724, 0.03509911, 0.04260262, 0.05017733, 0.06239993, 0.07462867, 0.08685068, 0.09907191, 0.1480487, 0.1875979, 0.227103, 0.3061325, 0.4640537, 0.7186774, 0.9733035, 1.482792", \
                        "0.0137132, 0.01641076, 0.01829992, 0.0198862, 0.02159153, 0.02339461, 0.02644628, 0.02962433, 0.0329024, 0.03627871, 0.04323379, 0.05040882, 0.0624067, 0.07462126, 0.0868456, 0.09908043, 0.1480553, 0.1876016, 0.2271263, 0.3061341, 0.4640588, 0.7186651, 0.9733286, 1.48283", \
                        "0.01640987, 0.01943122, 0.02153139, 0.02346579, 0.0252933, 0.02689139, 0.02960906, 0.03245706, 0.0354375, 0.03852445, 0.04496625, 0.05170729, 0.06302319, 0.0747387, 0.08682744, 0.09905613, 0.1480626, 0.1876066, 0.2271083, 0.3061302, 0.4640399, 0.7186721, 0.9733233, 1.482903", \
                        "0.01893959, 0.02227235, 0.02457805, 0.02666802, 0.02863669, 0.03053337, 0.03331232, 0.03591031, 0.03862768, 0.04145053, 0.0474259, 0.05373069, 0.06445469, 0.07566862, 0.08724467, 0.09910466, 0.1480481, 0.1876099, 0.2271137, 0.3061372, 0.4640605, 0.718657, 0.9732843, 1.482803", \
                        "0.023462, 0.02747676, 0.03013761, 0.03256479, 0.03487961, 0.03705531, 0.04029687, 0.0432797, 0.0460731, 0.04861004, 0.05379871, 0.05933748, 0.06894133, 0.07918783, 0.0899096, 0.1010267, 0.1480043, 0.1875524, 0.2271155, 0.3061318, 0.4640738, 0.7186342, 0.973346, 1.482909", \
                        "0.02789416, 0.03267651, 0.03583898, 0.03861626, 0.04129253, 0.04386134, 0.04764525, 0.05101803, 0.0541137, 0.05703216, 0.06249025, 0.06747017, 0.07597933, 0.08520733, 0.09502786, 0.1053081, 0.1496546, 0.1877198, 0.2270125, 0.3061259, 0.4640597, 0.7186801, 0.9732818, 1.48292", \
                        "0.03181847, 0.03727747, 0.04090857, 0.0440672, 0.04705882, 0.04999252, 0.05434186, 0.05817649, 0.06164502, 0.06484837, 0.07074193, 0.0762212, 0.08430399, 0.09268596, 0.1016608, 0.1111926, 0.1530321, 0.1895315, 0.2274646, 0.3060172, 0.46408, 0.7187023, 0.9733426, 1.48279", \
                        "0.03925515, 0.04595465, 0.05041611, 0.05426249, 0.05794405, 0.06151666, 0.06655028, 0.07126489, 0.07548967, 0.07908894, 0.0860512, 0.09229163, 0.1014591, 0.1099699, 0.1179194, 0.1262072, 0.1634856, 0.1970264, 0.2324289, 0.3069748, 0.4638813, 0.7187318, 0.9733937, 1.482875", \
                        "0.04740871, 0.05505671, 0.0603476, 0.06480309, 0.06886004, 0.07307008, 0.07931024, 0.08481468, 0.08960389, 0.09419197, 0.1021109, 0.1091355, 0.1195661, 0.1290307, 0.1378531, 0.146276, 0.1797356, 0.2101892, 0.2429054, 0.3129621, 0.4639063, 0.7185925, 0.9733818, 1.482983", \
                        "0.0544059, 0.06282659, 0.06889701, 0.07398766, 0.07867209, 0.08333043, 0.09036233, 0.09670211, 0.1024102, 0.1076419, 0.1168386, 0.1249011, 0.1364087, 0.1467416, 0.1563991, 0.1655111, 0.1988438, 0.2267069, 0.2569675, 0.3227743, 0.4673254, 0.7183311, 0.9733022, 1.483004", \
                        "0.06091887, 0.06958018, 0.0762766, 0.08212935, 0.08742182, 0.09244539, 0.1002945, 0.1073251, 0.113841, 0.1197085, 0.1300196, 0.1390691, 0.1520082, 0.1633895, 0.1737633, 0.1836253, 0.2191387, 0.2455688, 0.27363, 0.3355333, 0.4738717, 0.7182126, 0.9730872, 1.482944", \
                        "0.06683193, 0.07597219, 0.0830401, 0.08946501, 0.09532817, 0.1008646, 0.1092246, 0.1169532, 0.1240953, 0.1306405, 0.1421996, 0.1523314, 0.1666974, 0.1791867, 0.1904285, 0.2007757, 0.2386087, 0.2655952, 0.2922753, 0.3505467, 0.4830306, 0.720417, 0.972674, 1.482955", \
                        "0.07334075, 0.08325207, 0.09044008, 0.09704755, 0.1035521, 0.1097301, 0.1190127, 0.1272476, 0.1349672, 0.1422314, 0.1550741, 0.1665529, 0.1821806, 0.195996, 0.2084233, 0.2197282, 0.2601334, 0.2887091, 0.3151244, 0.3701156, 0.4961727, 0.7258966, 0.9726783, 1.482763", \
                        "0.07974514, 0.08997562, 0.09768818, 0.1048332, 0.1115128, 0.1182073, 0.1280018, 0.1369048, 0.1451603, 0.152956, 0.1670769, 0.1795471, 0.196854, 0.2117577, 0.2252933, 0.2376647, 0.2805282, 0.3107821, 0.338511, 0.3915691, 0.5116299, 0.7339034, 0.9751073, 1.482474", \
                        "0.08616829, 0.09626498, 0.1047779, 0.1121206, 0.119129, 0.1258915, 0.1366363, 0.1461523, 0.1549104, 0.1632568, 0.1781846, 0.1916728, 0.2105943, 0.2268339, 0.2413779, 0.2546086, 0.3003677, 0.332232, 0.3610563, 0.4141691, 0.5290085, 0.7441346, 0.9798757, 1.481976", \
                        "0.09101548, 0.1000632, 0.1080764, 0.1157798, 0.1226776, 0.1297496, 0.1408183, 0.150589, 0.1596694, 0.1680301, 0.1835706, 0.197666, 0.2170684, 0.2338807, 0.2488805, 0.2628359, 0.3099494, 0.3426235, 0.372049, 0.4258005, 0.5382864, 0.7500105, 0.9830092, 1.481865", \
                        "0.09336682, 0.1033569, 0.1112131, 0.1195491, 0.1264054, 0.1338679, 0.1448081, 0.1549567, 0.1642914, 0.1729159, 0.1888539, 0.2031794, 0.2234377, 0.240843, 0.2564392, 0.2707654, 0.319242, 0.3526318, 0.3831146, 0.4375291, 0.5480268, 0.7562632, 0.986612, 1.481663", \
                        "0.1006435, 0.1100438, 0.1179777, 0.1266194, 0.133988, 0.1410729, 0.1524505, 0.1634387, 0.173236, 0.1824032, 0.1992219, 0.2141365, 0.2356277, 0.2545238, 0.2709552, 0.2861321, 0.3374717, 0.3724597, 0.404293, 0.4607943, 0.5684451, 0.7700904, 0.9951999, 1.482278", \
                        "0.1061666, 0.117234, 0.125517, 0.133382, 0.1412543, 0.1487767, 0.1601926, 0.1712104, 0.1818368, 0.1914008, 0.2090377, 0.2245661, 0.2476338, 0.2672324, 0.2848375, 0.3007502, 0.3553425, 0.3918451, 0.4247281, 0.4833569, 0.5899941, 0.785268, 1.005384, 1.484786", \
                        "0.1124212, 0.1240213, 0.1314941, 0.1401244, 0.14819, 0.1563195, 0.1674435, 0.1791294, 0.1901018, 0.2001587, 0.2185472, 0.2351646, 0.2586687, 0.2796122, 0.2984625, 0.3151202, 0.3723173, 0.410465, 0.4446185, 0.5053257, 0.61243, 0.8018941, 1.017053, 1.488838", \
                        "0.1187842, 0.1305099, 0.1387749, 0.146651, 0.1551803, 0.1632237, 0.1755052, 0.1868454, 0.1978239, 0.2086992, 0.2277074, 0.2451076, 0.2696618, 0.2918547, 0.3109799, 0.3290979, 0.3886503, 0.4286875, 0.4642833, 0.5272189, 0.6351999, 0.8196094, 1.029891, 1.494304");
                }
                fall_transition ("del_1_23_24") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.022293, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.00361134, 0.004562462, 0.005367053, 0.006212849, 0.007089263, 0.007987487, 0.009441842, 0.01091217, 0.01242056, 0.01396141, 0.01704, 0.02010745, 0.02504456, 0.02997383, 0.03490398, 0.0398335, 0.05956761, 0.0755, 0.09141785, 0.1232584, 0.1869017, 0.2895194, 0.3921593, 0.5975186", \
                        "0.005562312, 0.006854841, 0.007769578, 0.008595664, 0.009383565, 0.01012012, 0.01130401, 0.01254013, 0.0138212, 0.01513218, 0.01781072, 0.02055263, 0.02515624, 0.02994091, 0.03486914, 0.03982052, 0.05956527, 0.07549653, 0.0914226, 0.1232521, 0.1869044, 0.2895072, 0.3921416, 0.5974919", \
                        "0.007384259, 0.008957453, 0.01009378, 0.01108501, 0.01200988, 0.01290226, 0.0142835, 0.01558419, 0.01680431, 0.01793346, 0.02023773, 0.02267323, 0.02678535, 0.03106494, 0.03550985, 0.04012217, 0.05953065, 0.0754969, 0.09141755, 0.1232553, 0.186901, 0.2895122, 0.3921487, 0.5975025", \
                        "0.009047259, 0.01087378, 0.01218285, 0.01337137, 0.01441623, 0.01538261, 0.01690546, 0.0183721, 0.01975706, 0.02106333, 0.02349945, 0.02570722, 0.0293773, 0.03328333, 0.03737065, 0.04161016, 0.0598374, 0.07543186, 0.09139798, 0.1232602, 0.1869049, 0.2895222, 0.3921575, 0.597504", \
                        "0.01088614, 0.0130027, 0.01446675, 0.01580887, 0.01701911, 0.0181196, 0.01974871, 0.02133598, 0.0228641, 0.02433066, 0.02705128, 0.02953125, 0.03318256, 0.03667329, 0.0403819, 0.04427244, 0.06125106, 0.07607271, 0.09146286, 0.1232384, 0.1869055, 0.2895241, 0.3921492, 0.5974983", \
                        "0.0126847, 0.01504714, 0.01668181, 0.01816957, 0.01950715, 0.02071392, 0.02251386, 0.02417789, 0.02580536, 0.02738547, 0.03035461, 0.03308169, 0.03704881, 0.04066718, 0.04407822, 0.04764909, 0.06347995, 0.07756444, 0.09233453, 0.123194, 0.1868932, 0.2895141, 0.3921582, 0.5974715", \
                        "0.0161296, 0.0189866, 0.02093012, 0.02266366, 0.02423969, 0.02566403, 0.02775628, 0.02967614, 0.03149043, 0.03320302, 0.03650577, 0.03961783, 0.04420622, 0.04833227, 0.05211782, 0.05567985, 0.06964802, 0.08232018, 0.09594219, 0.1249011, 0.1867944, 0.2895305, 0.3921574, 0.5974663", \
                        "0.01983552, 0.0232354, 0.02548388, 0.02751487, 0.02934489, 0.03098046, 0.03338681, 0.03560164, 0.03767231, 0.03960501, 0.04324796, 0.04662391, 0.05176152, 0.05644156, 0.06073141, 0.06469149, 0.07864995, 0.08993215, 0.1022507, 0.1291705, 0.1879256, 0.289476, 0.3921583, 0.5974779", \
                        "0.02329552, 0.0271795, 0.02972152, 0.0320236, 0.0340882, 0.03596171, 0.03866348, 0.04113972, 0.04343919, 0.04562137, 0.04963489, 0.05334337, 0.0588636, 0.06398823, 0.0687142, 0.07309724, 0.08829055, 0.09903294, 0.1102671, 0.13516, 0.1911307, 0.2893997, 0.3921329, 0.5975065", \
                        "0.02957328, 0.03420403, 0.03740716, 0.04019551, 0.04268859, 0.04501594, 0.04834566, 0.05132384, 0.05407807, 0.05667227, 0.06141679, 0.0658049, 0.07219121, 0.07806457, 0.08348918, 0.08855747, 0.1061166, 0.1182371, 0.1293752, 0.151056, 0.2013537, 0.2934149, 0.3921739, 0.5974934", \
                        "0.03634452, 0.04184741, 0.04547324, 0.04869801, 0.05163328, 0.05429776, 0.05828628, 0.06192831, 0.06518649, 0.0682207, 0.07376273, 0.07882972, 0.08624414, 0.09295254, 0.09909427, 0.1048996, 0.124782, 0.1385016, 0.15098, 0.1733812, 0.21813, 0.3033716, 0.3969026, 0.5972163", \
                        "0.04279026, 0.04892836, 0.05319336, 0.05700987, 0.06004132, 0.06300009, 0.06738252, 0.07147148, 0.07530422, 0.07881147, 0.08513566, 0.09078008, 0.09912842, 0.1066743, 0.1135869, 0.1199447, 0.1420772, 0.1571746, 0.1709295, 0.1954577, 0.238675, 0.3172535, 0.4061702, 0.5986281", \
                        "0.04904251, 0.05571333, 0.06053573, 0.06489968, 0.06840734, 0.07153117, 0.07609578, 0.08056476, 0.08463813, 0.08858574, 0.0957255, 0.1020617, 0.1111765, 0.1194628, 0.1270849, 0.1341222, 0.1583203, 0.1747331, 0.1896122, 0.2162887, 0.2615766, 0.3344714, 0.4185788, 0.6039033", \
                        "0.05498689, 0.06206779, 0.06731143, 0.07208752, 0.0762388, 0.07990243, 0.08497385, 0.08946355, 0.09388553, 0.09785188, 0.1056815, 0.1126485, 0.1226078, 0.1315651, 0.1398009, 0.1474688, 0.1735778, 0.19141, 0.2073376, 0.2358879, 0.284185, 0.3542883, 0.4337085, 0.6123821", \
                        "0.06184179, 0.06917858, 0.07489778, 0.08001914, 0.08454393, 0.08867398, 0.09438117, 0.09939955, 0.1040667, 0.1083936, 0.1165423, 0.1242225, 0.1351791, 0.1448382, 0.1537504, 0.1620184, 0.1904235, 0.2095312, 0.2268247, 0.2573562, 0.3090849, 0.3793894, 0.4540679, 0.6252611", \
                        "0.06882614, 0.07625326, 0.08227163, 0.08779647, 0.09257687, 0.09694746, 0.1034036, 0.1088901, 0.1139312, 0.1185446, 0.1272833, 0.1352595, 0.1470885, 0.1575605, 0.1669748, 0.1759194, 0.2064763, 0.2268474, 0.2453657, 0.2778424, 0.3328683, 0.4061707, 0.4769283, 0.6408249", \
                        "0.07574146, 0.08328326, 0.08957567, 0.09538021, 0.1004692, 0.1049731, 0.111767, 0.1179215, 0.1233669, 0.1283963, 0.1377009, 0.1461, 0.1584884, 0.1697679, 0.1798925, 0.1891895, 0.2217491, 0.2435832, 0.2630425, 0.2975929, 0.3556009, 0.432498, 0.5016294, 0.6587163", \
                        "0.07914674, 0.08682456, 0.09318559, 0.09920522, 0.104356, 0.1089704, 0.1158813, 0.1223781, 0.1280706, 0.1332733, 0.1425788, 0.1513294, 0.1640806, 0.1757111, 0.1861296, 0.1957692, 0.229128, 0.2516526, 0.2716509, 0.3072111, 0.3666751, 0.4452533, 0.51454, 0.6684162", \
                        "0.08251933, 0.09039451, 0.09677027, 0.1029426, 0.1083263, 0.1129752, 0.1199452, 0.1265368, 0.1325574, 0.138008, 0.1475154, 0.1564351, 0.1696026, 0.1815379, 0.1922733, 0.2021674, 0.2364, 0.2596771, 0.2801324, 0.3166504, 0.3775197, 0.4578472, 0.5277564, 0.6786166", \
                        "0.08908091, 0.09762166, 0.1039544, 0.1102916, 0.1158926, 0.1208483, 0.1279905, 0.1349401, 0.1413079, 0.1471439, 0.1573705, 0.1667446, 0.1804424, 0.1928199, 0.2042608, 0.214696, 0.2506019, 0.2751584, 0.2967873, 0.334929, 0.3986214, 0.482609, 0.5547893, 0.7001836", \
                        "0.09548168, 0.1048722, 0.111159, 0.1176155, 0.1234138, 0.128476, 0.1359356, 0.143015, 0.1496855, 0.1559959, 0.1669304, 0.1767862, 0.1910757, 0.2038564, 0.2158845, 0.2268418, 0.2644047, 0.2900397, 0.312774, 0.3526224, 0.4190932, 0.5066248, 0.5811435, 0.7232773", \
                        "0.1016048, 0.1120399, 0.1184451, 0.1248983, 0.1308059, 0.136023, 0.1438215, 0.1510072, 0.1578962, 0.1646361, 0.1762933, 0.1865348, 0.2013752, 0.2146602, 0.2272086, 0.2386812, 0.2777948, 0.304549, 0.328496, 0.3698503, 0.4391495, 0.5298283, 0.6066734, 0.7475363", \
                        "0.1077371, 0.1191463, 0.125821, 0.132201, 0.1381888, 0.1434946, 0.1514861, 0.158941, 0.1660431, 0.1728834, 0.1854051, 0.1963065, 0.2115069, 0.2255159, 0.2381195, 0.2502093, 0.2907896, 0.3186885, 0.3436136, 0.3867239, 0.4586153, 0.552507, 0.6317563, 0.7728551");
                }
            }
        }
    }
}
