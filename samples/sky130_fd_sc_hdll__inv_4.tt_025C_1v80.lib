library ("pulse_margin_hdll__tt_025C_1v80") {
    /* Written by pulse-margin (commit 7af69d0, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_20_21") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.001486712;
        leakage_power () {
            when : "!A";
            value : 0.0004019861;
        }
        leakage_power () {
            when : "A";
            value : 0.002571437;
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
            capacitance : 0.009022799;
            rise_capacitance : 0.009023704;
            fall_capacitance : 0.009021895;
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
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.0126952, 0.01382159, 0.01498347, 0.01665494, 0.01818695, 0.01970446, 0.02128008, 0.02370031, 0.0260705, 0.03066125, 0.03929844, 0.05139118, 0.06296793, 0.07468053, 0.08674539, 0.1234303, 0.1596329, 0.2314452, 0.3393556, 0.4474582, 0.6654473", \
                        "0.01771966, 0.01869151, 0.01970184, 0.02116974, 0.02259074, 0.02403394, 0.02552183, 0.02775883, 0.02993018, 0.03423148, 0.04270496, 0.05496242, 0.06686047, 0.07873072, 0.09084407, 0.1276514, 0.1640085, 0.2359543, 0.3438782, 0.4520051, 0.6700163", \
                        "0.02247788, 0.02371751, 0.02491758, 0.02652826, 0.02794838, 0.02935006, 0.03080507, 0.03302077, 0.03519723, 0.03944293, 0.04761523, 0.05980979, 0.07181384, 0.08375524, 0.09587463, 0.132634, 0.1689963, 0.2410675, 0.3491742, 0.4573461, 0.6753523", \
                        "0.02633461, 0.02782597, 0.02925798, 0.031174, 0.03288374, 0.03450507, 0.03608457, 0.03831718, 0.04047205, 0.04469482, 0.05289121, 0.06491589, 0.07694263, 0.08897342, 0.1011046, 0.1377735, 0.1741096, 0.2462027, 0.3543967, 0.4626386, 0.6806999", \
                        "0.03018165, 0.03195183, 0.0336197, 0.03587356, 0.03787102, 0.03974572, 0.04156179, 0.04415374, 0.04653098, 0.0507934, 0.05895421, 0.07097864, 0.08293127, 0.09499515, 0.1071778, 0.1438319, 0.1801181, 0.252197, 0.3604335, 0.4687188, 0.6868292", \
                        "0.03365128, 0.03568371, 0.03755394, 0.04010923, 0.04238987, 0.04449361, 0.04651977, 0.04941482, 0.05207715, 0.05683725, 0.06504913, 0.07705861, 0.08899168, 0.1010322, 0.1132344, 0.1499607, 0.1862109, 0.2582441, 0.3664989, 0.4748042, 0.6929442", \
                        "0.03971808, 0.04221012, 0.04452576, 0.04762259, 0.05040482, 0.05299509, 0.05542841, 0.05882931, 0.06198303, 0.06767738, 0.07721389, 0.08927168, 0.1011718, 0.1131805, 0.1253755, 0.1621797, 0.198512, 0.270482, 0.378707, 0.4870475, 0.7051788", \
                        "0.04558547, 0.04858444, 0.05135378, 0.05508542, 0.05841494, 0.06149096, 0.06439592, 0.06844379, 0.07212097, 0.07870961, 0.08990158, 0.1034723, 0.115317, 0.1272763, 0.1394401, 0.1762536, 0.2126521, 0.2847127, 0.3928915, 0.5012178, 0.7193375", \
                        "0.05066666, 0.05411582, 0.05730665, 0.06160081, 0.0654438, 0.06899001, 0.07232267, 0.07697298, 0.08120394, 0.08870067, 0.1013349, 0.1167746, 0.129601, 0.1414765, 0.153589, 0.1903563, 0.2267856, 0.298942, 0.4071441, 0.5154494, 0.7335312", \
                        "0.0593688, 0.06360491, 0.0675256, 0.07282268, 0.07757132, 0.08194928, 0.08605474, 0.09178168, 0.09700259, 0.1062781, 0.1216741, 0.1404601, 0.1560727, 0.1696958, 0.1821534, 0.2187143, 0.2551115, 0.327364, 0.4356958, 0.544016, 0.76202", \
                        "0.06806932, 0.07303907, 0.07763238, 0.08387967, 0.08952097, 0.09471349, 0.0995937, 0.1064058, 0.1126165, 0.1236817, 0.1421176, 0.1643743, 0.1828997, 0.1990511, 0.213589, 0.2516247, 0.2879097, 0.3601499, 0.468586, 0.5769594, 0.7949597", \
                        "0.07611735, 0.08161647, 0.08676565, 0.09377343, 0.1001317, 0.1060374, 0.1115858, 0.1193203, 0.1264184, 0.1390823, 0.1602142, 0.1857811, 0.2069438, 0.2254055, 0.2419972, 0.2844225, 0.3208573, 0.3930122, 0.5014873, 0.6099018, 0.8279386", \
                        "0.08376639, 0.08971981, 0.09531379, 0.1029577, 0.1099321, 0.116419, 0.1225419, 0.1311144, 0.1389583, 0.1530642, 0.1766509, 0.2052688, 0.228919, 0.2495351, 0.2680319, 0.3151098, 0.3539739, 0.4259561, 0.5344108, 0.642855, 0.8608855", \
                        "0.09113757, 0.09750441, 0.1034886, 0.1116911, 0.119166, 0.126172, 0.1328028, 0.1420921, 0.1506265, 0.1659691, 0.1918151, 0.2232685, 0.2492839, 0.2719095, 0.2922199, 0.3437918, 0.3860712, 0.458969, 0.5673708, 0.6758416, 0.8938702", \
                        "0.09940599, 0.1061596, 0.1125319, 0.1213429, 0.1293136, 0.1368464, 0.1439994, 0.1540323, 0.1632391, 0.1798987, 0.2081106, 0.2425593, 0.2711222, 0.2959569, 0.3182302, 0.3747157, 0.4208851, 0.4971367, 0.6054251, 0.7138574, 0.9318648", \
                        "0.1073611, 0.1144593, 0.1213124, 0.1306696, 0.1390654, 0.1470894, 0.154607, 0.1653833, 0.1752194, 0.1930139, 0.223332, 0.2605941, 0.2915432, 0.3184725, 0.3426179, 0.4037961, 0.4537311, 0.5352864, 0.6435144, 0.7519098, 0.9698801", \
                        "0.1226477, 0.1304988, 0.137795, 0.1482092, 0.1574912, 0.166508, 0.1748676, 0.1866247, 0.197673, 0.2175433, 0.251547, 0.2938208, 0.3291069, 0.3598889, 0.3875473, 0.457484, 0.5144945, 0.6070856, 0.719867, 0.8281495, 1.045992", \
                        "0.137317, 0.1457589, 0.1538273, 0.1646762, 0.1751588, 0.1847378, 0.1937323, 0.2066196, 0.2187066, 0.240354, 0.2775423, 0.3241309, 0.3633912, 0.3976416, 0.4284567, 0.5065175, 0.5701437, 0.6732781, 0.7962713, 0.9044861, 1.122169", \
                        "0.144436, 0.1531846, 0.1615197, 0.1728525, 0.183395, 0.193464, 0.2027387, 0.2161058, 0.2286104, 0.2511848, 0.2898679, 0.3384624, 0.3795686, 0.4154432, 0.4477309, 0.529643, 0.5964095, 0.704576, 0.8332824, 0.9427181, 1.160312", \
                        "0.1514072, 0.1604882, 0.1689245, 0.1808457, 0.1916767, 0.2020837, 0.2118332, 0.2256466, 0.2383057, 0.2619678, 0.3018563, 0.3523754, 0.3951925, 0.4326194, 0.4663508, 0.5519429, 0.6217621, 0.7348505, 0.8691374, 0.980986, 1.198452");
                }
                cell_fall ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.008906891, 0.009453453, 0.01000056, 0.01074818, 0.01145272, 0.01218405, 0.01294597, 0.01410221, 0.01522641, 0.01742219, 0.02160634, 0.02754445, 0.03330017, 0.03909532, 0.04505391, 0.06325061, 0.08124573, 0.1168948, 0.1704325, 0.2240645, 0.3321758", \
                        "0.01185154, 0.0125909, 0.01333054, 0.01431413, 0.01515712, 0.01596143, 0.01674044, 0.01787026, 0.01897655, 0.02113492, 0.02526983, 0.03119883, 0.03703859, 0.04288352, 0.04883645, 0.06696503, 0.08494104, 0.1206292, 0.1742429, 0.2279169, 0.336015", \
                        "0.01382096, 0.0147879, 0.01569242, 0.01697271, 0.01809314, 0.01912923, 0.02014157, 0.02160978, 0.02296367, 0.02540313, 0.02955783, 0.03553836, 0.04140392, 0.04729278, 0.05329801, 0.07143056, 0.08935069, 0.1249865, 0.1785947, 0.2322852, 0.3404685", \
                        "0.01549067, 0.0166179, 0.01767436, 0.01910749, 0.02046841, 0.02170966, 0.02285761, 0.02453329, 0.02611193, 0.02898303, 0.03382823, 0.03989185, 0.04577108, 0.05167919, 0.05769382, 0.07589731, 0.09384359, 0.1294291, 0.1829993, 0.2366794, 0.3448544", \
                        "0.01696997, 0.01828714, 0.01952233, 0.02121669, 0.02274757, 0.02419574, 0.02556684, 0.02745811, 0.02920045, 0.03245301, 0.03806034, 0.04493929, 0.05085503, 0.05675607, 0.06276993, 0.08099502, 0.09899181, 0.1346085, 0.1881293, 0.2417862, 0.3499354", \
                        "0.01809413, 0.01958729, 0.02098475, 0.02290354, 0.02464696, 0.0262721, 0.02781819, 0.02998504, 0.0319549, 0.03549371, 0.04173773, 0.04946149, 0.05597565, 0.06188553, 0.06787582, 0.0860829, 0.104102, 0.139784, 0.1933035, 0.2469288, 0.3550276", \
                        "0.01965654, 0.02146311, 0.02315531, 0.02547685, 0.02758021, 0.02955219, 0.03140826, 0.03402384, 0.03643106, 0.0407397, 0.04800212, 0.0572389, 0.06500129, 0.0718626, 0.07821603, 0.09631711, 0.1143178, 0.1500503, 0.2036699, 0.2572861, 0.3652971", \
                        "0.02074189, 0.02287601, 0.02486198, 0.0275887, 0.03006744, 0.03236971, 0.03454114, 0.03760957, 0.04042708, 0.04551566, 0.05407573, 0.06470093, 0.07379034, 0.08178652, 0.08906038, 0.108252, 0.126161, 0.1618593, 0.2155209, 0.2692226, 0.3772121", \
                        "0.0213727, 0.02380317, 0.02602685, 0.02912524, 0.03193438, 0.03452254, 0.03697488, 0.04043993, 0.04362696, 0.04938928, 0.05914472, 0.07112605, 0.08132901, 0.09037475, 0.09857283, 0.1198962, 0.1381201, 0.173716, 0.2273641, 0.2810814, 0.3891847", \
                        "0.02176341, 0.0246774, 0.02737074, 0.03107429, 0.03446655, 0.03760655, 0.0405378, 0.04465675, 0.04847733, 0.05541898, 0.06720415, 0.08173868, 0.09396085, 0.1047902, 0.1146313, 0.1400534, 0.1612666, 0.1976248, 0.2511073, 0.3047851, 0.4129591", \
                        "0.02109912, 0.02455639, 0.02774343, 0.03208771, 0.03605467, 0.03974911, 0.04320223, 0.04800787, 0.05243736, 0.06049851, 0.07431727, 0.09137403, 0.1057215, 0.1183646, 0.1298573, 0.1595014, 0.1841728, 0.2251751, 0.2786712, 0.3322077, 0.4402898", \
                        "0.01968873, 0.02358581, 0.02720448, 0.03218222, 0.03668903, 0.04084241, 0.04475758, 0.05023978, 0.05526756, 0.06430898, 0.07988103, 0.09919725, 0.1154322, 0.1297328, 0.1426849, 0.1761396, 0.2039583, 0.2499957, 0.3064654, 0.3597794, 0.4676557", \
                        "0.0177274, 0.02206932, 0.02607006, 0.03157206, 0.03658973, 0.04123615, 0.04555861, 0.05160532, 0.05719801, 0.06722914, 0.08436941, 0.1057566, 0.1237074, 0.1394949, 0.1538102, 0.1907519, 0.2214476, 0.2722308, 0.3339774, 0.3875407, 0.49513", \
                        "0.01534269, 0.02010275, 0.02450437, 0.03048651, 0.03594106, 0.04101332, 0.04576024, 0.05236532, 0.05842114, 0.06941279, 0.08801641, 0.1112839, 0.1308477, 0.148065, 0.1636071, 0.2037725, 0.2371794, 0.2923715, 0.3593043, 0.4154669, 0.5226929", \
                        "0.01223689, 0.01743476, 0.02224115, 0.02880352, 0.03472055, 0.04020696, 0.04537743, 0.05260963, 0.05923113, 0.07114127, 0.09143798, 0.1167023, 0.1380284, 0.1567137, 0.1736263, 0.2172473, 0.2535864, 0.3135373, 0.3862162, 0.4468692, 0.5546337", \
                        "0.008894168, 0.01447571, 0.01963462, 0.02670795, 0.0331023, 0.03898373, 0.04451518, 0.05229589, 0.05945795, 0.0722847, 0.09417681, 0.1212676, 0.1442125, 0.1643645, 0.1825151, 0.2294185, 0.2684426, 0.3329038, 0.4109561, 0.475971, 0.5866985", \
                        "0.001786752, 0.008010254, 0.01373853, 0.0216626, 0.02888285, 0.03555871, 0.04178874, 0.05049411, 0.0585539, 0.07313615, 0.09780895, 0.1284817, 0.1543874, 0.177147, 0.1977263, 0.2505965, 0.2946356, 0.3674487, 0.4554766, 0.5287605, 0.6508279", \
                        "-0.005734953, 0.001082575, 0.007276633, 0.01586804, 0.02377076, 0.03110849, 0.03799338, 0.04760912, 0.05642999, 0.07245812, 0.09980307, 0.1337154, 0.1622552, 0.1874515, 0.2101665, 0.268552, 0.3171841, 0.3975792, 0.4947919, 0.5756127, 0.7098877", \
                        "-0.009622598, -0.002550415, 0.003901933, 0.01277076, 0.02097651, 0.02860966, 0.0357808, 0.0458191, 0.05504692, 0.07171141, 0.1002785, 0.1356551, 0.1655331, 0.1918277, 0.2156091, 0.2765859, 0.3273764, 0.4113428, 0.512908, 0.5973108, 0.737507", \
                        "-0.01360229, -0.006288956, 0.0004287927, 0.009569234, 0.01804904, 0.02596443, 0.03340441, 0.04383649, 0.05343947, 0.07073812, 0.1004588, 0.137256, 0.1684393, 0.1957912, 0.2205624, 0.2841319, 0.3369529, 0.4243697, 0.5301469, 0.6179979, 0.7638954");
                }
                rise_transition ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009705541, 0.0113293, 0.01298172, 0.01545373, 0.01790731, 0.02037309, 0.02286665, 0.02664779, 0.0304147, 0.03791465, 0.05282508, 0.07521432, 0.09757801, 0.1199886, 0.1424717, 0.2103511, 0.2781168, 0.4135022, 0.6176847, 0.8219306, 1.230909", \
                        "0.01074818, 0.01211597, 0.01357269, 0.01580829, 0.01809249, 0.0204566, 0.02292046, 0.02669383, 0.03043949, 0.03790391, 0.05280154, 0.07519011, 0.09756188, 0.119974, 0.1424562, 0.2103462, 0.2781234, 0.4135132, 0.6176883, 0.8219316, 1.23091", \
                        "0.01342188, 0.0145555, 0.01577468, 0.01766968, 0.01964281, 0.02172501, 0.02391324, 0.0273307, 0.03082189, 0.03797608, 0.0527618, 0.07516755, 0.09756862, 0.119977, 0.1424548, 0.2103349, 0.2781101, 0.4135091, 0.6176975, 0.8219422, 1.230916", \
                        "0.01584569, 0.01724492, 0.01861775, 0.02040988, 0.02213327, 0.02397212, 0.02593246, 0.02903623, 0.03224058, 0.03888864, 0.05287862, 0.07507996, 0.09750813, 0.1199712, 0.1424668, 0.2103349, 0.278104, 0.4134996, 0.6176943, 0.8219456, 1.230926", \
                        "0.01845857, 0.02005495, 0.02158248, 0.02368041, 0.02557189, 0.02729432, 0.02904508, 0.03184309, 0.03474641, 0.04084022, 0.05391764, 0.07509982, 0.0973778, 0.1198711, 0.1424196, 0.2103433, 0.278105, 0.4134933, 0.6176873, 0.8219426, 1.230932", \
                        "0.02097429, 0.0227647, 0.02442723, 0.02672937, 0.0288062, 0.03073402, 0.0326006, 0.03522577, 0.03788707, 0.04350165, 0.05570638, 0.07586481, 0.09734927, 0.1197286, 0.1423063, 0.2103383, 0.2781116, 0.4134916, 0.6176818, 0.8219379, 1.230931", \
                        "0.02567958, 0.02782093, 0.029811, 0.03248806, 0.03490026, 0.03716074, 0.03927368, 0.04225043, 0.04505604, 0.05018258, 0.06091974, 0.07912961, 0.09906433, 0.12017, 0.1421143, 0.2101876, 0.278087, 0.4134977, 0.6176771, 0.8219304, 1.230925", \
                        "0.03058235, 0.03310964, 0.03545556, 0.03857898, 0.04137133, 0.04396113, 0.04640199, 0.04981007, 0.05291993, 0.0585808, 0.06868483, 0.08497713, 0.1032315, 0.1229255, 0.1436734, 0.2099207, 0.2779233, 0.413488, 0.6176793, 0.8219269, 1.230918", \
                        "0.03509883, 0.03799413, 0.04065383, 0.04420133, 0.0473623, 0.05026041, 0.0529969, 0.05681949, 0.06029861, 0.06652438, 0.07733629, 0.09237287, 0.1090933, 0.1274591, 0.1470522, 0.2105362, 0.2776976, 0.4133965, 0.6176831, 0.8219277, 1.230913", \
                        "0.0433588, 0.04687117, 0.05010809, 0.05442439, 0.05824397, 0.06176377, 0.06505461, 0.06964869, 0.07378672, 0.08119464, 0.09365648, 0.1095451, 0.1242398, 0.1402885, 0.157722, 0.2159968, 0.2791885, 0.4130728, 0.6175778, 0.8219234, 1.230911", \
                        "0.0519818, 0.0560995, 0.05991147, 0.06502156, 0.06948566, 0.07365187, 0.07756114, 0.08297267, 0.08783842, 0.09649666, 0.1109507, 0.128836, 0.1444406, 0.158967, 0.1744931, 0.2272542, 0.2860829, 0.4136398, 0.6173054, 0.8217869, 1.230917", \
                        "0.05988417, 0.06451106, 0.06878646, 0.07462692, 0.07979594, 0.08448047, 0.08890889, 0.09513027, 0.1007086, 0.1105176, 0.1268797, 0.1468758, 0.1639226, 0.1794415, 0.1939926, 0.2422634, 0.2970184, 0.4182529, 0.6169694, 0.8215522, 1.230854", \
                        "0.06698771, 0.07214927, 0.07687869, 0.08339175, 0.08917163, 0.094474, 0.09939522, 0.1063059, 0.1125955, 0.1235844, 0.1417489, 0.1637891, 0.1823926, 0.1990462, 0.2145685, 0.2599245, 0.3109609, 0.4261822, 0.6181619, 0.8212714, 1.230696", \
                        "0.0733872, 0.07902227, 0.08426854, 0.09135627, 0.09779887, 0.1036351, 0.1090677, 0.116659, 0.1236076, 0.1357943, 0.1557371, 0.1797957, 0.1999294, 0.2177955, 0.234256, 0.2792892, 0.3272776, 0.4367828, 0.6223049, 0.8210617, 1.230485", \
                        "0.08009976, 0.08626988, 0.0920605, 0.09982677, 0.1068988, 0.1133557, 0.1193289, 0.127701, 0.1353925, 0.1489713, 0.1709732, 0.1972777, 0.2191347, 0.2384412, 0.2560405, 0.3030509, 0.348215, 0.4516659, 0.6300023, 0.8232069, 1.230203", \
                        "0.08654723, 0.09320275, 0.09917224, 0.1076078, 0.1153743, 0.1222751, 0.1289394, 0.137922, 0.1463156, 0.1611739, 0.1853367, 0.2138588, 0.237479, 0.2581269, 0.2769136, 0.3265024, 0.3707209, 0.4689295, 0.6403644, 0.8281954, 1.229895", \
                        "0.09877285, 0.1060953, 0.1129922, 0.1221961, 0.131104, 0.138713, 0.1461535, 0.1567607, 0.166229, 0.1834346, 0.2118687, 0.2448971, 0.2718283, 0.2952549, 0.3162243, 0.3711159, 0.4182926, 0.5088538, 0.6675108, 0.8450016, 1.231278", \
                        "0.1103639, 0.1182502, 0.1254499, 0.1360216, 0.1449846, 0.1538066, 0.1622233, 0.1737389, 0.1841631, 0.2034643, 0.2356737, 0.2733423, 0.303582, 0.3297397, 0.353037, 0.4131636, 0.4639981, 0.5535588, 0.7014083, 0.8692031, 1.240328", \
                        "0.1159866, 0.1240653, 0.1315538, 0.1423111, 0.1521174, 0.1610371, 0.1699191, 0.1819751, 0.1928922, 0.2129505, 0.2469172, 0.2868083, 0.3186821, 0.3460888, 0.3705733, 0.4332987, 0.4860759, 0.5771711, 0.7203921, 0.8835553, 1.247314", \
                        "0.1216014, 0.1297432, 0.1378229, 0.1485278, 0.1586958, 0.1679109, 0.1768693, 0.1894478, 0.2013091, 0.2217616, 0.2577066, 0.2997429, 0.3332156, 0.3619945, 0.3876019, 0.4529332, 0.5076282, 0.6012999, 0.7404485, 0.8991879, 1.255772");
                }
                fall_transition ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004160282, 0.004839983, 0.005547255, 0.006679679, 0.007814992, 0.008963803, 0.01011764, 0.01184841, 0.01357122, 0.01701973, 0.02390978, 0.03426664, 0.04462209, 0.05498675, 0.06536636, 0.09669965, 0.1280109, 0.1906021, 0.2850249, 0.3794613, 0.5684297", \
                        "0.006131932, 0.006838022, 0.007524112, 0.008333242, 0.009156924, 0.01006287, 0.01103048, 0.01254063, 0.01407909, 0.01723401, 0.02377057, 0.03415896, 0.04458713, 0.05498534, 0.06536493, 0.09669778, 0.1280092, 0.190603, 0.2850309, 0.37947, 0.5684368", \
                        "0.007914249, 0.008768496, 0.00960647, 0.01074582, 0.01175724, 0.01273235, 0.01371638, 0.01508373, 0.01639718, 0.01912279, 0.02493931, 0.03436504, 0.04433869, 0.05477476, 0.06525262, 0.09669453, 0.1280085, 0.1906011, 0.2850289, 0.3794698, 0.5684448", \
                        "0.009645593, 0.01063162, 0.01159025, 0.01289916, 0.01407718, 0.01517054, 0.01623715, 0.0178209, 0.01933822, 0.02206183, 0.02720705, 0.03580428, 0.04508477, 0.05486967, 0.06502874, 0.09658943, 0.1279977, 0.190601, 0.2850273, 0.3794676, 0.5684441", \
                        "0.01156532, 0.01271712, 0.01380235, 0.01530831, 0.0166472, 0.01787625, 0.01903997, 0.02074468, 0.02237846, 0.02544804, 0.030733, 0.03843463, 0.04697532, 0.05611516, 0.06571522, 0.09633983, 0.1278728, 0.1905965, 0.285027, 0.379466, 0.5684416", \
                        "0.01341968, 0.01472844, 0.01593337, 0.01761782, 0.01912685, 0.02047843, 0.02174602, 0.02356851, 0.02531093, 0.0285954, 0.0344443, 0.04182115, 0.04965747, 0.05819421, 0.06726056, 0.09665268, 0.1276641, 0.1905405, 0.2850281, 0.3794658, 0.5684395", \
                        "0.01696067, 0.0185616, 0.02000016, 0.02198543, 0.02378134, 0.02539731, 0.0268763, 0.02895659, 0.03091942, 0.03458334, 0.0411332, 0.04957716, 0.05671476, 0.06411985, 0.07218342, 0.09912303, 0.1284107, 0.1902509, 0.2849713, 0.3794682, 0.5684379", \
                        "0.02080573, 0.02270343, 0.02440621, 0.02670686, 0.02879281, 0.03069182, 0.03242879, 0.03481038, 0.03699483, 0.04109534, 0.04837822, 0.05776376, 0.06583605, 0.0729629, 0.08000602, 0.104301, 0.1315512, 0.1906516, 0.2847295, 0.3793892, 0.5684399", \
                        "0.02445281, 0.0265778, 0.02851093, 0.03109183, 0.03346941, 0.03565639, 0.03762808, 0.04032231, 0.04278871, 0.04724183, 0.05523168, 0.06547605, 0.07430764, 0.08214392, 0.0893087, 0.1112862, 0.1365802, 0.1928186, 0.2844398, 0.3791771, 0.5684349", \
                        "0.03102627, 0.03354585, 0.03595937, 0.03915138, 0.04192468, 0.04454587, 0.04702781, 0.0504075, 0.05343687, 0.05877243, 0.06794288, 0.0798404, 0.09000709, 0.09906133, 0.1072675, 0.1289163, 0.1507591, 0.2013998, 0.2874376, 0.3788749, 0.568131", \
                        "0.03782901, 0.04082459, 0.0436919, 0.04745765, 0.05076656, 0.05382289, 0.05670984, 0.06074747, 0.06441277, 0.0708089, 0.0814559, 0.09497264, 0.1066139, 0.1168806, 0.1261654, 0.1505515, 0.1716303, 0.2165227, 0.2960204, 0.3829284, 0.5675609", \
                        "0.0443611, 0.04783201, 0.05099466, 0.05534011, 0.0590612, 0.06244913, 0.06567354, 0.07025396, 0.07440908, 0.08179903, 0.09391326, 0.1089601, 0.1219704, 0.1333886, 0.1436912, 0.1706563, 0.1936282, 0.2356986, 0.3088508, 0.3912235, 0.5688786", \
                        "0.05092404, 0.05480644, 0.05811626, 0.06288715, 0.06704471, 0.07075156, 0.07422105, 0.07918501, 0.0837818, 0.09199173, 0.1055228, 0.1220785, 0.1362775, 0.1488783, 0.1601119, 0.1893937, 0.2144691, 0.2574568, 0.3251302, 0.4029537, 0.5740588", \
                        "0.05746996, 0.06151037, 0.06518403, 0.07009388, 0.07470455, 0.07876227, 0.08250634, 0.08778477, 0.09272832, 0.1016306, 0.1165293, 0.1344757, 0.1498281, 0.1634492, 0.1756847, 0.2072104, 0.2341222, 0.2797683, 0.3440938, 0.4173931, 0.5823469", \
                        "0.06478811, 0.0690528, 0.07301361, 0.07829444, 0.08308989, 0.08759807, 0.09167984, 0.09737615, 0.1026511, 0.112269, 0.1285028, 0.1480819, 0.1646222, 0.1793467, 0.1926547, 0.2267221, 0.2555388, 0.304593, 0.3683552, 0.4371176, 0.5949938", \
                        "0.07180077, 0.07629464, 0.08050527, 0.08623313, 0.09132373, 0.09605504, 0.100455, 0.106579, 0.1122346, 0.1224585, 0.1398536, 0.1610861, 0.1787424, 0.1945116, 0.2087476, 0.2452872, 0.2760822, 0.3282609, 0.3943041, 0.4593344, 0.6103282", \
                        "0.08473564, 0.08990635, 0.0946647, 0.1011091, 0.1069309, 0.1122639, 0.1172525, 0.12407, 0.1303664, 0.1419336, 0.1614958, 0.1855512, 0.2054693, 0.2230328, 0.2390107, 0.2802264, 0.3146588, 0.3725735, 0.4450381, 0.5090097, 0.6474886", \
                        "0.09644083, 0.1023234, 0.1077275, 0.1150003, 0.1214468, 0.1273912, 0.1329423, 0.1406696, 0.1476328, 0.1601831, 0.1818409, 0.2083304, 0.2305717, 0.249827, 0.267278, 0.3127106, 0.350661, 0.4140615, 0.492851, 0.5609654, 0.6915035", \
                        "0.1019839, 0.1081897, 0.1138799, 0.1216241, 0.1283986, 0.1346141, 0.1404366, 0.1485629, 0.1559411, 0.1689146, 0.1916814, 0.2193746, 0.2425437, 0.2627227, 0.2808581, 0.3282627, 0.3678278, 0.4339018, 0.5156845, 0.5859641, 0.7154885", \
                        "0.107397, 0.1138886, 0.1198446, 0.128018, 0.1351846, 0.1416574, 0.1477271, 0.156232, 0.1640042, 0.1775833, 0.2012389, 0.2301306, 0.2541671, 0.2752992, 0.2941251, 0.3433457, 0.3845337, 0.4531972, 0.5378668, 0.610458, 0.7404642");
                }
            }
        }
    }
}
