library ("pulse_margin_hd__tt_125C_1v80") {
    /* Written by pulse-margin (commit 337cf64, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_20_21") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.2095695;
        leakage_power () {
            when : "!A";
            value : 0.1785518;
        }
        leakage_power () {
            when : "A";
            value : 0.2405872;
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
            capacitance : 0.008573958;
            rise_capacitance : 0.008574056;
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
                cell_rise ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01268422, 0.01487594, 0.01663041, 0.01832177, 0.02166612, 0.02435219, 0.02695788, 0.02950769, 0.03201238, 0.03696751, 0.041948, 0.04992662, 0.0577721, 0.07325013, 0.1043082, 0.1546384, 0.2044861, 0.3035388, 0.4627163, 0.6220529, 0.9425647", \
                        "0.01736627, 0.01998054, 0.02182043, 0.0234281, 0.02659651, 0.02913016, 0.03162026, 0.03410472, 0.03659323, 0.04152636, 0.04645711, 0.05439089, 0.06223203, 0.0777713, 0.1089736, 0.1595011, 0.2094907, 0.3085895, 0.4677905, 0.6271647, 0.9476994", \
                        "0.02106098, 0.0243966, 0.02671996, 0.02880371, 0.0325528, 0.03526229, 0.03771483, 0.04014219, 0.04256662, 0.04743392, 0.05233803, 0.06020735, 0.06797217, 0.0834533, 0.1145946, 0.1650746, 0.2151089, 0.3144162, 0.4737452, 0.633119, 0.953655", \
                        "0.02390502, 0.02783133, 0.03057218, 0.03302484, 0.037442, 0.04062596, 0.04351063, 0.04618417, 0.0486735, 0.05347842, 0.05834612, 0.06618785, 0.07394675, 0.08936451, 0.120424, 0.1708056, 0.2208139, 0.3201689, 0.4796235, 0.639075, 0.9596004", \
                        "0.02668068, 0.03115006, 0.03428996, 0.03709945, 0.04217951, 0.0458466, 0.04917321, 0.05224418, 0.05512331, 0.06045028, 0.06535627, 0.07315298, 0.08088372, 0.09627626, 0.1272957, 0.1775541, 0.2275114, 0.3268519, 0.4863864, 0.6459062, 0.9664971", \
                        "0.02918118, 0.03408299, 0.03755265, 0.04066965, 0.0463036, 0.05039989, 0.05411299, 0.05754147, 0.06076091, 0.06670389, 0.07217035, 0.08018634, 0.08788137, 0.1032278, 0.1341998, 0.1844162, 0.2343096, 0.3336096, 0.4931484, 0.6527308, 0.973372", \
                        "0.03369905, 0.03930311, 0.04329873, 0.04690672, 0.05348106, 0.05827174, 0.06263636, 0.0666952, 0.07049383, 0.07749568, 0.08396494, 0.0934201, 0.1018955, 0.1172701, 0.14812, 0.1982809, 0.2480929, 0.3472576, 0.5067707, 0.6663686, 0.9870932", \
                        "0.03821691, 0.04457038, 0.04907011, 0.05315171, 0.06060625, 0.06604622, 0.07102884, 0.07570045, 0.0800197, 0.08814398, 0.09555455, 0.1064308, 0.1162409, 0.1334681, 0.1643335, 0.2143357, 0.2641286, 0.3631824, 0.5226091, 0.6821678, 1.002869", \
                        "0.04219933, 0.04918861, 0.05422689, 0.05868556, 0.06691083, 0.07291549, 0.07843073, 0.08351078, 0.08843805, 0.0973739, 0.1057552, 0.1178797, 0.1287748, 0.1480932, 0.1806384, 0.2305044, 0.2801943, 0.379243, 0.5385462, 0.698086, 1.018691", \
                        "0.04593586, 0.05353203, 0.05894117, 0.06385124, 0.07267264, 0.07913599, 0.08512307, 0.09072909, 0.09596024, 0.1058522, 0.114799, 0.1281943, 0.1401327, 0.1613348, 0.196836, 0.2467897, 0.2963692, 0.3953394, 0.554569, 0.7140394, 1.034563", \
                        "0.04945596, 0.05759444, 0.06330629, 0.06854715, 0.07800047, 0.08493181, 0.09134087, 0.09737175, 0.1029805, 0.1135403, 0.1232342, 0.1376541, 0.1505362, 0.1733147, 0.2117542, 0.2630542, 0.3125888, 0.4114096, 0.5706504, 0.7300374, 1.050511", \
                        "0.05733135, 0.06620825, 0.07268159, 0.07850509, 0.08929835, 0.09711648, 0.1043049, 0.1111811, 0.1175368, 0.1293316, 0.1405526, 0.1569441, 0.1716526, 0.1981877, 0.2424068, 0.3005733, 0.3503022, 0.4487701, 0.6078347, 0.7671082, 1.087362", \
                        "0.06483953, 0.07449492, 0.0813185, 0.0877534, 0.09937932, 0.1080459, 0.1159656, 0.1234283, 0.1306416, 0.1436844, 0.1558244, 0.1740164, 0.1904753, 0.2199405, 0.2693894, 0.3343625, 0.3880766, 0.486319, 0.6449845, 0.8043103, 1.124341", \
                        "0.07194439, 0.08235505, 0.08959026, 0.09637727, 0.1090567, 0.1181355, 0.1269403, 0.1347842, 0.1425037, 0.1566177, 0.1698999, 0.1893974, 0.2073976, 0.2392152, 0.2937538, 0.3649908, 0.4236709, 0.5241305, 0.682439, 0.8416148, 1.161538", \
                        "0.07887365, 0.08972731, 0.09753966, 0.1046383, 0.1180093, 0.127807, 0.1368346, 0.1456548, 0.1535536, 0.1688612, 0.1829825, 0.2040014, 0.2228973, 0.257422, 0.3159579, 0.3926199, 0.4564899, 0.5618654, 0.7199611, 0.8787756, 1.19871", \
                        "0.08684359, 0.0978487, 0.1061531, 0.1137684, 0.1277628, 0.1382975, 0.1480056, 0.1571381, 0.1658401, 0.1818915, 0.1971045, 0.2193531, 0.2398492, 0.2765839, 0.3391313, 0.422501, 0.4914877, 0.6050503, 0.7634645, 0.9219888, 1.241645", \
                        "0.09468476, 0.1057443, 0.1143437, 0.1224159, 0.1372641, 0.1482405, 0.1585469, 0.1681788, 0.177496, 0.1944324, 0.2106102, 0.23394, 0.2555432, 0.2943825, 0.3610938, 0.4500507, 0.5234075, 0.6451625, 0.8071258, 0.9652433, 1.284681", \
                        "0.1098438, 0.1214875, 0.1301221, 0.1386862, 0.155289, 0.1673403, 0.1784208, 0.1889361, 0.1990302, 0.2176762, 0.235211, 0.2613924, 0.284991, 0.3276668, 0.4014849, 0.5002277, 0.5823314, 0.7188467, 0.8944364, 1.052332, 1.370667", \
                        "0.124079, 0.1366555, 0.1459497, 0.1543706, 0.1720687, 0.1853692, 0.1974129, 0.2084257, 0.2192456, 0.23945, 0.2582284, 0.2862642, 0.3122325, 0.3580465, 0.4375689, 0.5447183, 0.6353952, 0.7844847, 0.9774876, 1.139321, 1.457165", \
                        "0.1381501, 0.1515124, 0.1613897, 0.1702315, 0.1881414, 0.2024226, 0.2154266, 0.2273609, 0.23858, 0.2598811, 0.2801479, 0.3098975, 0.3370584, 0.3867057, 0.471841, 0.5867924, 0.6839382, 0.8451318, 1.054047, 1.226924, 1.544195");
                }
                cell_fall ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.009689908, 0.01094139, 0.01189661, 0.01283185, 0.01466571, 0.01609414, 0.01751122, 0.01891146, 0.02029018, 0.02302347, 0.02577165, 0.0301748, 0.03452131, 0.04313864, 0.06050464, 0.08866076, 0.1165112, 0.171879, 0.2609361, 0.3500978, 0.5293552", \
                        "0.01225319, 0.01420852, 0.01560435, 0.01686286, 0.01913538, 0.02078038, 0.0222247, 0.02359592, 0.02495761, 0.02767545, 0.03041319, 0.0347935, 0.0391095, 0.04768349, 0.06498964, 0.09310127, 0.1210166, 0.1765027, 0.2656077, 0.3547511, 0.5339711", \
                        "0.01378777, 0.01628492, 0.01807148, 0.01967251, 0.02256985, 0.0246754, 0.02659064, 0.02835813, 0.03000591, 0.0330551, 0.03582958, 0.04021046, 0.04453761, 0.05312027, 0.07039651, 0.09841536, 0.126274, 0.1817295, 0.2709108, 0.3601445, 0.539392", \
                        "0.01477892, 0.01771395, 0.01978978, 0.02168673, 0.02506098, 0.02753009, 0.02978885, 0.03188082, 0.03383429, 0.03744657, 0.04076096, 0.0456202, 0.04997367, 0.0585469, 0.07582971, 0.1038402, 0.1316473, 0.1870438, 0.2761898, 0.3654334, 0.5447536", \
                        "0.01548546, 0.01888402, 0.02126539, 0.02343688, 0.0273252, 0.03011967, 0.03271464, 0.03512355, 0.0373724, 0.04152506, 0.04534269, 0.05094547, 0.0559576, 0.06483883, 0.08208624, 0.1101229, 0.1379111, 0.1932261, 0.2823151, 0.371545, 0.5508949", \
                        "0.01586439, 0.01967416, 0.02234943, 0.02476642, 0.02911609, 0.03223728, 0.03509988, 0.03778441, 0.04031087, 0.04493934, 0.04918905, 0.05542675, 0.06104764, 0.07095265, 0.08837597, 0.1163868, 0.1441995, 0.199487, 0.2885089, 0.3776856, 0.5570066", \
                        "0.01603245, 0.02056224, 0.02370959, 0.02657337, 0.03171143, 0.03542369, 0.03881457, 0.04196218, 0.04493185, 0.05043585, 0.05546955, 0.06279406, 0.06942141, 0.08115924, 0.1009522, 0.1289511, 0.1567476, 0.2120681, 0.3009939, 0.3900889, 0.5692883", \
                        "0.01565306, 0.02084464, 0.0244915, 0.0277678, 0.03367069, 0.03793395, 0.04184855, 0.04549168, 0.04890911, 0.05523736, 0.06105318, 0.06955155, 0.07716418, 0.09068718, 0.1135012, 0.1435548, 0.1712568, 0.2265504, 0.3154895, 0.404491, 0.583564", \
                        "0.01493956, 0.02070969, 0.02471606, 0.02835614, 0.03494036, 0.0396848, 0.04403971, 0.04808881, 0.05191229, 0.05897733, 0.06546849, 0.07496567, 0.08352599, 0.09862271, 0.1240994, 0.1575963, 0.1858551, 0.2410416, 0.3299975, 0.4190016, 0.5979134", \
                        "0.01410812, 0.02025337, 0.0246279, 0.02857321, 0.03572092, 0.04091692, 0.04565446, 0.05008871, 0.05424014, 0.0619693, 0.06906812, 0.07945995, 0.08883572, 0.1054296, 0.1333563, 0.1699979, 0.2004867, 0.2555978, 0.3444801, 0.4335068, 0.6123463", \
                        "0.01305782, 0.01960683, 0.02426251, 0.02850685, 0.03616217, 0.0417448, 0.04686918, 0.05161066, 0.05609676, 0.06439293, 0.07206057, 0.08326616, 0.09339172, 0.1113342, 0.1415284, 0.1810865, 0.2139609, 0.2702068, 0.3589924, 0.448017, 0.6268413", \
                        "0.009881538, 0.01749619, 0.02274278, 0.02747695, 0.03627055, 0.0426325, 0.04846783, 0.05392937, 0.0590632, 0.06852905, 0.07730788, 0.09016402, 0.101818, 0.1224888, 0.1573696, 0.2030167, 0.2409466, 0.303887, 0.3925608, 0.4814566, 0.6602943", \
                        "0.00622077, 0.01445003, 0.02039563, 0.02573033, 0.0353207, 0.04243933, 0.04894288, 0.05498227, 0.06065931, 0.07125098, 0.08093595, 0.09524137, 0.1081646, 0.1312381, 0.1701612, 0.2212144, 0.2636366, 0.3339602, 0.4263161, 0.5150199, 0.6937322", \
                        "0.002418982, 0.01090551, 0.0173926, 0.02326153, 0.03374438, 0.04143591, 0.04854267, 0.05516159, 0.06132647, 0.07281548, 0.08347801, 0.09900643, 0.1131374, 0.138316, 0.1808172, 0.2367995, 0.2833237, 0.3603951, 0.460231, 0.5487049, 0.7272045", \
                        "-0.001589246, 0.007154266, 0.01387959, 0.02024896, 0.03171663, 0.03993228, 0.04751939, 0.05463706, 0.06130547, 0.07366477, 0.08501895, 0.101865, 0.117, 0.1440484, 0.1899517, 0.2503498, 0.3005792, 0.3838961, 0.4917135, 0.5825475, 0.760718", \
                        "-0.006637192, 0.002604915, 0.009509979, 0.01623622, 0.028741, 0.03772162, 0.0458516, 0.05342746, 0.06057074, 0.0738764, 0.08603637, 0.1040748, 0.120399, 0.1495774, 0.1989049, 0.2639004, 0.3182625, 0.4083198, 0.524766, 0.6216624, 0.7994952", \
                        "-0.01207196, -0.001954523, 0.005015255, 0.01195907, 0.02518703, 0.0349585, 0.04366247, 0.05172523, 0.05930856, 0.07342683, 0.08639597, 0.1054976, 0.122929, 0.1539918, 0.2065665, 0.2758925, 0.3339764, 0.4302541, 0.5548145, 0.6582061, 0.8383853", \
                        "-0.02351749, -0.01202132, -0.004004143, 0.002955883, 0.01706502, 0.02800467, 0.03802077, 0.04716339, 0.05558309, 0.07111465, 0.08545944, 0.1066663, 0.125856, 0.1603769, 0.218847, 0.2960473, 0.3606494, 0.4684618, 0.6078808, 0.7236694, 0.9165908", \
                        "-0.03552275, -0.02282476, -0.01371548, -0.006018547, 0.008318961, 0.02007048, 0.03089578, 0.04108635, 0.05049811, 0.06750613, 0.08298027, 0.1059278, 0.1269088, 0.1642076, 0.2280149, 0.3123609, 0.3830172, 0.5009496, 0.6538655, 0.7807578, 0.9918142", \
                        "-0.04775753, -0.03405047, -0.02395328, -0.01544822, -0.0004608325, 0.01152383, 0.0230383, 0.03394796, 0.04397768, 0.06272564, 0.0793679, 0.1038814, 0.126314, 0.1663505, 0.235049, 0.3256341, 0.4017825, 0.5290052, 0.6941801, 0.831624, 1.05966");
                }
                rise_transition ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.006855771, 0.009523565, 0.01176439, 0.013988, 0.01836965, 0.02187042, 0.0253547, 0.0288266, 0.03229294, 0.03922239, 0.04616054, 0.05734755, 0.06852055, 0.09082971, 0.1355259, 0.2077281, 0.2798409, 0.4238961, 0.6562255, 0.8885068, 1.353568", \
                        "0.009506757, 0.01162309, 0.01339701, 0.01523639, 0.01910316, 0.02231401, 0.0255793, 0.02890683, 0.03230454, 0.03923643, 0.04617655, 0.05736336, 0.06852097, 0.0908396, 0.1355457, 0.2077332, 0.2798217, 0.423918, 0.6561557, 0.888558, 1.353591", \
                        "0.01240962, 0.01504049, 0.01687498, 0.01845577, 0.02175183, 0.02456212, 0.02746495, 0.03045177, 0.03351709, 0.03985959, 0.04644494, 0.0573838, 0.06855043, 0.09085525, 0.1355516, 0.2077461, 0.2798614, 0.4239231, 0.6562305, 0.8885627, 1.353604", \
                        "0.01493429, 0.01794606, 0.0200124, 0.02187073, 0.02523272, 0.02775339, 0.03036541, 0.03306603, 0.03586059, 0.0416921, 0.04782069, 0.05813283, 0.06879587, 0.09085851, 0.1355747, 0.2077636, 0.279869, 0.4239352, 0.6562104, 0.888553, 1.353597", \
                        "0.01746528, 0.02088114, 0.0232305, 0.02532066, 0.02909661, 0.03186657, 0.03436079, 0.03682717, 0.03937405, 0.04472187, 0.05039195, 0.06004222, 0.07011194, 0.09118971, 0.1355777, 0.2077797, 0.2798769, 0.4239226, 0.6561968, 0.8885351, 1.353448", \
                        "0.01967935, 0.02347534, 0.02609829, 0.02842493, 0.03258256, 0.03560601, 0.03838337, 0.04098434, 0.04338052, 0.04836929, 0.05367154, 0.06272494, 0.07226153, 0.09241658, 0.1355548, 0.2077759, 0.2798932, 0.4239768, 0.6562556, 0.88858, 1.353608", \
                        "0.02333572, 0.02788961, 0.03100922, 0.03379389, 0.03872274, 0.04224228, 0.04551144, 0.04851142, 0.05130858, 0.05654486, 0.06140144, 0.06958858, 0.0782345, 0.09673159, 0.1372051, 0.2077479, 0.2798946, 0.4239684, 0.6562557, 0.8885323, 1.353585", \
                        "0.027026, 0.03218826, 0.03580101, 0.0390548, 0.04477154, 0.04890629, 0.05266548, 0.05609668, 0.05940375, 0.06529511, 0.07074177, 0.07884199, 0.08675874, 0.1037743, 0.141526, 0.2087038, 0.279871, 0.4240006, 0.6562617, 0.8886112, 1.353566", \
                        "0.03045999, 0.03621223, 0.0400817, 0.04370676, 0.0501218, 0.05474833, 0.05899279, 0.0629778, 0.06653348, 0.07328698, 0.07925455, 0.08812107, 0.09627743, 0.1121805, 0.147648, 0.2117076, 0.2804598, 0.4240135, 0.6563076, 0.8886131, 1.353677", \
                        "0.03355542, 0.03984317, 0.04407461, 0.04789489, 0.05495139, 0.06008788, 0.06472942, 0.06901609, 0.07309232, 0.08036181, 0.08715278, 0.09673057, 0.1054908, 0.1213536, 0.1549988, 0.216234, 0.2826961, 0.4239593, 0.6562748, 0.8886527, 1.353688", \
                        "0.03668155, 0.04326178, 0.04791096, 0.05198133, 0.05946472, 0.06496613, 0.06999711, 0.07459927, 0.07901078, 0.0869974, 0.0942858, 0.1047023, 0.1141469, 0.1310868, 0.1632893, 0.2220034, 0.2862442, 0.4241802, 0.656278, 0.8886376, 1.353706", \
                        "0.04388523, 0.05077814, 0.0559033, 0.06071821, 0.06893377, 0.075133, 0.08089794, 0.08618331, 0.09130679, 0.1007552, 0.1090737, 0.1213159, 0.1323998, 0.1514963, 0.1845005, 0.2384804, 0.2982427, 0.4288872, 0.6562314, 0.8886771, 1.353625", \
                        "0.05085023, 0.05814781, 0.06327864, 0.06844132, 0.07786347, 0.08451465, 0.09083325, 0.09670027, 0.1020622, 0.1126562, 0.1222075, 0.1359098, 0.1482677, 0.1698484, 0.2062771, 0.257986, 0.3141947, 0.4381906, 0.657422, 0.8885702, 1.353751", \
                        "0.05768674, 0.06528231, 0.07057619, 0.07571926, 0.08574915, 0.09332065, 0.09979434, 0.1064277, 0.1122965, 0.1236419, 0.1340227, 0.1492668, 0.1627413, 0.1868392, 0.2262646, 0.2791288, 0.3326687, 0.4507363, 0.6624618, 0.8885583, 1.353749", \
                        "0.06455424, 0.07210926, 0.07777449, 0.08287713, 0.09333726, 0.1013459, 0.1087866, 0.1152642, 0.1220145, 0.133802, 0.144878, 0.1612509, 0.1762096, 0.2019852, 0.2449654, 0.3015435, 0.3527616, 0.4660731, 0.670464, 0.8910027, 1.353647", \
                        "0.0726471, 0.07976145, 0.0856244, 0.0911228, 0.1018397, 0.1101195, 0.1179896, 0.1253466, 0.1321866, 0.1451766, 0.1567637, 0.1744697, 0.190351, 0.2184749, 0.2654486, 0.3256059, 0.377246, 0.4859245, 0.6828451, 0.8970251, 1.353434", \
                        "0.08076318, 0.08737981, 0.09321073, 0.09894749, 0.1099677, 0.1185834, 0.1267559, 0.1346303, 0.1417975, 0.155713, 0.1678356, 0.1867405, 0.20382, 0.234002, 0.2841722, 0.3484753, 0.4031666, 0.5079073, 0.6977441, 0.9061454, 1.353762", \
                        "0.09604952, 0.10284, 0.108082, 0.1138283, 0.1258312, 0.1348154, 0.1433988, 0.1518593, 0.1599378, 0.1755074, 0.1893269, 0.2093757, 0.2282458, 0.2621108, 0.3182141, 0.3906413, 0.4511577, 0.5552727, 0.7341429, 0.9314382, 1.361605", \
                        "0.1102482, 0.1181639, 0.1231527, 0.128356, 0.1407691, 0.1506133, 0.1594549, 0.1683464, 0.176666, 0.1932554, 0.208822, 0.2310565, 0.250783, 0.2877385, 0.3497274, 0.4297094, 0.4952046, 0.6063417, 0.7764455, 0.964475, 1.377969", \
                        "0.1239408, 0.1326455, 0.1383492, 0.1431571, 0.1552829, 0.1656344, 0.1753072, 0.1843758, 0.192972, 0.210218, 0.2264141, 0.2509152, 0.2728745, 0.3114285, 0.3780211, 0.4645204, 0.5359832, 0.6553424, 0.8224569, 1.002683, 1.401038");
                }
                fall_transition ("del_1_20_21") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003933966, 0.005121616, 0.006104255, 0.007115894, 0.009233432, 0.01102072, 0.01280878, 0.01459517, 0.01637932, 0.019949, 0.02352519, 0.02929511, 0.0350593, 0.04658348, 0.0696501, 0.106884, 0.1440938, 0.2184711, 0.3384302, 0.4583698, 0.6983919", \
                        "0.006189347, 0.007645692, 0.008660077, 0.009563386, 0.01118817, 0.01260501, 0.0140713, 0.0155848, 0.01714421, 0.02037817, 0.02373462, 0.02930498, 0.03506633, 0.04659958, 0.06967044, 0.1069048, 0.1441103, 0.2184851, 0.3384355, 0.4583929, 0.698397", \
                        "0.008118908, 0.009890891, 0.01112648, 0.01222884, 0.01430348, 0.01584626, 0.01721803, 0.01848183, 0.019798, 0.02259774, 0.02556963, 0.03060104, 0.03582975, 0.04673765, 0.06968512, 0.1069152, 0.1441334, 0.2185152, 0.3384444, 0.4584082, 0.6983619", \
                        "0.009843077, 0.01190647, 0.0133516, 0.01463186, 0.01695908, 0.01872692, 0.02033506, 0.02182292, 0.02324434, 0.02581887, 0.02847454, 0.03304204, 0.03783892, 0.0479942, 0.06980076, 0.1069352, 0.1441454, 0.2185331, 0.3384813, 0.4584211, 0.6983708", \
                        "0.01168743, 0.01406882, 0.01573105, 0.01719496, 0.01983256, 0.0217885, 0.02359034, 0.02527015, 0.02684081, 0.02976165, 0.0325248, 0.03671133, 0.04110151, 0.05047319, 0.07099981, 0.1069111, 0.1441603, 0.2185546, 0.338498, 0.4584552, 0.6984188", \
                        "0.0134449, 0.01610924, 0.01797209, 0.01960471, 0.02251769, 0.02466279, 0.02663451, 0.02847758, 0.03019026, 0.03338309, 0.03632636, 0.04083686, 0.0449887, 0.05372307, 0.07307297, 0.1075337, 0.1441467, 0.2185532, 0.3385072, 0.4584766, 0.6984258", \
                        "0.01680814, 0.01996578, 0.02218199, 0.02409288, 0.02747177, 0.02993524, 0.03222785, 0.03436569, 0.03635382, 0.04002695, 0.0433736, 0.04841062, 0.0530876, 0.06161892, 0.07899865, 0.1108376, 0.1453279, 0.2185757, 0.3385241, 0.4585156, 0.6985363", \
                        "0.02062067, 0.0241975, 0.02665978, 0.02891458, 0.03273302, 0.03551528, 0.03812478, 0.04053617, 0.04280118, 0.04697866, 0.0507665, 0.0563719, 0.0616022, 0.07108871, 0.08777743, 0.1169293, 0.1492992, 0.21917, 0.3385557, 0.4585286, 0.6985897", \
                        "0.02418729, 0.02824607, 0.03094418, 0.03340562, 0.03765234, 0.04073606, 0.04360515, 0.04627912, 0.04879594, 0.05340457, 0.05758778, 0.06377315, 0.06944362, 0.07984615, 0.09765051, 0.1247039, 0.1551355, 0.2218375, 0.3385314, 0.4585677, 0.6985925", \
                        "0.02772616, 0.0320149, 0.03499867, 0.03767315, 0.04232641, 0.04562954, 0.0487847, 0.05170323, 0.05443443, 0.05945886, 0.06400196, 0.07070333, 0.0768488, 0.08800402, 0.1071022, 0.1336799, 0.1622834, 0.2262159, 0.3391937, 0.4585533, 0.6985866", \
                        "0.03114911, 0.03564395, 0.03881156, 0.04172882, 0.04679993, 0.05034302, 0.0536558, 0.05684976, 0.05980956, 0.06520134, 0.07008803, 0.077278, 0.08383969, 0.09572557, 0.1161106, 0.1435035, 0.1705374, 0.2318225, 0.3413425, 0.4585323, 0.6986617", \
                        "0.03881317, 0.04376192, 0.04714915, 0.05040053, 0.05632447, 0.06050817, 0.06434152, 0.06786754, 0.0712244, 0.07755066, 0.08316256, 0.09134457, 0.09881513, 0.1122837, 0.1352222, 0.165905, 0.192436, 0.2479895, 0.350631, 0.4618795, 0.6986581", \
                        "0.04618501, 0.05153307, 0.05529326, 0.05857632, 0.06507597, 0.06982835, 0.07419239, 0.0781666, 0.0819336, 0.08879855, 0.09514675, 0.1043225, 0.112594, 0.1274825, 0.1527846, 0.1865091, 0.2153287, 0.2679493, 0.3641626, 0.4702016, 0.6990842", \
                        "0.05334771, 0.05893873, 0.06289181, 0.06660318, 0.073386, 0.07856102, 0.08338125, 0.08781646, 0.09198336, 0.0995575, 0.1063091, 0.1163922, 0.1254895, 0.1416381, 0.1691403, 0.2055571, 0.2367399, 0.2903864, 0.3806696, 0.4822163, 0.7030898", \
                        "0.06036961, 0.06602348, 0.07038925, 0.07420958, 0.08153053, 0.08691332, 0.09209496, 0.09691778, 0.1014573, 0.1096558, 0.1171036, 0.1277451, 0.1376091, 0.1550868, 0.1845401, 0.223518, 0.2569115, 0.313793, 0.3997834, 0.4967883, 0.7103761", \
                        "0.06832113, 0.07440677, 0.07884764, 0.08285906, 0.09061015, 0.09638531, 0.1016792, 0.10688, 0.1118222, 0.1207735, 0.128875, 0.1404263, 0.1509073, 0.1697285, 0.2013902, 0.2432784, 0.2787621, 0.3393488, 0.4242404, 0.5162895, 0.7221437", \
                        "0.07620142, 0.08237677, 0.08718634, 0.09119919, 0.09950972, 0.1055801, 0.1113327, 0.1165547, 0.1217181, 0.1313413, 0.1400756, 0.1525653, 0.1636482, 0.1835941, 0.2173893, 0.2618989, 0.2995282, 0.3638267, 0.4504376, 0.5382788, 0.7367475", \
                        "0.09062396, 0.09842481, 0.1035301, 0.1080541, 0.1168793, 0.123506, 0.129735, 0.13559, 0.1410319, 0.1513623, 0.161108, 0.1752465, 0.1879086, 0.2099647, 0.2476282, 0.2969356, 0.3387246, 0.4094239, 0.5038372, 0.5877246, 0.7728238", \
                        "0.1045847, 0.1134703, 0.1194699, 0.124671, 0.1340087, 0.1406667, 0.1475834, 0.1537818, 0.1597555, 0.1706565, 0.1809575, 0.1965196, 0.2104272, 0.234995, 0.2757198, 0.3295136, 0.3749285, 0.4516372, 0.5538943, 0.6414495, 0.8160146", \
                        "0.1182967, 0.1275313, 0.134429, 0.1405353, 0.1508296, 0.1580013, 0.1648629, 0.1714376, 0.1782776, 0.1897459, 0.2003984, 0.2166656, 0.2318382, 0.2585829, 0.3022052, 0.3604333, 0.4092179, 0.4915577, 0.6010535, 0.6938727, 0.8641217");
                }
            }
        }
    }
}
