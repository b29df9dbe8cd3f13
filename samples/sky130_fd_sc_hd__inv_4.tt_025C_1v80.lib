library ("pulse_margin_hd__tt_025C_1v80") {
    /* Written by pulse-margin (commit 4f9517f, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_25_26") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26");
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
                cell_rise ("del_1_25_26") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.234607, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.003855988, 0.004304635, 0.00520193, 0.006649039, 0.007372593, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01389842, 0.01641746, 0.01834854, 0.02022567, 0.02115547, 0.02208397, 0.02396076, 0.02699577, 0.02850014, 0.02998298, 0.03292387, 0.03583485, 0.04153393, 0.04712841, 0.05596325, 0.06462362, 0.0817272, 0.09883742, 0.1161587, 0.1442226, 0.1721693, 0.2278366, 0.3386714, 0.5169604, 0.6953446, 1.053419", \
                        "0.01972775, 0.02209314, 0.02396136, 0.02579358, 0.02670323, 0.02761047, 0.0294269, 0.03231856, 0.03373907, 0.03515983, 0.03800001, 0.04083608, 0.04648302, 0.05207153, 0.06094425, 0.06969702, 0.08700874, 0.1042584, 0.1216648, 0.1498482, 0.1778989, 0.2336736, 0.3445557, 0.5228909, 0.701317, 1.05945", \
                        "0.02534914, 0.0283931, 0.03056698, 0.03254192, 0.03345763, 0.03436745, 0.0361803, 0.03907501, 0.04050993, 0.04193737, 0.04476885, 0.04756346, 0.05307199, 0.05855637, 0.06739485, 0.07616157, 0.09352569, 0.1108171, 0.128216, 0.1563644, 0.1844273, 0.2402983, 0.3514074, 0.529834, 0.7082659, 1.066393", \
                        "0.02995388, 0.03367551, 0.03629225, 0.03866312, 0.03977157, 0.04084088, 0.04288749, 0.04590525, 0.04733738, 0.04875889, 0.0515856, 0.05438806, 0.05995401, 0.0654342, 0.07417269, 0.08289824, 0.1002961, 0.1176066, 0.1349771, 0.1630874, 0.1911171, 0.2469703, 0.3581511, 0.5367349, 0.7152231, 1.073332", \
                        "0.03458544, 0.03900729, 0.04209285, 0.04488698, 0.04618564, 0.0474279, 0.04977482, 0.05329008, 0.05493694, 0.05652298, 0.05951752, 0.06232274, 0.06787054, 0.07337109, 0.08215802, 0.0908508, 0.1082029, 0.1255572, 0.1429262, 0.1709681, 0.1989523, 0.2547824, 0.3659641, 0.5446663, 0.7232308, 1.081382", \
                        "0.03876696, 0.04382561, 0.04732827, 0.05048936, 0.05195856, 0.05336365, 0.05600218, 0.05993423, 0.06178023, 0.06355602, 0.06693465, 0.07008764, 0.07585527, 0.08134426, 0.09012896, 0.09885975, 0.1161895, 0.1335392, 0.15093, 0.1789607, 0.2069027, 0.2626739, 0.3738323, 0.5525744, 0.7312224, 1.089441", \
                        "0.04620635, 0.05243478, 0.05664964, 0.06047625, 0.06226135, 0.06395826, 0.06711657, 0.07177487, 0.07396748, 0.07609539, 0.08013603, 0.0839126, 0.09085276, 0.09710738, 0.1061871, 0.1149011, 0.1322486, 0.1495806, 0.1669693, 0.1950185, 0.2229785, 0.278659, 0.3897361, 0.5684753, 0.7471595, 1.105478", \
                        "0.05359921, 0.06100864, 0.06600973, 0.07051725, 0.07262402, 0.07462177, 0.0783726, 0.08387915, 0.08644091, 0.08889316, 0.09355107, 0.09793346, 0.106059, 0.1133806, 0.1239683, 0.1334583, 0.1508454, 0.1681496, 0.1855246, 0.2135711, 0.241537, 0.2972579, 0.40824, 0.5869347, 0.7656063, 1.123912", \
                        "0.06018884, 0.06862568, 0.07431749, 0.07945717, 0.08184641, 0.08412354, 0.08840709, 0.09470443, 0.09763645, 0.1004396, 0.1057474, 0.1106747, 0.1197378, 0.1280693, 0.1400501, 0.1507432, 0.1695421, 0.1868162, 0.2041491, 0.2321744, 0.2601257, 0.3158747, 0.4268621, 0.6054783, 0.7841214, 1.142382", \
                        "0.06629688, 0.07560321, 0.08194539, 0.08761419, 0.09025354, 0.0928039, 0.09756118, 0.1045899, 0.1078697, 0.11099, 0.1169149, 0.1224078, 0.1324529, 0.1415523, 0.154871, 0.1667027, 0.1874269, 0.2055492, 0.2228532, 0.2508184, 0.2787709, 0.3345086, 0.4455451, 0.6240972, 0.8027218, 1.160904", \
                        "0.07206163, 0.08214758, 0.08904632, 0.09522007, 0.09812532, 0.1008876, 0.1060785, 0.1137646, 0.1173562, 0.1207754, 0.1272824, 0.1333004, 0.1443151, 0.1542509, 0.1686489, 0.1816208, 0.204182, 0.2238458, 0.2416039, 0.2695248, 0.2974341, 0.3531568, 0.4642245, 0.6427815, 0.8213477, 1.179456", \
                        "0.0846855, 0.09619612, 0.1041836, 0.1113791, 0.1147593, 0.1179545, 0.1240103, 0.1330392, 0.1372235, 0.1412505, 0.148942, 0.1560758, 0.1691126, 0.1808443, 0.1977897, 0.2128911, 0.2394928, 0.2624227, 0.2830099, 0.3128142, 0.3406372, 0.3962635, 0.5073257, 0.6859446, 0.8644577, 1.222384", \
                        "0.09674331, 0.109401, 0.1183302, 0.126343, 0.1300755, 0.1336744, 0.1404281, 0.1505325, 0.1552499, 0.1597991, 0.1684795, 0.1765605, 0.1913706, 0.2047087, 0.2240221, 0.2412186, 0.2712039, 0.2973627, 0.3205701, 0.3539933, 0.3839274, 0.4395116, 0.5505007, 0.7291173, 0.9076355, 1.265445", \
                        "0.1084864, 0.1220833, 0.1318572, 0.1406272, 0.1447074, 0.1485688, 0.155924, 0.1669667, 0.1721378, 0.1770637, 0.1866196, 0.1955311, 0.2118783, 0.2266331, 0.2481504, 0.26717, 0.3004854, 0.3294174, 0.3552151, 0.3920796, 0.4249368, 0.4828757, 0.5937143, 0.7723269, 0.9508839, 1.308606", \
                        "0.1201405, 0.1342667, 0.1448797, 0.1540654, 0.1587612, 0.162937, 0.1707123, 0.1825979, 0.1881734, 0.1935342, 0.2036997, 0.2133617, 0.2311419, 0.2471334, 0.2706298, 0.2914042, 0.327774, 0.3593553, 0.3874597, 0.4277357, 0.4633839, 0.5259373, 0.6370188, 0.8155671, 0.9941153, 1.351838", \
                        "0.1327905, 0.1479936, 0.1597056, 0.1694414, 0.1748973, 0.1783818, 0.1871541, 0.1999501, 0.2058336, 0.2116236, 0.2226077, 0.2329919, 0.252134, 0.2694855, 0.2949029, 0.3176156, 0.3572816, 0.3916828, 0.4223571, 0.4662445, 0.5051358, 0.5728009, 0.6870607, 0.8654969, 1.043971, 1.401676", \
                        "0.1452308, 0.1612342, 0.1730954, 0.1839857, 0.1890163, 0.1940433, 0.2031799, 0.2160868, 0.2230158, 0.2289391, 0.2408461, 0.2517103, 0.2721801, 0.2907252, 0.3179544, 0.3423979, 0.3851556, 0.422089, 0.455314, 0.5025395, 0.544462, 0.6171927, 0.7371453, 0.9154188, 1.093872, 1.451507", \
                        "0.1514474, 0.1682739, 0.180131, 0.191335, 0.1965484, 0.2012206, 0.210747, 0.2247012, 0.2309992, 0.2375675, 0.2496021, 0.2610302, 0.2818113, 0.301015, 0.3291, 0.3543608, 0.3985574, 0.436741, 0.4711193, 0.5199808, 0.5633449, 0.6385723, 0.7622255, 0.9404019, 1.118846, 1.476434", \
                        "0.157541, 0.174764, 0.1867448, 0.1982584, 0.2034956, 0.2088915, 0.2185319, 0.2332092, 0.2389451, 0.245528, 0.2577636, 0.2699743, 0.2915986, 0.3111266, 0.3400092, 0.3660731, 0.4116373, 0.451054, 0.4864563, 0.5369847, 0.5817585, 0.6594896, 0.7869069, 0.9654139, 1.143848, 1.501369", \
                        "0.1697894, 0.1875043, 0.2007119, 0.212163, 0.2176402, 0.2232432, 0.2333177, 0.2479288, 0.2554641, 0.2628187, 0.2746519, 0.28725, 0.3101723, 0.3308888, 0.361272, 0.3886339, 0.4369382, 0.4787513, 0.5161795, 0.5699277, 0.6174459, 0.6999444, 0.8345742, 1.015494, 1.193796, 1.551277", \
                        "0.1818101, 0.2001463, 0.2140727, 0.2264101, 0.2317985, 0.2381432, 0.2474977, 0.26312, 0.2710553, 0.2774049, 0.2909564, 0.3041074, 0.328144, 0.3501372, 0.3818072, 0.4104504, 0.4612248, 0.5053546, 0.544771, 0.6016079, 0.6516119, 0.7387159, 0.8803821, 1.065624, 1.243788, 1.601166", \
                        "0.1876098, 0.2064102, 0.220337, 0.2331022, 0.2394292, 0.2448763, 0.254756, 0.2710925, 0.2781799, 0.2868198, 0.2991186, 0.3129834, 0.3369612, 0.3595496, 0.391861, 0.4211079, 0.4730814, 0.5183083, 0.5586786, 0.6169664, 0.668219, 0.7575494, 0.9027109, 1.09069, 1.268793, 1.626132", \
                        "0.1935694, 0.2126599, 0.2266705, 0.2397629, 0.245372, 0.2517993, 0.2621341, 0.2780537, 0.2863198, 0.2934696, 0.307203, 0.3206471, 0.3460109, 0.3686781, 0.4017978, 0.4316106, 0.4847597, 0.5310471, 0.5723451, 0.631965, 0.6845425, 0.7760194, 0.9246643, 1.11578, 1.293831, 1.651076", \
                        "0.2054612, 0.2249626, 0.2394432, 0.2529575, 0.2591841, 0.2649662, 0.2761103, 0.2927406, 0.3007148, 0.3083914, 0.3231232, 0.3373331, 0.362608, 0.3856296, 0.4212732, 0.4522034, 0.5076786, 0.5559522, 0.5990064, 0.6612358, 0.7164288, 0.8121114, 0.9674934, 1.165986, 1.343921, 1.701052", \
                        "0.2171723, 0.2371852, 0.2520247, 0.2660171, 0.2723604, 0.2787837, 0.2905178, 0.307116, 0.3167567, 0.3229898, 0.3387722, 0.3540107, 0.3791459, 0.4029016, 0.4403212, 0.4723171, 0.5299976, 0.5802, 0.6249154, 0.689635, 0.747298, 0.8470429, 1.009064, 1.215542, 1.394084, 1.751073");
                }
                cell_fall ("del_1_25_26") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.234607, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.003855988, 0.004304635, 0.00520193, 0.006649039, 0.007372593, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.008967914, 0.01013797, 0.01095017, 0.01170615, 0.01209197, 0.01248583, 0.01328928, 0.01459202, 0.01523728, 0.01588715, 0.01718068, 0.01844132, 0.02091339, 0.02332522, 0.02712193, 0.03084447, 0.03819346, 0.04555773, 0.05309261, 0.065379, 0.07760233, 0.1018933, 0.1502085, 0.2279394, 0.3057503, 0.4620721", \
                        "0.01158073, 0.013419, 0.01470683, 0.01582974, 0.01635718, 0.01686904, 0.01787201, 0.01939956, 0.0201162, 0.02080097, 0.02205833, 0.02328819, 0.02571007, 0.02808126, 0.03187418, 0.03563147, 0.04303314, 0.05043328, 0.05795452, 0.07020967, 0.08241449, 0.1067181, 0.1551138, 0.232896, 0.3107065, 0.4669947", \
                        "0.01321774, 0.01560136, 0.01729319, 0.01878706, 0.0194791, 0.02014555, 0.02143864, 0.02339526, 0.02431107, 0.0251919, 0.0268541, 0.02840083, 0.03123182, 0.03379015, 0.03756265, 0.0412922, 0.04872267, 0.05618528, 0.06372839, 0.07595266, 0.08811378, 0.1123763, 0.1607212, 0.2385413, 0.3164114, 0.4727572", \
                        "0.01441229, 0.01723477, 0.01917732, 0.02098039, 0.0218242, 0.02262579, 0.02413764, 0.02641905, 0.02749714, 0.0285355, 0.03049961, 0.03233475, 0.03569798, 0.03873086, 0.04311975, 0.04703922, 0.05445403, 0.06191212, 0.06947193, 0.08172208, 0.09390171, 0.1181256, 0.1664109, 0.2441887, 0.3220542, 0.4784305", \
                        "0.01525421, 0.01856166, 0.020857, 0.02291303, 0.02388331, 0.02483517, 0.02662399, 0.02925837, 0.03047638, 0.03165257, 0.033905, 0.03602682, 0.03992099, 0.04343434, 0.04852328, 0.05307421, 0.06111622, 0.06855438, 0.07610219, 0.08834914, 0.1005387, 0.1247963, 0.1730384, 0.2507601, 0.3285864, 0.4849651", \
                        "0.01569375, 0.01943757, 0.02204556, 0.02438494, 0.02548429, 0.02654287, 0.02857193, 0.03156676, 0.03295407, 0.03427799, 0.03677266, 0.03911669, 0.04347599, 0.04743085, 0.05314196, 0.05825874, 0.06727567, 0.07524003, 0.08275926, 0.09498536, 0.1071748, 0.1314469, 0.1797013, 0.25736, 0.3351515, 0.4914925", \
                        "0.0157914, 0.02032831, 0.02347631, 0.02630797, 0.02762839, 0.02891324, 0.03135268, 0.03498334, 0.03668321, 0.03830331, 0.04133562, 0.04415167, 0.04928966, 0.0539619, 0.06080893, 0.06693828, 0.07768422, 0.0871449, 0.09575255, 0.1083421, 0.1204807, 0.1447271, 0.1930282, 0.2706639, 0.3483866, 0.5046115", \
                        "0.01504517, 0.02039179, 0.02411638, 0.02743529, 0.0289949, 0.03049159, 0.03336, 0.03762002, 0.03960649, 0.04150892, 0.04509705, 0.04844799, 0.05450695, 0.05996106, 0.06786282, 0.07500439, 0.08757204, 0.09852212, 0.1084795, 0.1229361, 0.1359199, 0.1600889, 0.2083534, 0.2860369, 0.3637362, 0.5198369", \
                        "0.01368855, 0.0197965, 0.02403365, 0.02781857, 0.02959439, 0.03129484, 0.03451735, 0.03933417, 0.04159026, 0.04374638, 0.04780982, 0.05159722, 0.05852515, 0.06473248, 0.07366531, 0.08167763, 0.09585617, 0.1082356, 0.1193682, 0.1355682, 0.150034, 0.1755476, 0.2236973, 0.3013765, 0.3791143, 0.5351424", \
                        "0.01193102, 0.01874307, 0.02345438, 0.02766534, 0.02962539, 0.03150944, 0.03508481, 0.04039992, 0.04288716, 0.04526608, 0.04978685, 0.05398293, 0.06164131, 0.06856157, 0.0784814, 0.08735311, 0.1029742, 0.1166534, 0.1289599, 0.1466978, 0.1626069, 0.1905168, 0.2390955, 0.3167134, 0.3944646, 0.5505", \
                        "0.009842769, 0.01732798, 0.02246405, 0.02710939, 0.02925005, 0.0313058, 0.03519796, 0.0409758, 0.04368037, 0.04627953, 0.05117697, 0.05576635, 0.0641321, 0.07165406, 0.08254106, 0.09220137, 0.1091967, 0.1240711, 0.1374638, 0.1567409, 0.1739071, 0.2040994, 0.2545459, 0.3320594, 0.4097929, 0.5658933", \
                        "0.004222092, 0.01309747, 0.01917842, 0.02460721, 0.02714183, 0.02958407, 0.03419164, 0.04095634, 0.04411216, 0.04714347, 0.05287366, 0.05823693, 0.06803635, 0.07690375, 0.08965501, 0.1010549, 0.1209815, 0.1383921, 0.1540389, 0.1765301, 0.1965294, 0.23146, 0.2892466, 0.3675756, 0.445172, 0.6012688", \
                        "-0.002079791, 0.007910632, 0.01479892, 0.02099102, 0.02386758, 0.02660877, 0.03181627, 0.03954886, 0.0431104, 0.04656186, 0.05301638, 0.05906527, 0.07016664, 0.0801445, 0.09466604, 0.1075455, 0.1301665, 0.149794, 0.1675102, 0.192917, 0.2154729, 0.2548239, 0.319601, 0.4033045, 0.4806724, 0.6366124", \
                        "-0.008840737, 0.002180993, 0.009730841, 0.01658048, 0.01977357, 0.02282114, 0.02858908, 0.03708607, 0.04106512, 0.04489091, 0.05203782, 0.05874044, 0.07094259, 0.082048, 0.09806037, 0.1124003, 0.1373997, 0.1591688, 0.1787053, 0.2068042, 0.2317456, 0.2751523, 0.3463868, 0.4381279, 0.5163113, 0.6720141", \
                        "-0.01588288, -0.003942806, 0.00419057, 0.01157908, 0.01502018, 0.01838486, 0.02468408, 0.03393994, 0.03821544, 0.04237183, 0.05022168, 0.05751651, 0.07086044, 0.08286344, 0.1003069, 0.1159042, 0.143218, 0.1669347, 0.1882198, 0.2187706, 0.2459144, 0.2931487, 0.3704855, 0.4697846, 0.5521297, 0.7075001", \
                        "-0.02423606, -0.01140059, -0.002570197, 0.005318916, 0.009076972, 0.01263236, 0.01945852, 0.02959323, 0.03429148, 0.03877084, 0.0472483, 0.05517795, 0.06970131, 0.08279002, 0.1017175, 0.1187286, 0.1484536, 0.1742582, 0.1974293, 0.2307168, 0.2602337, 0.3116269, 0.3956018, 0.5031526, 0.5920579, 0.7484869", \
                        "-0.03276343, -0.01916921, -0.009742938, -0.001272405, 0.002675852, 0.006487562, 0.01379351, 0.02462065, 0.02966502, 0.03449366, 0.0436715, 0.05209669, 0.06771843, 0.08183658, 0.1021629, 0.120514, 0.152416, 0.1803157, 0.2051785, 0.2410264, 0.2727326, 0.328025, 0.4182948, 0.5336005, 0.6287514, 0.7896128", \
                        "-0.03708105, -0.02313528, -0.01342763, -0.004707534, -0.0006163506, 0.003292481, 0.01077407, 0.02192385, 0.02717121, 0.03217585, 0.04163542, 0.05037856, 0.0664868, 0.08104526, 0.1021003, 0.1210106, 0.1540236, 0.1828949, 0.2086, 0.2456697, 0.2784607, 0.3356103, 0.4288924, 0.5479305, 0.646177, 0.8102347", \
                        "-0.04143478, -0.02715262, -0.0171906, -0.008201304, -0.003997716, 0.00004108759, 0.007680493, 0.01916115, 0.02454898, 0.02969661, 0.03946109, 0.04852289, 0.06509365, 0.08013272, 0.1018982, 0.1213068, 0.1554177, 0.1851972, 0.2117366, 0.2499208, 0.2838336, 0.342803, 0.4390093, 0.5617315, 0.6629691, 0.830912", \
                        "-0.05024928, -0.03533748, -0.02490028, -0.0154522, -0.0110113, -0.006748176, 0.001320384, 0.01337248, 0.01902413, 0.02447664, 0.03475934, 0.04437864, 0.06190002, 0.07780131, 0.1008024, 0.1213372, 0.1575953, 0.189073, 0.2172664, 0.257639, 0.293668, 0.3560946, 0.4580648, 0.5879623, 0.6948259, 0.8718453", \
                        "-0.05919733, -0.04369692, -0.0328112, -0.02292128, -0.01829185, -0.01381116, -0.005312227, 0.007259643, 0.01317991, 0.01888028, 0.02969068, 0.03977047, 0.05827339, 0.07489674, 0.09912818, 0.1208863, 0.1589921, 0.1921916, 0.2218669, 0.2644697, 0.302435, 0.3682197, 0.4757023, 0.6123971, 0.7247165, 0.910483", \
                        "-0.0637243, -0.04793496, -0.0368387, -0.0267505, -0.02201156, -0.01742975, -0.008734008, 0.004118608, 0.01016607, 0.01596704, 0.02702164, 0.03733001, 0.05627915, 0.0733062, 0.09814906, 0.1204144, 0.1594337, 0.1934876, 0.2238584, 0.2675824, 0.3063644, 0.3739175, 0.4840039, 0.6240393, 0.7390217, 0.9290297", \
                        "-0.0682745, -0.05221079, -0.04091205, -0.03062079, -0.02577385, -0.02109636, -0.01221852, 0.0009307838, 0.007101432, 0.01299101, 0.02427328, 0.03481339, 0.05424432, 0.0716368, 0.09706023, 0.1198135, 0.1597159, 0.1945906, 0.2256684, 0.2704903, 0.310097, 0.3793394, 0.4920022, 0.6353202, 0.7529224, 0.9471381", \
                        "-0.0775112, -0.06081034, -0.04914888, -0.03848308, -0.03345151, -0.02860065, -0.0193574, -0.005626584, 0.0007592105, 0.006909901, 0.01856988, 0.02961127, 0.04983695, 0.06804036, 0.09446303, 0.1182734, 0.159892, 0.196362, 0.2288407, 0.2756952, 0.3170515, 0.3894362, 0.5072313, 0.656915, 0.7797123, 0.9821957", \
                        "-0.08684852, -0.06962252, -0.05746772, -0.04651968, -0.04130549, -0.03628177, -0.02669999, -0.01241803, -0.005790386, 0.0005894438, 0.01269324, 0.02406352, 0.04509694, 0.06405757, 0.09149593, 0.116202, 0.1596523, 0.1974696, 0.231436, 0.2801573, 0.3233483, 0.3987034, 0.5214335, 0.6772858, 0.8051213, 1.015618");
                }
                rise_transition ("del_1_25_26") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.234607, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.003855988, 0.004304635, 0.00520193, 0.006649039, 0.007372593, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007347977, 0.01031242, 0.01268568, 0.01506822, 0.01625246, 0.01742978, 0.01975993, 0.02349719, 0.02537127, 0.02724861, 0.03101192, 0.0347851, 0.0423544, 0.04994571, 0.06221658, 0.07450601, 0.09908189, 0.1236029, 0.1480478, 0.1874329, 0.2268573, 0.3057808, 0.4637848, 0.7187316, 0.9736223, 1.482913", \
                        "0.008240647, 0.0108602, 0.01303179, 0.01526087, 0.01638026, 0.01749891, 0.0197387, 0.02343938, 0.02532373, 0.02721084, 0.03098946, 0.03477377, 0.04235832, 0.04996153, 0.06224856, 0.07454739, 0.09913424, 0.1236634, 0.1481059, 0.1874702, 0.2268756, 0.305777, 0.4637815, 0.7187317, 0.9736216, 1.48291", \
                        "0.01096689, 0.01322084, 0.01510077, 0.01706336, 0.01805519, 0.01904875, 0.02104463, 0.02433817, 0.02603541, 0.02775852, 0.03127501, 0.03487428, 0.04228506, 0.04990023, 0.06219616, 0.07450282, 0.09911655, 0.1236698, 0.1481312, 0.1875143, 0.2269268, 0.3058214, 0.4637864, 0.7187255, 0.9736181, 1.482908", \
                        "0.01362187, 0.01624534, 0.0180585, 0.01981657, 0.02070215, 0.02159088, 0.0233706, 0.02633704, 0.02787743, 0.0294503, 0.03268494, 0.0360276, 0.04296098, 0.05014714, 0.06213959, 0.07444062, 0.0990529, 0.1236232, 0.1481072, 0.1875175, 0.2269466, 0.3058565, 0.4638175, 0.7187276, 0.9736123, 1.482904", \
                        "0.01643187, 0.01940523, 0.02148685, 0.0234318, 0.02433493, 0.02516549, 0.0267794, 0.02943433, 0.0308186, 0.03223994, 0.0351891, 0.03826035, 0.04469044, 0.05143952, 0.06280132, 0.07458867, 0.09898132, 0.1235461, 0.1480403, 0.1874847, 0.226937, 0.305873, 0.4638488, 0.7187473, 0.9736158, 1.482898", \
                        "0.01899434, 0.0223213, 0.02461759, 0.02673886, 0.02772925, 0.02868544, 0.03046445, 0.03303779, 0.03431512, 0.03562035, 0.03831835, 0.04114345, 0.04712557, 0.05346494, 0.06424162, 0.07552355, 0.09907513, 0.1234741, 0.147964, 0.1874219, 0.226902, 0.3058687, 0.4638681, 0.7187689, 0.9736291, 1.482894", \
                        "0.02359059, 0.02754321, 0.03028682, 0.03276756, 0.0339156, 0.03502191, 0.03710327, 0.04015968, 0.0415968, 0.04298714, 0.04564489, 0.0481486, 0.05339957, 0.0590148, 0.06873556, 0.07907323, 0.1010376, 0.1241333, 0.1479228, 0.1872681, 0.2267679, 0.3058148, 0.4638754, 0.7187998, 0.9736582, 1.48291", \
                        "0.02838003, 0.03300292, 0.0361769, 0.03903473, 0.04035627, 0.04163508, 0.04401592, 0.04752718, 0.04917549, 0.05076933, 0.05378214, 0.0566254, 0.06194985, 0.06700544, 0.07570782, 0.08508722, 0.1053728, 0.1270446, 0.1496289, 0.1874442, 0.2265824, 0.3056664, 0.4638453, 0.7188131, 0.9736814, 1.482936", \
                        "0.03278803, 0.03801979, 0.0415995, 0.04482191, 0.04631387, 0.04773695, 0.05039746, 0.05431909, 0.05615759, 0.05792926, 0.06127343, 0.06444796, 0.07027973, 0.07570144, 0.08389842, 0.09248993, 0.1112623, 0.1316212, 0.1530539, 0.1892862, 0.2270555, 0.3054758, 0.4637742, 0.7188071, 0.973692, 1.482958", \
                        "0.03683443, 0.04267111, 0.04662451, 0.05020739, 0.05186513, 0.05343049, 0.05639047, 0.06068736, 0.06269322, 0.06463704, 0.06829467, 0.07176251, 0.07813146, 0.0839531, 0.09264888, 0.1007989, 0.1182872, 0.1374358, 0.1577856, 0.1924974, 0.2289801, 0.305407, 0.4636237, 0.7187864, 0.973692, 1.482973", \
                        "0.04062863, 0.04699357, 0.05133651, 0.0552688, 0.05705917, 0.05877459, 0.06198736, 0.06671524, 0.06888484, 0.07099724, 0.07494025, 0.07868351, 0.08555585, 0.09181548, 0.1010462, 0.1095799, 0.1261645, 0.1442037, 0.1635509, 0.1968216, 0.2320435, 0.3064247, 0.4634325, 0.7187542, 0.9736834, 1.482983", \
                        "0.04840751, 0.05594112, 0.06112768, 0.06578714, 0.06791226, 0.06998964, 0.07382792, 0.0794014, 0.08200842, 0.08450192, 0.08914731, 0.09349418, 0.1014434, 0.1086722, 0.1191974, 0.1287535, 0.1460872, 0.1624326, 0.1797596, 0.2099935, 0.242528, 0.3123426, 0.4633064, 0.7184814, 0.9736382, 1.482983", \
                        "0.05511694, 0.06373803, 0.06966657, 0.07505125, 0.07753719, 0.07988406, 0.08433412, 0.09076973, 0.09378554, 0.09666638, 0.1019778, 0.1069395, 0.1160074, 0.1241698, 0.1359084, 0.1465211, 0.1654725, 0.1825711, 0.1987453, 0.2264708, 0.2565663, 0.3221561, 0.46661, 0.7180137, 0.9734408, 1.482962", \
                        "0.0611979, 0.07066333, 0.07728362, 0.08328817, 0.08605482, 0.08876102, 0.09375195, 0.101002, 0.1043896, 0.1076948, 0.1136707, 0.1192864, 0.129404, 0.1385779, 0.1514751, 0.1631913, 0.1838124, 0.2020662, 0.2190334, 0.2452163, 0.2732173, 0.3348854, 0.4730816, 0.7177343, 0.973035, 1.482923", \
                        "0.06668123, 0.07728126, 0.08425384, 0.09123551, 0.09388163, 0.0968139, 0.1024367, 0.1103809, 0.1141178, 0.1177151, 0.1245099, 0.1306732, 0.1418892, 0.1519897, 0.1661261, 0.1788987, 0.2012126, 0.2207207, 0.2386497, 0.2652924, 0.291784, 0.3499043, 0.4821882, 0.7198753, 0.9725272, 1.482807", \
                        "0.07343014, 0.08452255, 0.09142547, 0.09919, 0.1015772, 0.1061095, 0.1116841, 0.1202926, 0.1245295, 0.1284538, 0.1358947, 0.1427635, 0.155224, 0.1664482, 0.1820912, 0.1959883, 0.2201792, 0.241295, 0.2603573, 0.288563, 0.3146645, 0.3694759, 0.4952953, 0.7251614, 0.9722612, 1.482452", \
                        "0.07993287, 0.09173351, 0.09975226, 0.1072036, 0.1107587, 0.1138741, 0.1201587, 0.1303236, 0.1340075, 0.1385478, 0.1463638, 0.15408, 0.1676359, 0.1798911, 0.1970329, 0.2121099, 0.2382079, 0.2609431, 0.2810775, 0.3108664, 0.3382275, 0.3909138, 0.5107374, 0.7330656, 0.9745444, 1.481949", \
                        "0.0830111, 0.0944233, 0.1031682, 0.11078, 0.1143802, 0.1182759, 0.1245549, 0.1341681, 0.1390574, 0.1431247, 0.1515044, 0.1591925, 0.1736802, 0.1862914, 0.204203, 0.2197978, 0.2468981, 0.2703857, 0.2911726, 0.3217563, 0.3497025, 0.4021433, 0.5192159, 0.7378938, 0.976588, 1.481662", \
                        "0.0862026, 0.09781246, 0.1070542, 0.114802, 0.1186385, 0.1217799, 0.1284261, 0.1379079, 0.1438883, 0.1482874, 0.1570748, 0.1644566, 0.1791203, 0.1925057, 0.2111477, 0.2272844, 0.2553924, 0.2796482, 0.3011445, 0.3324519, 0.3609908, 0.4136091, 0.5281411, 0.743235, 0.9791356, 1.481359", \
                        "0.09219237, 0.1045955, 0.1131888, 0.1222878, 0.1262998, 0.1296248, 0.1366171, 0.1476289, 0.151974, 0.1560757, 0.1666896, 0.1748093, 0.1902301, 0.2043749, 0.2243816, 0.242002, 0.2719117, 0.2976459, 0.3204243, 0.3532434, 0.3830815, 0.4371321, 0.5471892, 0.7553101, 0.985758, 1.480718", \
                        "0.0982898, 0.1111249, 0.119687, 0.1286092, 0.1333298, 0.1360585, 0.1449627, 0.1559147, 0.1603841, 0.1664683, 0.1760872, 0.1846535, 0.2009133, 0.2155313, 0.2370471, 0.2559273, 0.2877594, 0.3149411, 0.3390007, 0.3733045, 0.404557, 0.4605671, 0.5676916, 0.7690673, 0.9942216, 1.481152", \
                        "0.1016421, 0.1143446, 0.1234177, 0.132206, 0.1357749, 0.1401006, 0.1486811, 0.1592628, 0.1652065, 0.1685636, 0.1804545, 0.188675, 0.2060504, 0.2209436, 0.2431601, 0.2626204, 0.2953937, 0.323342, 0.3480596, 0.3831061, 0.4150488, 0.4720134, 0.5783817, 0.7765147, 0.9990883, 1.482108", \
                        "0.1046082, 0.1175011, 0.1269528, 0.1357273, 0.1406466, 0.143717, 0.1520834, 0.1638624, 0.1684743, 0.1741047, 0.1847245, 0.1940224, 0.2106777, 0.226442, 0.2491237, 0.2691685, 0.3028954, 0.3316042, 0.356971, 0.3928537, 0.4254132, 0.4833385, 0.5893151, 0.7842974, 1.004332, 1.483506", \
                        "0.1103795, 0.1239355, 0.1335542, 0.1426217, 0.1470705, 0.1516018, 0.1596427, 0.171569, 0.1771435, 0.182623, 0.1930148, 0.2024218, 0.2211578, 0.2383763, 0.2607023, 0.2819145, 0.317464, 0.347652, 0.3743465, 0.4119013, 0.4456612, 0.5056021, 0.611805, 0.800896, 1.015885, 1.487429", \
                        "0.1162948, 0.1302332, 0.1401361, 0.1493185, 0.1540427, 0.1580027, 0.1660209, 0.179224, 0.1829754, 0.1910095, 0.2009959, 0.2101248, 0.2309876, 0.24903, 0.2717813, 0.2941832, 0.3314522, 0.3630572, 0.3911623, 0.4304387, 0.4653216, 0.5274235, 0.6349284, 0.8186642, 1.028733, 1.49269");
                }
                fall_transition ("del_1_25_26") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.234607, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.003855988, 0.004304635, 0.00520193, 0.006649039, 0.007372593, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003510475, 0.004475705, 0.005289224, 0.006128391, 0.006560509, 0.007000347, 0.007895338, 0.009394324, 0.01016193, 0.01092956, 0.01246495, 0.01400016, 0.0170677, 0.02012804, 0.0250561, 0.02998169, 0.03983301, 0.04969234, 0.05956516, 0.07549603, 0.0914203, 0.1232557, 0.1868995, 0.2895227, 0.3921564, 0.5975033", \
                        "0.00552748, 0.00679341, 0.007670894, 0.008476423, 0.008864936, 0.009213978, 0.009916387, 0.01110998, 0.01172381, 0.01234778, 0.01362714, 0.01493616, 0.01763675, 0.02043043, 0.02509535, 0.02994091, 0.03982949, 0.0496927, 0.05956517, 0.07549546, 0.09141944, 0.1232553, 0.1869018, 0.2895262, 0.3921579, 0.5974998", \
                        "0.007357391, 0.008913231, 0.01001214, 0.01098534, 0.01145101, 0.01191135, 0.01281867, 0.01421618, 0.01486816, 0.01549518, 0.01663415, 0.01773259, 0.02003372, 0.02245956, 0.02658698, 0.03091649, 0.04006738, 0.04964794, 0.05953943, 0.07549567, 0.09142011, 0.1232549, 0.1869003, 0.2895259, 0.3921605, 0.5975049", \
                        "0.009059553, 0.01088852, 0.01216157, 0.01329745, 0.01383092, 0.01434889, 0.01536045, 0.01693823, 0.01768823, 0.01841607, 0.01978083, 0.02104503, 0.02337773, 0.02550882, 0.02917055, 0.0330818, 0.04147595, 0.05043898, 0.05979844, 0.07542842, 0.09140451, 0.1232559, 0.1868999, 0.2895244, 0.3921594, 0.5975072", \
                        "0.01089847, 0.01301936, 0.0144995, 0.01580042, 0.01640899, 0.01699327, 0.01813181, 0.01985547, 0.02067378, 0.02147432, 0.02300938, 0.02446166, 0.02711246, 0.02950563, 0.0329828, 0.03647689, 0.04410543, 0.05240128, 0.06118752, 0.07603545, 0.09143997, 0.1232354, 0.1869006, 0.2895234, 0.3921577, 0.5975064", \
                        "0.01264909, 0.01505055, 0.01670867, 0.01817011, 0.01884497, 0.01950055, 0.02074567, 0.0226363, 0.0235259, 0.02439033, 0.026034, 0.0276032, 0.03053547, 0.0332039, 0.03703229, 0.04050494, 0.04747015, 0.05515359, 0.06340785, 0.07751703, 0.0922959, 0.1231847, 0.1868997, 0.2895234, 0.3921566, 0.5975047", \
                        "0.01597987, 0.0188635, 0.0208577, 0.02261535, 0.02343064, 0.02419787, 0.02566277, 0.02783729, 0.02885586, 0.0298499, 0.0317396, 0.03351995, 0.03682396, 0.03988337, 0.04439335, 0.04840873, 0.05558442, 0.06229069, 0.06956454, 0.08230705, 0.09594804, 0.1248534, 0.1867959, 0.2895252, 0.3921564, 0.5975018", \
                        "0.01963027, 0.02299782, 0.02531468, 0.02737832, 0.02832261, 0.02922989, 0.03091948, 0.03341959, 0.03458533, 0.03570934, 0.03782887, 0.03983426, 0.04357854, 0.04698889, 0.05202087, 0.05660927, 0.06472834, 0.07192303, 0.07858252, 0.08992812, 0.1023034, 0.1292305, 0.1878792, 0.2894689, 0.3921583, 0.5975006", \
                        "0.02312344, 0.02694857, 0.02948649, 0.03181619, 0.03288711, 0.03391888, 0.03585407, 0.03865949, 0.03994962, 0.04119582, 0.04355472, 0.04578593, 0.04987383, 0.05365113, 0.05918369, 0.06420396, 0.07317455, 0.08105612, 0.08826959, 0.09906425, 0.1103417, 0.135297, 0.1910469, 0.2893877, 0.3921246, 0.5975013", \
                        "0.02651108, 0.03069299, 0.03350794, 0.03600726, 0.03719703, 0.03834115, 0.04048881, 0.04362676, 0.04505387, 0.04642177, 0.04898119, 0.05139454, 0.05588307, 0.05994245, 0.06596998, 0.07139785, 0.08107961, 0.08965795, 0.09739577, 0.1088696, 0.1195503, 0.1427356, 0.1957968, 0.2906765, 0.3919964, 0.5975034", \
                        "0.02981388, 0.03429199, 0.03736647, 0.04005392, 0.04132744, 0.04255067, 0.04489215, 0.04832279, 0.049897, 0.0513935, 0.05419124, 0.05678133, 0.06156852, 0.06599634, 0.07240979, 0.07826518, 0.08862081, 0.09778017, 0.1060898, 0.1182026, 0.129411, 0.1512311, 0.2016093, 0.2933251, 0.3921269, 0.5974945", \
                        "0.03716131, 0.04231128, 0.04578477, 0.04884202, 0.05031002, 0.05172928, 0.05444038, 0.05844009, 0.06028468, 0.06205316, 0.06534682, 0.06840193, 0.0739516, 0.07897699, 0.08636688, 0.0930389, 0.1049104, 0.1153014, 0.1247216, 0.1384468, 0.15087, 0.1734497, 0.2184533, 0.30357, 0.396793, 0.5972332", \
                        "0.04417942, 0.04989101, 0.05382761, 0.05725116, 0.05883789, 0.06038569, 0.06337395, 0.06785713, 0.06997318, 0.0719283, 0.07566426, 0.07913164, 0.08538475, 0.09107913, 0.0992587, 0.1067211, 0.1199324, 0.1315516, 0.1419625, 0.1571468, 0.1708417, 0.1953042, 0.2389072, 0.3176732, 0.4061468, 0.5985782", \
                        "0.0508891, 0.0571193, 0.06143286, 0.06520124, 0.06697145, 0.06869642, 0.07193365, 0.07679549, 0.07907063, 0.08123641, 0.08541207, 0.08920872, 0.09619411, 0.1024006, 0.1114323, 0.1195668, 0.1340829, 0.1467447, 0.1581488, 0.1746741, 0.1895717, 0.2160003, 0.2616322, 0.3348997, 0.4188637, 0.6037995", \
                        "0.05729958, 0.06403171, 0.06875071, 0.07282503, 0.07478685, 0.07658868, 0.08013691, 0.08540479, 0.0878707, 0.09018242, 0.09461282, 0.09878758, 0.1063154, 0.1131666, 0.1229902, 0.1317806, 0.1473934, 0.1611745, 0.1734516, 0.1913015, 0.2073001, 0.2356973, 0.2839903, 0.3545571, 0.4340829, 0.6121845", \
                        "0.06436565, 0.0716354, 0.07678845, 0.08129465, 0.08330737, 0.08538288, 0.08924232, 0.09495804, 0.09760919, 0.1001351, 0.1048733, 0.1093522, 0.1175871, 0.124981, 0.1356727, 0.1451837, 0.1621159, 0.1769654, 0.1902934, 0.2094554, 0.2267292, 0.2572234, 0.3086653, 0.3794759, 0.4543969, 0.62502", \
                        "0.07109089, 0.07890186, 0.08449445, 0.0893734, 0.09162212, 0.09376556, 0.09784147, 0.1040621, 0.106958, 0.1097147, 0.1147404, 0.1195672, 0.1283345, 0.1362905, 0.1478121, 0.1579429, 0.1761547, 0.1919943, 0.2063186, 0.2268124, 0.2452689, 0.277769, 0.3323138, 0.4060632, 0.4770835, 0.6405814", \
                        "0.07432016, 0.08240351, 0.08817077, 0.09329018, 0.09560955, 0.09785097, 0.1020776, 0.1085135, 0.1114589, 0.1143017, 0.1195886, 0.1245141, 0.1335372, 0.141809, 0.1536674, 0.1642051, 0.1829498, 0.1992899, 0.2140458, 0.2352053, 0.2542195, 0.2877151, 0.3437886, 0.4192841, 0.4891346, 0.649237", \
                        "0.07747725, 0.08583826, 0.09179348, 0.09709817, 0.09951941, 0.1018344, 0.106246, 0.11283, 0.1158978, 0.118854, 0.1243378, 0.1294049, 0.1386726, 0.1471578, 0.1593692, 0.1703495, 0.1896048, 0.2064473, 0.2216605, 0.2435461, 0.2630313, 0.2974696, 0.3551214, 0.4321922, 0.5016218, 0.6584072", \
                        "0.08363709, 0.09255759, 0.0988636, 0.1045481, 0.1071575, 0.1096397, 0.1143348, 0.1212468, 0.1245223, 0.1276356, 0.1335606, 0.138982, 0.1487686, 0.1576702, 0.1707107, 0.18236, 0.2025999, 0.2204109, 0.2365144, 0.2596525, 0.2801538, 0.3164865, 0.3770586, 0.4573742, 0.5276182, 0.6782793", \
                        "0.08962882, 0.09911002, 0.1057108, 0.1117019, 0.1145142, 0.1171626, 0.1221325, 0.1295004, 0.132884, 0.1361849, 0.1424164, 0.1482434, 0.1586169, 0.1679979, 0.1816812, 0.193845, 0.2152233, 0.2338847, 0.2508619, 0.275128, 0.2967411, 0.3348054, 0.3982363, 0.481974, 0.5545335, 0.6998468", \
                        "0.0925856, 0.102322, 0.1090692, 0.1152314, 0.1180998, 0.1208195, 0.1259451, 0.1335367, 0.1369927, 0.1403701, 0.1467517, 0.1527562, 0.1634712, 0.1730423, 0.1869707, 0.1994921, 0.221427, 0.2404859, 0.2578791, 0.2826977, 0.3049331, 0.3437388, 0.4085852, 0.4939931, 0.5677781, 0.7112024", \
                        "0.0954833, 0.1054977, 0.1124048, 0.1187031, 0.1216256, 0.124419, 0.1297039, 0.1374936, 0.1410312, 0.1445123, 0.1510327, 0.1571889, 0.1681595, 0.1780122, 0.1921886, 0.2050549, 0.2275526, 0.2470381, 0.2648034, 0.2901827, 0.3129556, 0.3525799, 0.4188129, 0.5058278, 0.5807869, 0.7229122", \
                        "0.1013305, 0.1116079, 0.1189387, 0.1255128, 0.1285819, 0.1315274, 0.1370731, 0.1452303, 0.1490338, 0.1525913, 0.1594453, 0.1657645, 0.1773984, 0.1877797, 0.2025843, 0.2159487, 0.2395504, 0.2598366, 0.2783343, 0.3048636, 0.3285813, 0.3699214, 0.4388192, 0.5289824, 0.6062222, 0.7471975", \
                        "0.1070558, 0.1178453, 0.1251941, 0.1322217, 0.1353995, 0.1384757, 0.1442775, 0.1527734, 0.156785, 0.1605469, 0.1675931, 0.1742682, 0.1863957, 0.1973344, 0.2127582, 0.2267027, 0.2511773, 0.2724589, 0.2915422, 0.3191909, 0.3437922, 0.386817, 0.4582988, 0.551692, 0.6312064, 0.7725841");
                }
            }
        }
    }
}
