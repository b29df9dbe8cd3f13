library ("pulse_margin_hdll__tt_125C_1v80") {
    /* Written by pulse-margin (commit 3d18c3b, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_20_21") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.2149282;
        leakage_power () {
            when : "!A";
            value : 0.08753191;
        }
        leakage_power () {
            when : "A";
            value : 0.3423244;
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
            capacitance : 0.009370083;
            rise_capacitance : 0.009370222;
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
                cell_rise ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.01720757, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01279213, 0.01386805, 0.01498941, 0.01647636, 0.01798342, 0.01950363, 0.0210268, 0.02318332, 0.02531876, 0.02948319, 0.03754546, 0.04366393, 0.04971354, 0.06156867, 0.084505, 0.120315, 0.155664, 0.22495, 0.3311356, 0.4368089, 0.6471092", \
                        "0.01656567, 0.01756386, 0.01852232, 0.02005638, 0.0214921, 0.02293588, 0.02441336, 0.02658665, 0.0287071, 0.03285409, 0.04085572, 0.04704106, 0.05314261, 0.06512008, 0.08831304, 0.1240905, 0.1593092, 0.2287841, 0.3353924, 0.4413946, 0.651642", \
                        "0.02064813, 0.02192311, 0.02313435, 0.02472662, 0.02620798, 0.02762027, 0.02903156, 0.03105027, 0.03306416, 0.03721176, 0.04515536, 0.05133749, 0.05742418, 0.06936408, 0.09252646, 0.1284429, 0.1639451, 0.2334248, 0.3397989, 0.4457799, 0.656795", \
                        "0.02358747, 0.02515365, 0.02663635, 0.02858208, 0.03040099, 0.03210694, 0.03371807, 0.03587577, 0.03789006, 0.04189234, 0.0498262, 0.05582841, 0.06188612, 0.07384421, 0.09702463, 0.1328016, 0.16822, 0.2381822, 0.3444787, 0.4503089, 0.6611115", \
                        "0.02614256, 0.02801231, 0.02978431, 0.03210575, 0.03426561, 0.03628825, 0.0381928, 0.04076031, 0.0431321, 0.04741354, 0.05533374, 0.06132379, 0.06726883, 0.07911383, 0.1023475, 0.1380332, 0.1733627, 0.2431894, 0.3500266, 0.4557598, 0.6663663", \
                        "0.02818422, 0.03035856, 0.03229985, 0.03504941, 0.0374408, 0.03975674, 0.04192921, 0.04487907, 0.04759194, 0.05248664, 0.0608315, 0.06683172, 0.07276986, 0.0845331, 0.1077447, 0.1433749, 0.1786451, 0.2483881, 0.3552038, 0.4613083, 0.6717843", \
                        "0.03196605, 0.03450814, 0.03686101, 0.04001885, 0.04293649, 0.04569251, 0.04818579, 0.05171405, 0.05508746, 0.06093096, 0.07106982, 0.07774581, 0.08377846, 0.09553895, 0.1186538, 0.154213, 0.1894548, 0.259058, 0.3655361, 0.4718095, 0.6828622", \
                        "0.03561014, 0.03853335, 0.04125343, 0.04493341, 0.04833763, 0.05152603, 0.05449861, 0.05858887, 0.06235462, 0.06928548, 0.08082708, 0.08876805, 0.09583542, 0.1082333, 0.1313308, 0.1668027, 0.2020296, 0.2716329, 0.3778545, 0.4838415, 0.6953173", \
                        "0.03877303, 0.04201999, 0.04505585, 0.04916387, 0.05298163, 0.0565355, 0.05992428, 0.06454881, 0.06881133, 0.07651875, 0.08974957, 0.09827667, 0.1063777, 0.1203821, 0.1440451, 0.1794984, 0.2146364, 0.2843802, 0.3903846, 0.4961952, 0.7072799", \
                        "0.04156559, 0.04511231, 0.04839103, 0.05292175, 0.05705237, 0.0609701, 0.06467733, 0.069789, 0.07444036, 0.08303971, 0.09773665, 0.1072248, 0.1157717, 0.1312632, 0.1567546, 0.1922473, 0.2273437, 0.2970294, 0.4030588, 0.508702, 0.7195131", \
                        "0.04437133, 0.04804531, 0.0514448, 0.05634088, 0.06078725, 0.06490585, 0.0689378, 0.0744574, 0.07957126, 0.08892137, 0.1048117, 0.1153264, 0.124727, 0.1412936, 0.1689589, 0.204969, 0.2400791, 0.3096428, 0.4158382, 0.5213578, 0.7319314", \
                        "0.05035749, 0.05454351, 0.05833519, 0.0636834, 0.0685966, 0.07338499, 0.07775856, 0.08396914, 0.08993123, 0.1006436, 0.1192734, 0.1314303, 0.1426672, 0.1620789, 0.1941822, 0.2343327, 0.2694772, 0.3389613, 0.4451181, 0.550822, 0.7609436", \
                        "0.05573922, 0.06028629, 0.06447948, 0.07037503, 0.07575415, 0.08091483, 0.0858637, 0.09276123, 0.09903656, 0.1110013, 0.1316427, 0.1454307, 0.1578713, 0.1801502, 0.2165072, 0.2612536, 0.2989306, 0.3684802, 0.4743007, 0.5801661, 0.7903534", \
                        "0.06065374, 0.06553644, 0.07007706, 0.07644186, 0.0823046, 0.08790902, 0.09323256, 0.1005137, 0.1074616, 0.1203804, 0.1426375, 0.157787, 0.1715896, 0.1957918, 0.236561, 0.2860975, 0.3270576, 0.3978813, 0.5037122, 0.6092951, 0.8199931", \
                        "0.06519655, 0.07054988, 0.0753121, 0.08217577, 0.08832391, 0.09423887, 0.09996769, 0.1078847, 0.1151768, 0.128973, 0.1530374, 0.1689638, 0.1839164, 0.2103101, 0.2547461, 0.308592, 0.3531293, 0.4274154, 0.5332572, 0.6386668, 0.8494796", \
                        "0.0706428, 0.07622844, 0.08109534, 0.08846204, 0.09507359, 0.1011969, 0.1071935, 0.1157218, 0.1236187, 0.138127, 0.1640093, 0.1814261, 0.1969284, 0.2255011, 0.2737925, 0.3327342, 0.3809956, 0.4609782, 0.5674191, 0.6726153, 0.8831685", \
                        "0.07549024, 0.08174636, 0.08703841, 0.09445661, 0.1015613, 0.108076, 0.1141245, 0.1230028, 0.131483, 0.1468231, 0.1742005, 0.1927238, 0.2093623, 0.2397488, 0.2908222, 0.3548117, 0.4070197, 0.4924079, 0.6012618, 0.7067103, 0.9167652", \
                        "0.08496553, 0.0916974, 0.09765508, 0.1061411, 0.1136825, 0.1208077, 0.1275989, 0.1370956, 0.1459433, 0.162881, 0.1928474, 0.2131241, 0.2318263, 0.2654232, 0.3223305, 0.3945151, 0.4539469, 0.5513864, 0.6694031, 0.7751093, 0.9847817", \
                        "0.09427835, 0.1009615, 0.1078577, 0.1166296, 0.1251745, 0.132882, 0.1402334, 0.1503458, 0.1599496, 0.1777947, 0.2100457, 0.232164, 0.252268, 0.2886817, 0.3512549, 0.4291495, 0.4957737, 0.6034282, 0.7332151, 0.8429543, 1.052869", \
                        "0.1030425, 0.1102761, 0.1170615, 0.1266638, 0.1358967, 0.1438112, 0.1521367, 0.162721, 0.1731665, 0.1921307, 0.2263321, 0.2491355, 0.2712071, 0.3102332, 0.3772304, 0.4612521, 0.5335006, 0.6514751, 0.7933234, 0.9102561, 1.121342");
                }
                cell_fall ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.01720757, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009903653, 0.01042401, 0.01107486, 0.01199717, 0.0128711, 0.01369844, 0.01448617, 0.01585083, 0.01715333, 0.01959555, 0.02395668, 0.0277378, 0.03142284, 0.03842281, 0.05149733, 0.07254212, 0.09316443, 0.1334451, 0.1959358, 0.2576321, 0.3799827", \
                        "0.01278875, 0.01351302, 0.01432413, 0.01533079, 0.01630909, 0.01724182, 0.01813096, 0.01934067, 0.02051669, 0.02300246, 0.02736776, 0.03108362, 0.03469937, 0.04166439, 0.05478318, 0.07601488, 0.09682682, 0.1369791, 0.1992953, 0.2612214, 0.3841753", \
                        "0.01492633, 0.01587377, 0.01693467, 0.01823632, 0.01949141, 0.0206825, 0.02180754, 0.02339381, 0.02483896, 0.0274027, 0.03179248, 0.03538073, 0.03889767, 0.04583195, 0.0589262, 0.07995217, 0.1006091, 0.1410463, 0.2036078, 0.2653435, 0.3879675", \
                        "0.01617626, 0.01741024, 0.01849666, 0.02026109, 0.02166715, 0.02301104, 0.02435379, 0.0263172, 0.028034, 0.03111349, 0.03616066, 0.03982127, 0.04331491, 0.05012117, 0.06323456, 0.08415462, 0.1047018, 0.1449692, 0.2076673, 0.2697309, 0.3921175", \
                        "0.01765817, 0.01894818, 0.0203135, 0.02203251, 0.023782, 0.02532064, 0.02662012, 0.0288781, 0.03098313, 0.03443547, 0.04035799, 0.04460744, 0.04837872, 0.05517588, 0.06817575, 0.08912355, 0.1096014, 0.1497224, 0.2121474, 0.2743375, 0.3971366", \
                        "0.01872766, 0.02018794, 0.02172963, 0.0236831, 0.02552389, 0.02726224, 0.02886532, 0.03116821, 0.03330593, 0.03742002, 0.0437852, 0.04861651, 0.05287945, 0.06022742, 0.0731623, 0.09405255, 0.1145924, 0.1546134, 0.2168391, 0.2788273, 0.4022248", \
                        "0.0200566, 0.02181209, 0.02367636, 0.02603628, 0.02825947, 0.0303389, 0.03229174, 0.0350801, 0.03763501, 0.04220269, 0.04985156, 0.05514149, 0.06028938, 0.06905178, 0.08316419, 0.1039822, 0.1244411, 0.1646173, 0.2265493, 0.2882605, 0.4111205", \
                        "0.02089191, 0.02301328, 0.02493776, 0.02794035, 0.03044465, 0.03276931, 0.03505102, 0.0383902, 0.04136566, 0.0467276, 0.05569951, 0.06191014, 0.06746091, 0.07745676, 0.09375942, 0.1154976, 0.1358884, 0.1759417, 0.2380258, 0.2995063, 0.4219423", \
                        "0.0216815, 0.02391545, 0.02621593, 0.02921016, 0.03218692, 0.03477392, 0.03704999, 0.04088786, 0.04431669, 0.05025118, 0.06040073, 0.06745722, 0.07375401, 0.0847404, 0.1026398, 0.1268706, 0.1473923, 0.1873273, 0.2495061, 0.3109755, 0.4330835", \
                        "0.02217041, 0.02459228, 0.02710042, 0.03042247, 0.03348776, 0.03641396, 0.03903491, 0.04289228, 0.04666453, 0.05328295, 0.06429556, 0.07211088, 0.07909332, 0.09127641, 0.1111038, 0.1370652, 0.1589207, 0.1987828, 0.2608054, 0.3225739, 0.4444242", \
                        "0.0223598, 0.02501421, 0.02770782, 0.03130038, 0.03464447, 0.03772989, 0.0406218, 0.0448319, 0.0486822, 0.05589224, 0.06756534, 0.07613014, 0.08371454, 0.09702206, 0.1186436, 0.1462631, 0.1699215, 0.2102736, 0.2721899, 0.3338773, 0.4558952", \
                        "0.0219101, 0.02519866, 0.0282641, 0.03258565, 0.03630222, 0.03990319, 0.04326589, 0.04815765, 0.05263395, 0.06068824, 0.07429475, 0.0836913, 0.09255096, 0.1079496, 0.1333692, 0.1654783, 0.192043, 0.2367807, 0.2985924, 0.3600571, 0.4825169", \
                        "0.02156307, 0.02492904, 0.02834371, 0.03302139, 0.037412, 0.04122499, 0.04479409, 0.0504273, 0.05545086, 0.06441636, 0.07968935, 0.09023377, 0.09975435, 0.1169516, 0.1454427, 0.181758, 0.2116369, 0.26095, 0.3251078, 0.3864411, 0.5085616", \
                        "0.02070777, 0.02449008, 0.0281755, 0.03309622, 0.03782358, 0.04218803, 0.04604744, 0.051859, 0.05747652, 0.06728626, 0.08401041, 0.09559109, 0.1060426, 0.1245642, 0.1555562, 0.1957791, 0.2288404, 0.282757, 0.3516382, 0.4129462, 0.5348028", \
                        "0.01950398, 0.02363354, 0.02760886, 0.03288368, 0.03782822, 0.04258892, 0.04692393, 0.05312152, 0.05886637, 0.06958464, 0.08745278, 0.1000494, 0.111372, 0.131334, 0.1646625, 0.2080897, 0.2440672, 0.3028362, 0.376438, 0.4395107, 0.5611618", \
                        "0.017562, 0.0220984, 0.02653303, 0.03234642, 0.03756733, 0.0425475, 0.04731894, 0.05412604, 0.0602793, 0.07157909, 0.09070164, 0.1043428, 0.1165683, 0.1382127, 0.1742409, 0.2204632, 0.25971, 0.3236964, 0.4024325, 0.4699855, 0.5916749", \
                        "0.01538564, 0.0202303, 0.02503421, 0.03134514, 0.03699143, 0.04217044, 0.04724342, 0.05454278, 0.06123357, 0.07309733, 0.09362965, 0.1078352, 0.1210041, 0.1441288, 0.1827041, 0.2316474, 0.2737037, 0.3425254, 0.4272098, 0.4984648, 0.6222635", \
                        "0.01093327, 0.01612844, 0.02106076, 0.02840386, 0.0347789, 0.04066876, 0.04609507, 0.0542512, 0.0618351, 0.07526005, 0.09798047, 0.1136996, 0.1279642, 0.1538913, 0.1969191, 0.2518199, 0.2978116, 0.3755897, 0.4713383, 0.5501961, 0.6835431", \
                        "0.006741732, 0.01196197, 0.0171839, 0.02450869, 0.03179649, 0.03817236, 0.04397135, 0.05310894, 0.0612002, 0.07595496, 0.1009586, 0.1179959, 0.133587, 0.1615906, 0.2087236, 0.2689314, 0.3191872, 0.4039347, 0.5096129, 0.5969065, 0.7415466", \
                        "0.002094172, 0.007760652, 0.01317023, 0.02067205, 0.02796965, 0.0351123, 0.04143522, 0.0510714, 0.05998406, 0.07563697, 0.102846, 0.1211741, 0.1378927, 0.1679596, 0.2184641, 0.283431, 0.338044, 0.4283954, 0.5435802, 0.638602, 0.7942544");
                }
                rise_transition ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.01720757, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01028979, 0.01199307, 0.01365442, 0.01620938, 0.01873439, 0.02124807, 0.02375136, 0.02751752, 0.03127862, 0.0388043, 0.0539044, 0.06519061, 0.07650156, 0.09915483, 0.1445711, 0.2129339, 0.2814036, 0.4182856, 0.6245621, 0.830866, 1.243642", \
                        "0.0108591, 0.01240021, 0.0138714, 0.0162904, 0.01870621, 0.02114347, 0.02360659, 0.02737103, 0.03116772, 0.03874182, 0.05388241, 0.06517366, 0.07647782, 0.09913599, 0.1446068, 0.2129437, 0.2813068, 0.4182623, 0.6246991, 0.8313366, 1.244106", \
                        "0.01396274, 0.01528369, 0.01655973, 0.01860469, 0.02069987, 0.02285848, 0.02507151, 0.02837547, 0.03179565, 0.03892427, 0.05392209, 0.06520725, 0.07650486, 0.09913555, 0.1445331, 0.212897, 0.2813607, 0.418263, 0.6246157, 0.8310579, 1.244457", \
                        "0.01727596, 0.01883768, 0.02020077, 0.02204444, 0.02390707, 0.02584055, 0.02783721, 0.03079337, 0.03388769, 0.04039727, 0.05440235, 0.06529953, 0.07650513, 0.09918178, 0.1445364, 0.2128385, 0.281232, 0.418385, 0.624613, 0.8310489, 1.244239", \
                        "0.02063286, 0.02242905, 0.02399262, 0.02617703, 0.02819873, 0.03003744, 0.03183421, 0.03448645, 0.03727975, 0.04321282, 0.05617013, 0.06638174, 0.0770058, 0.09912784, 0.1446108, 0.2128281, 0.2811861, 0.4182057, 0.6248128, 0.8310691, 1.244088", \
                        "0.02363985, 0.02562976, 0.027437, 0.02982705, 0.03207881, 0.03417383, 0.03616525, 0.03871848, 0.04126887, 0.04675297, 0.05882451, 0.06843594, 0.07850196, 0.09965478, 0.144649, 0.2129116, 0.2812096, 0.4181157, 0.6247054, 0.831253, 1.244063", \
                        "0.02835409, 0.0308338, 0.03302496, 0.03605511, 0.03879583, 0.04128281, 0.04366349, 0.04682315, 0.04970742, 0.05497629, 0.06573173, 0.07438499, 0.0835178, 0.1029355, 0.1450647, 0.2130012, 0.2813656, 0.4181174, 0.6244331, 0.8309949, 1.24437", \
                        "0.03264026, 0.03556274, 0.03816388, 0.04178445, 0.04505703, 0.04804339, 0.05085796, 0.05462727, 0.05811031, 0.06433931, 0.07504255, 0.08297831, 0.09131427, 0.1091568, 0.1483496, 0.2130273, 0.2813784, 0.4182749, 0.6243291, 0.8308005, 1.24436", \
                        "0.03612634, 0.03943858, 0.04239622, 0.04652354, 0.05026707, 0.05374962, 0.05692827, 0.06127536, 0.06530082, 0.07252973, 0.08460918, 0.09253409, 0.1002888, 0.1169063, 0.1537171, 0.2151824, 0.2812168, 0.4185162, 0.6244833, 0.8306977, 1.243911", \
                        "0.03917782, 0.04276694, 0.04604447, 0.05070518, 0.05483043, 0.0586707, 0.06224691, 0.06713954, 0.07173769, 0.0797692, 0.09326781, 0.1020914, 0.1100597, 0.1256336, 0.1604824, 0.2191337, 0.2826851, 0.4182721, 0.6246691, 0.8307871, 1.243674", \
                        "0.04223994, 0.04623902, 0.04944998, 0.05461286, 0.05906029, 0.06315318, 0.06701355, 0.07249623, 0.07741488, 0.08628222, 0.1013646, 0.1108395, 0.1194873, 0.1352101, 0.168221, 0.2244641, 0.2857534, 0.4179177, 0.6249129, 0.830918, 1.243605", \
                        "0.04926637, 0.05366646, 0.05752098, 0.06296008, 0.06804418, 0.07272686, 0.07706646, 0.08317447, 0.08913803, 0.09950063, 0.1173915, 0.12898, 0.1390267, 0.1572981, 0.1885659, 0.2401264, 0.2970782, 0.4213609, 0.6244465, 0.8314711, 1.243649", \
                        "0.05558408, 0.06057828, 0.06484391, 0.07080152, 0.07645676, 0.08160342, 0.08640274, 0.09298964, 0.09947974, 0.1112942, 0.1311438, 0.1443423, 0.1562574, 0.176848, 0.2114365, 0.2591213, 0.3125084, 0.4300732, 0.6248435, 0.8310966, 1.244186", \
                        "0.06182773, 0.0670686, 0.07160907, 0.07811611, 0.08416433, 0.08969373, 0.09495292, 0.1024018, 0.1092344, 0.1218043, 0.1441231, 0.158241, 0.17126, 0.1948631, 0.2328446, 0.2802347, 0.3305634, 0.4425601, 0.6295117, 0.8304069, 1.244758", \
                        "0.06824184, 0.07336286, 0.07805235, 0.08485916, 0.09144291, 0.09750229, 0.1030419, 0.1108472, 0.1184054, 0.1319245, 0.1560559, 0.1713521, 0.1853425, 0.2106136, 0.2524549, 0.3031383, 0.3506149, 0.4576227, 0.6375665, 0.8324792, 1.244498", \
                        "0.07435084, 0.08024818, 0.08549878, 0.09226274, 0.0991395, 0.105719, 0.1118357, 0.1201527, 0.1280627, 0.1429244, 0.1688512, 0.1851204, 0.200562, 0.227833, 0.2733602, 0.328509, 0.3760094, 0.4775137, 0.6501794, 0.8387133, 1.243552", \
                        "0.08096943, 0.08653023, 0.09197168, 0.09967033, 0.1064216, 0.1132617, 0.1199877, 0.1290743, 0.1373331, 0.1530565, 0.1807039, 0.1982996, 0.2147458, 0.2437375, 0.2932457, 0.3523218, 0.4019771, 0.4992032, 0.6658683, 0.8481963, 1.243295", \
                        "0.09337081, 0.09950336, 0.1051611, 0.1133297, 0.1212075, 0.1282119, 0.1350411, 0.144958, 0.1547047, 0.1721198, 0.2027501, 0.2225101, 0.2407874, 0.2735795, 0.3286015, 0.395606, 0.4519489, 0.5475843, 0.7029129, 0.8749133, 1.251698", \
                        "0.1053626, 0.1128285, 0.1172176, 0.1268824, 0.1347296, 0.1426422, 0.1497833, 0.1600102, 0.1700984, 0.1894789, 0.2227048, 0.2439497, 0.2640417, 0.3005411, 0.3611835, 0.4349967, 0.4967551, 0.600018, 0.7461346, 0.9095992, 1.269663", \
                        "0.1184628, 0.1254876, 0.1308764, 0.1398873, 0.1477931, 0.1571057, 0.1639517, 0.1753041, 0.1849614, 0.2051867, 0.2413764, 0.2649391, 0.285672, 0.3248563, 0.391556, 0.4707374, 0.5378441, 0.6502615, 0.7938568, 0.9495063, 1.295037");
                }
                fall_transition ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.01720757, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004614088, 0.00545571, 0.006291162, 0.007617228, 0.008931678, 0.01024674, 0.0115913, 0.01366604, 0.01572212, 0.01979312, 0.02781259, 0.03390639, 0.03999394, 0.05211638, 0.07624902, 0.1127721, 0.1492811, 0.2222541, 0.332518, 0.4425297, 0.6625702", \
                        "0.006695933, 0.007606967, 0.008448126, 0.009525503, 0.01057859, 0.01168244, 0.01282999, 0.01454024, 0.016313, 0.02003214, 0.02783637, 0.0338485, 0.03992962, 0.05204491, 0.07618589, 0.1127607, 0.14934, 0.2222245, 0.332374, 0.4425507, 0.6629771", \
                        "0.008796526, 0.009856963, 0.01086546, 0.01217761, 0.0134327, 0.01462779, 0.01577876, 0.01731125, 0.0188419, 0.0220467, 0.02898395, 0.03452716, 0.04026544, 0.05204916, 0.07623693, 0.1127102, 0.1491971, 0.2222029, 0.332466, 0.4425295, 0.6627214", \
                        "0.01062606, 0.01184121, 0.01288711, 0.01448448, 0.01580723, 0.01709139, 0.01838693, 0.02022773, 0.02187963, 0.02496113, 0.03124929, 0.03632706, 0.04162799, 0.05272884, 0.07628838, 0.1127839, 0.1492133, 0.2220853, 0.3324296, 0.4426904, 0.6626643", \
                        "0.01268456, 0.01404788, 0.01525106, 0.016949, 0.0185173, 0.01990041, 0.0211173, 0.02317749, 0.02511664, 0.02839912, 0.0345759, 0.03931003, 0.04420691, 0.05452428, 0.076738, 0.112864, 0.1492943, 0.2220827, 0.3322376, 0.442571, 0.6628412", \
                        "0.0146087, 0.01613281, 0.01746883, 0.01936671, 0.0210556, 0.02260419, 0.02401958, 0.02609547, 0.0280344, 0.03183747, 0.0381429, 0.04278281, 0.04743028, 0.05713887, 0.07816596, 0.1129201, 0.1493997, 0.2221494, 0.3321849, 0.442363, 0.6630573", \
                        "0.01817962, 0.01996743, 0.02153353, 0.02380377, 0.02580903, 0.02762008, 0.02929838, 0.03174007, 0.03398813, 0.03810173, 0.04526212, 0.04998519, 0.05484906, 0.06377367, 0.08294545, 0.1151524, 0.1496977, 0.2224155, 0.3322757, 0.4422801, 0.6625483", \
                        "0.02196591, 0.02406494, 0.02580928, 0.02846819, 0.03077637, 0.03286633, 0.03482094, 0.03760547, 0.04017326, 0.04489322, 0.05306348, 0.05841358, 0.0633605, 0.07272611, 0.09044161, 0.1202529, 0.1526403, 0.2222452, 0.3325576, 0.4423815, 0.6623563", \
                        "0.02571582, 0.02801144, 0.02995428, 0.03280622, 0.03542812, 0.0377663, 0.03989422, 0.04301511, 0.04589604, 0.05110187, 0.06020858, 0.06611836, 0.07156785, 0.08150641, 0.09897267, 0.127123, 0.1576433, 0.2240475, 0.3325658, 0.4426421, 0.6623928", \
                        "0.0291866, 0.03174711, 0.03391378, 0.03696024, 0.03976981, 0.04239683, 0.04475302, 0.04808288, 0.05120945, 0.05695097, 0.06685402, 0.0732863, 0.07922047, 0.08997671, 0.1087615, 0.1351109, 0.1641019, 0.2276252, 0.3325207, 0.4429811, 0.662516", \
                        "0.03239408, 0.03526408, 0.03763815, 0.04095627, 0.04392924, 0.04673056, 0.04937088, 0.05294563, 0.05628028, 0.06245772, 0.07309147, 0.08003194, 0.08639952, 0.09792723, 0.1180027, 0.1438599, 0.1716515, 0.2325488, 0.3340722, 0.4425789, 0.6628054", \
                        "0.03948428, 0.04262005, 0.04555929, 0.04951095, 0.05300271, 0.05619321, 0.05918133, 0.06332501, 0.06721397, 0.07426962, 0.08660076, 0.09441076, 0.1016823, 0.1148806, 0.1376729, 0.1660905, 0.1916241, 0.2477058, 0.3422518, 0.4448487, 0.6633588", \
                        "0.04611809, 0.04959778, 0.05260316, 0.05734433, 0.06134172, 0.06494459, 0.06837534, 0.07299892, 0.07729196, 0.08519483, 0.09892469, 0.1077281, 0.1157426, 0.1303322, 0.1555745, 0.186912, 0.2141511, 0.2663735, 0.3550384, 0.452453, 0.6629432", \
                        "0.05262363, 0.05640218, 0.05947281, 0.06450865, 0.06902024, 0.07315327, 0.07690643, 0.0821404, 0.08688933, 0.09540229, 0.1105054, 0.1200419, 0.1289178, 0.1447846, 0.1722282, 0.2062104, 0.2356461, 0.287578, 0.3711194, 0.4637789, 0.6663745", \
                        "0.05851723, 0.06293205, 0.06657474, 0.07163072, 0.07645702, 0.08074999, 0.08493341, 0.09072029, 0.0959858, 0.1053425, 0.1214693, 0.1317728, 0.1412247, 0.1585685, 0.1878845, 0.2242925, 0.2558739, 0.3104752, 0.3895423, 0.4780902, 0.6734041", \
                        "0.06604597, 0.07065754, 0.07435375, 0.07962736, 0.08468853, 0.08940676, 0.09371526, 0.1001059, 0.1059364, 0.11623, 0.1333699, 0.1445768, 0.1548092, 0.1733549, 0.2050784, 0.2440821, 0.2778274, 0.3360932, 0.4127373, 0.4973554, 0.6848451", \
                        "0.07328185, 0.07813172, 0.08197867, 0.08770307, 0.09292019, 0.09793393, 0.1022979, 0.1090598, 0.1153983, 0.1265902, 0.1451173, 0.1568456, 0.1677469, 0.1874499, 0.2214221, 0.2628985, 0.2986009, 0.3604314, 0.4383861, 0.5188546, 0.6992775", \
                        "0.08808317, 0.09281931, 0.09745258, 0.1032849, 0.1094285, 0.1147357, 0.1196917, 0.126442, 0.133125, 0.1461829, 0.1674312, 0.1803641, 0.1922548, 0.2141292, 0.2521814, 0.2981694, 0.337694, 0.4058331, 0.4908065, 0.5669205, 0.7351853", \
                        "0.1023464, 0.10749, 0.1120207, 0.1187614, 0.1243883, 0.1308258, 0.1371272, 0.1433451, 0.150425, 0.1643493, 0.1882989, 0.202724, 0.215777, 0.2394491, 0.2804061, 0.33107, 0.3741583, 0.4477865, 0.5400598, 0.6196098, 0.7778161", \
                        "0.115621, 0.1216704, 0.1266841, 0.1326279, 0.1397676, 0.1456571, 0.1524671, 0.1604998, 0.1672919, 0.1818913, 0.208004, 0.2237264, 0.2380575, 0.2633013, 0.3073161, 0.3623167, 0.4084635, 0.4873598, 0.5861715, 0.6711245, 0.8250683");
                }
            }
        }
    }
}
