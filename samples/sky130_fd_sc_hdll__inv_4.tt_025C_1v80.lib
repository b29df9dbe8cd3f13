library ("pulse_margin_hdll__tt_025C_1v80") {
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
    lu_table_template ("del_1_20_20") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.00148359;
        leakage_power () {
            when : "!A";
            value : 0.0004019861;
        }
        leakage_power () {
            when : "A";
            value : 0.002565193;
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
                cell_rise ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.0126952, 0.01498347, 0.01665494, 0.01818695, 0.01970446, 0.02128008, 0.02370031, 0.0260705, 0.03066125, 0.03929844, 0.05139118, 0.06296793, 0.07468053, 0.08674539, 0.1234303, 0.1596329, 0.2314452, 0.3393556, 0.4474582, 0.6654473", \
                        "0.01771966, 0.01970184, 0.02116974, 0.02259074, 0.02403394, 0.02552183, 0.02775883, 0.02993018, 0.03423148, 0.04270496, 0.05496242, 0.06686047, 0.07873072, 0.09084407, 0.1276514, 0.1640085, 0.2359543, 0.3438782, 0.4520051, 0.6700163", \
                        "0.02247788, 0.02491758, 0.02652826, 0.02794838, 0.02935006, 0.03080507, 0.03302077, 0.03519723, 0.03944293, 0.04761523, 0.05980979, 0.07181384, 0.08375524, 0.09587463, 0.132634, 0.1689963, 0.2410675, 0.3491742, 0.4573461, 0.6753523", \
                        "0.02633461, 0.02925798, 0.03117404, 0.03288377, 0.03450508, 0.03608457, 0.03831718, 0.04047205, 0.04469482, 0.05289121, 0.06491589, 0.07694263, 0.08897342, 0.1011046, 0.1377735, 0.1741096, 0.2462027, 0.3543967, 0.4626386, 0.6806999", \
                        "0.03018165, 0.0336197, 0.03587366, 0.03787114, 0.03974578, 0.04156179, 0.04415372, 0.04653098, 0.0507934, 0.05895421, 0.07097864, 0.08293127, 0.09499515, 0.1071778, 0.1438319, 0.1801181, 0.252197, 0.3604335, 0.4687188, 0.6868292", \
                        "0.03365128, 0.03755394, 0.04010871, 0.04239009, 0.04449375, 0.04651977, 0.04941468, 0.05207703, 0.05683725, 0.06504913, 0.07705861, 0.08899168, 0.1010322, 0.1132344, 0.1499607, 0.1862109, 0.2582441, 0.3664989, 0.4748042, 0.6929442", \
                        "0.03970836, 0.0445194, 0.04761666, 0.05039906, 0.05299231, 0.05542789, 0.05882881, 0.06198223, 0.06767671, 0.07721389, 0.08927168, 0.1011718, 0.1131805, 0.1253755, 0.1621797, 0.198512, 0.270482, 0.378707, 0.4870475, 0.7051788", \
                        "0.04555199, 0.05132587, 0.05506179, 0.0583933, 0.0614731, 0.06438389, 0.06843891, 0.07211894, 0.07870725, 0.08990052, 0.1034723, 0.115317, 0.1272763, 0.1394401, 0.1762536, 0.2126521, 0.2847127, 0.3928915, 0.5012178, 0.7193375", \
                        "0.05060759, 0.05725315, 0.061554, 0.06540044, 0.06895125, 0.07229127, 0.07695341, 0.08119294, 0.08869632, 0.1013312, 0.1167742, 0.129601, 0.1414765, 0.153589, 0.1903563, 0.2267856, 0.298942, 0.4071441, 0.5154494, 0.7335312", \
                        "0.05927841, 0.0674342, 0.07273917, 0.07749088, 0.08187163, 0.08598318, 0.09172372, 0.09695828, 0.1062544, 0.1216642, 0.140454, 0.1560714, 0.1696958, 0.1821534, 0.2187143, 0.2551115, 0.327364, 0.4356958, 0.544016, 0.76202", \
                        "0.06800401, 0.07754779, 0.08379925, 0.08943666, 0.0946215, 0.09949845, 0.1063151, 0.1125354, 0.1236255, 0.1420918, 0.1643587, 0.1828905, 0.1990479, 0.2135887, 0.2516247, 0.2879097, 0.3601499, 0.468586, 0.5769594, 0.7949597", \
                        "0.07615852, 0.08676092, 0.09375185, 0.1001038, 0.105983, 0.1115083, 0.1192276, 0.1263238, 0.1389984, 0.160167, 0.185755, 0.2069243, 0.2253938, 0.2419922, 0.2844225, 0.3208573, 0.3930122, 0.5014873, 0.6099018, 0.8279386", \
                        "0.08395441, 0.09544423, 0.1030407, 0.1100008, 0.1164568, 0.1225323, 0.1310564, 0.1388803, 0.1529755, 0.1765864, 0.2052303, 0.2288894, 0.2495133, 0.2680188, 0.3151094, 0.3539739, 0.4259561, 0.5344108, 0.642855, 0.8608855", \
                        "0.09147487, 0.1037647, 0.1119063, 0.1193512, 0.1263236, 0.1329001, 0.1421085, 0.150596, 0.1659015, 0.1917364, 0.2232193, 0.2492447, 0.2718777, 0.2921973, 0.3437883, 0.3860712, 0.458969, 0.5673708, 0.6758416, 0.8938702", \
                        "0.09986857, 0.1129645, 0.1217, 0.1296381, 0.1371341, 0.1442296, 0.1541686, 0.1633013, 0.1798834, 0.2080422, 0.2425041, 0.2710744, 0.295915, 0.3181967, 0.3747061, 0.4208845, 0.4971367, 0.6054251, 0.7138574, 0.9318648", \
                        "0.1079127, 0.1218399, 0.1310799, 0.1395059, 0.147502, 0.1549651, 0.1656416, 0.1753969, 0.193077, 0.2233033, 0.2605359, 0.2914912, 0.318423, 0.3425748, 0.4037789, 0.4537276, 0.5352864, 0.6435144, 0.7519098, 0.9698801", \
                        "0.1232487, 0.1385485, 0.1486487, 0.1581793, 0.1670386, 0.1753322, 0.1871003, 0.1980632, 0.2178086, 0.2516553, 0.2937994, 0.3290622, 0.3598358, 0.3874919, 0.4574502, 0.5144811, 0.6070855, 0.719867, 0.8281495, 1.045992", \
                        "0.1377513, 0.1543578, 0.1654679, 0.1756216, 0.1851626, 0.1940695, 0.207044, 0.2191885, 0.2407837, 0.2778292, 0.3242368, 0.3633758, 0.3976031, 0.4284018, 0.5064691, 0.5701178, 0.673275, 0.7962713, 0.9044861, 1.122169", \
                        "0.1447399, 0.1619659, 0.1734597, 0.1840402, 0.1937187, 0.2033144, 0.2166814, 0.2289801, 0.2516855, 0.2902463, 0.3386511, 0.3795989, 0.4154171, 0.447682, 0.5295888, 0.5963773, 0.7045704, 0.8332824, 0.9427181, 1.160312", \
                        "0.1517284, 0.1694571, 0.18125, 0.1921864, 0.2024816, 0.2122049, 0.2261593, 0.2388284, 0.2624352, 0.3023094, 0.352653, 0.3952869, 0.4326101, 0.4663118, 0.5518845, 0.6217238, 0.7348419, 0.8691374, 0.980986, 1.198452");
                }
                cell_fall ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.008906891, 0.01000056, 0.01074818, 0.01145272, 0.01218405, 0.01294597, 0.01410221, 0.01522641, 0.01742219, 0.02160634, 0.02754445, 0.03330017, 0.03909532, 0.04505391, 0.06325061, 0.08124573, 0.1168948, 0.1704325, 0.2240645, 0.3321758", \
                        "0.01185154, 0.01333054, 0.01431413, 0.01515712, 0.01596143, 0.01674044, 0.01787026, 0.01897655, 0.02113492, 0.02526983, 0.03119883, 0.03703859, 0.04288352, 0.04883645, 0.06696503, 0.08494104, 0.1206292, 0.1742429, 0.2279169, 0.336015", \
                        "0.01382096, 0.01569242, 0.0169727, 0.01809312, 0.01912922, 0.02014157, 0.02160978, 0.02296366, 0.02540313, 0.02955783, 0.03553836, 0.04140392, 0.04729278, 0.05329801, 0.07143056, 0.08935069, 0.1249865, 0.1785947, 0.2322852, 0.3404685", \
                        "0.01549195, 0.01767448, 0.01910731, 0.02046826, 0.02170963, 0.02285761, 0.0245333, 0.02611191, 0.02898298, 0.03382823, 0.03989185, 0.04577108, 0.05167919, 0.05769382, 0.07589731, 0.09384359, 0.1294291, 0.1829993, 0.2366794, 0.3448544", \
                        "0.01697862, 0.01952395, 0.02121646, 0.02274676, 0.02419512, 0.02556654, 0.02745811, 0.02920045, 0.03245294, 0.03806024, 0.04493929, 0.05085503, 0.05675607, 0.06276993, 0.08099502, 0.09899181, 0.1346085, 0.1881293, 0.2417862, 0.3499354", \
                        "0.0181128, 0.02098872, 0.02290405, 0.0246456, 0.02627045, 0.02781696, 0.02998453, 0.03195481, 0.03549367, 0.04173755, 0.04946144, 0.05597565, 0.06188553, 0.06787582, 0.0860829, 0.104102, 0.139784, 0.1933035, 0.2469288, 0.3550276", \
                        "0.01969285, 0.02316399, 0.02547945, 0.02757851, 0.02954855, 0.03140451, 0.03402109, 0.03642933, 0.04073932, 0.04800199, 0.05723864, 0.06500117, 0.0718626, 0.07821603, 0.09631711, 0.1143178, 0.1500503, 0.2036699, 0.2572861, 0.3652971", \
                        "0.02078264, 0.02487306, 0.02759461, 0.03006716, 0.03236521, 0.03453507, 0.03760399, 0.0404227, 0.04551352, 0.05407561, 0.06470077, 0.07379015, 0.08178641, 0.08906038, 0.108252, 0.126161, 0.1618593, 0.2155209, 0.2692226, 0.3772121", \
                        "0.02139266, 0.02603501, 0.02913483, 0.03193788, 0.03451974, 0.03696823, 0.04043198, 0.04362009, 0.04938511, 0.05914384, 0.07112619, 0.08132908, 0.09037484, 0.09857293, 0.1198962, 0.1381201, 0.173716, 0.2273641, 0.2810814, 0.3891847", \
                        "0.02167367, 0.02734731, 0.03106415, 0.03446517, 0.03760799, 0.04053742, 0.04464769, 0.04846569, 0.05541033, 0.0672014, 0.08173896, 0.09396183, 0.1047914, 0.1146326, 0.1400541, 0.1612666, 0.1976248, 0.2511073, 0.3047851, 0.4129591", \
                        "0.02085403, 0.02763379, 0.03201811, 0.03601504, 0.03972713, 0.04319127, 0.04801047, 0.05242747, 0.0604816, 0.07431188, 0.09137403, 0.1057233, 0.1183673, 0.1298605, 0.1595046, 0.1841742, 0.2251751, 0.2786712, 0.3322077, 0.4402898", \
                        "0.01930939, 0.02700088, 0.03202814, 0.03658088, 0.04076613, 0.04470265, 0.05020476, 0.05525467, 0.06428881, 0.07986501, 0.09919811, 0.1154344, 0.1297364, 0.1426897, 0.176146, 0.2039631, 0.2499961, 0.3064654, 0.3597794, 0.4676557", \
                        "0.01726492, 0.02579757, 0.03134592, 0.03641533, 0.04109994, 0.04545018, 0.05152677, 0.05714005, 0.06721558, 0.08433902, 0.1057523, 0.1237101, 0.139499, 0.1538159, 0.1907614, 0.2214566, 0.2722339, 0.3339774, 0.3875407, 0.49513", \
                        "0.01486357, 0.02420501, 0.0302137, 0.03571997, 0.04083036, 0.04560453, 0.05224184, 0.05832314, 0.06935117, 0.08797454, 0.1112657, 0.1308499, 0.1480688, 0.1636128, 0.2037843, 0.2371926, 0.2923791, 0.3593043, 0.4154669, 0.5226929", \
                        "0.01180225, 0.02194997, 0.02852036, 0.0344718, 0.03999522, 0.04518856, 0.05244517, 0.05909044, 0.07103913, 0.09140556, 0.1166619, 0.138019, 0.1567166, 0.1736305, 0.2172604, 0.2536038, 0.313551, 0.3862186, 0.4468692, 0.5546337", \
                        "0.008543517, 0.01937852, 0.0264501, 0.03285567, 0.03876529, 0.04431674, 0.05211105, 0.05928697, 0.07214806, 0.09409857, 0.1212029, 0.1441824, 0.1643585, 0.1825161, 0.2294311, 0.268463, 0.332924, 0.4109633, 0.4759711, 0.5866985", \
                        "0.001635247, 0.01358931, 0.02149973, 0.02870288, 0.03537938, 0.04161678, 0.05032324, 0.05837546, 0.07295736, 0.09766401, 0.1283886, 0.154302, 0.1770976, 0.1977024, 0.2506018, 0.2946571, 0.3674805, 0.4554976, 0.5287671, 0.6508279", \
                        "-0.005747959, 0.007231213, 0.01581793, 0.02367839, 0.03100015, 0.03787883, 0.04748928, 0.05629314, 0.07228613, 0.09962659, 0.1335588, 0.1621151, 0.1873414, 0.2100904, 0.2685376, 0.3171986, 0.3976187, 0.4948283, 0.5756324, 0.7098878", \
                        "-0.009609603, 0.003893091, 0.0127778, 0.02092674, 0.02853718, 0.03569819, 0.04572556, 0.05494002, 0.07155667, 0.1000961, 0.1354746, 0.1653731, 0.1916854, 0.2155015, 0.2765554, 0.3273839, 0.411384, 0.5129517, 0.5973383, 0.7375087", \
                        "-0.01357019, 0.0004450198, 0.009629004, 0.01804515, 0.02592411, 0.03335251, 0.0437706, 0.05336117, 0.07060704, 0.1002775, 0.1370636, 0.1682544, 0.1956176, 0.2204214, 0.2840791, 0.3369505, 0.424411, 0.5301976, 0.6180336, 0.7639006");
                }
                rise_transition ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009705541, 0.01298172, 0.01545373, 0.01790731, 0.02037309, 0.02286665, 0.02664779, 0.0304147, 0.03791465, 0.05282508, 0.07521432, 0.09757801, 0.1199886, 0.1424717, 0.2103511, 0.2781168, 0.4135022, 0.6176847, 0.8219306, 1.230909", \
                        "0.01074818, 0.01357269, 0.01580829, 0.01809249, 0.0204566, 0.02292046, 0.02669383, 0.03043949, 0.03790391, 0.05280154, 0.07519011, 0.09756188, 0.119974, 0.1424562, 0.2103462, 0.2781234, 0.4135132, 0.6176883, 0.8219316, 1.23091", \
                        "0.01342188, 0.01577468, 0.01766968, 0.01964281, 0.02172501, 0.02391324, 0.0273307, 0.03082189, 0.03797608, 0.0527618, 0.07516755, 0.09756862, 0.119977, 0.1424548, 0.2103349, 0.2781101, 0.4135091, 0.6176975, 0.8219422, 1.230916", \
                        "0.01584569, 0.01861775, 0.02040989, 0.02213327, 0.02397212, 0.02593246, 0.02903623, 0.03224058, 0.03888864, 0.05287862, 0.07507996, 0.09750813, 0.1199712, 0.1424668, 0.2103349, 0.278104, 0.4134996, 0.6176943, 0.8219456, 1.230926", \
                        "0.01845857, 0.02158248, 0.02368043, 0.02557192, 0.02729433, 0.02904508, 0.03184309, 0.03474641, 0.04084022, 0.05391764, 0.07509982, 0.0973778, 0.1198711, 0.1424196, 0.2103433, 0.278105, 0.4134933, 0.6176873, 0.8219426, 1.230932", \
                        "0.02097429, 0.02442723, 0.02672933, 0.02880625, 0.03073405, 0.0326006, 0.03522575, 0.03788706, 0.04350166, 0.05570638, 0.07586481, 0.09734927, 0.1197286, 0.1423063, 0.2103383, 0.2781116, 0.4134916, 0.6176818, 0.8219379, 1.230931", \
                        "0.02567869, 0.02981053, 0.03248748, 0.03489972, 0.0371605, 0.03927363, 0.04225035, 0.04505592, 0.05018252, 0.06091975, 0.07912961, 0.09906433, 0.12017, 0.1421143, 0.2101876, 0.278087, 0.4134977, 0.6176771, 0.8219304, 1.230925", \
                        "0.03057925, 0.03545346, 0.03857691, 0.04136928, 0.04395945, 0.04640087, 0.04980958, 0.05291965, 0.0585805, 0.06868477, 0.08497714, 0.1032315, 0.1229255, 0.1436734, 0.2099207, 0.2779233, 0.413488, 0.6176793, 0.8219269, 1.230918", \
                        "0.03509331, 0.04064979, 0.04419829, 0.04735829, 0.05025674, 0.05299393, 0.05681762, 0.06029749, 0.0665238, 0.07733591, 0.09237291, 0.1090933, 0.1274591, 0.1470522, 0.2105362, 0.2776976, 0.4133965, 0.6176831, 0.8219277, 1.230913", \
                        "0.04335029, 0.05010113, 0.05442855, 0.05824512, 0.06175867, 0.06504781, 0.06964339, 0.07378246, 0.0811922, 0.09365523, 0.1095444, 0.1242397, 0.1402886, 0.157722, 0.2159968, 0.2791885, 0.4130728, 0.6175778, 0.8219234, 1.230911", \
                        "0.05197551, 0.05990494, 0.06501442, 0.06949653, 0.07366074, 0.07755202, 0.08295881, 0.0878298, 0.09649117, 0.1109477, 0.1288341, 0.1444395, 0.1589667, 0.1744931, 0.2272542, 0.2860829, 0.4136398, 0.6173054, 0.8217869, 1.230917", \
                        "0.05988595, 0.06878588, 0.07460335, 0.07978831, 0.08447934, 0.08890137, 0.09509348, 0.1006764, 0.110508, 0.1268745, 0.1468725, 0.1639201, 0.1794399, 0.1939919, 0.2422634, 0.2970184, 0.4182529, 0.6169694, 0.8215522, 1.230854", \
                        "0.06697943, 0.07686605, 0.08333125, 0.08912814, 0.09446304, 0.09939406, 0.1062533, 0.1125177, 0.1235436, 0.1417445, 0.1637843, 0.1823886, 0.1990432, 0.2145665, 0.2599242, 0.3109609, 0.4261822, 0.6181619, 0.8212714, 1.230696", \
                        "0.07335099, 0.08421042, 0.09129782, 0.09769017, 0.103574, 0.1090522, 0.116653, 0.1235163, 0.1356924, 0.1557268, 0.1797895, 0.1999241, 0.217791, 0.2342525, 0.2792881, 0.3272774, 0.4367828, 0.6223049, 0.8210617, 1.230485", \
                        "0.08006567, 0.09192843, 0.09970782, 0.1067597, 0.1132083, 0.1192433, 0.1276783, 0.1353641, 0.1487731, 0.1709199, 0.197271, 0.2191281, 0.2384351, 0.2560353, 0.3030484, 0.3482142, 0.4516659, 0.6300023, 0.8232069, 1.230203", \
                        "0.08649626, 0.09901517, 0.1074914, 0.1151631, 0.1220537, 0.1287524, 0.1378358, 0.1462629, 0.1610271, 0.1851963, 0.2138665, 0.2374718, 0.2581196, 0.2769068, 0.3264982, 0.370719, 0.4689295, 0.6403644, 0.8281954, 1.229895", \
                        "0.09856409, 0.1124728, 0.122127, 0.1304824, 0.1383728, 0.145901, 0.1564322, 0.1660389, 0.1832775, 0.2114804, 0.2448211, 0.2718296, 0.2952468, 0.3162155, 0.3711084, 0.4182877, 0.5088527, 0.6675108, 0.8450016, 1.231278", \
                        "0.1101203, 0.1250982, 0.1352387, 0.1446833, 0.1535472, 0.1621705, 0.1735067, 0.1838116, 0.2032046, 0.23534, 0.2730457, 0.3035539, 0.329736, 0.3530282, 0.4131534, 0.4639899, 0.5535554, 0.7014083, 0.8692031, 1.240328", \
                        "0.1158624, 0.1312269, 0.1417864, 0.1514249, 0.1610139, 0.1693955, 0.1814954, 0.1927091, 0.2126226, 0.2465216, 0.2863711, 0.3185885, 0.3460953, 0.3705654, 0.4332875, 0.4860662, 0.5771662, 0.7203917, 0.8835553, 1.247314", \
                        "0.1212489, 0.1371635, 0.1482718, 0.1581882, 0.1675578, 0.1766182, 0.1890524, 0.2008711, 0.2214414, 0.2572451, 0.2991566, 0.3330229, 0.3619892, 0.3875955, 0.4529214, 0.507617, 0.6012934, 0.7404476, 0.8991879, 1.255772");
                }
                fall_transition ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004160282, 0.005547255, 0.006679679, 0.007814992, 0.008963803, 0.01011764, 0.01184841, 0.01357122, 0.01701973, 0.02390978, 0.03426664, 0.04462209, 0.05498675, 0.06536636, 0.09669965, 0.1280109, 0.1906021, 0.2850249, 0.3794613, 0.5684297", \
                        "0.006131932, 0.007524112, 0.008333242, 0.009156924, 0.01006287, 0.01103048, 0.01254063, 0.01407909, 0.01723401, 0.02377057, 0.03415896, 0.04458713, 0.05498534, 0.06536493, 0.09669778, 0.1280092, 0.190603, 0.2850309, 0.37947, 0.5684368", \
                        "0.007914249, 0.00960647, 0.01074582, 0.01175724, 0.01273235, 0.01371638, 0.01508372, 0.01639718, 0.01912279, 0.02493931, 0.03436504, 0.04433869, 0.05477476, 0.06525262, 0.09669453, 0.1280085, 0.1906011, 0.2850289, 0.3794698, 0.5684448", \
                        "0.009645593, 0.01159025, 0.01290002, 0.01407767, 0.01517058, 0.01623715, 0.01782091, 0.01933824, 0.02206182, 0.02720705, 0.03580428, 0.04508477, 0.05486967, 0.06502874, 0.09658943, 0.1279977, 0.190601, 0.2850273, 0.3794676, 0.5684441", \
                        "0.01156532, 0.01380235, 0.01531164, 0.01665045, 0.01787846, 0.01904099, 0.02074478, 0.02237855, 0.02544812, 0.03073299, 0.03843463, 0.04697532, 0.05611516, 0.06571522, 0.09633983, 0.1278728, 0.1905965, 0.285027, 0.379466, 0.5684416", \
                        "0.01341968, 0.01593337, 0.01762008, 0.01913421, 0.02048463, 0.02175044, 0.02357048, 0.02531154, 0.02859565, 0.03444433, 0.04182115, 0.04965747, 0.05819421, 0.06726056, 0.09665268, 0.1276641, 0.1905405, 0.2850281, 0.3794658, 0.5684395", \
                        "0.01696067, 0.02000016, 0.02199059, 0.02379205, 0.02540979, 0.02688984, 0.02896642, 0.03092579, 0.03458541, 0.04113376, 0.04957713, 0.05671476, 0.06411985, 0.07218342, 0.09912303, 0.1284107, 0.1902509, 0.2849713, 0.3794682, 0.5684379", \
                        "0.02080573, 0.02440621, 0.02670732, 0.02880293, 0.03071274, 0.03245085, 0.03483368, 0.03701456, 0.04110368, 0.04838002, 0.05776424, 0.06583592, 0.07296287, 0.08000602, 0.104301, 0.1315512, 0.1906516, 0.2847295, 0.3793892, 0.5684399", \
                        "0.02445281, 0.02851093, 0.03109219, 0.03347066, 0.03566827, 0.03765241, 0.04034771, 0.0428171, 0.0472619, 0.05523685, 0.0654771, 0.07430771, 0.0821436, 0.08930861, 0.1112862, 0.1365802, 0.1928186, 0.2844398, 0.3791771, 0.5684349", \
                        "0.03116297, 0.0360082, 0.03916574, 0.04193333, 0.04454267, 0.04702988, 0.05043906, 0.05347307, 0.05880212, 0.0679584, 0.0798439, 0.09000761, 0.09906047, 0.1072661, 0.128916, 0.1507591, 0.2013998, 0.2874376, 0.3788749, 0.568131", \
                        "0.03840928, 0.04400743, 0.04759976, 0.05083995, 0.05386962, 0.05672243, 0.06073024, 0.06442247, 0.07085682, 0.08148399, 0.09497821, 0.1066151, 0.116879, 0.1261619, 0.1505485, 0.1716293, 0.2165227, 0.2960204, 0.3829284, 0.5675609", \
                        "0.04530237, 0.05157531, 0.05565841, 0.0592537, 0.06258797, 0.06577156, 0.07028181, 0.07439149, 0.08181477, 0.09395081, 0.1089764, 0.1219711, 0.1333863, 0.1436858, 0.1706481, 0.1936234, 0.2356982, 0.3088508, 0.3912235, 0.5688786", \
                        "0.05189042, 0.05878705, 0.06330591, 0.06730653, 0.07096599, 0.07441077, 0.07930632, 0.08382798, 0.09195893, 0.1055839, 0.122097, 0.1362817, 0.1488751, 0.1601054, 0.1893802, 0.2144579, 0.2574533, 0.3251302, 0.4029537, 0.5740588", \
                        "0.05826192, 0.0657293, 0.07063989, 0.07497577, 0.07898375, 0.08274908, 0.08800085, 0.09286815, 0.1016371, 0.1165484, 0.1345094, 0.1498334, 0.1634453, 0.1756782, 0.2071926, 0.2341037, 0.2797591, 0.3440937, 0.4173931, 0.5823469", \
                        "0.06538335, 0.07341301, 0.0788074, 0.08346921, 0.08779859, 0.09190576, 0.09766281, 0.1028957, 0.1123614, 0.1284626, 0.1481257, 0.164637, 0.1793449, 0.1926497, 0.2266998, 0.2555126, 0.3045745, 0.3683515, 0.4371176, 0.5949938", \
                        "0.0722162, 0.08078508, 0.08663469, 0.09171228, 0.09630216, 0.1006524, 0.106865, 0.1125495, 0.1226484, 0.1398344, 0.1611257, 0.1787755, 0.1945161, 0.208746, 0.2452656, 0.2760498, 0.3282315, 0.3942931, 0.4593342, 0.6103282", \
                        "0.08487519, 0.09477595, 0.1012938, 0.1072123, 0.1125116, 0.1174113, 0.1242484, 0.1306761, 0.1422753, 0.1615916, 0.1855245, 0.2055143, 0.2230671, 0.2390254, 0.2802198, 0.3146165, 0.3725231, 0.4450042, 0.5089976, 0.6474886", \
                        "0.09644932, 0.1077506, 0.1150178, 0.1215792, 0.1275723, 0.1330669, 0.1407295, 0.1477526, 0.1605423, 0.1820698, 0.208339, 0.2305832, 0.2498796, 0.2673194, 0.3127303, 0.350634, 0.4139955, 0.4927894, 0.5609286, 0.6915034", \
                        "0.1019809, 0.1138845, 0.1215742, 0.1284586, 0.1347463, 0.1405401, 0.1485882, 0.1559806, 0.1692692, 0.1919675, 0.2194134, 0.2425522, 0.2627785, 0.2809144, 0.3282965, 0.3678159, 0.4338165, 0.5156092, 0.5859122, 0.7154844", \
                        "0.1073861, 0.1198399, 0.1279124, 0.1351763, 0.1417362, 0.1478045, 0.1562199, 0.1639924, 0.1778392, 0.2015695, 0.2302025, 0.2541844, 0.275355, 0.2941964, 0.3433889, 0.3845409, 0.4531092, 0.5377785, 0.6103901, 0.7404518");
                }
            }
        }
    }
}
