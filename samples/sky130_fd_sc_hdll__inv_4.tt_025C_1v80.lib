library ("pulse_margin_hdll__tt_025C_1v80") {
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
    lu_table_template ("del_1_19_20") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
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
                cell_rise ("del_1_19_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01269549, 0.01382202, 0.01498551, 0.01665751, 0.01819029, 0.0212769, 0.02369602, 0.02606093, 0.03064184, 0.03502779, 0.03927095, 0.05138104, 0.06298425, 0.08676906, 0.1234483, 0.1596459, 0.2314524, 0.3393576, 0.4474584, 0.6654473", \
                        "0.01771955, 0.0186898, 0.01970208, 0.02116967, 0.02259376, 0.02552453, 0.02775925, 0.02993392, 0.03422964, 0.03849615, 0.04269387, 0.05495273, 0.06685739, 0.09085114, 0.127679, 0.1640182, 0.2359569, 0.3438857, 0.4520078, 0.6700163", \
                        "0.02247609, 0.02371586, 0.02491575, 0.02652813, 0.02794768, 0.03080799, 0.03302382, 0.03519948, 0.03944516, 0.04356318, 0.04761382, 0.05980482, 0.07181388, 0.09587304, 0.1326376, 0.1690129, 0.2410948, 0.3491902, 0.4573511, 0.6753522", \
                        "0.0263326, 0.02782461, 0.02925625, 0.0311731, 0.03288184, 0.03608627, 0.03831941, 0.04047536, 0.04469746, 0.04883425, 0.05289277, 0.06491505, 0.07694064, 0.1011029, 0.1377779, 0.1741153, 0.246218, 0.3544172, 0.4626326, 0.6806822", \
                        "0.03018003, 0.03195168, 0.0336184, 0.03587143, 0.0378703, 0.04156082, 0.0441552, 0.0465342, 0.05079398, 0.05490357, 0.05895442, 0.07097931, 0.08292838, 0.1071768, 0.1438293, 0.1801238, 0.2522001, 0.3604416, 0.4687343, 0.6868348", \
                        "0.03365073, 0.0356838, 0.0375535, 0.04010827, 0.04238745, 0.04652019, 0.04941503, 0.05207569, 0.05684192, 0.06102378, 0.06505163, 0.07705606, 0.08899125, 0.1132348, 0.1499617, 0.1862121, 0.2582439, 0.3665022, 0.474823, 0.692952", \
                        "0.03971706, 0.04221016, 0.04452407, 0.04762072, 0.05040111, 0.05542934, 0.05882764, 0.06198429, 0.06767911, 0.07270556, 0.07722081, 0.08927537, 0.1011652, 0.1253711, 0.1621773, 0.1985129, 0.270488, 0.3787069, 0.4870523, 0.7051949", \
                        "0.04556895, 0.04856348, 0.05133317, 0.05507066, 0.05840162, 0.06438731, 0.06844338, 0.0721229, 0.07870862, 0.08459892, 0.08990288, 0.1034757, 0.1153178, 0.1394343, 0.1762505, 0.2126497, 0.2847116, 0.392893, 0.5012163, 0.7193414", \
                        "0.05063253, 0.05407608, 0.0572789, 0.06156255, 0.0654118, 0.07230178, 0.07695864, 0.0811972, 0.08870524, 0.0953148, 0.1013414, 0.1167846, 0.1295999, 0.1535813, 0.19035, 0.2267833, 0.2989396, 0.4071435, 0.515457, 0.7335347", \
                        "0.05930882, 0.06353802, 0.06747281, 0.0727582, 0.07751045, 0.08599756, 0.09173679, 0.09697681, 0.1062616, 0.1143969, 0.1216759, 0.1404741, 0.1560782, 0.1821487, 0.2187031, 0.2551088, 0.3273603, 0.4356997, 0.5440225, 0.7620243", \
                        "0.06804191, 0.07301167, 0.07758842, 0.08383542, 0.08944083, 0.09950982, 0.1063286, 0.1125616, 0.1236366, 0.1333865, 0.1421009, 0.1643745, 0.1829161, 0.2136063, 0.2516158, 0.287895, 0.3601379, 0.468585, 0.5769648, 0.7949556", \
                        "0.07618444, 0.08168168, 0.08679811, 0.0937804, 0.1001339, 0.1115317, 0.1192549, 0.1263604, 0.1389978, 0.150175, 0.1601986, 0.1857873, 0.2069343, 0.2420111, 0.2844293, 0.3208562, 0.3929961, 0.5014817, 0.6099094, 0.8279289", \
                        "0.08395585, 0.08991347, 0.09548085, 0.103054, 0.1100092, 0.1225332, 0.1310825, 0.1388836, 0.1529719, 0.1654291, 0.1766163, 0.2052584, 0.2289256, 0.268068, 0.3151325, 0.353959, 0.4259348, 0.5343948, 0.6428476, 0.8608943", \
                        "0.09148841, 0.09780574, 0.1037886, 0.1119043, 0.119332, 0.1328808, 0.142134, 0.1505851, 0.1659034, 0.1795598, 0.1918028, 0.2232742, 0.2492747, 0.292232, 0.3438055, 0.3860826, 0.4589692, 0.5673785, 0.6758164, 0.8938561", \
                        "0.09975978, 0.1065512, 0.113032, 0.1217329, 0.1296311, 0.1442013, 0.1541517, 0.1633032, 0.1798964, 0.1947105, 0.2081047, 0.2425766, 0.2711255, 0.3182554, 0.3747679, 0.4209039, 0.4971162, 0.6054014, 0.7138255, 0.9318583", \
                        "0.1081079, 0.1154274, 0.1219281, 0.1310065, 0.1400702, 0.1550163, 0.165635, 0.1753673, 0.1930699, 0.2089705, 0.2233729, 0.2606697, 0.2915777, 0.3427002, 0.4038464, 0.4537399, 0.5352588, 0.6434887, 0.751922, 0.9698789", \
                        "0.123227, 0.1311658, 0.1382939, 0.1487154, 0.1582637, 0.1750416, 0.1869354, 0.198137, 0.2178197, 0.2355538, 0.2517407, 0.2938647, 0.32915, 0.3874934, 0.4575315, 0.5145735, 0.6071056, 0.7198369, 0.828111, 1.045982", \
                        "0.1376677, 0.1462446, 0.1544092, 0.165667, 0.1751916, 0.1939939, 0.208058, 0.2188469, 0.2403449, 0.260285, 0.2778822, 0.3242567, 0.3634943, 0.4284064, 0.5066239, 0.5702075, 0.673283, 0.7962253, 0.9044859, 1.122186", \
                        "0.1517568, 0.1608115, 0.1694695, 0.1813938, 0.1920526, 0.2121603, 0.2255305, 0.2386312, 0.2618015, 0.2829133, 0.3021186, 0.3527388, 0.3954702, 0.4662773, 0.5520928, 0.6218835, 0.7349329, 0.869149, 0.9809454, 1.198412");
                }
                cell_fall ("del_1_19_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.008908116, 0.009451612, 0.009999192, 0.01074792, 0.01145196, 0.01294405, 0.01410038, 0.01522657, 0.01741844, 0.01954215, 0.02160403, 0.02754234, 0.03329775, 0.04506606, 0.06327804, 0.08127144, 0.1169109, 0.170439, 0.2240667, 0.3321758", \
                        "0.01185333, 0.01259142, 0.01333041, 0.01431396, 0.01515687, 0.01674068, 0.01787236, 0.01897694, 0.02113604, 0.02323015, 0.02526807, 0.03119722, 0.03703422, 0.04882854, 0.06697517, 0.08494298, 0.1206394, 0.1742438, 0.2279093, 0.336015", \
                        "0.01382234, 0.01478812, 0.01569267, 0.01697128, 0.01809228, 0.02014159, 0.02161135, 0.02296487, 0.02540431, 0.02752577, 0.02955643, 0.0355377, 0.04140117, 0.05329324, 0.07142957, 0.08935343, 0.1249838, 0.1786036, 0.2323023, 0.3404749", \
                        "0.01549315, 0.01661905, 0.0176732, 0.01910717, 0.02046728, 0.02285834, 0.02453359, 0.02611018, 0.02898442, 0.03152427, 0.03382973, 0.03989155, 0.04576859, 0.05768869, 0.07589831, 0.0938405, 0.1294251, 0.1830006, 0.2366857, 0.3448657", \
                        "0.01697756, 0.01829093, 0.01952549, 0.02121216, 0.02274693, 0.02556509, 0.0274563, 0.02920186, 0.03245045, 0.03539482, 0.03806218, 0.04494251, 0.05085366, 0.0627662, 0.08098848, 0.09899063, 0.1346055, 0.1881368, 0.2417849, 0.3499311", \
                        "0.0181101, 0.01959701, 0.02098953, 0.02290581, 0.02464342, 0.0278161, 0.02998482, 0.0319516, 0.03549658, 0.03874759, 0.04173406, 0.04945982, 0.05598007, 0.06787868, 0.08607853, 0.1040964, 0.1397754, 0.1933002, 0.2469321, 0.3550266", \
                        "0.01969584, 0.02147908, 0.02317067, 0.02548135, 0.02758722, 0.03140255, 0.03402071, 0.03642714, 0.04073861, 0.04452433, 0.04800365, 0.05723494, 0.06500101, 0.07822149, 0.09632017, 0.1143132, 0.1500452, 0.203665, 0.2572784, 0.3652789", \
                        "0.02078806, 0.02289797, 0.02487508, 0.02759895, 0.03006867, 0.03453477, 0.03759889, 0.04042292, 0.04550898, 0.0500209, 0.05407602, 0.06470517, 0.07378477, 0.08905778, 0.1082498, 0.1261648, 0.1618624, 0.2155185, 0.269217, 0.3772174", \
                        "0.02139017, 0.02382132, 0.02603015, 0.02913462, 0.03194109, 0.03697428, 0.04042521, 0.04361881, 0.0493835, 0.05450056, 0.05914113, 0.07111833, 0.08133494, 0.0985791, 0.1199004, 0.1381167, 0.1737133, 0.22736, 0.2810832, 0.389181", \
                        "0.02164867, 0.02462173, 0.02733724, 0.03104746, 0.0344601, 0.04052016, 0.04464863, 0.04846003, 0.05540576, 0.06158341, 0.06719658, 0.08173305, 0.09394688, 0.1146353, 0.1400605, 0.1612641, 0.1976221, 0.2511025, 0.304786, 0.4129663", \
                        "0.02081898, 0.0243788, 0.0275945, 0.03199681, 0.03598908, 0.04317509, 0.04800024, 0.05240018, 0.06047663, 0.06770786, 0.0742965, 0.09136403, 0.1057094, 0.1298512, 0.1594901, 0.1841819, 0.2251878, 0.2786767, 0.3322018, 0.4402886", \
                        "0.01925844, 0.02328386, 0.02696314, 0.03198417, 0.03654612, 0.04467619, 0.05018094, 0.05522333, 0.06425898, 0.07241635, 0.07984394, 0.09917685, 0.1154188, 0.1426932, 0.1761642, 0.2039472, 0.2499888, 0.3064697, 0.3597933, 0.4676611", \
                        "0.01719649, 0.02168131, 0.02573375, 0.03128305, 0.03635922, 0.04540246, 0.05147569, 0.05709333, 0.06719458, 0.07609498, 0.08431169, 0.1057263, 0.1236898, 0.1537981, 0.1907515, 0.2214616, 0.2722477, 0.3339932, 0.387539, 0.4951234", \
                        "0.01476474, 0.01966862, 0.02410681, 0.03014768, 0.03564507, 0.04553634, 0.05216199, 0.05826008, 0.06930771, 0.07906583, 0.08791798, 0.1112217, 0.1308251, 0.1635992, 0.2037709, 0.2372063, 0.292377, 0.3592926, 0.415479, 0.5227013", \
                        "0.01168121, 0.0169923, 0.02182853, 0.02841673, 0.03435897, 0.04509453, 0.05237006, 0.05900614, 0.07099098, 0.08165928, 0.0913513, 0.116605, 0.1379479, 0.1736473, 0.2172606, 0.2535696, 0.3135397, 0.3862278, 0.4468837, 0.554637", \
                        "0.008389626, 0.01403871, 0.01923627, 0.02631543, 0.03271364, 0.04419676, 0.05201674, 0.05918412, 0.07203932, 0.08352212, 0.09401797, 0.1211238, 0.144145, 0.1824631, 0.2293978, 0.2684606, 0.3329468, 0.4109787, 0.4759548, 0.5866925", \
                        "0.001447961, 0.007650542, 0.01339631, 0.02132955, 0.02854597, 0.04148013, 0.05014865, 0.05821822, 0.07284071, 0.08579347, 0.09755251, 0.128297, 0.1542355, 0.1976253, 0.2505809, 0.2946005, 0.3674544, 0.455449, 0.5287846, 0.6508426", \
                        "-0.005972381, 0.0007751889, 0.007006542, 0.01560383, 0.02345845, 0.03768569, 0.04731861, 0.05611996, 0.07211913, 0.08646212, 0.09946005, 0.1334381, 0.1619823, 0.2100168, 0.2684883, 0.3171216, 0.3976165, 0.4948489, 0.5756211, 0.7098634", \
                        "-0.01383402, -0.006543743, 0.0001769778, 0.009367898, 0.01779465, 0.03313305, 0.04357047, 0.05315775, 0.07035969, 0.08594124, 0.100054, 0.1369557, 0.1680704, 0.2203118, 0.2839717, 0.3369358, 0.4244427, 0.5302076, 0.6179988, 0.7639151");
                }
                rise_transition ("del_1_19_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009705543, 0.01132932, 0.01298175, 0.01545376, 0.01790734, 0.02286668, 0.02664782, 0.03041473, 0.03791468, 0.04538139, 0.05282511, 0.07521435, 0.09757803, 0.1424717, 0.2103511, 0.2781168, 0.4135022, 0.6176847, 0.8219306, 1.230909", \
                        "0.01074888, 0.01211451, 0.01357395, 0.01580762, 0.01809404, 0.02292051, 0.02669385, 0.03043953, 0.03790397, 0.0453588, 0.05280155, 0.07519014, 0.09756194, 0.1424562, 0.2103462, 0.2781234, 0.4135132, 0.6176883, 0.8219316, 1.23091", \
                        "0.01342519, 0.01455728, 0.01577597, 0.01767021, 0.01964281, 0.02391449, 0.0273321, 0.03082221, 0.03797577, 0.04534218, 0.05276198, 0.07516763, 0.09756859, 0.1424549, 0.2103349, 0.2781102, 0.4135091, 0.6176975, 0.8219422, 1.230916", \
                        "0.01584797, 0.01724608, 0.01862013, 0.02041004, 0.02213495, 0.02593415, 0.02903903, 0.03224222, 0.0388899, 0.04578878, 0.05287937, 0.07508033, 0.09750835, 0.1424668, 0.210335, 0.278104, 0.4134997, 0.6176943, 0.8219456, 1.230926", \
                        "0.0184615, 0.02005582, 0.02158463, 0.02368238, 0.02557327, 0.02904602, 0.03184384, 0.03474388, 0.04084118, 0.04725582, 0.05391794, 0.07510369, 0.09737847, 0.1424199, 0.2103433, 0.2781051, 0.4134934, 0.6176874, 0.8219426, 1.230932", \
                        "0.0209759, 0.02276587, 0.02442715, 0.02673015, 0.02881115, 0.03260087, 0.03522488, 0.03789013, 0.04349803, 0.04945787, 0.05570571, 0.07586655, 0.09735495, 0.1423072, 0.2103386, 0.2781116, 0.4134917, 0.6176819, 0.821938, 1.230931", \
                        "0.02566841, 0.02780907, 0.0298043, 0.03248358, 0.03489854, 0.03927062, 0.04225395, 0.04505525, 0.05017765, 0.05540383, 0.06091477, 0.07913093, 0.09906621, 0.1421143, 0.2101891, 0.2780878, 0.4134977, 0.6176772, 0.8219305, 1.230925", \
                        "0.03055927, 0.0330923, 0.03544301, 0.03856591, 0.04135992, 0.04639523, 0.04980528, 0.05291622, 0.0585767, 0.06376188, 0.06868277, 0.08497729, 0.1032286, 0.1436795, 0.2099237, 0.2779258, 0.4134887, 0.6176794, 0.821927, 1.230918", \
                        "0.03506385, 0.03796267, 0.04061463, 0.04418702, 0.04734327, 0.05297779, 0.05681197, 0.06029206, 0.0665093, 0.07211102, 0.07732262, 0.09236576, 0.1090924, 0.1470601, 0.2105449, 0.2777018, 0.413399, 0.6176832, 0.8219278, 1.230913", \
                        "0.0433122, 0.0468252, 0.05004734, 0.05440385, 0.0582189, 0.06502707, 0.0696248, 0.07375578, 0.08117774, 0.08770656, 0.09363424, 0.1095256, 0.1242318, 0.1577319, 0.2160113, 0.2792031, 0.4130793, 0.617581, 0.8219238, 1.230911", \
                        "0.05192373, 0.0560506, 0.05984547, 0.06496693, 0.06949522, 0.07753575, 0.08293791, 0.08779388, 0.09647028, 0.1040495, 0.1109295, 0.1288141, 0.1444035, 0.1744776, 0.2272647, 0.2860976, 0.4136644, 0.6173138, 0.8217914, 1.230917", \
                        "0.05984095, 0.06446753, 0.06872923, 0.07457005, 0.07974938, 0.08887143, 0.095057, 0.1006242, 0.1105048, 0.1191036, 0.126824, 0.1468279, 0.163902, 0.1939717, 0.2422562, 0.2970222, 0.4182743, 0.6169823, 0.8215621, 1.230857", \
                        "0.06697068, 0.07211175, 0.07681075, 0.08331735, 0.08912617, 0.09939656, 0.1062179, 0.1125096, 0.1235437, 0.1330832, 0.1416985, 0.1637431, 0.1823241, 0.2145113, 0.2598934, 0.3109696, 0.4261954, 0.6181948, 0.8212864, 1.230703", \
                        "0.07332266, 0.07901797, 0.08417475, 0.09131518, 0.09773383, 0.1090915, 0.1166112, 0.1235301, 0.135689, 0.1462063, 0.1556329, 0.1797038, 0.1998677, 0.2342126, 0.2792683, 0.3272519, 0.4367797, 0.622326, 0.8210919, 1.230497", \
                        "0.08027181, 0.08631422, 0.0918196, 0.09965965, 0.1067916, 0.1192959, 0.1277221, 0.1353734, 0.1487558, 0.1603906, 0.1708254, 0.1971606, 0.2190402, 0.2559546, 0.302966, 0.3481728, 0.4516712, 0.6300213, 0.8232411, 1.230222", \
                        "0.0861017, 0.09229229, 0.0988669, 0.1076323, 0.1142295, 0.1286918, 0.1378709, 0.1463313, 0.161042, 0.1737324, 0.1850903, 0.2136746, 0.2373311, 0.2767108, 0.3264154, 0.3706844, 0.468929, 0.6403978, 0.8282164, 1.22992", \
                        "0.09861544, 0.1056396, 0.112989, 0.1220284, 0.1303567, 0.1464186, 0.1567323, 0.1659498, 0.1832823, 0.1981642, 0.2113704, 0.2447336, 0.2717024, 0.3161943, 0.3709909, 0.4181345, 0.5087825, 0.6675305, 0.8450508, 1.231316", \
                        "0.1103183, 0.1178928, 0.12502, 0.1349007, 0.1455104, 0.1623447, 0.1718814, 0.184405, 0.2039377, 0.2200112, 0.2352679, 0.2730529, 0.3034063, 0.3529984, 0.4129251, 0.4638301, 0.5534811, 0.7014277, 0.8692204, 1.240344", \
                        "0.121168, 0.1294088, 0.1371682, 0.148014, 0.158493, 0.1767324, 0.1901889, 0.2012781, 0.2225145, 0.2409178, 0.2575971, 0.2990716, 0.3327802, 0.3876394, 0.4526031, 0.5073446, 0.6011085, 0.7403858, 0.8992236, 1.255832");
                }
                fall_transition ("del_1_19_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004160018, 0.004837829, 0.005547258, 0.006679685, 0.007815, 0.01011764, 0.01184841, 0.01357122, 0.01701973, 0.02046806, 0.02390978, 0.03426664, 0.04462209, 0.06536636, 0.09669965, 0.1280109, 0.1906021, 0.2850249, 0.3794613, 0.5684297", \
                        "0.0061312, 0.006837773, 0.007524031, 0.008330731, 0.009157397, 0.01103128, 0.01254149, 0.01407756, 0.01723355, 0.02046764, 0.02376889, 0.03415897, 0.04458714, 0.06536493, 0.09669778, 0.1280092, 0.1906031, 0.285031, 0.37947, 0.5684368", \
                        "0.007913481, 0.00876839, 0.009606304, 0.01074704, 0.01175837, 0.01371745, 0.01508266, 0.01639629, 0.01912347, 0.02197785, 0.02493882, 0.03436383, 0.04433854, 0.06525252, 0.09669451, 0.1280085, 0.1906011, 0.2850289, 0.3794698, 0.5684448", \
                        "0.00964452, 0.01062986, 0.01159163, 0.01290027, 0.01407891, 0.01623725, 0.01782108, 0.01934104, 0.02206027, 0.02457157, 0.02720665, 0.03580568, 0.04508332, 0.06502624, 0.09658919, 0.1279976, 0.190601, 0.2850273, 0.3794676, 0.5684442", \
                        "0.01156616, 0.012717, 0.01380128, 0.01531571, 0.01665067, 0.01904265, 0.02074657, 0.02237702, 0.02545264, 0.02828629, 0.03073167, 0.03843244, 0.04697682, 0.06571742, 0.09633915, 0.1278723, 0.1905965, 0.2850271, 0.3794661, 0.5684417", \
                        "0.01342226, 0.01472709, 0.01593321, 0.01761903, 0.01913748, 0.02175252, 0.02357013, 0.02531462, 0.02859346, 0.03162594, 0.03444921, 0.04182472, 0.04965284, 0.06726067, 0.09664802, 0.1276631, 0.1905402, 0.2850281, 0.3794658, 0.5684396", \
                        "0.01695871, 0.0185624, 0.01999549, 0.0219906, 0.0237846, 0.02689432, 0.02896821, 0.0309288, 0.03458715, 0.0379819, 0.04113175, 0.04958463, 0.05671408, 0.07218027, 0.09912077, 0.1284151, 0.1902493, 0.2849709, 0.3794682, 0.568438", \
                        "0.02080091, 0.02270311, 0.02440628, 0.0267052, 0.02880391, 0.03245389, 0.0348418, 0.03701654, 0.04111045, 0.04487615, 0.04837732, 0.05776069, 0.06584316, 0.08001252, 0.1043033, 0.1315532, 0.1906534, 0.2847276, 0.3793886, 0.5684399", \
                        "0.02445276, 0.02656993, 0.0285157, 0.03109407, 0.0334682, 0.03764784, 0.04036007, 0.04282146, 0.04726565, 0.05139591, 0.0552385, 0.06548745, 0.07429797, 0.08930003, 0.1112839, 0.1365914, 0.1928247, 0.2844392, 0.379175, 0.5684348", \
                        "0.03118168, 0.03366652, 0.03600854, 0.03917958, 0.04193492, 0.04704978, 0.05043784, 0.05348323, 0.05880987, 0.06357339, 0.06796166, 0.07984764, 0.09002432, 0.1072625, 0.1289087, 0.1507699, 0.2014042, 0.2874418, 0.3788773, 0.5681287", \
                        "0.03843821, 0.0413184, 0.04404101, 0.04761137, 0.05086339, 0.05673006, 0.06072816, 0.06445288, 0.07086633, 0.07643706, 0.08150738, 0.09498692, 0.1066326, 0.126172, 0.1505705, 0.1716256, 0.216516, 0.2960157, 0.3829285, 0.5675543", \
                        "0.04535475, 0.04856708, 0.05160231, 0.05570065, 0.05928373, 0.06578492, 0.07028751, 0.07441125, 0.08184627, 0.08824655, 0.09398042, 0.1089987, 0.1219906, 0.1436796, 0.1706241, 0.1936526, 0.2357143, 0.3088415, 0.3912076, 0.5688677", \
                        "0.05197198, 0.05550664, 0.05885782, 0.06337786, 0.06736942, 0.07445474, 0.07934656, 0.08385769, 0.09195404, 0.09923127, 0.1056115, 0.1221328, 0.1363099, 0.1601259, 0.1893899, 0.2144562, 0.2574422, 0.3251122, 0.4029434, 0.5740467", \
                        "0.0584005, 0.06219764, 0.06586352, 0.07071284, 0.07506772, 0.08282042, 0.08808491, 0.0929217, 0.1016539, 0.1095085, 0.1166182, 0.1345682, 0.1498672, 0.1756908, 0.2071974, 0.2340862, 0.2797726, 0.344105, 0.4173741, 0.5823286", \
                        "0.06557059, 0.06965185, 0.07359456, 0.07894763, 0.08362888, 0.09202168, 0.09773626, 0.102979, 0.112376, 0.120843, 0.1285094, 0.1482015, 0.1647345, 0.1926172, 0.226694, 0.2555571, 0.3045969, 0.3683386, 0.4370897, 0.5949779", \
                        "0.07247742, 0.0768673, 0.08101143, 0.08682972, 0.09192056, 0.1008152, 0.1069607, 0.1126601, 0.1227578, 0.1317853, 0.13991, 0.1612206, 0.1788152, 0.2088117, 0.2453047, 0.2760407, 0.3282033, 0.3942704, 0.45934, 0.6103201", \
                        "0.08520857, 0.09045161, 0.09511235, 0.1015598, 0.1074372, 0.1175979, 0.1244925, 0.130874, 0.1423943, 0.1524958, 0.1617038, 0.1856264, 0.2055954, 0.2391239, 0.2802438, 0.3146672, 0.3725561, 0.4450617, 0.5089623, 0.6474498", \
                        "0.09686933, 0.1028407, 0.1081555, 0.1153645, 0.1219269, 0.1333572, 0.1409668, 0.1479823, 0.1607388, 0.1721244, 0.1822588, 0.2084685, 0.2307465, 0.2674193, 0.312801, 0.3507236, 0.4139899, 0.4927498, 0.5609339, 0.6915087", \
                        "0.1078978, 0.1143865, 0.1203367, 0.1283561, 0.1355849, 0.1481257, 0.1565041, 0.1642871, 0.1781874, 0.190503, 0.2018491, 0.230291, 0.2544125, 0.2943439, 0.343546, 0.3845517, 0.4530453, 0.5377461, 0.6104182, 0.7404028");
                }
            }
        }
    }
}
