library ("pulse_margin_hdll__tt_025C_1v80") {
    /* Written by pulse-margin (commit 76d46c5, plan ci) from its own ngspice runs and the ekv2 model. */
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
    slew_derate_from_library : 0.75;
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
    lu_table_template ("del_1_21_21") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.001462977;
        leakage_power () {
            when : "!A";
            value : 0.0004019861;
        }
        leakage_power () {
            when : "A";
            value : 0.002523967;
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
            capacitance : 0.009022684;
            rise_capacitance : 0.009023636;
            fall_capacitance : 0.009021733;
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
                cell_rise ("del_1_21_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.004172925, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01269549, 0.01498552, 0.01665751, 0.01819028, 0.01970562, 0.02047734, 0.0212769, 0.02369602, 0.02606093, 0.03064184, 0.03927095, 0.05138104, 0.06298426, 0.07470286, 0.08676906, 0.1234483, 0.1596459, 0.2314524, 0.3393576, 0.4474584, 0.6654473", \
                        "0.0177199, 0.01970237, 0.02116993, 0.022594, 0.02403723, 0.02477461, 0.02552466, 0.02775934, 0.02993402, 0.03422979, 0.04269392, 0.05495274, 0.06685739, 0.07872845, 0.09085115, 0.127679, 0.1640182, 0.2359569, 0.3438857, 0.4520078, 0.6700163", \
                        "0.02247727, 0.02491687, 0.0265292, 0.02794873, 0.02935316, 0.03007309, 0.0308089, 0.03302459, 0.03520014, 0.03944572, 0.04761437, 0.05980509, 0.0718139, 0.08375218, 0.09587305, 0.1326376, 0.1690129, 0.2410949, 0.3491903, 0.4573511, 0.6753522", \
                        "0.02633419, 0.02925788, 0.03117469, 0.03288345, 0.03450695, 0.03530155, 0.03608784, 0.03832085, 0.0404767, 0.04469869, 0.0528939, 0.06491603, 0.07694118, 0.08897515, 0.1011029, 0.1377779, 0.1741154, 0.2462181, 0.3544173, 0.4626326, 0.6806822", \
                        "0.03018125, 0.03361989, 0.0358729, 0.0378719, 0.03974778, 0.04065949, 0.04156269, 0.04415704, 0.04653597, 0.05079572, 0.05895624, 0.07098108, 0.08292981, 0.09499254, 0.1071772, 0.1438293, 0.1801238, 0.2522002, 0.3604417, 0.4687343, 0.6868348", \
                        "0.03365057, 0.03755396, 0.0401089, 0.04238822, 0.04449209, 0.04551274, 0.04652174, 0.04941683, 0.05207752, 0.05684376, 0.06505384, 0.07705852, 0.08899353, 0.1010335, 0.1132359, 0.1499617, 0.1862121, 0.2582439, 0.3665023, 0.474823, 0.6929521", \
                        "0.03971247, 0.04452065, 0.04761817, 0.05039901, 0.05299351, 0.05422926, 0.05542838, 0.0588279, 0.0619852, 0.0676804, 0.07722261, 0.08927842, 0.1011687, 0.1131822, 0.1253738, 0.1621783, 0.198513, 0.270488, 0.3787069, 0.4870524, 0.705195", \
                        "0.04555852, 0.05132457, 0.05506346, 0.05839535, 0.06147325, 0.06294639, 0.06438255, 0.06844002, 0.07212086, 0.07870833, 0.08990326, 0.1034778, 0.1153215, 0.1272743, 0.1394384, 0.1762528, 0.2126507, 0.2847116, 0.392893, 0.5012164, 0.7193415", \
                        "0.05061652, 0.05726517, 0.06155071, 0.06540129, 0.06894865, 0.07064303, 0.07229325, 0.0769516, 0.0811916, 0.08870213, 0.1013403, 0.1167846, 0.1296024, 0.1414807, 0.153586, 0.1903536, 0.2267852, 0.2989399, 0.4071435, 0.515457, 0.7335348", \
                        "0.05928481, 0.0674508, 0.07273855, 0.07749267, 0.08187541, 0.08394887, 0.08598212, 0.09172284, 0.0969645, 0.106252, 0.1216704, 0.1404704, 0.156076, 0.1697076, 0.182152, 0.2187079, 0.2551125, 0.3273616, 0.4356997, 0.5440224, 0.7620244", \
                        "0.06801663, 0.07756229, 0.08381092, 0.08941794, 0.09461735, 0.09709121, 0.09948803, 0.1063077, 0.1125424, 0.1236201, 0.1420895, 0.1643668, 0.1829093, 0.1990543, 0.2136044, 0.2516202, 0.2878997, 0.3601404, 0.4685854, 0.5769647, 0.7949556", \
                        "0.07616595, 0.0867741, 0.0937553, 0.1001096, 0.1059781, 0.1087566, 0.1115065, 0.1192286, 0.1263348, 0.1389752, 0.1601815, 0.1857751, 0.2069236, 0.2254275, 0.2420038, 0.284431, 0.3208607, 0.3929994, 0.5014825, 0.6099092, 0.8279288", \
                        "0.08394743, 0.09546452, 0.1030315, 0.1099858, 0.1164788, 0.1195448, 0.1225067, 0.1310525, 0.1388519, 0.1529424, 0.1765936, 0.2052419, 0.2289111, 0.2495337, 0.2680562, 0.3151292, 0.3539622, 0.4259385, 0.534396, 0.6428475, 0.860894", \
                        "0.0914898, 0.1037798, 0.111887, 0.1193096, 0.1262885, 0.1296212, 0.132855, 0.1421027, 0.1505488, 0.1658661, 0.1917751, 0.2232534, 0.2492566, 0.271931, 0.2922162, 0.343797, 0.3860828, 0.4589729, 0.56738, 0.6758163, 0.8938555", \
                        "0.0997485, 0.1130313, 0.1217212, 0.1296124, 0.1370453, 0.1406534, 0.1441761, 0.1541177, 0.1632621, 0.1798498, 0.2080684, 0.2425508, 0.2711036, 0.2959415, 0.3182353, 0.3747537, 0.4208986, 0.4971193, 0.6054031, 0.7138255, 0.9318576", \
                        "0.1080717, 0.1219071, 0.1309949, 0.1400173, 0.1474061, 0.1512273, 0.1549905, 0.1655999, 0.1753232, 0.1930149, 0.223325, 0.2606374, 0.2915515, 0.3184152, 0.3426766, 0.4038266, 0.4537289, 0.5352607, 0.6434905, 0.7519219, 0.969878", \
                        "0.1232476, 0.1382913, 0.1486825, 0.1581752, 0.1663882, 0.1716264, 0.1749905, 0.1868856, 0.1980836, 0.2177446, 0.2516636, 0.2938179, 0.3291149, 0.3598813, 0.3874616, 0.4575016, 0.5145507, 0.6071004, 0.7198384, 0.8281109, 1.045981", \
                        "0.1377182, 0.1544145, 0.1653193, 0.1751415, 0.1849369, 0.1897694, 0.1939616, 0.2077445, 0.2187331, 0.2402026, 0.277772, 0.3241832, 0.3634504, 0.3976537, 0.428368, 0.5065851, 0.5701733, 0.673267, 0.7962259, 0.9044857, 1.122184", \
                        "0.1447177, 0.1620178, 0.1735946, 0.1842531, 0.1945677, 0.1983379, 0.2029187, 0.2166623, 0.2290805, 0.2509517, 0.2901744, 0.3386103, 0.3797101, 0.415523, 0.4476314, 0.5297114, 0.5964563, 0.7046067, 0.8332756, 0.9426997, 1.16027", \
                        "0.1483151, 0.1657679, 0.1774875, 0.1880862, 0.1978858, 0.2028195, 0.2075844, 0.2208477, 0.2335045, 0.2563323, 0.2963685, 0.3456762, 0.3876263, 0.4242068, 0.4570157, 0.5409773, 0.6092466, 0.7198761, 0.8513434, 0.9618018, 1.17934", \
                        "0.1517544, 0.1694897, 0.1813547, 0.1919442, 0.2029882, 0.2070094, 0.2121092, 0.2254748, 0.238892, 0.2616825, 0.3019559, 0.3526315, 0.3954078, 0.4327142, 0.4662331, 0.5520478, 0.6218387, 0.7349047, 0.8691452, 0.980945, 1.19841");
                }
                cell_fall ("del_1_21_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.004172925, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.008908089, 0.009999172, 0.01074791, 0.01145195, 0.01218339, 0.01256037, 0.01294405, 0.01410038, 0.01522656, 0.01741842, 0.02160403, 0.02754234, 0.03329775, 0.0390989, 0.04506606, 0.06327804, 0.08127144, 0.1169109, 0.170439, 0.2240667, 0.3321758", \
                        "0.01185313, 0.01333021, 0.01431376, 0.01515666, 0.01596087, 0.0163592, 0.01674049, 0.01787219, 0.01897678, 0.02113589, 0.02526792, 0.03119711, 0.03703418, 0.04288176, 0.04882854, 0.06697516, 0.08494297, 0.1206393, 0.1742438, 0.2279093, 0.336015", \
                        "0.01382221, 0.01569249, 0.01697111, 0.01809209, 0.01912765, 0.01963565, 0.02014132, 0.02161107, 0.02296461, 0.02540403, 0.02955609, 0.03553733, 0.04140085, 0.04729094, 0.05329312, 0.07142958, 0.08935343, 0.1249838, 0.1786035, 0.2323023, 0.3404749", \
                        "0.01549337, 0.01767337, 0.0191072, 0.02046734, 0.02170756, 0.02228596, 0.02285827, 0.02453339, 0.02610993, 0.0289842, 0.03382938, 0.03989102, 0.04576803, 0.05167328, 0.05768832, 0.07589823, 0.0938405, 0.1294251, 0.1830006, 0.2366857, 0.3448657", \
                        "0.01697778, 0.0195257, 0.02121239, 0.02274711, 0.02419691, 0.0248937, 0.02556537, 0.02745647, 0.0292018, 0.03245025, 0.03806205, 0.04494202, 0.05085297, 0.05675663, 0.06276558, 0.08098821, 0.09899057, 0.1346055, 0.1881368, 0.2417849, 0.3499311", \
                        "0.01811015, 0.02098952, 0.02290588, 0.02464352, 0.02627184, 0.02705276, 0.02781639, 0.0299852, 0.0319519, 0.0354965, 0.04173399, 0.04945961, 0.05597945, 0.06188229, 0.06787789, 0.08607805, 0.1040962, 0.1397755, 0.1933002, 0.246932, 0.3550266", \
                        "0.01969582, 0.02317031, 0.02548109, 0.02758697, 0.02954677, 0.0304851, 0.03140254, 0.03402096, 0.03642754, 0.04073898, 0.04800354, 0.05723515, 0.06500108, 0.07186174, 0.07822072, 0.09631941, 0.1143128, 0.1500451, 0.203665, 0.2572784, 0.3652789", \
                        "0.02078935, 0.02487554, 0.0275994, 0.03006893, 0.03236646, 0.03346937, 0.03453486, 0.03759922, 0.04042341, 0.0455095, 0.05407615, 0.0647052, 0.0737853, 0.08179015, 0.08905762, 0.108249, 0.1261641, 0.1618622, 0.2155186, 0.269217, 0.3772173", \
                        "0.0213949, 0.02603345, 0.0291376, 0.03194359, 0.03452395, 0.03576177, 0.03697559, 0.04042638, 0.04362009, 0.04938466, 0.05914156, 0.07111821, 0.0813353, 0.09036683, 0.09857988, 0.1198998, 0.138116, 0.1737129, 0.22736, 0.2810833, 0.389181", \
                        "0.02166569, 0.02735247, 0.03106017, 0.03447176, 0.03760749, 0.03909962, 0.04052857, 0.04465485, 0.04846536, 0.05541049, 0.06719935, 0.08173343, 0.09394686, 0.104797, 0.1146365, 0.1400614, 0.1612637, 0.1976216, 0.2511026, 0.3047863, 0.4129665", \
                        "0.02085325, 0.02762737, 0.03202599, 0.03601555, 0.03974196, 0.04148993, 0.04319711, 0.04801856, 0.05241525, 0.06048856, 0.07430575, 0.09136768, 0.1057103, 0.1183702, 0.1298523, 0.1594925, 0.1841832, 0.2251875, 0.2786768, 0.3322022, 0.440289", \
                        "0.01931164, 0.02701556, 0.03203155, 0.03658957, 0.04076374, 0.04277377, 0.04471353, 0.05021403, 0.0552526, 0.06428191, 0.07986167, 0.09918777, 0.1154233, 0.1297127, 0.1426949, 0.1761674, 0.2039503, 0.2499892, 0.30647, 0.3597938, 0.4676618", \
                        "0.01726933, 0.02580676, 0.03134973, 0.03642066, 0.04110859, 0.04330965, 0.04545621, 0.05152446, 0.0571379, 0.06723181, 0.08433976, 0.1057468, 0.1237012, 0.1394702, 0.1538016, 0.1907556, 0.2214662, 0.2722499, 0.3339936, 0.3875397, 0.4951243", \
                        "0.01485746, 0.0242008, 0.03023429, 0.03572516, 0.0408263, 0.04324599, 0.0456072, 0.05222715, 0.05832042, 0.06936013, 0.08795835, 0.1112527, 0.1308462, 0.148048, 0.1636063, 0.2037762, 0.2372123, 0.2923811, 0.3592933, 0.4154799, 0.5227024", \
                        "0.01179666, 0.02194674, 0.02852738, 0.03446096, 0.03999191, 0.04264566, 0.04518562, 0.05245471, 0.05908529, 0.07106131, 0.09140808, 0.1166491, 0.1379815, 0.156686, 0.173661, 0.2172682, 0.2535776, 0.3135463, 0.3862297, 0.4468847, 0.5546384", \
                        "0.008527329, 0.0193784, 0.02644927, 0.03283852, 0.03875797, 0.04157934, 0.04430842, 0.05212129, 0.05928255, 0.07212788, 0.09409193, 0.1211822, 0.1441918, 0.1643135, 0.1824862, 0.2294085, 0.2684708, 0.332956, 0.4109826, 0.475956, 0.5866941", \
                        "0.001627759, 0.01358441, 0.02150877, 0.0287142, 0.03536916, 0.0385358, 0.04163316, 0.05029361, 0.05835601, 0.07296675, 0.09766168, 0.1283871, 0.1543108, 0.1770925, 0.1976725, 0.2506012, 0.2946165, 0.3674693, 0.4554583, 0.5287884, 0.6508445", \
                        "-0.005754753, 0.007237186, 0.01582684, 0.02366862, 0.03099034, 0.03448998, 0.03787953, 0.04750411, 0.05629761, 0.07228342, 0.09960501, 0.133562, 0.1620886, 0.1873451, 0.2100906, 0.2685243, 0.3171455, 0.3976376, 0.4948649, 0.5756298, 0.7098655", \
                        "-0.009617315, 0.003895039, 0.01277791, 0.02093622, 0.02852784, 0.03217026, 0.0356942, 0.04572246, 0.05494079, 0.07151542, 0.1001131, 0.1355066, 0.1653289, 0.1916853, 0.2154983, 0.2765467, 0.3273647, 0.4114464, 0.5129978, 0.5972811, 0.7374877", \
                        "-0.01158702, 0.00218536, 0.01121925, 0.01950528, 0.0272491, 0.03094211, 0.03454236, 0.04478223, 0.05418493, 0.07106306, 0.1002096, 0.1363506, 0.1668204, 0.1937044, 0.2180152, 0.2803557, 0.3322439, 0.4180582, 0.5217217, 0.6077591, 0.7508583", \
                        "-0.01358135, 0.0004462597, 0.009633794, 0.0180462, 0.02592269, 0.02968177, 0.03336669, 0.04379531, 0.0533739, 0.07056253, 0.1002353, 0.1371142, 0.1682094, 0.195583, 0.2204142, 0.2840288, 0.3369698, 0.4244707, 0.5302308, 0.618014, 0.7639191");
                }
                rise_transition ("del_1_21_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.004172925, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009705541, 0.01298175, 0.01545376, 0.01790734, 0.02037312, 0.02161575, 0.02286668, 0.02664782, 0.03041472, 0.03791468, 0.05282511, 0.07521435, 0.09757803, 0.1199887, 0.1424717, 0.2103511, 0.2781168, 0.4135022, 0.6176847, 0.8219306, 1.230909", \
                        "0.0107485, 0.01357363, 0.01580733, 0.01809377, 0.02045685, 0.02166892, 0.02292036, 0.02669376, 0.03043943, 0.03790385, 0.05280151, 0.07519014, 0.09756193, 0.119974, 0.1424562, 0.2103462, 0.2781234, 0.4135132, 0.6176883, 0.8219316, 1.23091", \
                        "0.01342395, 0.01577477, 0.01766905, 0.01964168, 0.02172521, 0.02280484, 0.02391353, 0.02733131, 0.03082153, 0.03797524, 0.0527615, 0.0751674, 0.09756859, 0.119977, 0.1424549, 0.2103349, 0.2781102, 0.4135091, 0.6176975, 0.8219422, 1.230916", \
                        "0.0158463, 0.01861839, 0.02040832, 0.02213319, 0.02396954, 0.02493593, 0.02593249, 0.02903755, 0.03224086, 0.0388887, 0.05287833, 0.07507948, 0.09750788, 0.1199711, 0.1424668, 0.210335, 0.278104, 0.4134997, 0.6176943, 0.8219456, 1.230926", \
                        "0.01846021, 0.02158304, 0.02368075, 0.02557147, 0.02729189, 0.02815339, 0.02904405, 0.03184195, 0.03474206, 0.04083944, 0.05391623, 0.0751021, 0.09737718, 0.1198708, 0.1424195, 0.2103433, 0.2781051, 0.4134934, 0.6176874, 0.8219426, 1.230932", \
                        "0.02097605, 0.02442665, 0.02672949, 0.02881019, 0.0307366, 0.03167488, 0.03259924, 0.03522311, 0.03788832, 0.04349615, 0.05570359, 0.07586429, 0.09735289, 0.119728, 0.142306, 0.2103384, 0.2781116, 0.4134917, 0.6176819, 0.821938, 1.230931", \
                        "0.02567354, 0.02980825, 0.03248685, 0.03490124, 0.03716005, 0.03823126, 0.03927172, 0.04225404, 0.0450548, 0.05017664, 0.0609129, 0.07912805, 0.09906298, 0.1201664, 0.1421117, 0.210188, 0.2780874, 0.4134977, 0.6176772, 0.8219305, 1.230925", \
                        "0.03057146, 0.03545353, 0.03857554, 0.04136871, 0.04396125, 0.04519929, 0.04640157, 0.04980981, 0.05291941, 0.05857828, 0.0686827, 0.08497512, 0.1032251, 0.1229267, 0.1436756, 0.2099211, 0.2779243, 0.4134885, 0.6176794, 0.821927, 1.230918", \
                        "0.03508325, 0.04063199, 0.04420332, 0.04735882, 0.05026361, 0.0516455, 0.05299021, 0.05682203, 0.06030025, 0.06651486, 0.07732546, 0.09236565, 0.1090899, 0.1274554, 0.1470556, 0.210541, 0.2776991, 0.413398, 0.6176832, 0.8219278, 1.230913", \
                        "0.04334315, 0.05007644, 0.05443028, 0.05824539, 0.0617561, 0.06343392, 0.06505137, 0.06964617, 0.07377472, 0.08119329, 0.09364509, 0.109532, 0.1242343, 0.1402764, 0.1577288, 0.2160062, 0.2791984, 0.4130763, 0.61758, 0.8219237, 1.230911", \
                        "0.05195855, 0.05988093, 0.06500073, 0.06952442, 0.07367092, 0.07564583, 0.07757017, 0.08297025, 0.08782293, 0.09649657, 0.1109509, 0.12883, 0.1444146, 0.1589644, 0.1744797, 0.2272603, 0.2860919, 0.4136595, 0.6173109, 0.8217901, 1.230917", \
                        "0.05986643, 0.0687617, 0.07460493, 0.07978297, 0.08448992, 0.08675557, 0.08890892, 0.09509809, 0.1006627, 0.110538, 0.1268547, 0.1468538, 0.163923, 0.179404, 0.1939819, 0.2422551, 0.2970172, 0.4182683, 0.6169776, 0.8215591, 1.230856", \
                        "0.06698126, 0.07682981, 0.08335197, 0.08915862, 0.09443145, 0.09695723, 0.09943026, 0.1062652, 0.112558, 0.123585, 0.1417356, 0.163778, 0.182355, 0.1990251, 0.2145308, 0.2598981, 0.3109668, 0.4261891, 0.6181888, 0.8212818, 1.230701", \
                        "0.07331599, 0.08417998, 0.0913376, 0.09776786, 0.1036363, 0.1064123, 0.1091178, 0.1166514, 0.1235875, 0.135741, 0.1556719, 0.1797456, 0.1999076, 0.2177229, 0.2342419, 0.2792807, 0.3272532, 0.4367741, 0.6223191, 0.8210858, 1.230494", \
                        "0.08028804, 0.09181035, 0.0996659, 0.1068193, 0.1133616, 0.1163986, 0.1193175, 0.1277493, 0.1354169, 0.1488222, 0.1708705, 0.1972073, 0.2190883, 0.2383964, 0.255995, 0.3029887, 0.3481814, 0.4516673, 0.630014, 0.8232338, 1.230216", \
                        "0.08617178, 0.09889326, 0.1076385, 0.1143059, 0.122225, 0.1255496, 0.1287155, 0.1378939, 0.146363, 0.1611257, 0.1851487, 0.2137245, 0.2373858, 0.2581251, 0.2767609, 0.3264492, 0.370702, 0.468928, 0.6403908, 0.8282083, 1.229913", \
                        "0.09856308, 0.1129777, 0.1220745, 0.1305029, 0.1395002, 0.1415571, 0.1464881, 0.156774, 0.1659865, 0.1833428, 0.2114658, 0.2447853, 0.2717607, 0.2951652, 0.3162628, 0.3710468, 0.4181728, 0.5087932, 0.667526, 0.8450426, 1.231306", \
                        "0.1101921, 0.1249945, 0.1355448, 0.1456027, 0.1539862, 0.1577857, 0.1623961, 0.1723841, 0.1845369, 0.2041029, 0.2354191, 0.2731293, 0.3034561, 0.3296505, 0.3530765, 0.4130008, 0.4638905, 0.5535092, 0.7014283, 0.8692139, 1.240333", \
                        "0.1159107, 0.131132, 0.1415583, 0.1510739, 0.1595631, 0.1657256, 0.1701383, 0.1815656, 0.1925559, 0.2137785, 0.2465858, 0.2864337, 0.3184181, 0.3459257, 0.3706402, 0.4331203, 0.4859304, 0.5770561, 0.7203662, 0.8835694, 1.247343", \
                        "0.1183802, 0.1341408, 0.144857, 0.1549653, 0.164797, 0.1691174, 0.173435, 0.1863863, 0.1975787, 0.2182794, 0.2518258, 0.292865, 0.3256908, 0.3539071, 0.3792336, 0.4429637, 0.4967512, 0.5890624, 0.7302548, 0.8912575, 1.251409", \
                        "0.121162, 0.1371075, 0.1480885, 0.1587069, 0.1667087, 0.1728911, 0.1768347, 0.1902838, 0.2008061, 0.2226337, 0.2577584, 0.2991857, 0.3328387, 0.3618331, 0.387718, 0.4526928, 0.5074262, 0.6011571, 0.7403964, 0.8992205, 1.25582");
                }
                fall_transition ("del_1_21_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.004172925, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004160017, 0.005547258, 0.006679685, 0.007815, 0.008963808, 0.009540594, 0.01011764, 0.01184841, 0.01357122, 0.01701973, 0.02390978, 0.03426664, 0.04462209, 0.05498675, 0.06536636, 0.09669965, 0.1280109, 0.1906021, 0.2850249, 0.3794613, 0.5684297", \
                        "0.006131195, 0.007524023, 0.008330721, 0.009157386, 0.01006453, 0.0105398, 0.01103127, 0.01254148, 0.01407754, 0.01723354, 0.02376888, 0.03415897, 0.04458714, 0.05498535, 0.06536493, 0.09669778, 0.1280092, 0.1906031, 0.285031, 0.37947, 0.5684368", \
                        "0.007913471, 0.009606287, 0.01074702, 0.01175834, 0.01273409, 0.01322406, 0.01371742, 0.01508264, 0.01639626, 0.01912344, 0.02493878, 0.03436379, 0.04433852, 0.05477465, 0.06525251, 0.09669451, 0.1280085, 0.1906011, 0.2850289, 0.3794698, 0.5684448", \
                        "0.009644481, 0.0115916, 0.01290016, 0.01407883, 0.01517322, 0.01570622, 0.01623721, 0.01782105, 0.01934102, 0.02206024, 0.02720659, 0.03580562, 0.04508327, 0.05486608, 0.0650262, 0.09658917, 0.1279976, 0.190601, 0.2850273, 0.3794676, 0.5684442", \
                        "0.01156597, 0.01380105, 0.01531531, 0.01665031, 0.01787698, 0.01846418, 0.01904251, 0.02074654, 0.02237703, 0.02545266, 0.03073161, 0.03843235, 0.04697672, 0.05611361, 0.06571735, 0.09633909, 0.1278723, 0.1905965, 0.2850271, 0.3794661, 0.5684417", \
                        "0.01342182, 0.01593265, 0.01761853, 0.01913663, 0.02048317, 0.02112652, 0.02175205, 0.02356993, 0.02531462, 0.02859359, 0.03444923, 0.04182461, 0.04965271, 0.05819958, 0.06726055, 0.09664794, 0.127663, 0.1905401, 0.2850281, 0.3794658, 0.5684396", \
                        "0.01695762, 0.01999402, 0.02198923, 0.02378302, 0.02541194, 0.02616992, 0.02689274, 0.02896711, 0.03092817, 0.03458724, 0.04113219, 0.04958468, 0.05671392, 0.06412291, 0.07218009, 0.09912061, 0.128415, 0.1902492, 0.2849708, 0.3794682, 0.568438", \
                        "0.02079892, 0.02440362, 0.02670287, 0.02880127, 0.03071148, 0.03159385, 0.03245073, 0.03483873, 0.03701444, 0.04110959, 0.048378, 0.05776141, 0.06584331, 0.07295977, 0.08001229, 0.1043031, 0.131553, 0.1906532, 0.2847275, 0.3793885, 0.5684399", \
                        "0.02444981, 0.02851184, 0.03108963, 0.0334645, 0.03566256, 0.03668163, 0.03764304, 0.04035511, 0.04281665, 0.04726295, 0.05523858, 0.06548877, 0.07429886, 0.0821592, 0.0892999, 0.1112836, 0.1365911, 0.1928245, 0.284439, 0.3791749, 0.5684348", \
                        "0.03117308, 0.03600036, 0.03917015, 0.04192543, 0.04454313, 0.04580202, 0.04704213, 0.05042842, 0.05347325, 0.05880051, 0.06795763, 0.07984845, 0.09002633, 0.09905698, 0.1072636, 0.1289084, 0.1507694, 0.2014038, 0.2874415, 0.378877, 0.5681285", \
                        "0.03841084, 0.04401499, 0.04758801, 0.05084137, 0.0538487, 0.05531474, 0.05671512, 0.06071643, 0.06443862, 0.07084885, 0.08149315, 0.09498302, 0.1066334, 0.1168748, 0.1261742, 0.1505712, 0.1716251, 0.2165153, 0.2960152, 0.382928, 0.567554", \
                        "0.04529955, 0.05154795, 0.05565334, 0.05924086, 0.0625941, 0.06417916, 0.06575455, 0.07026536, 0.07439245, 0.08182325, 0.09395585, 0.108984, 0.1219866, 0.1334123, 0.1436815, 0.1706258, 0.193653, 0.2357136, 0.3088408, 0.3912069, 0.568867", \
                        "0.05188312, 0.05876825, 0.06330046, 0.06729991, 0.07095036, 0.0727154, 0.0744032, 0.07930776, 0.0838261, 0.09192699, 0.1055763, 0.1221059, 0.1362962, 0.1489066, 0.1601253, 0.1893918, 0.2144575, 0.2574414, 0.3251112, 0.4029425, 0.5740458", \
                        "0.05827451, 0.06573421, 0.07060156, 0.07496795, 0.07899128, 0.08091005, 0.08274357, 0.08802483, 0.09287249, 0.1016148, 0.1165751, 0.1345286, 0.1498407, 0.1634648, 0.175685, 0.2071984, 0.2340878, 0.2797722, 0.3441038, 0.417373, 0.5823275", \
                        "0.06539966, 0.07341636, 0.07879447, 0.08349157, 0.08780771, 0.08985553, 0.09191215, 0.09764738, 0.1029049, 0.1123182, 0.1284589, 0.148147, 0.164692, 0.1793829, 0.1926022, 0.2266917, 0.2555582, 0.3045972, 0.3683373, 0.4370883, 0.5949765", \
                        "0.07226051, 0.08078303, 0.08663424, 0.09174413, 0.09632021, 0.09850032, 0.1006707, 0.1068396, 0.1125573, 0.1226774, 0.1398441, 0.1611522, 0.1787565, 0.1945728, 0.2087836, 0.2452974, 0.2760401, 0.3282038, 0.3942687, 0.4593384, 0.6103185", \
                        "0.08490199, 0.09478528, 0.101276, 0.1071866, 0.1125266, 0.1150228, 0.1173799, 0.1243014, 0.130706, 0.1422597, 0.1615985, 0.1855321, 0.2055043, 0.2230846, 0.2390633, 0.2802208, 0.3146566, 0.3725553, 0.4450602, 0.50896, 0.6474477", \
                        "0.0964821, 0.1077368, 0.1149909, 0.1215942, 0.127586, 0.1303816, 0.1330657, 0.1407023, 0.1477436, 0.1605415, 0.1821057, 0.2083364, 0.2306236, 0.2498821, 0.2673239, 0.3127538, 0.3506998, 0.413985, 0.4927476, 0.5609309, 0.6915064", \
                        "0.102021, 0.1138826, 0.1215619, 0.1284352, 0.134758, 0.1376904, 0.1405399, 0.1485913, 0.1559841, 0.1693433, 0.1919345, 0.2193613, 0.2426195, 0.2627745, 0.2809211, 0.3283139, 0.3678334, 0.4337388, 0.5155544, 0.5859838, 0.715482", \
                        "0.1047421, 0.1168811, 0.1247522, 0.1318292, 0.138263, 0.1412921, 0.1441901, 0.1524054, 0.160005, 0.1736542, 0.1968218, 0.2247686, 0.248471, 0.2691059, 0.2876013, 0.3359473, 0.3762213, 0.4434354, 0.5267156, 0.5982706, 0.7278137", \
                        "0.1074357, 0.119838, 0.1278943, 0.1351745, 0.1417362, 0.1448349, 0.1477648, 0.1561665, 0.1639754, 0.1779224, 0.2016416, 0.230116, 0.2542519, 0.2754181, 0.2942118, 0.3434682, 0.3845091, 0.4530261, 0.5377417, 0.6104139, 0.7403997");
                }
            }
        }
    }
}
