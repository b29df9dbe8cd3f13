library ("pulse_margin_hd__tt_125C_1v80") {
    /* Written by pulse-margin (commit 7727f84, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_22_22") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.2256404;
        leakage_power () {
            when : "!A";
            value : 0.1866571;
        }
        leakage_power () {
            when : "A";
            value : 0.2646238;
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
            rise_capacitance : 0.008574083;
            fall_capacitance : 0.008573861;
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
                cell_rise ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01302512, 0.01492003, 0.01653237, 0.01811366, 0.01969392, 0.02130261, 0.02390575, 0.02645982, 0.03147388, 0.03642259, 0.04138786, 0.04934286, 0.05719945, 0.07275447, 0.1039821, 0.1293769, 0.1546253, 0.2044205, 0.3032521, 0.462213, 0.6213901, 0.9415527", \
                        "0.01769827, 0.01999431, 0.02172827, 0.02327274, 0.02478367, 0.02632429, 0.02883199, 0.03132628, 0.03627136, 0.04118467, 0.04610457, 0.05399493, 0.06179969, 0.07730242, 0.108474, 0.1337945, 0.1589779, 0.2090517, 0.3084705, 0.4677328, 0.6268859, 0.9470139", \
                        "0.02130449, 0.02440093, 0.02663261, 0.02865966, 0.03053708, 0.03230768, 0.03496909, 0.03741018, 0.04228328, 0.04715536, 0.05203269, 0.05987392, 0.06763281, 0.08308334, 0.1141545, 0.1393984, 0.1645176, 0.2145294, 0.3139558, 0.4736062, 0.6331665, 0.9533543", \
                        "0.02404723, 0.02783901, 0.03050935, 0.03292488, 0.03515878, 0.03725694, 0.04038271, 0.04324576, 0.04842818, 0.05325848, 0.0581178, 0.06591635, 0.07364951, 0.08903761, 0.1200308, 0.1452126, 0.1702951, 0.2202203, 0.3195957, 0.4792773, 0.6389685, 0.9596399", \
                        "0.02672816, 0.03116083, 0.03425336, 0.03704433, 0.03963769, 0.04206602, 0.04567728, 0.04896571, 0.05491685, 0.06027029, 0.06518738, 0.07295935, 0.08066678, 0.09602324, 0.126932, 0.1520437, 0.1770716, 0.2269383, 0.326226, 0.4859013, 0.645634, 0.9665164", \
                        "0.02916664, 0.03408453, 0.03752249, 0.0406385, 0.04353335, 0.04625439, 0.05029874, 0.05396509, 0.06059764, 0.06655662, 0.07203408, 0.08004386, 0.08772848, 0.1030512, 0.1339111, 0.1589768, 0.1839635, 0.2337629, 0.3329665, 0.4925689, 0.6523217, 0.9732638", \
                        "0.03351318, 0.03918999, 0.04322783, 0.0468416, 0.05024067, 0.05347311, 0.05826409, 0.06259557, 0.07042783, 0.07741498, 0.08387736, 0.09332968, 0.1018025, 0.1171842, 0.1480113, 0.1730114, 0.1979324, 0.2475978, 0.3466207, 0.5060802, 0.665765, 0.9867174", \
                        "0.03783874, 0.04425634, 0.04882377, 0.0529575, 0.05677956, 0.06045222, 0.06600041, 0.07102344, 0.07999187, 0.08812628, 0.09554297, 0.1063788, 0.1161783, 0.1334094, 0.1643178, 0.1893036, 0.2141945, 0.2637651, 0.3625869, 0.521868, 0.6814161, 1.00224", \
                        "0.04180748, 0.04880701, 0.0538982, 0.05835625, 0.06257745, 0.06664435, 0.07276631, 0.07835796, 0.08842234, 0.09736822, 0.1057755, 0.1178941, 0.1287426, 0.1480391, 0.1806317, 0.2056332, 0.2304971, 0.2800315, 0.3787184, 0.5377903, 0.697248, 1.017857", \
                        "0.04567831, 0.05306964, 0.05852416, 0.06345547, 0.06799661, 0.07228591, 0.07891969, 0.08497428, 0.09590206, 0.1057865, 0.1148064, 0.1282344, 0.1401723, 0.1613167, 0.1968191, 0.2219214, 0.2468454, 0.2963768, 0.394973, 0.5538352, 0.7131635, 1.033569", \
                        "0.04951503, 0.05729808, 0.0629839, 0.06828127, 0.07304284, 0.07767981, 0.08463611, 0.09117608, 0.1028537, 0.1134398, 0.1232397, 0.1377089, 0.1505935, 0.1733116, 0.2117131, 0.2383452, 0.2631046, 0.3126758, 0.4112369, 0.5699749, 0.7291431, 1.049407", \
                        "0.05780987, 0.0662794, 0.07260144, 0.0783662, 0.08386023, 0.08914124, 0.0967773, 0.1041264, 0.1173886, 0.1293045, 0.1405118, 0.1569342, 0.171686, 0.1982706, 0.2423788, 0.2731082, 0.3005827, 0.35026, 0.4488659, 0.607497, 0.7663012, 1.086143", \
                        "0.06549138, 0.07467582, 0.0814099, 0.08775016, 0.093793, 0.09941239, 0.1080798, 0.1158643, 0.1304398, 0.1436941, 0.1557981, 0.1739923, 0.1904951, 0.2200445, 0.2695062, 0.3035465, 0.3343251, 0.3881153, 0.4865975, 0.6450966, 0.8038062, 1.123092", \
                        "0.07274923, 0.08261175, 0.08975044, 0.09649546, 0.1029277, 0.1091136, 0.118304, 0.1270515, 0.1427592, 0.1568466, 0.1700033, 0.1894602, 0.2074199, 0.2393922, 0.2938829, 0.331195, 0.3650175, 0.4236463, 0.524419, 0.682847, 0.8415857, 1.160315", \
                        "0.07982627, 0.09015171, 0.09780433, 0.1047572, 0.1115517, 0.118103, 0.127969, 0.1371236, 0.1539218, 0.1693195, 0.1832277, 0.2039388, 0.2230029, 0.2575175, 0.3161, 0.3565627, 0.3926711, 0.4564481, 0.5620198, 0.7204528, 0.8791301, 1.197821", \
                        "0.08769261, 0.09847534, 0.1066251, 0.1140879, 0.1211537, 0.1280131, 0.1385493, 0.1482617, 0.1661845, 0.1826155, 0.1977038, 0.2197347, 0.2400059, 0.2766993, 0.3392393, 0.383495, 0.4227031, 0.491541, 0.605112, 0.76399, 0.9226333, 1.24121", \
                        "0.09519889, 0.10662, 0.115087, 0.1230141, 0.1304196, 0.1375709, 0.1484496, 0.1589645, 0.1776739, 0.1950863, 0.2110731, 0.2344457, 0.2558643, 0.294652, 0.3614292, 0.4083742, 0.4502272, 0.5234604, 0.6451129, 0.807622, 0.9659644, 1.284836", \
                        "0.1026993, 0.1146574, 0.1233364, 0.1315756, 0.1394727, 0.1468864, 0.1582523, 0.1689222, 0.1888078, 0.2071103, 0.2238614, 0.2482493, 0.2712021, 0.311871, 0.3822316, 0.4310537, 0.476041, 0.5539125, 0.6829886, 0.8508255, 1.009491, 1.328031", \
                        "0.1098632, 0.1224943, 0.1314656, 0.1399459, 0.1481679, 0.1560046, 0.1676991, 0.1788894, 0.1995993, 0.2182866, 0.2357279, 0.2621291, 0.2856049, 0.3281918, 0.4016737, 0.4533336, 0.5004105, 0.5825388, 0.7188406, 0.8945987, 1.053054, 1.371539", \
                        "0.1168567, 0.130128, 0.1395931, 0.1481623, 0.1566316, 0.1648334, 0.1771047, 0.1884545, 0.2098278, 0.2295226, 0.2475407, 0.2745953, 0.2994874, 0.3437312, 0.4204315, 0.4743729, 0.5227559, 0.6097801, 0.752142, 0.9371881, 1.096764, 1.415085", \
                        "0.1238791, 0.1377527, 0.1475549, 0.1563191, 0.1649527, 0.1734388, 0.1862141, 0.1980066, 0.2196925, 0.2400457, 0.2590602, 0.2867036, 0.3129652, 0.3588155, 0.43822, 0.4942938, 0.5451044, 0.6356, 0.7845435, 0.9774217, 1.139762, 1.458315", \
                        "0.1377571, 0.1522184, 0.1629475, 0.1725767, 0.181401, 0.1902429, 0.2038789, 0.2165445, 0.2393215, 0.2607611, 0.2807665, 0.310736, 0.3380086, 0.3869982, 0.4724695, 0.5323831, 0.5869913, 0.6841448, 0.8454702, 1.053912, 1.227102, 1.545409");
                }
                cell_fall ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.009596793, 0.01080779, 0.01170817, 0.01255483, 0.01340302, 0.01427575, 0.01570205, 0.01710654, 0.01987558, 0.02262359, 0.02537686, 0.02979031, 0.03413096, 0.04274932, 0.06017182, 0.07438417, 0.08849639, 0.116496, 0.1720192, 0.2607598, 0.3496507, 0.5286943", \
                        "0.01224945, 0.01408045, 0.01543615, 0.01666298, 0.01780438, 0.01889028, 0.02051543, 0.02200569, 0.02473058, 0.02743659, 0.03014511, 0.03449337, 0.0387862, 0.04731966, 0.06461402, 0.078736, 0.09277879, 0.1207137, 0.1762069, 0.265339, 0.3545835, 0.5337783", \
                        "0.01380071, 0.01625898, 0.01801958, 0.019601, 0.02107286, 0.0224685, 0.02455482, 0.02645251, 0.02988248, 0.03296161, 0.03579113, 0.04012261, 0.04438656, 0.05286526, 0.07004386, 0.08409436, 0.09808143, 0.1259215, 0.1812987, 0.2703663, 0.3595787, 0.5392124", \
                        "0.01476328, 0.01770919, 0.01978524, 0.0216634, 0.023399, 0.0250447, 0.02750623, 0.02973877, 0.03376557, 0.03739888, 0.04074986, 0.0456305, 0.04998296, 0.05845048, 0.07559508, 0.08959164, 0.1035292, 0.1312944, 0.186567, 0.275525, 0.3646763, 0.54424", \
                        "0.01542765, 0.01884363, 0.02124972, 0.02340572, 0.02542336, 0.02732295, 0.03014314, 0.03272447, 0.037341, 0.04149446, 0.04534368, 0.05098014, 0.05599312, 0.06485963, 0.08202462, 0.09600543, 0.1099009, 0.1375844, 0.1927494, 0.2815834, 0.3706623, 0.5501222", \
                        "0.01578533, 0.01959996, 0.02229183, 0.02470052, 0.02695315, 0.02908648, 0.03225599, 0.03512505, 0.04030711, 0.0449185, 0.04918827, 0.05546174, 0.06108466, 0.07097608, 0.08840255, 0.1024252, 0.1163226, 0.1439493, 0.199008, 0.2877459, 0.37673, 0.5560668", \
                        "0.01602239, 0.02045949, 0.02364127, 0.02646202, 0.02909571, 0.03160211, 0.0353745, 0.03879317, 0.0449141, 0.05040847, 0.05546412, 0.06282263, 0.06945164, 0.08115767, 0.1010253, 0.1151677, 0.1291051, 0.1567711, 0.2116771, 0.30022, 0.3890636, 0.568147", \
                        "0.01587519, 0.02090172, 0.02447199, 0.02773611, 0.03071064, 0.03355029, 0.03785175, 0.04178807, 0.04885198, 0.05518096, 0.06101403, 0.06956923, 0.07719391, 0.09068083, 0.1135284, 0.1294881, 0.1438, 0.1714755, 0.2264264, 0.3147655, 0.4034558, 0.5823033", \
                        "0.01531812, 0.02087882, 0.02483696, 0.02841939, 0.03178372, 0.03492051, 0.03962436, 0.04400285, 0.05185223, 0.05889707, 0.06540918, 0.07494578, 0.08354088, 0.09862257, 0.1240867, 0.1419021, 0.1578101, 0.1861482, 0.2411647, 0.3294414, 0.4179872, 0.5966089", \
                        "0.0144267, 0.02044736, 0.02480646, 0.02869552, 0.03233962, 0.03578692, 0.04093814, 0.04564716, 0.05423504, 0.06189993, 0.06899485, 0.07943021, 0.08881297, 0.1054368, 0.1333596, 0.1527568, 0.1701739, 0.2007887, 0.255832, 0.3441852, 0.4326129, 0.6110348", \
                        "0.01327884, 0.01977373, 0.02443807, 0.0286496, 0.03254898, 0.03627377, 0.04183408, 0.04690503, 0.05612107, 0.06440024, 0.07202043, 0.08323583, 0.09335726, 0.1113292, 0.1415505, 0.1624666, 0.1812287, 0.2142198, 0.2704928, 0.3589338, 0.4473204, 0.6255458", \
                        "0.009744677, 0.01739893, 0.02283914, 0.0276191, 0.03209234, 0.0363504, 0.0426828, 0.04852863, 0.05907722, 0.06861049, 0.07737381, 0.09015375, 0.1017815, 0.1224266, 0.1574012, 0.1815677, 0.2031848, 0.2411254, 0.3041661, 0.3927266, 0.481314, 0.6592263", \
                        "0.005705015, 0.01412414, 0.02034316, 0.02576205, 0.03071718, 0.03541788, 0.0424806, 0.04894666, 0.06062336, 0.0712237, 0.08098158, 0.09533505, 0.1081741, 0.1311777, 0.1701746, 0.1972618, 0.2214192, 0.2638618, 0.334147, 0.4265191, 0.5151072, 0.6931642", \
                        "0.001498505, 0.01037084, 0.01722897, 0.0232484, 0.02875176, 0.03383687, 0.04149118, 0.04852761, 0.06124304, 0.07274262, 0.08341946, 0.09909663, 0.1132109, 0.1382773, 0.1807988, 0.2104656, 0.2370151, 0.2835856, 0.3605263, 0.4604121, 0.5488503, 0.727178", \
                        "-0.002660842, 0.006363623, 0.01370052, 0.02029833, 0.02623259, 0.03181655, 0.03998955, 0.04751143, 0.06118232, 0.07344911, 0.08487982, 0.1017924, 0.1169903, 0.1440367, 0.189947, 0.2217886, 0.250529, 0.3008884, 0.3840764, 0.4917856, 0.5826891, 0.7609689", \
                        "-0.007844393, 0.00178883, 0.00928968, 0.0163508, 0.02267822, 0.02878759, 0.03776934, 0.04580349, 0.06039135, 0.07362684, 0.08580352, 0.1039588, 0.1203129, 0.1495276, 0.1989299, 0.2332362, 0.2640389, 0.318562, 0.4085584, 0.5247543, 0.6217545, 0.7998607", \
                        "-0.01315889, -0.002747251, 0.005058725, 0.01212729, 0.01892806, 0.02530833, 0.03496895, 0.04371248, 0.0590838, 0.07311621, 0.08610125, 0.1052546, 0.1227301, 0.153798, 0.2065854, 0.2431943, 0.2760255, 0.3342181, 0.4305393, 0.5547608, 0.6581683, 0.8387669", \
                        "-0.01847118, -0.007259385, 0.000694944, 0.008021639, 0.01492323, 0.02165425, 0.0317933, 0.04104604, 0.0573967, 0.07208232, 0.08581981, 0.1059768, 0.1243989, 0.1572742, 0.2130556, 0.2519184, 0.2867241, 0.3482499, 0.4504553, 0.5823368, 0.6919537, 0.8777545", \
                        "-0.02398889, -0.01209744, -0.003463357, 0.003978539, 0.01117005, 0.01773018, 0.02853042, 0.03809469, 0.05536311, 0.07069425, 0.08502674, 0.1062404, 0.1254591, 0.1599803, 0.2187474, 0.2595869, 0.2961776, 0.3608294, 0.4687296, 0.607994, 0.7234848, 0.9169343", \
                        "-0.02961041, -0.01693005, -0.008007876, -0.0002315777, 0.00700462, 0.01386643, 0.02459097, 0.03469901, 0.05305344, 0.06900416, 0.08389147, 0.1060381, 0.1260666, 0.1621349, 0.2236105, 0.2662888, 0.3048022, 0.3724646, 0.4856364, 0.6318209, 0.7529163, 0.9555408", \
                        "-0.03534247, -0.02206558, -0.0125807, -0.004463936, 0.003077063, 0.0100248, 0.02072801, 0.03148076, 0.05029237, 0.06704303, 0.08245106, 0.1054339, 0.1263127, 0.1637481, 0.2277449, 0.2723714, 0.3124713, 0.3831819, 0.5012003, 0.6540796, 0.7806143, 0.9919382", \
                        "-0.04713453, -0.03259199, -0.02238308, -0.01342059, -0.005328499, 0.001932485, 0.01293402, 0.02407028, 0.04408616, 0.06233014, 0.07882745, 0.1032688, 0.1256712, 0.1656522, 0.234497, 0.2825597, 0.3256656, 0.401947, 0.5289627, 0.6944684, 0.8317407, 1.059594");
                }
                rise_transition ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.006771475, 0.009221002, 0.01137308, 0.01353617, 0.01570148, 0.01787724, 0.02139405, 0.02490775, 0.03191349, 0.03889986, 0.04587522, 0.05711577, 0.06834154, 0.09074094, 0.1355311, 0.1716715, 0.2077386, 0.2798023, 0.4237578, 0.6559472, 0.8880834, 1.352864", \
                        "0.009398847, 0.01129705, 0.01297868, 0.01475522, 0.01660208, 0.01851606, 0.02171025, 0.02500489, 0.03179415, 0.0387846, 0.04576717, 0.05699926, 0.06820425, 0.09061439, 0.1354377, 0.171581, 0.2076963, 0.2798632, 0.4239492, 0.6560791, 0.8883406, 1.353083", \
                        "0.01234017, 0.01480248, 0.0165569, 0.01809018, 0.01964255, 0.02126873, 0.02402173, 0.02691626, 0.0330209, 0.03941091, 0.04600932, 0.05696891, 0.06817681, 0.09055991, 0.1353533, 0.1714934, 0.2076171, 0.2797939, 0.4239378, 0.6562796, 0.8885627, 1.353325", \
                        "0.01490839, 0.0178122, 0.01981845, 0.02163925, 0.0233468, 0.02491473, 0.02735559, 0.02993664, 0.03545291, 0.04133225, 0.04747352, 0.05777758, 0.06845109, 0.0905549, 0.1353308, 0.171464, 0.2075638, 0.2797275, 0.4238802, 0.6562375, 0.8886163, 1.353538", \
                        "0.01746452, 0.0208414, 0.02314551, 0.02522224, 0.02713228, 0.02892637, 0.0316148, 0.03408278, 0.03909097, 0.04446886, 0.05014618, 0.05977963, 0.0698546, 0.09096388, 0.1353287, 0.1714451, 0.2075416, 0.2796777, 0.4237969, 0.6561776, 0.8885689, 1.353513", \
                        "0.01967533, 0.0234746, 0.0260788, 0.02839727, 0.03052914, 0.03251887, 0.03547097, 0.03821583, 0.04320441, 0.04821247, 0.05351583, 0.06254624, 0.07208343, 0.09227597, 0.1353714, 0.1714342, 0.2075182, 0.2796595, 0.4237617, 0.6561585, 0.888569, 1.3537", \
                        "0.0233321, 0.0278853, 0.03101055, 0.03381763, 0.03638221, 0.03873879, 0.04223498, 0.04546726, 0.05122262, 0.05649911, 0.06137943, 0.06951372, 0.07814234, 0.09668593, 0.1372086, 0.1718404, 0.2075747, 0.2796482, 0.4237277, 0.6560633, 0.8883843, 1.353636", \
                        "0.02707585, 0.03215101, 0.03582041, 0.03907513, 0.0420902, 0.04486737, 0.04894079, 0.05266281, 0.05939292, 0.06527746, 0.07073021, 0.07885293, 0.0867368, 0.1037432, 0.1415925, 0.1745138, 0.2087247, 0.2797299, 0.4237618, 0.6560139, 0.8883754, 1.353433", \
                        "0.0305633, 0.03604002, 0.04000195, 0.0437158, 0.04709954, 0.05019512, 0.05479548, 0.05900886, 0.06651629, 0.07328047, 0.07924261, 0.08812054, 0.09630336, 0.1121711, 0.1477074, 0.1789953, 0.2118377, 0.280502, 0.4238302, 0.6560504, 0.8883169, 1.35342", \
                        "0.03376041, 0.03974711, 0.04400054, 0.04789049, 0.05151703, 0.05502894, 0.06007968, 0.06472898, 0.0730795, 0.08039222, 0.08715401, 0.0967256, 0.1054838, 0.1213317, 0.1550044, 0.1849074, 0.2163748, 0.2828813, 0.4239194, 0.6560502, 0.8883491, 1.353345", \
                        "0.03685735, 0.0431843, 0.04765401, 0.05180702, 0.05577144, 0.05936178, 0.06495645, 0.06992359, 0.0789986, 0.08701414, 0.09424208, 0.1046755, 0.1141412, 0.1310963, 0.1632808, 0.1918151, 0.2221355, 0.2864691, 0.4243243, 0.6561183, 0.8883477, 1.353307", \
                        "0.04411207, 0.05049844, 0.05559846, 0.06035769, 0.06474319, 0.06871867, 0.07504943, 0.08070212, 0.09121782, 0.1005679, 0.1089688, 0.1212821, 0.1324143, 0.1514888, 0.1844869, 0.2105958, 0.2384762, 0.2985008, 0.4293121, 0.6563783, 0.888529, 1.353207", \
                        "0.05094192, 0.05748593, 0.06277474, 0.06794439, 0.07276095, 0.07741092, 0.08405467, 0.09048818, 0.1020292, 0.1124302, 0.1220008, 0.1358151, 0.1482251, 0.1698343, 0.2062198, 0.2319987, 0.257956, 0.3142193, 0.4385402, 0.6579443, 0.8887383, 1.353413", \
                        "0.05760839, 0.06448431, 0.06976984, 0.07494535, 0.08019911, 0.08518232, 0.0926702, 0.09921148, 0.1115765, 0.1232079, 0.1337365, 0.1490177, 0.1626435, 0.1867199, 0.2262655, 0.2540204, 0.2790663, 0.3326108, 0.4509555, 0.6631196, 0.8890773, 1.353572", \
                        "0.06428189, 0.07107637, 0.07671812, 0.08202987, 0.08725401, 0.09253799, 0.1006539, 0.1079276, 0.1210406, 0.1329419, 0.144468, 0.1611299, 0.1759879, 0.2019394, 0.2449865, 0.2746516, 0.3015985, 0.3526784, 0.4661907, 0.6711298, 0.8918404, 1.353732", \
                        "0.07200824, 0.07856805, 0.08445095, 0.0900276, 0.09523269, 0.1006367, 0.1091326, 0.1171724, 0.131165, 0.1437723, 0.1557839, 0.1739288, 0.1900361, 0.218388, 0.2655412, 0.296946, 0.3256141, 0.3772256, 0.4858612, 0.6833174, 0.8979886, 1.353994", \
                        "0.07968437, 0.08597274, 0.09199417, 0.09778714, 0.1034314, 0.1086692, 0.1176052, 0.1256313, 0.1410023, 0.1542068, 0.1668236, 0.1859508, 0.2033713, 0.2337544, 0.2840033, 0.3179399, 0.3485691, 0.4032979, 0.5077907, 0.6980206, 0.9070064, 1.354744", \
                        "0.0871052, 0.09343194, 0.09943172, 0.1054548, 0.1111594, 0.1168463, 0.1255453, 0.1342955, 0.15016, 0.1639883, 0.1772706, 0.1976635, 0.215449, 0.2479357, 0.3014423, 0.3383747, 0.3702468, 0.4278322, 0.5309762, 0.715318, 0.9184939, 1.357786", \
                        "0.09411627, 0.1009243, 0.1069315, 0.1129173, 0.118832, 0.1247133, 0.1337517, 0.1422635, 0.1587636, 0.1739821, 0.1878459, 0.2079664, 0.227225, 0.2615172, 0.3182409, 0.356837, 0.390794, 0.4513349, 0.5551961, 0.7341588, 0.9319448, 1.363026", \
                        "0.10083, 0.108467, 0.1144569, 0.1203882, 0.126444, 0.1323954, 0.141788, 0.1504973, 0.1673676, 0.182948, 0.1975505, 0.2189874, 0.2385431, 0.2744893, 0.3339816, 0.3746063, 0.411195, 0.4737619, 0.5810298, 0.7543969, 0.94732, 1.370112", \
                        "0.1073909, 0.1158843, 0.1220309, 0.1279248, 0.1339547, 0.1400125, 0.1497877, 0.1585416, 0.1760244, 0.1921079, 0.2068813, 0.229605, 0.2492782, 0.2866681, 0.3493001, 0.3918404, 0.4296504, 0.4954526, 0.6066419, 0.7762214, 0.9646524, 1.379338", \
                        "0.1201989, 0.1297706, 0.1372072, 0.1431021, 0.1489792, 0.1550616, 0.1651648, 0.1746424, 0.1922999, 0.2089933, 0.2251816, 0.2487348, 0.2706563, 0.3105211, 0.3774972, 0.4236905, 0.4646887, 0.536293, 0.6555686, 0.8222732, 1.002497, 1.402028");
                }
                fall_transition ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.181529, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003517505, 0.004576845, 0.005531543, 0.00656504, 0.007616004, 0.008674887, 0.01041657, 0.01220958, 0.01590259, 0.01957985, 0.023218, 0.0290468, 0.03486675, 0.04646174, 0.06961301, 0.08826722, 0.1068963, 0.144118, 0.2184858, 0.3383537, 0.4581993, 0.6980845", \
                        "0.005721037, 0.007146201, 0.00817422, 0.009165891, 0.01007312, 0.01090057, 0.01227187, 0.01371968, 0.01681955, 0.02007684, 0.02342102, 0.02897779, 0.03471253, 0.04633573, 0.06951705, 0.08817996, 0.1068203, 0.1440777, 0.2185181, 0.3384828, 0.4584004, 0.6982431", \
                        "0.007984603, 0.00971111, 0.0109053, 0.01203997, 0.01313372, 0.01415246, 0.01564513, 0.01704654, 0.01967233, 0.02248106, 0.02543906, 0.03043441, 0.03565435, 0.04655447, 0.06945406, 0.08812419, 0.1067819, 0.1440339, 0.2184704, 0.3384655, 0.4584639, 0.6984416", \
                        "0.009889252, 0.01192046, 0.01331664, 0.01457556, 0.01577929, 0.01693402, 0.0186592, 0.02023842, 0.02311607, 0.0257837, 0.02844533, 0.03297041, 0.03775458, 0.04793491, 0.06967454, 0.08807975, 0.1067503, 0.144051, 0.2184911, 0.3384561, 0.4584529, 0.6984635", \
                        "0.01185719, 0.01418836, 0.01580725, 0.01724044, 0.01856314, 0.01983479, 0.02177856, 0.02357318, 0.0267829, 0.02969306, 0.03247032, 0.03668372, 0.04106968, 0.0504638, 0.07102518, 0.08856172, 0.1067361, 0.1440332, 0.2185116, 0.3384769, 0.4584314, 0.6984748", \
                        "0.01368284, 0.01629554, 0.01809514, 0.01970785, 0.0211631, 0.0225341, 0.02464846, 0.02663744, 0.03018252, 0.03335271, 0.03629373, 0.04078511, 0.04497044, 0.05372323, 0.0731356, 0.08997791, 0.1074826, 0.1439852, 0.2185773, 0.3384979, 0.4584095, 0.6984653", \
                        "0.01707741, 0.02016117, 0.02230627, 0.02424329, 0.02596704, 0.02755704, 0.02995456, 0.03222925, 0.03639265, 0.04007272, 0.04342845, 0.04842879, 0.05308161, 0.06160297, 0.07905955, 0.09454529, 0.1109255, 0.1453527, 0.218534, 0.3386185, 0.4585221, 0.6984589", \
                        "0.02057952, 0.02425283, 0.02674033, 0.02896676, 0.03101079, 0.03286357, 0.0355865, 0.03814456, 0.04285348, 0.04706745, 0.05090285, 0.05650667, 0.06170589, 0.07110773, 0.08779663, 0.1019146, 0.1170183, 0.1494231, 0.2192155, 0.3387279, 0.4586309, 0.6984246", \
                        "0.0238727, 0.02802304, 0.03087681, 0.03339676, 0.03564345, 0.03771881, 0.04081147, 0.04364569, 0.04883246, 0.05350884, 0.05773714, 0.06397323, 0.06963646, 0.07997214, 0.09760209, 0.1107819, 0.1248369, 0.155251, 0.2220541, 0.338671, 0.4587601, 0.6984271", \
                        "0.02716667, 0.03158454, 0.03476745, 0.03759274, 0.04009603, 0.04236606, 0.04569185, 0.04881002, 0.05444619, 0.05952995, 0.06414421, 0.07088478, 0.07708712, 0.08819706, 0.1071336, 0.1205458, 0.1337912, 0.162479, 0.2264208, 0.3394169, 0.4587884, 0.6984987", \
                        "0.03022858, 0.03498526, 0.03845468, 0.04156313, 0.04433715, 0.04677965, 0.05038046, 0.05371138, 0.05978983, 0.06521448, 0.07016544, 0.07742757, 0.08405141, 0.0959583, 0.1162418, 0.1303305, 0.1434932, 0.1707813, 0.2319807, 0.3417137, 0.4588343, 0.6986271", \
                        "0.03737557, 0.04278044, 0.04650998, 0.05009644, 0.05336798, 0.05627426, 0.06058176, 0.06440929, 0.07129027, 0.07745632, 0.08313256, 0.09140544, 0.09892999, 0.1124892, 0.1354391, 0.1514446, 0.1659283, 0.1925275, 0.2483851, 0.3509974, 0.4624284, 0.6988631", \
                        "0.04443459, 0.05025669, 0.05451491, 0.05835583, 0.06181529, 0.06506003, 0.06989056, 0.07428825, 0.08209866, 0.08889655, 0.09511407, 0.1042673, 0.1126142, 0.1275748, 0.152986, 0.1705625, 0.1866501, 0.2153306, 0.2684403, 0.3645048, 0.4707987, 0.6996356", \
                        "0.05165817, 0.05755931, 0.06210215, 0.06643851, 0.07012, 0.0734907, 0.07868502, 0.08352176, 0.09219745, 0.09973705, 0.1064688, 0.1163323, 0.1254402, 0.141632, 0.1692815, 0.1883718, 0.2057155, 0.2368606, 0.2906889, 0.3812335, 0.4826349, 0.7039823", \
                        "0.05819331, 0.06498566, 0.06960359, 0.07404447, 0.07825293, 0.08180136, 0.0871521, 0.0923157, 0.1017223, 0.1100603, 0.1174187, 0.1279561, 0.1376808, 0.155036, 0.1845702, 0.2051837, 0.2236873, 0.2570377, 0.3140086, 0.4005558, 0.4972508, 0.711259", \
                        "0.06614536, 0.07335661, 0.07851069, 0.08300446, 0.08766701, 0.09140429, 0.09686921, 0.1021229, 0.1122549, 0.1212382, 0.1293593, 0.1407762, 0.1511665, 0.169758, 0.2012954, 0.2233649, 0.2434105, 0.2788814, 0.3395753, 0.4249622, 0.5168844, 0.7229461", \
                        "0.07411297, 0.08168363, 0.08676119, 0.09205364, 0.09649926, 0.1007222, 0.1065551, 0.1117716, 0.1223388, 0.1319698, 0.1406982, 0.1531698, 0.1641811, 0.1838915, 0.2172663, 0.240707, 0.2619583, 0.2996604, 0.3640534, 0.4509966, 0.5391023, 0.7373384", \
                        "0.08171719, 0.08930763, 0.09533825, 0.1005835, 0.105376, 0.1095189, 0.1158655, 0.1216116, 0.1321179, 0.1423305, 0.1515601, 0.1649714, 0.1767552, 0.1974716, 0.2327625, 0.2573104, 0.2797143, 0.3195809, 0.3873463, 0.4781196, 0.5631056, 0.754177", \
                        "0.08953041, 0.09774956, 0.1029868, 0.1088235, 0.1132609, 0.1184231, 0.1244023, 0.1309704, 0.1419033, 0.1523785, 0.1621457, 0.1763133, 0.1889251, 0.2108039, 0.2476996, 0.2733657, 0.2969205, 0.3387817, 0.4095893, 0.5042962, 0.5884346, 0.7729904", \
                        "0.09714205, 0.1054775, 0.1112949, 0.1173884, 0.1222712, 0.1268173, 0.1339077, 0.1404916, 0.151555, 0.1621875, 0.1723594, 0.1872432, 0.2006535, 0.2236684, 0.2621672, 0.289032, 0.3133893, 0.357151, 0.4309349, 0.5296641, 0.6148137, 0.793706", \
                        "0.1044726, 0.1137191, 0.1190152, 0.1256551, 0.1303534, 0.1350506, 0.1427329, 0.1487801, 0.1612902, 0.1719852, 0.1823291, 0.1979337, 0.2119859, 0.2362466, 0.2762477, 0.3041777, 0.3295195, 0.3749477, 0.4517024, 0.554287, 0.642044, 0.8159262", \
                        "0.1191563, 0.1290565, 0.135319, 0.1417474, 0.1475477, 0.1524138, 0.1597664, 0.1661257, 0.1800828, 0.1914582, 0.2020336, 0.218565, 0.2337577, 0.2605168, 0.3034291, 0.3334265, 0.3606132, 0.4092603, 0.4917903, 0.6012538, 0.6943913, 0.8640566");
                }
            }
        }
    }
}
