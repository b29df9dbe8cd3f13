library ("pulse_margin_hdll__tt_025C_1v80") {
    /* Written by pulse-margin (commit 83e855f, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_20_19") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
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
            capacitance : 0.009023015;
            rise_capacitance : 0.009024103;
            fall_capacitance : 0.009021926;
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
                cell_rise ("del_1_20_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.0126952, 0.01498347, 0.01665494, 0.01818695, 0.02128008, 0.02370031, 0.0260705, 0.03066125, 0.03929844, 0.05139118, 0.06296793, 0.07468053, 0.08674539, 0.1234303, 0.1596329, 0.2314452, 0.3393556, 0.4474582, 0.6654473", \
                        "0.01771966, 0.01970184, 0.02116974, 0.02259074, 0.02552183, 0.02775883, 0.02993018, 0.03423148, 0.04270496, 0.05496242, 0.06686047, 0.07873072, 0.09084407, 0.1276514, 0.1640085, 0.2359543, 0.3438782, 0.4520051, 0.6700163", \
                        "0.02247788, 0.02491758, 0.02652826, 0.02794838, 0.03080507, 0.03302077, 0.03519723, 0.03944293, 0.04761523, 0.05980979, 0.07181384, 0.08375524, 0.09587463, 0.132634, 0.1689963, 0.2410675, 0.3491742, 0.4573461, 0.6753523", \
                        "0.02633461, 0.02925798, 0.03117404, 0.03288377, 0.03608457, 0.03831718, 0.04047205, 0.04469482, 0.05289121, 0.06491589, 0.07694263, 0.08897342, 0.1011046, 0.1377735, 0.1741096, 0.2462027, 0.3543967, 0.4626386, 0.6806999", \
                        "0.03018165, 0.0336197, 0.03587366, 0.03787115, 0.04156179, 0.04415372, 0.04653098, 0.0507934, 0.05895421, 0.07097864, 0.08293127, 0.09499515, 0.1071778, 0.1438319, 0.1801181, 0.252197, 0.3604335, 0.4687188, 0.6868292", \
                        "0.03365128, 0.03755394, 0.04010871, 0.04239009, 0.04651977, 0.04941468, 0.05207703, 0.05683725, 0.06504913, 0.07705861, 0.08899168, 0.1010322, 0.1132344, 0.1499607, 0.1862109, 0.2582441, 0.3664989, 0.4748042, 0.6929442", \
                        "0.03970834, 0.04451938, 0.04761662, 0.05039902, 0.05542789, 0.0588288, 0.06198221, 0.06767669, 0.07721389, 0.08927168, 0.1011718, 0.1131805, 0.1253755, 0.1621797, 0.198512, 0.270482, 0.378707, 0.4870475, 0.7051788", \
                        "0.04555195, 0.0513258, 0.05506167, 0.05839315, 0.06438381, 0.06843886, 0.0721189, 0.07870719, 0.0899005, 0.1034723, 0.115317, 0.1272763, 0.1394401, 0.1762536, 0.2126521, 0.2847127, 0.3928915, 0.5012178, 0.7193375", \
                        "0.05060751, 0.05725302, 0.06155377, 0.06540016, 0.07229104, 0.07695325, 0.08119282, 0.08869622, 0.1013311, 0.1167742, 0.129601, 0.1414765, 0.153589, 0.1903563, 0.2267856, 0.298942, 0.4071441, 0.5154494, 0.7335312", \
                        "0.05927829, 0.06743399, 0.07273871, 0.07749029, 0.08598265, 0.09172327, 0.09695792, 0.1062541, 0.121664, 0.1404539, 0.1560714, 0.1696958, 0.1821534, 0.2187143, 0.2551115, 0.327364, 0.4356958, 0.544016, 0.76202", \
                        "0.06800393, 0.07754759, 0.08379871, 0.08943582, 0.09949775, 0.1063145, 0.1125346, 0.123625, 0.1420914, 0.1643583, 0.1828903, 0.1990478, 0.2135887, 0.2516247, 0.2879097, 0.3601499, 0.468586, 0.5769594, 0.7949597", \
                        "0.07615898, 0.08676091, 0.09375317, 0.1001034, 0.1115077, 0.1192271, 0.126323, 0.1389974, 0.1601664, 0.1857544, 0.2069238, 0.2253935, 0.2419921, 0.2844225, 0.3208573, 0.3930122, 0.5014873, 0.6099018, 0.8279386", \
                        "0.08396131, 0.09544786, 0.1030462, 0.1100049, 0.1225323, 0.1310565, 0.13888, 0.1529743, 0.1765856, 0.2052295, 0.2288887, 0.2495128, 0.2680184, 0.3151094, 0.3539739, 0.4259561, 0.5344108, 0.642855, 0.8608855", \
                        "0.09149386, 0.1037778, 0.1119192, 0.1193638, 0.1329033, 0.1421096, 0.1505966, 0.1659008, 0.1917349, 0.2232185, 0.2492438, 0.2718769, 0.2921968, 0.3437882, 0.3860712, 0.458969, 0.5673708, 0.6758416, 0.8938702", \
                        "0.09992985, 0.1129936, 0.1217275, 0.1296644, 0.1442429, 0.1541735, 0.1633034, 0.1798839, 0.2080402, 0.2425033, 0.2710734, 0.295914, 0.318196, 0.3747059, 0.4208844, 0.4971367, 0.6054251, 0.7138574, 0.9318648", \
                        "0.1080102, 0.1219188, 0.1311851, 0.1395503, 0.1549934, 0.1656561, 0.1754031, 0.1930792, 0.2233019, 0.2605346, 0.2914901, 0.3184218, 0.3425738, 0.4037784, 0.4537275, 0.5352864, 0.6435144, 0.7519098, 0.9698801", \
                        "0.1233565, 0.138547, 0.1488815, 0.1581279, 0.1754896, 0.187146, 0.1980912, 0.2178171, 0.2516573, 0.2937971, 0.3290612, 0.3598346, 0.3874906, 0.4574494, 0.5144808, 0.6070855, 0.719867, 0.8281495, 1.045992", \
                        "0.1378994, 0.1545059, 0.1653875, 0.1758121, 0.1944683, 0.2073242, 0.2193261, 0.2408104, 0.2778364, 0.3242374, 0.3633738, 0.3976021, 0.4284005, 0.5064679, 0.5701172, 0.673275, 0.7962713, 0.9044861, 1.122169", \
                        "0.1449506, 0.1621393, 0.1735325, 0.1840352, 0.2034718, 0.2168662, 0.2293089, 0.2517248, 0.2902566, 0.3386541, 0.3795976, 0.4154161, 0.4476808, 0.5295876, 0.5963765, 0.7045703, 0.8332824, 0.9427181, 1.160312", \
                        "0.1518541, 0.1694823, 0.1814649, 0.1922897, 0.2125306, 0.2264341, 0.2390651, 0.262583, 0.3023241, 0.3526591, 0.3952873, 0.432609, 0.4663109, 0.5518831, 0.6217229, 0.7348417, 0.8691374, 0.980986, 1.198452");
                }
                cell_fall ("del_1_20_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.008906891, 0.01000056, 0.01074818, 0.01145272, 0.01294597, 0.01410221, 0.01522641, 0.01742219, 0.02160634, 0.02754445, 0.03330017, 0.03909532, 0.04505391, 0.06325061, 0.08124573, 0.1168948, 0.1704325, 0.2240645, 0.3321758", \
                        "0.01185154, 0.01333054, 0.01431413, 0.01515712, 0.01674044, 0.01787026, 0.01897655, 0.02113492, 0.02526983, 0.03119883, 0.03703859, 0.04288352, 0.04883645, 0.06696503, 0.08494104, 0.1206292, 0.1742429, 0.2279169, 0.336015", \
                        "0.01382096, 0.01569242, 0.0169727, 0.01809312, 0.02014157, 0.02160978, 0.02296366, 0.02540313, 0.02955783, 0.03553836, 0.04140392, 0.04729278, 0.05329801, 0.07143056, 0.08935069, 0.1249865, 0.1785947, 0.2322852, 0.3404685", \
                        "0.01549195, 0.01767448, 0.01910731, 0.02046826, 0.02285761, 0.0245333, 0.02611191, 0.02898298, 0.03382823, 0.03989185, 0.04577108, 0.05167919, 0.05769382, 0.07589731, 0.09384359, 0.1294291, 0.1829993, 0.2366794, 0.3448544", \
                        "0.01697862, 0.01952395, 0.02121646, 0.02274676, 0.02556654, 0.02745811, 0.02920045, 0.03245294, 0.03806024, 0.04493929, 0.05085503, 0.05675607, 0.06276993, 0.08099502, 0.09899181, 0.1346085, 0.1881293, 0.2417862, 0.3499354", \
                        "0.0181128, 0.02098872, 0.02290405, 0.0246456, 0.02781696, 0.02998453, 0.03195481, 0.03549367, 0.04173755, 0.04946144, 0.05597565, 0.06188553, 0.06787582, 0.0860829, 0.104102, 0.139784, 0.1933035, 0.2469288, 0.3550276", \
                        "0.01969285, 0.02316399, 0.02547945, 0.02757851, 0.03140451, 0.03402109, 0.03642933, 0.04073932, 0.04800199, 0.05723864, 0.06500117, 0.0718626, 0.07821603, 0.09631711, 0.1143178, 0.1500503, 0.2036699, 0.2572861, 0.3652971", \
                        "0.02078264, 0.02487306, 0.02759458, 0.03006714, 0.03453507, 0.03760399, 0.0404227, 0.04551352, 0.05407561, 0.06470077, 0.07379015, 0.08178641, 0.08906038, 0.108252, 0.126161, 0.1618593, 0.2155209, 0.2692226, 0.3772121", \
                        "0.02139266, 0.02603501, 0.02913474, 0.03193778, 0.03696823, 0.040432, 0.0436201, 0.04938511, 0.05914384, 0.07112619, 0.08132908, 0.09037484, 0.09857293, 0.1198962, 0.1381201, 0.173716, 0.2273641, 0.2810814, 0.3891847", \
                        "0.02167392, 0.02734843, 0.03106587, 0.03446638, 0.04053742, 0.04464783, 0.04846587, 0.05541041, 0.0672014, 0.08173896, 0.09396183, 0.1047914, 0.1146326, 0.1400541, 0.1612666, 0.1976248, 0.2511073, 0.3047851, 0.4129591", \
                        "0.02085538, 0.02764231, 0.03202562, 0.03602224, 0.04319465, 0.04801173, 0.05242826, 0.06048221, 0.07431195, 0.09137403, 0.1057233, 0.1183673, 0.1298605, 0.1595046, 0.1841742, 0.2251751, 0.2786712, 0.3322077, 0.4402898", \
                        "0.01931225, 0.02702035, 0.03204615, 0.03659805, 0.04471457, 0.05021171, 0.05525835, 0.06429055, 0.0798658, 0.09919806, 0.1154344, 0.1297364, 0.1426897, 0.176146, 0.2039631, 0.2499961, 0.3064654, 0.3597794, 0.4676557", \
                        "0.01726934, 0.02582891, 0.03137584, 0.03644436, 0.04547319, 0.05154313, 0.05715065, 0.06721995, 0.08434107, 0.1057526, 0.1237101, 0.139499, 0.1538159, 0.1907614, 0.2214566, 0.2722339, 0.3339774, 0.3875407, 0.49513", \
                        "0.01486938, 0.0242474, 0.03025522, 0.03576077, 0.04563942, 0.05226915, 0.05834324, 0.06936082, 0.08797838, 0.111267, 0.1308499, 0.1480688, 0.1636128, 0.2037843, 0.2371926, 0.2923791, 0.3593043, 0.4154669, 0.5226929", \
                        "0.01180923, 0.02200254, 0.02857212, 0.03452442, 0.04523654, 0.05248537, 0.05912253, 0.07105762, 0.09141239, 0.116665, 0.1380197, 0.1567166, 0.1736305, 0.2172604, 0.2536038, 0.313551, 0.3862186, 0.4468692, 0.5546337", \
                        "0.008551071, 0.01943737, 0.02650784, 0.03291602, 0.04437587, 0.05216325, 0.0593309, 0.07217665, 0.09410973, 0.1212082, 0.1441846, 0.1643589, 0.1825161, 0.2294311, 0.268463, 0.332924, 0.4109633, 0.4759711, 0.5866985", \
                        "0.001641722, 0.0136457, 0.02155372, 0.02876329, 0.04168884, 0.05039328, 0.05843969, 0.07300573, 0.09768796, 0.1283996, 0.1543084, 0.1771006, 0.1977034, 0.2506018, 0.2946571, 0.3674805, 0.4554976, 0.5287671, 0.6508279", \
                        "-0.005745949, 0.007261771, 0.0158452, 0.02371511, 0.03794744, 0.04756587, 0.05636928, 0.07235107, 0.0996647, 0.1335768, 0.1621268, 0.1873485, 0.210094, 0.2685377, 0.3171986, 0.3976187, 0.4948283, 0.5756324, 0.7098878", \
                        "-0.009611173, 0.003901189, 0.01278443, 0.02094227, 0.03575798, 0.04580082, 0.05501806, 0.07162811, 0.1001407, 0.1354966, 0.1653876, 0.1916948, 0.2155068, 0.2765558, 0.3273839, 0.411384, 0.5129517, 0.5973383, 0.7375087", \
                        "-0.01357599, 0.000425915, 0.009610704, 0.0180356, 0.03339841, 0.04384081, 0.05343952, 0.07068305, 0.100328, 0.1370899, 0.1682716, 0.1956296, 0.2204288, 0.28408, 0.3369506, 0.424411, 0.5301976, 0.6180336, 0.7639006");
                }
                rise_transition ("del_1_20_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009705541, 0.01298172, 0.01545373, 0.01790731, 0.02286665, 0.02664779, 0.0304147, 0.03791465, 0.05282508, 0.07521432, 0.09757801, 0.1199886, 0.1424717, 0.2103511, 0.2781168, 0.4135022, 0.6176847, 0.8219306, 1.230909", \
                        "0.01074818, 0.01357269, 0.01580829, 0.01809249, 0.02292046, 0.02669383, 0.03043949, 0.03790391, 0.05280154, 0.07519011, 0.09756188, 0.119974, 0.1424562, 0.2103462, 0.2781234, 0.4135132, 0.6176883, 0.8219316, 1.23091", \
                        "0.01342188, 0.01577468, 0.01766968, 0.01964281, 0.02391324, 0.0273307, 0.03082189, 0.03797608, 0.0527618, 0.07516755, 0.09756862, 0.119977, 0.1424548, 0.2103349, 0.2781101, 0.4135091, 0.6176975, 0.8219422, 1.230916", \
                        "0.01584569, 0.01861775, 0.02040989, 0.02213327, 0.02593246, 0.02903623, 0.03224058, 0.03888864, 0.05287862, 0.07507996, 0.09750813, 0.1199712, 0.1424668, 0.2103349, 0.278104, 0.4134996, 0.6176943, 0.8219456, 1.230926", \
                        "0.01845857, 0.02158248, 0.02368043, 0.02557192, 0.02904508, 0.03184309, 0.03474641, 0.04084022, 0.05391764, 0.07509982, 0.0973778, 0.1198711, 0.1424196, 0.2103433, 0.278105, 0.4134933, 0.6176873, 0.8219426, 1.230932", \
                        "0.02097429, 0.02442723, 0.02672933, 0.02880625, 0.0326006, 0.03522575, 0.03788706, 0.04350166, 0.05570638, 0.07586481, 0.09734927, 0.1197286, 0.1423063, 0.2103383, 0.2781116, 0.4134916, 0.6176818, 0.8219379, 1.230931", \
                        "0.02567869, 0.02981053, 0.03248748, 0.03489972, 0.03927363, 0.04225035, 0.04505592, 0.05018252, 0.06091975, 0.07912961, 0.09906433, 0.12017, 0.1421143, 0.2101876, 0.278087, 0.4134977, 0.6176771, 0.8219304, 1.230925", \
                        "0.03057925, 0.03545346, 0.03857691, 0.04136928, 0.04640087, 0.04980958, 0.05291965, 0.0585805, 0.06868477, 0.08497714, 0.1032315, 0.1229255, 0.1436734, 0.2099207, 0.2779233, 0.413488, 0.6176793, 0.8219269, 1.230918", \
                        "0.03509331, 0.04064979, 0.04419831, 0.04735829, 0.05299393, 0.05681762, 0.06029749, 0.0665238, 0.07733591, 0.09237291, 0.1090933, 0.1274591, 0.1470522, 0.2105362, 0.2776976, 0.4133965, 0.6176831, 0.8219277, 1.230913", \
                        "0.04335029, 0.05010113, 0.05442875, 0.05824526, 0.06504781, 0.06964341, 0.07378246, 0.0811922, 0.09365523, 0.1095444, 0.1242397, 0.1402886, 0.157722, 0.2159968, 0.2791885, 0.4130728, 0.6175778, 0.8219234, 1.230911", \
                        "0.05197551, 0.05990494, 0.06501442, 0.06949724, 0.07755202, 0.08295873, 0.08782979, 0.09649118, 0.1109477, 0.1288341, 0.1444395, 0.1589667, 0.1744931, 0.2272542, 0.2860829, 0.4136398, 0.6173054, 0.8217869, 1.230917", \
                        "0.05988592, 0.06878588, 0.07460239, 0.07978816, 0.08890137, 0.095093, 0.1006761, 0.110508, 0.1268745, 0.1468725, 0.1639201, 0.1794399, 0.1939919, 0.2422634, 0.2970184, 0.4182529, 0.6169694, 0.8215522, 1.230854", \
                        "0.06697893, 0.07686531, 0.08332778, 0.08912592, 0.09939406, 0.1062521, 0.1125164, 0.1235431, 0.1417448, 0.1637843, 0.1823886, 0.1990432, 0.2145665, 0.2599242, 0.3109609, 0.4261822, 0.6181619, 0.8212714, 1.230696", \
                        "0.07334958, 0.08420759, 0.09129066, 0.09768389, 0.1090511, 0.1166528, 0.1235136, 0.1356907, 0.1557279, 0.1797895, 0.1999241, 0.217791, 0.2342525, 0.2792881, 0.3272774, 0.4367828, 0.6223049, 0.8210617, 1.230485", \
                        "0.08001606, 0.09192198, 0.09970152, 0.106747, 0.1192383, 0.1276776, 0.1353636, 0.1487693, 0.1709192, 0.197271, 0.2191281, 0.2384351, 0.2560353, 0.3030484, 0.3482142, 0.4516659, 0.6300023, 0.8232069, 1.230203", \
                        "0.08641207, 0.09894885, 0.1073769, 0.1151506, 0.1287412, 0.1378321, 0.146263, 0.1610203, 0.1851939, 0.2138683, 0.2374718, 0.2581196, 0.2769068, 0.3264982, 0.370719, 0.4689295, 0.6403644, 0.8281954, 1.229895", \
                        "0.09854347, 0.1126277, 0.1218355, 0.1306945, 0.1457215, 0.1564169, 0.1660342, 0.1832792, 0.2114723, 0.24482, 0.2718304, 0.2952468, 0.3162155, 0.3711084, 0.4182877, 0.5088527, 0.6675108, 0.8450016, 1.231278", \
                        "0.1100886, 0.1250318, 0.1355965, 0.1445222, 0.1616271, 0.1731438, 0.1836713, 0.2032078, 0.2353233, 0.2730402, 0.3035535, 0.3297363, 0.3530282, 0.4131534, 0.4639899, 0.5535554, 0.7014083, 0.8692031, 1.240328", \
                        "0.1157128, 0.1311376, 0.1418775, 0.1516518, 0.1692923, 0.1813086, 0.1922759, 0.2126244, 0.2465169, 0.2863625, 0.318587, 0.3460967, 0.3705654, 0.4332875, 0.4860662, 0.5771662, 0.7203917, 0.8835553, 1.247314", \
                        "0.1213407, 0.1374225, 0.1481005, 0.1582396, 0.1762454, 0.1887372, 0.2005903, 0.2212882, 0.2572473, 0.2991443, 0.3330195, 0.3619917, 0.3875955, 0.4529214, 0.507617, 0.6012934, 0.7404476, 0.8991879, 1.255772");
                }
                fall_transition ("del_1_20_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004160282, 0.005547255, 0.006679679, 0.007814992, 0.01011764, 0.01184841, 0.01357122, 0.01701973, 0.02390978, 0.03426664, 0.04462209, 0.05498675, 0.06536636, 0.09669965, 0.1280109, 0.1906021, 0.2850249, 0.3794613, 0.5684297", \
                        "0.006131932, 0.007524112, 0.008333242, 0.009156924, 0.01103048, 0.01254063, 0.01407909, 0.01723401, 0.02377057, 0.03415896, 0.04458713, 0.05498534, 0.06536493, 0.09669778, 0.1280092, 0.190603, 0.2850309, 0.37947, 0.5684368", \
                        "0.007914249, 0.00960647, 0.01074582, 0.01175724, 0.01371638, 0.01508372, 0.01639718, 0.01912279, 0.02493931, 0.03436504, 0.04433869, 0.05477476, 0.06525262, 0.09669453, 0.1280085, 0.1906011, 0.2850289, 0.3794698, 0.5684448", \
                        "0.009645593, 0.01159025, 0.01290002, 0.01407767, 0.01623715, 0.01782091, 0.01933824, 0.02206182, 0.02720705, 0.03580428, 0.04508477, 0.05486967, 0.06502874, 0.09658943, 0.1279977, 0.190601, 0.2850273, 0.3794676, 0.5684441", \
                        "0.01156532, 0.01380235, 0.01531164, 0.01665045, 0.01904099, 0.02074478, 0.02237855, 0.02544812, 0.03073299, 0.03843463, 0.04697532, 0.05611516, 0.06571522, 0.09633983, 0.1278728, 0.1905965, 0.285027, 0.379466, 0.5684416", \
                        "0.01341968, 0.01593337, 0.01762008, 0.01913421, 0.02175044, 0.02357048, 0.02531154, 0.02859565, 0.03444433, 0.04182115, 0.04965747, 0.05819421, 0.06726056, 0.09665268, 0.1276641, 0.1905405, 0.2850281, 0.3794658, 0.5684395", \
                        "0.01696067, 0.02000016, 0.02199061, 0.02379205, 0.02688984, 0.02896642, 0.03092579, 0.03458541, 0.04113376, 0.04957713, 0.05671476, 0.06411985, 0.07218342, 0.09912303, 0.1284107, 0.1902509, 0.2849713, 0.3794682, 0.5684379", \
                        "0.02080573, 0.02440621, 0.02670739, 0.028803, 0.03245085, 0.03483368, 0.03701456, 0.04110368, 0.04838002, 0.05776424, 0.06583592, 0.07296287, 0.08000602, 0.104301, 0.1315512, 0.1906516, 0.2847295, 0.3793892, 0.5684399", \
                        "0.02445281, 0.02851093, 0.03109214, 0.03347077, 0.03765241, 0.04034775, 0.04281709, 0.04726189, 0.05523685, 0.0654771, 0.07430771, 0.0821436, 0.08930861, 0.1112862, 0.1365802, 0.1928186, 0.2844398, 0.3791771, 0.5684349", \
                        "0.03116697, 0.03600973, 0.03916673, 0.04193402, 0.04702988, 0.05043884, 0.05347291, 0.05880215, 0.06795838, 0.0798439, 0.09000761, 0.09906047, 0.1072661, 0.128916, 0.1507591, 0.2013998, 0.2874376, 0.3788749, 0.568131", \
                        "0.03842925, 0.04401885, 0.04760664, 0.05084484, 0.05672449, 0.06073095, 0.0644225, 0.07085651, 0.08148388, 0.09497821, 0.1066151, 0.116879, 0.1261619, 0.1505485, 0.1716293, 0.2165227, 0.2960204, 0.3829284, 0.5675609", \
                        "0.04534352, 0.05160131, 0.05567613, 0.05926661, 0.06577879, 0.07028584, 0.07439347, 0.08181473, 0.09395085, 0.1089762, 0.1219711, 0.1333863, 0.1436858, 0.1706481, 0.1936234, 0.2356982, 0.3088508, 0.3912235, 0.5688786", \
                        "0.05195309, 0.05882881, 0.063336, 0.0673291, 0.07442468, 0.07931546, 0.08383362, 0.09196067, 0.1055835, 0.1220968, 0.1362817, 0.1488751, 0.1601054, 0.1893802, 0.2144579, 0.2574533, 0.3251302, 0.4029537, 0.5740588", \
                        "0.05834333, 0.0657857, 0.07068252, 0.07500814, 0.08277015, 0.08801588, 0.09287854, 0.1016415, 0.1165482, 0.1345096, 0.1498332, 0.1634453, 0.1756782, 0.2071926, 0.2341037, 0.2797591, 0.3440937, 0.4173931, 0.5823469", \
                        "0.06548013, 0.07348287, 0.07886287, 0.08351256, 0.09193469, 0.09768473, 0.102912, 0.1123697, 0.128464, 0.1481254, 0.1646368, 0.1793448, 0.1926497, 0.2266998, 0.2555126, 0.3045745, 0.3683515, 0.4371176, 0.5949938", \
                        "0.07231957, 0.08086316, 0.08669968, 0.09176492, 0.1006881, 0.1068932, 0.1125716, 0.1226611, 0.1398374, 0.1611251, 0.1787756, 0.1945159, 0.208746, 0.2452656, 0.2760498, 0.3282315, 0.3942931, 0.4593342, 0.6103282", \
                        "0.08495966, 0.09485042, 0.1013634, 0.107274, 0.1174546, 0.1242844, 0.1307073, 0.1422963, 0.161599, 0.1855252, 0.2055135, 0.2230667, 0.2390251, 0.2802198, 0.3146165, 0.3725231, 0.4450042, 0.5089976, 0.6474886", \
                        "0.09646641, 0.1077903, 0.115072, 0.1216323, 0.133108, 0.1407623, 0.1477838, 0.1605688, 0.1820818, 0.2083406, 0.2305825, 0.2498783, 0.2673183, 0.3127307, 0.350634, 0.4139955, 0.4927894, 0.5609286, 0.6915034", \
                        "0.1019501, 0.1138941, 0.1216166, 0.1285016, 0.1405757, 0.1486155, 0.1560065, 0.1692975, 0.1919816, 0.2194157, 0.2425513, 0.2627768, 0.2809128, 0.3282969, 0.3678159, 0.4338165, 0.5156092, 0.5859122, 0.7154844", \
                        "0.1073195, 0.1198176, 0.1279406, 0.1352127, 0.1478317, 0.1562393, 0.16401, 0.1778656, 0.2015855, 0.2302054, 0.2541834, 0.2753529, 0.2941942, 0.3433892, 0.384541, 0.4531092, 0.5377785, 0.6103901, 0.7404518");
                }
            }
        }
    }
}
