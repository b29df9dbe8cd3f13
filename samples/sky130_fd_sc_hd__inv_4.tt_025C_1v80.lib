library ("pulse_margin_hd__tt_025C_1v80") {
    /* Written by pulse-margin (commit 6b49747, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_24_25") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25");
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
                cell_rise ("del_1_24_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01389839, 0.01641742, 0.01834851, 0.0192918, 0.02022563, 0.02208392, 0.02396071, 0.02699572, 0.02998292, 0.03292382, 0.0358348, 0.04153389, 0.04712837, 0.05596322, 0.0646236, 0.08172719, 0.09883741, 0.1161587, 0.1442226, 0.1721693, 0.2278366, 0.3386714, 0.5169604, 0.6953446, 1.053419", \
                        "0.01972789, 0.02209312, 0.02396128, 0.02488152, 0.02579345, 0.02761037, 0.02942684, 0.03231848, 0.03515964, 0.03799978, 0.04083586, 0.04648291, 0.05207147, 0.06094418, 0.06969695, 0.08700866, 0.1042583, 0.1216647, 0.1498481, 0.1778989, 0.2336736, 0.3445557, 0.5228909, 0.701317, 1.05945", \
                        "0.02534955, 0.02839289, 0.03056664, 0.03158252, 0.03254129, 0.03436666, 0.03617947, 0.0390742, 0.04193654, 0.04476799, 0.04756254, 0.05307096, 0.05855541, 0.06739434, 0.07616145, 0.09352563, 0.110817, 0.1282159, 0.1563642, 0.1844271, 0.2402982, 0.3514073, 0.529834, 0.7082659, 1.066393", \
                        "0.02995455, 0.03367523, 0.03629151, 0.03750469, 0.03866188, 0.04083965, 0.04288591, 0.0459035, 0.04875704, 0.05158363, 0.05438597, 0.05995176, 0.06543191, 0.07417057, 0.08289669, 0.1002958, 0.1176065, 0.134977, 0.1630872, 0.1911169, 0.24697, 0.3581508, 0.5367348, 0.7152231, 1.073332", \
                        "0.03458634, 0.03900721, 0.04209186, 0.043527, 0.0448859, 0.04742626, 0.04977285, 0.05328768, 0.05652022, 0.05951457, 0.06231955, 0.06786687, 0.07336711, 0.08215396, 0.09084707, 0.1082007, 0.1255565, 0.1429262, 0.170968, 0.1989521, 0.2547821, 0.3659637, 0.5446659, 0.7232306, 1.081382", \
                        "0.03876794, 0.04382603, 0.04732811, 0.04894926, 0.05048815, 0.05336168, 0.05600046, 0.05993205, 0.0635537, 0.06693108, 0.07008386, 0.07585075, 0.08133904, 0.09012311, 0.09885389, 0.1161849, 0.1335365, 0.150929, 0.1789607, 0.2069026, 0.2626736, 0.3738318, 0.5525739, 0.731222, 1.089441", \
                        "0.04620819, 0.05243669, 0.05665193, 0.05860658, 0.06047815, 0.06395951, 0.06711735, 0.07177578, 0.07609382, 0.08013431, 0.08391069, 0.09084816, 0.09710171, 0.1061795, 0.1148923, 0.1322395, 0.149573, 0.1669641, 0.1950164, 0.2229781, 0.2786589, 0.3897357, 0.5684745, 0.7471587, 1.105478", \
                        "0.05360397, 0.06101144, 0.06601472, 0.06832371, 0.07052309, 0.07462747, 0.07837801, 0.08388414, 0.08889776, 0.09355568, 0.09793282, 0.1060587, 0.1133791, 0.123962, 0.1334492, 0.1508333, 0.1681375, 0.1855144, 0.2135646, 0.2415337, 0.2972578, 0.4082397, 0.5869338, 0.7656052, 1.123911", \
                        "0.06019706, 0.06862813, 0.07432376, 0.07696279, 0.07946596, 0.08413321, 0.08841689, 0.09471398, 0.1004489, 0.1057562, 0.1106831, 0.1197428, 0.1280712, 0.1400498, 0.1507371, 0.1695298, 0.1868017, 0.2041353, 0.2321639, 0.2601185, 0.3158726, 0.4268623, 0.6054776, 0.7841202, 1.14238", \
                        "0.06630805, 0.07560354, 0.08195144, 0.08485606, 0.08762463, 0.09281646, 0.09757469, 0.1046034, 0.1110038, 0.1169283, 0.1224209, 0.1324652, 0.1415641, 0.1548753, 0.1667037, 0.1874172, 0.2055345, 0.2228373, 0.2508046, 0.2787602, 0.3345038, 0.4455453, 0.6240968, 0.8027207, 1.160903", \
                        "0.07207497, 0.08214399, 0.0890503, 0.09221984, 0.09523063, 0.100902, 0.1060947, 0.1137816, 0.1207924, 0.1273002, 0.1333182, 0.1443323, 0.1542668, 0.1686548, 0.1816274, 0.2041783, 0.2238332, 0.2415878, 0.2695087, 0.2974206, 0.3531493, 0.464224, 0.6427815, 0.8213468, 1.179454", \
                        "0.08470031, 0.09617723, 0.1041755, 0.1079003, 0.1113834, 0.1179672, 0.1240284, 0.1330615, 0.1412746, 0.1489666, 0.1561, 0.16914, 0.1808716, 0.1978153, 0.2129146, 0.239505, 0.2624234, 0.2829999, 0.3127975, 0.34062, 0.3962507, 0.507322, 0.6859454, 0.8644576, 1.222382", \
                        "0.09675662, 0.1093609, 0.1183027, 0.1224064, 0.1263339, 0.1336797, 0.1404413, 0.1505551, 0.159827, 0.1685105, 0.1765915, 0.1914018, 0.2047427, 0.2240587, 0.2412536, 0.2712332, 0.2973802, 0.3205752, 0.3539823, 0.3839109, 0.4394957, 0.5504938, 0.729118, 0.9076365, 1.265444", \
                        "0.1085086, 0.1220215, 0.1318075, 0.1363016, 0.140599, 0.1485578, 0.1559273, 0.1669841, 0.1770911, 0.186655, 0.1955669, 0.2119162, 0.2266719, 0.2481963, 0.2672162, 0.3005273, 0.3294461, 0.3552372, 0.3920807, 0.4249254, 0.4828591, 0.5937049, 0.7723269, 0.9508858, 1.308606", \
                        "0.120203, 0.1342292, 0.1448066, 0.1496868, 0.1540329, 0.1629094, 0.1707143, 0.1826067, 0.1935567, 0.2037343, 0.2134004, 0.231187, 0.2471791, 0.2706768, 0.2914602, 0.3278279, 0.3594021, 0.387497, 0.427754, 0.4633823, 0.5259224, 0.6370076, 0.8155664, 0.9941179, 1.351839", \
                        "0.1327544, 0.1479261, 0.1595536, 0.1649128, 0.1694262, 0.1783427, 0.1871309, 0.1999454, 0.2116409, 0.2226363, 0.2330307, 0.2521818, 0.2695387, 0.2949582, 0.3176703, 0.3573477, 0.3917445, 0.4224103, 0.4662827, 0.5051526, 0.5727908, 0.6870485, 0.8654954, 1.043974, 1.401678", \
                        "0.1452548, 0.1611479, 0.1729831, 0.1786986, 0.1839233, 0.193989, 0.2031416, 0.2160733, 0.2289464, 0.240874, 0.2517461, 0.2722302, 0.290784, 0.3180176, 0.3424602, 0.3852323, 0.4221642, 0.4553812, 0.5026017, 0.544499, 0.6171913, 0.7371334, 0.9154168, 1.093875, 1.451511", \
                        "0.1514488, 0.1681839, 0.1800649, 0.185595, 0.1912385, 0.2011908, 0.2107239, 0.2247575, 0.2375679, 0.2496233, 0.2610617, 0.2818652, 0.301076, 0.3291672, 0.3544269, 0.3986307, 0.4368221, 0.4711942, 0.5200422, 0.5633925, 0.6385776, 0.7622142, 0.9403997, 1.11885, 1.476438", \
                        "0.1575595, 0.174689, 0.1866437, 0.1934425, 0.1981866, 0.209046, 0.2185452, 0.233324, 0.2455888, 0.2578286, 0.270004, 0.2916539, 0.3111895, 0.3400796, 0.3661425, 0.4117129, 0.4511409, 0.4865381, 0.5370538, 0.5818181, 0.659503, 0.7868963, 0.9654116, 1.143852, 1.501374", \
                        "0.169672, 0.1874306, 0.2006105, 0.2067544, 0.2121271, 0.2231567, 0.2328545, 0.2478818, 0.2629789, 0.2746608, 0.287214, 0.3102229, 0.3309545, 0.3613485, 0.3887206, 0.4370229, 0.4788489, 0.5162741, 0.5700115, 0.6175158, 0.6999783, 0.8345661, 1.015492, 1.193801, 1.551283", \
                        "0.1816778, 0.1999927, 0.2139418, 0.2201079, 0.2263056, 0.2375558, 0.2474649, 0.2630558, 0.2776384, 0.2909669, 0.304119, 0.3281959, 0.3502033, 0.3818894, 0.4105437, 0.4613191, 0.5054536, 0.544877, 0.6017034, 0.6516976, 0.7387702, 0.8803777, 1.065622, 1.243793, 1.601173", \
                        "0.1936975, 0.2125814, 0.2265691, 0.2332591, 0.2397072, 0.2518683, 0.2620399, 0.2779808, 0.2935324, 0.3072089, 0.3207561, 0.3460877, 0.3687519, 0.4018849, 0.4317115, 0.4848619, 0.5311543, 0.5724618, 0.632075, 0.684644, 0.7760975, 0.9246654, 1.115778, 1.293837, 1.651085", \
                        "0.2053339, 0.2249324, 0.2393432, 0.2462341, 0.2528735, 0.2658298, 0.2760282, 0.2926774, 0.30837, 0.3231269, 0.3374379, 0.3626264, 0.3856543, 0.4213647, 0.4523116, 0.5077884, 0.5560658, 0.5991329, 0.6613578, 0.7165405, 0.812227, 0.9675045, 1.165985, 1.343928, 1.701062", \
                        "0.2172103, 0.2371712, 0.2519481, 0.2592494, 0.2659074, 0.2787041, 0.2905959, 0.3071052, 0.3229706, 0.3387744, 0.3545374, 0.3794398, 0.4029903, 0.4404428, 0.4724322, 0.5301145, 0.5803193, 0.6250499, 0.6897683, 0.7474211, 0.8471468, 1.009094, 1.215542, 1.394091, 1.751085");
                }
                cell_fall ("del_1_24_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.008967969, 0.01013801, 0.0109502, 0.01132695, 0.01170618, 0.01248585, 0.01328929, 0.01459203, 0.01588718, 0.01718071, 0.01844134, 0.0209134, 0.02332522, 0.02712194, 0.03084448, 0.03819347, 0.04555774, 0.05309262, 0.06537901, 0.07760233, 0.1018933, 0.1502085, 0.2279394, 0.3057503, 0.4620721", \
                        "0.01158106, 0.01341933, 0.01470714, 0.0152832, 0.01583006, 0.01686935, 0.0178723, 0.01939982, 0.02080121, 0.02205856, 0.02328842, 0.02571029, 0.02808148, 0.03187437, 0.0356316, 0.04303316, 0.05043329, 0.05795453, 0.07020968, 0.0824145, 0.1067181, 0.1551138, 0.232896, 0.3107065, 0.4669947", \
                        "0.01321785, 0.01560158, 0.0172934, 0.01806287, 0.01878732, 0.02014589, 0.02143902, 0.02339565, 0.02519229, 0.0268545, 0.02840126, 0.0312323, 0.03379067, 0.0375632, 0.04129273, 0.04872307, 0.0561855, 0.06372845, 0.07595266, 0.08811378, 0.1123763, 0.1607213, 0.2385413, 0.3164114, 0.4727572", \
                        "0.01441171, 0.01723434, 0.01917713, 0.02009632, 0.02098021, 0.02262565, 0.02413767, 0.02641929, 0.02853581, 0.03049993, 0.03233508, 0.03569842, 0.03873144, 0.0431205, 0.04704005, 0.05445484, 0.06191277, 0.06947235, 0.08172223, 0.09390172, 0.1181256, 0.1664109, 0.2441887, 0.3220542, 0.4784305", \
                        "0.0152531, 0.01856075, 0.02085618, 0.02190712, 0.02291238, 0.02483455, 0.02662338, 0.029258, 0.03165251, 0.03390508, 0.03602695, 0.03992115, 0.04343461, 0.04852391, 0.05307511, 0.06111733, 0.06855544, 0.07610305, 0.08834964, 0.1005389, 0.1247963, 0.1730385, 0.2507602, 0.3285864, 0.4849651", \
                        "0.0156922, 0.01943633, 0.0220444, 0.02324252, 0.0243839, 0.0265419, 0.02857095, 0.03156582, 0.03427727, 0.03677225, 0.03911649, 0.0434759, 0.04743078, 0.0531421, 0.05825934, 0.06727683, 0.07524134, 0.08276047, 0.09498622, 0.1071753, 0.131447, 0.1797013, 0.2573601, 0.3351515, 0.4914925", \
                        "0.01578882, 0.02032632, 0.02347447, 0.02492201, 0.0263063, 0.02891169, 0.03135117, 0.03498177, 0.03830172, 0.04133411, 0.04415035, 0.04928882, 0.05396129, 0.06080833, 0.06693777, 0.07768468, 0.0871461, 0.095754, 0.1083434, 0.1204818, 0.1447277, 0.1930282, 0.270664, 0.3483866, 0.5046116", \
                        "0.01504057, 0.02038811, 0.02411298, 0.02581696, 0.02743225, 0.03048891, 0.03335756, 0.03761765, 0.04150657, 0.04509476, 0.04844576, 0.054505, 0.05995949, 0.06786162, 0.07500315, 0.08757101, 0.09852219, 0.1084804, 0.1229376, 0.1359213, 0.1600899, 0.2083536, 0.2860368, 0.3637362, 0.519837", \
                        "0.01368069, 0.01978978, 0.0240275, 0.02597393, 0.02781297, 0.03129004, 0.03451317, 0.03933044, 0.0437428, 0.04780641, 0.05159398, 0.05852228, 0.06472995, 0.07366328, 0.08167583, 0.09585427, 0.1082341, 0.1193679, 0.1355692, 0.1500354, 0.1755488, 0.2236977, 0.3013764, 0.3791143, 0.5351425", \
                        "0.01191866, 0.01873183, 0.02344443, 0.02560341, 0.02765599, 0.03150127, 0.03507785, 0.04039403, 0.04526064, 0.04978171, 0.0539781, 0.06163719, 0.06855802, 0.07847849, 0.0873506, 0.1029718, 0.1166509, 0.1289581, 0.1466979, 0.1626079, 0.1905181, 0.2390961, 0.3167132, 0.3944645, 0.5505001", \
                        "0.009825236, 0.01731126, 0.02244931, 0.02482373, 0.02709559, 0.0312932, 0.03518704, 0.04096688, 0.04627151, 0.05116949, 0.05575934, 0.06412612, 0.07164905, 0.08253711, 0.09219806, 0.1091937, 0.1240679, 0.1374609, 0.1567395, 0.1739073, 0.2041006, 0.2545466, 0.3320593, 0.4097926, 0.5658933", \
                        "0.004191262, 0.01306655, 0.01915016, 0.02192788, 0.024581, 0.02955964, 0.0341692, 0.04093701, 0.04712667, 0.05285842, 0.05822273, 0.06802392, 0.07689308, 0.08964707, 0.1010487, 0.1209769, 0.1383876, 0.1540342, 0.1765259, 0.1965265, 0.2314601, 0.2892473, 0.3675754, 0.4451715, 0.6012685", \
                        "-0.002124076, 0.007864678, 0.01475639, 0.01793666, 0.02095097, 0.02657091, 0.03178095, 0.0395171, 0.04653299, 0.05299001, 0.05904113, 0.07014532, 0.08012562, 0.09465123, 0.1075341, 0.130159, 0.1497876, 0.1675038, 0.1929106, 0.2154674, 0.2548214, 0.3196014, 0.4033043, 0.4806716, 0.6366118", \
                        "-0.008897335, 0.002120165, 0.009674036, 0.01316379, 0.01652676, 0.02276987, 0.02854047, 0.03704124, 0.04484897, 0.05199852, 0.05870371, 0.07091027, 0.08201907, 0.09803651, 0.1123812, 0.1373878, 0.1591596, 0.1786969, 0.2067958, 0.2317375, 0.2751468, 0.3463864, 0.4381275, 0.5163103, 0.6720131", \
                        "-0.01595055, -0.004017043, 0.004120014, 0.007876868, 0.01151198, 0.01832038, 0.02462251, 0.0338821, 0.04231664, 0.05016913, 0.05746652, 0.07081544, 0.08282295, 0.1002724, 0.1158756, 0.1431994, 0.1669215, 0.1882085, 0.2187598, 0.2459039, 0.2931402, 0.3704833, 0.4697839, 0.5521285, 0.7074987", \
                        "-0.0243147, -0.0114886, -0.002655221, 0.001401347, 0.005237417, 0.01255366, 0.01938241, 0.02952088, 0.03870116, 0.04718039, 0.05511223, 0.06964046, 0.08273435, 0.1016692, 0.1186873, 0.1484249, 0.1742385, 0.1974137, 0.230703, 0.2602202, 0.311615, 0.3955965, 0.5031516, 0.5920563, 0.748485", \
                        "-0.03285126, -0.01926897, -0.009840169, -0.005501448, -0.001366874, 0.006395256, 0.01370331, 0.02453398, 0.0344096, 0.04358943, 0.05201569, 0.06764173, 0.08176487, 0.1020999, 0.1204588, 0.1523757, 0.1802875, 0.2051572, 0.2410089, 0.2727158, 0.3280096, 0.4182859, 0.5335991, 0.6287496, 0.7896105", \
                        "-0.03717289, -0.02324021, -0.01353041, -0.009058578, -0.004807702, 0.003193814, 0.01067741, 0.02183051, 0.0320847, 0.04154634, 0.0502899, 0.0664023, 0.08096558, 0.1020293, 0.1209481, 0.1539769, 0.1828617, 0.2085753, 0.2456501, 0.2784422, 0.3355931, 0.4288815, 0.5479286, 0.6461751, 0.8102323", \
                        "-0.04152992, -0.02726233, -0.01729856, -0.01271153, -0.008306837, -0.00006333407, 0.007577541, 0.01906137, 0.02959856, 0.03936491, 0.04842744, 0.06500119, 0.080045, 0.1018188, 0.1212365, 0.1553643, 0.1851587, 0.211708, 0.2498987, 0.2838133, 0.342784, 0.4389965, 0.5617288, 0.6629671, 0.8309094", \
                        "-0.05034995, -0.03545519, -0.02501726, -0.02018352, -0.01556753, -0.006863242, 0.001205516, 0.01325953, 0.02436578, 0.03464926, 0.04426988, 0.06179231, 0.07769735, 0.1007068, 0.1212513, 0.1575279, 0.189023, 0.2172291, 0.2576118, 0.2936438, 0.3560719, 0.4580478, 0.5879571, 0.6948237, 0.8718424", \
                        "-0.05930102, -0.04382048, -0.03293624, -0.02787928, -0.02304461, -0.01393524, -0.005437389, 0.007135013, 0.01875687, 0.02956773, 0.03964813, 0.0581521, 0.07477735, 0.09901648, 0.1207842, 0.1589102, 0.1921291, 0.2218198, 0.2644366, 0.3024065, 0.3681932, 0.475681, 0.6123887, 0.724714, 0.9104798", \
                        "-0.06837881, -0.0523382, -0.04104431, -0.03577265, -0.03075083, -0.0212285, -0.01235299, 0.0007947912, 0.01285565, 0.02413801, 0.03467795, 0.05410886, 0.07150215, 0.09693279, 0.1196952, 0.1596189, 0.1945148, 0.2256104, 0.2704501, 0.3100635, 0.3793091, 0.4919766, 0.6353081, 0.7529189, 0.9471346", \
                        "-0.07761392, -0.06093927, -0.04928713, -0.04385458, -0.03861938, -0.02873927, -0.01950017, -0.005772298, 0.006763479, 0.01842308, 0.02946381, 0.0496876, 0.06789221, 0.09431947, 0.1181392, 0.1597797, 0.1962722, 0.2287711, 0.275647, 0.3170128, 0.3894019, 0.5072012, 0.6568989, 0.7797069, 0.982192", \
                        "-0.08695018, -0.06975487, -0.05761055, -0.05195184, -0.04666229, -0.03642573, -0.02685098, -0.01257262, 0.0004327484, 0.01253584, 0.02390472, 0.04493618, 0.06389639, 0.09133718, 0.1160511, 0.1595241, 0.1973653, 0.231354, 0.2801004, 0.3233038, 0.3986651, 0.521399, 0.6772653, 0.8051132, 1.015614");
                }
                rise_transition ("del_1_24_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007347991, 0.01031244, 0.01268569, 0.01387854, 0.01506824, 0.0174298, 0.01975995, 0.02349722, 0.02724864, 0.03101196, 0.03478515, 0.04235447, 0.04994579, 0.06221667, 0.0745061, 0.09908195, 0.1236029, 0.1480478, 0.1874329, 0.2268573, 0.3057808, 0.4637848, 0.7187316, 0.9736223, 1.482913", \
                        "0.008240972, 0.01086003, 0.01303185, 0.01414602, 0.01526101, 0.01749901, 0.01973875, 0.02343936, 0.0272108, 0.03098941, 0.03477372, 0.04235829, 0.04996155, 0.06224865, 0.07454754, 0.09913446, 0.1236637, 0.1481061, 0.1874703, 0.2268756, 0.305777, 0.4637815, 0.7187317, 0.9736216, 1.48291", \
                        "0.01096807, 0.01322014, 0.0151006, 0.01607718, 0.01706374, 0.01904933, 0.02104516, 0.0243385, 0.02775863, 0.03127496, 0.03487411, 0.0422848, 0.04989998, 0.06219597, 0.07450274, 0.09911668, 0.1236701, 0.1481315, 0.1875146, 0.2269271, 0.3058216, 0.4637864, 0.7187255, 0.9736181, 1.482908", \
                        "0.01362346, 0.0162442, 0.01805793, 0.01893432, 0.01981693, 0.02159176, 0.02337158, 0.02633784, 0.02945085, 0.03268523, 0.03602766, 0.0429607, 0.05014668, 0.06213909, 0.0744402, 0.09905273, 0.1236233, 0.1481074, 0.1875178, 0.226947, 0.3058568, 0.4638176, 0.7187277, 0.9736123, 1.482904", \
                        "0.01643307, 0.01940387, 0.02148579, 0.02247819, 0.02343186, 0.02516636, 0.02678057, 0.02943549, 0.03224094, 0.03518984, 0.03826081, 0.04469039, 0.05143909, 0.06280059, 0.0745879, 0.09898078, 0.1235458, 0.1480403, 0.1874849, 0.2269373, 0.3058734, 0.463849, 0.7187474, 0.9736158, 1.482898", \
                        "0.0189941, 0.0223201, 0.02461604, 0.02570003, 0.02673831, 0.02868589, 0.03046538, 0.03303899, 0.0356216, 0.03831944, 0.04114429, 0.04712584, 0.05346471, 0.06424085, 0.07552257, 0.09907425, 0.1234735, 0.1479637, 0.1874219, 0.2269022, 0.305869, 0.4638684, 0.718769, 0.9736291, 1.482894", \
                        "0.02358596, 0.02754361, 0.03028524, 0.03156013, 0.0327655, 0.0350204, 0.03710245, 0.04015968, 0.04298776, 0.04564596, 0.04814986, 0.05340051, 0.05901512, 0.06873502, 0.07907214, 0.1010362, 0.1241322, 0.1479221, 0.1872679, 0.2267679, 0.3058149, 0.4638757, 0.7188, 0.9736582, 1.48291", \
                        "0.02837077, 0.03300675, 0.03617715, 0.03763838, 0.03903217, 0.0416316, 0.04401234, 0.04752416, 0.05076734, 0.05378121, 0.05662529, 0.06195078, 0.0670065, 0.07570784, 0.08508636, 0.1053711, 0.127043, 0.1496278, 0.1874439, 0.2265826, 0.3056667, 0.4638455, 0.7188132, 0.9736815, 1.482936", \
                        "0.03277501, 0.03802838, 0.0416031, 0.04324654, 0.04482022, 0.04773254, 0.05039188, 0.05431316, 0.05792381, 0.06126912, 0.06444481, 0.07027865, 0.07570178, 0.08389919, 0.09248961, 0.1112607, 0.1316193, 0.1530526, 0.1892859, 0.2270558, 0.3054766, 0.4637744, 0.7188073, 0.9736921, 1.482958", \
                        "0.03681902, 0.04268591, 0.04663271, 0.04847759, 0.05020776, 0.05342619, 0.05638374, 0.06067916, 0.06462847, 0.06828681, 0.07175554, 0.07812701, 0.08395102, 0.09264897, 0.1007993, 0.1182858, 0.1374337, 0.1577838, 0.1924968, 0.2289805, 0.3054084, 0.4636245, 0.7187866, 0.9736921, 1.482973", \
                        "0.04061226, 0.04701594, 0.0513507, 0.05335918, 0.05527232, 0.05877132, 0.06198051, 0.06670556, 0.07098616, 0.0749291, 0.07867285, 0.08554734, 0.09180986, 0.101044, 0.1095796, 0.1261635, 0.1442016, 0.1635489, 0.1968209, 0.2320439, 0.3064265, 0.4634342, 0.7187543, 0.9736835, 1.482983", \
                        "0.04839358, 0.05598581, 0.0611609, 0.06350628, 0.06580304, 0.06999304, 0.07382418, 0.07939166, 0.08448796, 0.08913075, 0.09347672, 0.1014259, 0.1086565, 0.1191864, 0.1287467, 0.1460854, 0.1624309, 0.1797571, 0.2099918, 0.2425279, 0.3123451, 0.4633104, 0.7184831, 0.9736382, 1.482983", \
                        "0.05510925, 0.06380744, 0.06972298, 0.07248846, 0.07508355, 0.07989764, 0.08433848, 0.09076359, 0.09665348, 0.1019597, 0.1069188, 0.115983, 0.1241447, 0.135887, 0.1465045, 0.1654642, 0.1825675, 0.1987426, 0.226468, 0.256565, 0.3221584, 0.4666161, 0.7180184, 0.9734421, 1.482962", \
                        "0.0611797, 0.07075468, 0.07736263, 0.08044674, 0.08333966, 0.08879167, 0.09376727, 0.1010035, 0.1076854, 0.113652, 0.1192661, 0.1293763, 0.1385455, 0.1514442, 0.1631635, 0.183794, 0.2020562, 0.2190275, 0.2452122, 0.2732143, 0.3348867, 0.4730888, 0.7177423, 0.9730394, 1.482923", \
                        "0.06660073, 0.07733027, 0.08435296, 0.08771906, 0.09128325, 0.09685806, 0.1024422, 0.1103915, 0.1177125, 0.1244944, 0.1306534, 0.1418586, 0.151953, 0.1660843, 0.1788601, 0.2011829, 0.2207014, 0.238637, 0.2652856, 0.2917789, 0.3499038, 0.4821959, 0.7198863, 0.9725353, 1.482808", \
                        "0.0734893, 0.08460037, 0.0916183, 0.09509013, 0.09920202, 0.1061596, 0.1117184, 0.120313, 0.128454, 0.135886, 0.142745, 0.1551961, 0.16641, 0.1820418, 0.195939, 0.2201361, 0.2412617, 0.2603338, 0.2885491, 0.3146561, 0.3694723, 0.4953023, 0.7251752, 0.9722735, 1.482455", \
                        "0.07988895, 0.09182433, 0.09988129, 0.1034735, 0.1072653, 0.1139275, 0.1201979, 0.1303472, 0.138554, 0.1463506, 0.1540629, 0.1676074, 0.179852, 0.1969804, 0.2120524, 0.2381522, 0.2608953, 0.2810418, 0.3108425, 0.3382122, 0.3909064, 0.5107427, 0.7330812, 0.9745606, 1.481956", \
                        "0.08300585, 0.09450973, 0.1032224, 0.1074065, 0.1108806, 0.1182877, 0.1245678, 0.1340987, 0.1431338, 0.151496, 0.1591769, 0.1736463, 0.1862513, 0.2041492, 0.2197374, 0.2468369, 0.2703309, 0.2911289, 0.3217266, 0.3496828, 0.4021337, 0.51922, 0.73791, 0.9766059, 1.481672", \
                        "0.08616021, 0.09786794, 0.1071509, 0.1097834, 0.1148622, 0.1215357, 0.128387, 0.1377521, 0.148214, 0.1570062, 0.1644406, 0.1790835, 0.1924645, 0.2110938, 0.2272223, 0.255323, 0.2795864, 0.3010933, 0.332416, 0.3609661, 0.4135971, 0.5281436, 0.7432516, 0.9791551, 1.481371", \
                        "0.0923931, 0.1046308, 0.1132655, 0.1175008, 0.1222776, 0.1296997, 0.1372206, 0.1476711, 0.1558595, 0.1666844, 0.1748672, 0.1901938, 0.2043301, 0.2243252, 0.2419256, 0.2718302, 0.2975703, 0.3203578, 0.3531945, 0.3830454, 0.4371135, 0.5471878, 0.7553267, 0.9857801, 1.480734", \
                        "0.09851774, 0.1112787, 0.1197971, 0.1245775, 0.1286882, 0.1368447, 0.1449574, 0.1559682, 0.1661291, 0.1760662, 0.1846494, 0.2008689, 0.2154802, 0.2369864, 0.2558504, 0.2876672, 0.3148527, 0.3389198, 0.3732425, 0.404508, 0.46054, 0.5676855, 0.769083, 0.9942456, 1.481174", \
                        "0.1042925, 0.1175233, 0.126999, 0.1314682, 0.1357156, 0.1435238, 0.1521556, 0.1639173, 0.1739932, 0.1846974, 0.1938735, 0.2105919, 0.2263762, 0.249057, 0.2690867, 0.3027982, 0.3315041, 0.3568757, 0.3927745, 0.4253505, 0.4833008, 0.5893035, 0.7843112, 1.004357, 1.483532", \
                        "0.1105949, 0.1238578, 0.1335898, 0.1382203, 0.142632, 0.150173, 0.159684, 0.1716001, 0.1826059, 0.1929766, 0.2022676, 0.2211393, 0.2383609, 0.2606268, 0.2818245, 0.3173624, 0.3475432, 0.3742375, 0.4118068, 0.4455849, 0.5055525, 0.6117869, 0.8009071, 1.01591, 1.487458", \
                        "0.1161356, 0.1301121, 0.1401136, 0.1445223, 0.1493757, 0.1580066, 0.1658018, 0.1791666, 0.1909685, 0.2009467, 0.2094047, 0.2305966, 0.2489291, 0.2716608, 0.2940841, 0.3313472, 0.3629416, 0.3910417, 0.4303291, 0.4652317, 0.5273612, 0.6349029, 0.8186717, 1.028758, 1.492722");
                }
                fall_transition ("del_1_24_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9161358, 0.9692144, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0691758, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003510462, 0.004475707, 0.005289225, 0.005703279, 0.006128392, 0.007000348, 0.007895339, 0.009394326, 0.01092956, 0.01246495, 0.01400016, 0.0170677, 0.02012804, 0.0250561, 0.02998169, 0.03983301, 0.04969234, 0.05956516, 0.07549603, 0.0914203, 0.1232557, 0.1868995, 0.2895227, 0.3921564, 0.5975033", \
                        "0.005527397, 0.006793425, 0.007670918, 0.008076693, 0.008476444, 0.009213997, 0.009916407, 0.01111, 0.0123478, 0.01362716, 0.01493618, 0.01763677, 0.02043045, 0.02509536, 0.02994092, 0.03982949, 0.0496927, 0.05956517, 0.07549545, 0.09141944, 0.1232553, 0.1869018, 0.2895262, 0.3921579, 0.5974998", \
                        "0.007357365, 0.008913258, 0.01001219, 0.0105092, 0.01098539, 0.0119114, 0.01281871, 0.01421622, 0.01549523, 0.0166342, 0.01773264, 0.02003377, 0.02245961, 0.02658703, 0.03091654, 0.04006741, 0.04964796, 0.05953943, 0.07549567, 0.09142011, 0.1232549, 0.1869003, 0.2895259, 0.3921605, 0.5975049", \
                        "0.009059699, 0.01088859, 0.01216174, 0.01274376, 0.01329758, 0.01434896, 0.01536051, 0.01693828, 0.01841613, 0.01978089, 0.02104511, 0.02337782, 0.02550891, 0.02917065, 0.03308189, 0.04147603, 0.05043904, 0.05979848, 0.07542844, 0.09140452, 0.1232559, 0.1868999, 0.2895244, 0.3921594, 0.5975072", \
                        "0.01089875, 0.01301966, 0.01449995, 0.01516677, 0.01580088, 0.0169936, 0.018132, 0.01985553, 0.02147437, 0.02300944, 0.02446172, 0.02711256, 0.02950575, 0.03298294, 0.03647702, 0.04410557, 0.0524014, 0.06118762, 0.07603552, 0.09144002, 0.1232354, 0.1869006, 0.2895234, 0.3921577, 0.5975064", \
                        "0.0126495, 0.01505123, 0.0167096, 0.01746002, 0.01817108, 0.01950137, 0.02074625, 0.02263656, 0.02439041, 0.02603402, 0.02760322, 0.03053553, 0.03320401, 0.03703245, 0.04050511, 0.04747034, 0.05515376, 0.06340801, 0.07751717, 0.09229601, 0.1231848, 0.1868997, 0.2895234, 0.3921566, 0.5975047", \
                        "0.01598068, 0.01886516, 0.02085981, 0.02176315, 0.02261761, 0.02419999, 0.02566456, 0.0278385, 0.02985063, 0.03173996, 0.03352007, 0.0368239, 0.03988333, 0.04439345, 0.04840891, 0.05558467, 0.06229096, 0.0695648, 0.08230728, 0.09594827, 0.1248535, 0.186796, 0.2895252, 0.3921564, 0.5975018", \
                        "0.01963198, 0.02300071, 0.02531746, 0.02637446, 0.02738104, 0.02923366, 0.0309229, 0.03342237, 0.0357115, 0.03783041, 0.03983527, 0.04357879, 0.04698879, 0.05202073, 0.05660928, 0.06472857, 0.07192335, 0.07858286, 0.08992846, 0.1023037, 0.1292309, 0.1878794, 0.2894689, 0.3921583, 0.5975006", \
                        "0.02312666, 0.02695259, 0.02949009, 0.03067249, 0.03181986, 0.03392315, 0.03585908, 0.03866399, 0.04119983, 0.04355806, 0.04578854, 0.04987515, 0.05365157, 0.05918351, 0.06420372, 0.07317463, 0.08105639, 0.08826997, 0.09906467, 0.1103422, 0.1352974, 0.1910472, 0.2893879, 0.3921246, 0.5975013", \
                        "0.02651711, 0.03069826, 0.03351311, 0.0347863, 0.03601149, 0.03834617, 0.04049518, 0.04363319, 0.04642765, 0.0489867, 0.05139933, 0.05588616, 0.05994411, 0.06597029, 0.07139761, 0.08107944, 0.08965807, 0.09739609, 0.1088701, 0.1195508, 0.1427361, 0.1957973, 0.2906768, 0.3919965, 0.5975034", \
                        "0.02982495, 0.03430041, 0.03737381, 0.03875919, 0.04006002, 0.04255655, 0.04489951, 0.04833248, 0.0514011, 0.05419877, 0.05678856, 0.061574, 0.06599992, 0.07241117, 0.07826539, 0.08862052, 0.09778009, 0.1060899, 0.1182031, 0.1294116, 0.1512317, 0.2016099, 0.2933255, 0.3921271, 0.5974945", \
                        "0.03718968, 0.04233382, 0.04580457, 0.04736023, 0.04885745, 0.05174221, 0.05445328, 0.05845453, 0.06206912, 0.06536405, 0.06842028, 0.07396355, 0.07898726, 0.08637306, 0.09304216, 0.1049109, 0.1153013, 0.1247215, 0.138447, 0.1508705, 0.1734505, 0.2184541, 0.3035708, 0.3967936, 0.5972334", \
                        "0.04423024, 0.04993375, 0.05386434, 0.05561366, 0.05728423, 0.06041365, 0.06339761, 0.06788082, 0.07195214, 0.0756886, 0.07915636, 0.08541035, 0.0910963, 0.09927275, 0.1067303, 0.1199358, 0.1315527, 0.1419629, 0.1571471, 0.170842, 0.1953051, 0.2389082, 0.3176742, 0.4061477, 0.5985787", \
                        "0.05096374, 0.05718542, 0.06148982, 0.06344399, 0.06525217, 0.06874114, 0.07197107, 0.07683145, 0.08127175, 0.08544686, 0.08924299, 0.09622778, 0.1024337, 0.1114547, 0.1195848, 0.1340913, 0.1467487, 0.1581508, 0.1746751, 0.1895724, 0.2160011, 0.2616334, 0.3349009, 0.4188649, 0.6038004", \
                        "0.05739784, 0.06412229, 0.06882903, 0.07093636, 0.07289567, 0.07665143, 0.08019031, 0.08544668, 0.09023103, 0.09466008, 0.09883389, 0.1063595, 0.113209, 0.1230167, 0.131808, 0.1474094, 0.1611828, 0.1734565, 0.1913041, 0.2073018, 0.2356982, 0.2839917, 0.3545585, 0.4340843, 0.6121858", \
                        "0.0644899, 0.07175405, 0.07689239, 0.07917222, 0.08138781, 0.08546694, 0.08931564, 0.0950163, 0.100185, 0.1049367, 0.1094143, 0.1176463, 0.125037, 0.1357241, 0.1452185, 0.1621433, 0.1769813, 0.1903033, 0.2094607, 0.2267326, 0.2572253, 0.308667, 0.3794775, 0.4543987, 0.6250217", \
                        "0.07124017, 0.07904714, 0.08461606, 0.08713808, 0.08948928, 0.09387058, 0.09793558, 0.104139, 0.1097797, 0.1147996, 0.1196456, 0.1284097, 0.1363621, 0.1478772, 0.1580013, 0.1761942, 0.1920201, 0.206335, 0.2268218, 0.245275, 0.2777723, 0.332316, 0.4060651, 0.4770855, 0.6405835", \
                        "0.07448186, 0.08256148, 0.08830495, 0.09093792, 0.09341714, 0.09796643, 0.1021814, 0.1085994, 0.1143754, 0.1196527, 0.1245896, 0.1336203, 0.1418886, 0.1537401, 0.1642706, 0.1829949, 0.1993215, 0.2140662, 0.2352171, 0.2542273, 0.2877194, 0.3437911, 0.4192861, 0.4891367, 0.6492392", \
                        "0.07765082, 0.08600879, 0.09194012, 0.0946859, 0.09723599, 0.1019601, 0.1063592, 0.1129251, 0.1189366, 0.1244103, 0.1294749, 0.1387643, 0.1472457, 0.1594504, 0.1704228, 0.1896546, 0.206485, 0.2216855, 0.2435609, 0.2630414, 0.297475, 0.3551242, 0.4321944, 0.501624, 0.6584096", \
                        "0.08383404, 0.0927513, 0.09903286, 0.1019352, 0.1047007, 0.1097856, 0.1144673, 0.1213609, 0.1277351, 0.1336503, 0.139063, 0.1488742, 0.1577751, 0.1708086, 0.1824491, 0.2026707, 0.2204612, 0.2365499, 0.2596738, 0.2801686, 0.3164946, 0.3770628, 0.4573771, 0.5276205, 0.6782821", \
                        "0.08984712, 0.09932527, 0.1059015, 0.1089555, 0.1118747, 0.117322, 0.1222834, 0.129631, 0.1363019, 0.1425229, 0.1483413, 0.1587085, 0.1681195, 0.1817961, 0.1939508, 0.2153092, 0.2339473, 0.2509091, 0.2751566, 0.2967612, 0.3348165, 0.3982422, 0.4819777, 0.5545361, 0.6998499", \
                        "0.09572283, 0.1057332, 0.1126158, 0.1158015, 0.1188943, 0.1245976, 0.1298721, 0.1376414, 0.1446458, 0.1511562, 0.1573038, 0.1682613, 0.1781425, 0.1923199, 0.205178, 0.2276545, 0.2471117, 0.2648636, 0.2902201, 0.3129821, 0.3525947, 0.4188208, 0.5058326, 0.5807898, 0.7229155", \
                        "0.1015859, 0.1118607, 0.1191684, 0.1225389, 0.1257206, 0.1317222, 0.1372577, 0.1453952, 0.15274, 0.1595842, 0.1658952, 0.1775176, 0.187896, 0.202733, 0.2160887, 0.2396691, 0.259932, 0.2784082, 0.3049111, 0.3286147, 0.3699432, 0.4388296, 0.5289884, 0.606226, 0.7472011", \
                        "0.1073288, 0.1181196, 0.1254473, 0.1288581, 0.1324453, 0.1386852, 0.1444789, 0.1529537, 0.1607122, 0.1677467, 0.1744146, 0.1865292, 0.1974575, 0.2129234, 0.2268609, 0.2513134, 0.2725704, 0.2916305, 0.3192498, 0.3438332, 0.3868437, 0.4583119, 0.5516995, 0.6312112, 0.7725878");
                }
            }
        }
    }
}
