library ("pulse_margin_hd__tt_125C_1v80") {
    /* Written by pulse-margin (commit 151fd44, plan ci) from its own ngspice runs and the ekv2 model. */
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
            capacitance : 0.008571278;
            rise_capacitance : 0.008572028;
            fall_capacitance : 0.008570528;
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
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01276131, 0.01495507, 0.01667874, 0.01837017, 0.02172476, 0.02443114, 0.02708895, 0.03231465, 0.03740862, 0.04239394, 0.05029405, 0.05805695, 0.06574071, 0.0733998, 0.08878319, 0.1043162, 0.1544768, 0.2042773, 0.3033884, 0.4627891, 0.6222981, 0.942654", \
                        "0.01745714, 0.01991738, 0.02161934, 0.02325403, 0.02650557, 0.02909748, 0.03163879, 0.03667632, 0.04169596, 0.04667389, 0.05459596, 0.06243188, 0.07020027, 0.07793272, 0.0933979, 0.1089971, 0.1593469, 0.2092682, 0.30845, 0.4678749, 0.6274109, 0.9478026", \
                        "0.02122619, 0.02443671, 0.02669193, 0.02872409, 0.03238754, 0.035019, 0.03756351, 0.04258592, 0.04751014, 0.05238032, 0.06023438, 0.06805515, 0.07583385, 0.08357619, 0.09906366, 0.1146437, 0.1649403, 0.2149193, 0.3142885, 0.4738374, 0.6333765, 0.953755", \
                        "0.02405489, 0.02791121, 0.03058286, 0.03302205, 0.0373737, 0.04051036, 0.04339619, 0.04856669, 0.05350372, 0.05839702, 0.06618706, 0.07393898, 0.08170084, 0.08945432, 0.1049455, 0.1204927, 0.1707, 0.220649, 0.3200543, 0.4797237, 0.6393389, 0.959708", \
                        "0.02675581, 0.03120769, 0.03430084, 0.03712192, 0.04217467, 0.04580692, 0.04914335, 0.05512014, 0.06044858, 0.06533985, 0.07314438, 0.08089257, 0.08861367, 0.09634154, 0.1118294, 0.12737, 0.1774766, 0.2273783, 0.3267629, 0.4865051, 0.6461773, 0.9666176", \
                        "0.02916956, 0.03409572, 0.03754738, 0.04067767, 0.0463321, 0.05039089, 0.05412751, 0.060828, 0.06680023, 0.07220626, 0.08013125, 0.0878727, 0.09559326, 0.1033017, 0.1187662, 0.1343033, 0.184358, 0.2342028, 0.3335503, 0.4932911, 0.6530159, 0.9735019", \
                        "0.03351037, 0.0391697, 0.04317097, 0.04682751, 0.05346664, 0.05826757, 0.06265102, 0.07057555, 0.07768305, 0.08409832, 0.09344295, 0.1018621, 0.1096291, 0.1173259, 0.1327481, 0.1482527, 0.1982716, 0.2480268, 0.3472557, 0.5069639, 0.6666952, 0.987225", \
                        "0.03803195, 0.04435085, 0.04883254, 0.05297725, 0.06047704, 0.06593826, 0.07100165, 0.08010386, 0.08829014, 0.09568682, 0.1065017, 0.1162423, 0.1251719, 0.1335044, 0.1490116, 0.1644583, 0.2143992, 0.2641239, 0.3632421, 0.5228656, 0.6825592, 1.003034", \
                        "0.04215919, 0.04902717, 0.05395308, 0.05847157, 0.0667092, 0.07271427, 0.07831882, 0.08845431, 0.09758763, 0.105817, 0.1179175, 0.1288107, 0.1388669, 0.14819, 0.1652096, 0.1807753, 0.2305911, 0.2802923, 0.37935, 0.5388757, 0.6985295, 1.018909", \
                        "0.04601022, 0.05346554, 0.05864566, 0.06355669, 0.07244223, 0.07888566, 0.08495882, 0.09598182, 0.1059061, 0.1149688, 0.1281607, 0.1400948, 0.1511197, 0.1614016, 0.1800364, 0.1969485, 0.24686, 0.2965013, 0.3955256, 0.5549582, 0.7145463, 1.034835", \
                        "0.04960906, 0.05752992, 0.0631425, 0.06824007, 0.07758962, 0.08468714, 0.09105564, 0.1029308, 0.1135598, 0.1233429, 0.1375586, 0.1504134, 0.1623113, 0.1734311, 0.1936203, 0.2118802, 0.2631954, 0.3127595, 0.4117403, 0.5710964, 0.7306309, 1.050834", \
                        "0.05740965, 0.06626368, 0.07262313, 0.07849845, 0.08896744, 0.09679631, 0.1039713, 0.1172446, 0.1294737, 0.1405026, 0.1569194, 0.1716592, 0.1852823, 0.1980602, 0.2214618, 0.2425215, 0.300628, 0.3504605, 0.4492109, 0.6084676, 0.7678392, 1.087813", \
                        "0.06475756, 0.0744898, 0.08144101, 0.08787067, 0.09935333, 0.108059, 0.1155966, 0.1303195, 0.1436936, 0.156075, 0.173942, 0.1904012, 0.2054885, 0.2196765, 0.2457253, 0.269367, 0.3343518, 0.3883633, 0.4868695, 0.6459288, 0.8052214, 1.124974", \
                        "0.07182484, 0.08234554, 0.0898158, 0.09678943, 0.1090679, 0.1180525, 0.1267511, 0.1426329, 0.1566721, 0.1699302, 0.1890757, 0.2074263, 0.2238226, 0.2392056, 0.267564, 0.2934892, 0.3647277, 0.4239031, 0.5247081, 0.6835207, 0.8427143, 1.162246", \
                        "0.07868435, 0.08989191, 0.0978781, 0.105242, 0.1183429, 0.1278796, 0.1368696, 0.1533854, 0.1687594, 0.1829208, 0.20385, 0.223088, 0.2407929, 0.2572504, 0.2876254, 0.3155843, 0.3924122, 0.4565249, 0.5627393, 0.7212056, 0.880251, 1.199625", \
                        "0.08641522, 0.09829435, 0.1067857, 0.1146332, 0.1285457, 0.1388349, 0.1482322, 0.1658608, 0.1823042, 0.1969534, 0.2189, 0.2402838, 0.2580441, 0.2766567, 0.3092695, 0.3389417, 0.4218645, 0.4910908, 0.6057905, 0.764822, 0.9236271, 1.242805", \
                        "0.09399673, 0.1064621, 0.1153912, 0.1236731, 0.138369, 0.1490166, 0.1590302, 0.1775459, 0.1946834, 0.2102048, 0.2337457, 0.2553025, 0.2755921, 0.2934418, 0.3294626, 0.36086, 0.4492041, 0.5232457, 0.6458061, 0.808484, 0.9671104, 1.286028", \
                        "0.1088105, 0.122275, 0.1319713, 0.1409753, 0.1570541, 0.1686986, 0.1795612, 0.1997855, 0.2183476, 0.2358812, 0.2612931, 0.2851539, 0.3071042, 0.3279475, 0.3664238, 0.4014796, 0.4988927, 0.5814629, 0.7187754, 0.8963097, 1.054391, 1.372724", \
                        "0.1160709, 0.129972, 0.1399836, 0.1493187, 0.1659749, 0.1780959, 0.1894431, 0.2103728, 0.229623, 0.2475751, 0.2747155, 0.2989805, 0.3223307, 0.343531, 0.3829346, 0.4200645, 0.5221899, 0.6082749, 0.7523652, 0.938711, 1.098113, 1.416144", \
                        "0.1232554, 0.137551, 0.1478707, 0.1575318, 0.1747717, 0.1872671, 0.1990096, 0.2206515, 0.240753, 0.259132, 0.2870268, 0.3126899, 0.3358258, 0.3579883, 0.39987, 0.4373071, 0.5438349, 0.6338913, 0.7844642, 0.9790643, 1.142046, 1.459671", \
                        "0.1303733, 0.1450381, 0.1556517, 0.165559, 0.183343, 0.1962446, 0.2083539, 0.2307081, 0.251261, 0.2704367, 0.2988068, 0.3261216, 0.3509369, 0.3730255, 0.4152191, 0.4545415, 0.5648766, 0.6584639, 0.8152175, 1.017806, 1.186042, 1.50329", \
                        "0.1374289, 0.152424, 0.1633059, 0.1734835, 0.191762, 0.2050799, 0.2175173, 0.2405958, 0.2617349, 0.2814456, 0.3110338, 0.3384355, 0.3636268, 0.3868686, 0.4312569, 0.4723196, 0.585379, 0.6821038, 0.8447124, 1.055005, 1.22965, 1.546903");
                }
                cell_fall ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.009689973, 0.01094181, 0.01188855, 0.01281594, 0.01467024, 0.01614123, 0.0176006, 0.02047451, 0.02328231, 0.02604566, 0.03041189, 0.03471624, 0.03899724, 0.04324611, 0.05181471, 0.06051557, 0.08866879, 0.1165169, 0.171887, 0.2609529, 0.3501261, 0.529397", \
                        "0.01224173, 0.01420418, 0.01559246, 0.01684281, 0.01913744, 0.02083411, 0.02233317, 0.02514887, 0.02786861, 0.03054645, 0.03486916, 0.03918465, 0.04347271, 0.04774812, 0.05633269, 0.06501492, 0.09312446, 0.1210407, 0.1765282, 0.2656294, 0.3547835, 0.5340229", \
                        "0.01378043, 0.01628529, 0.0180631, 0.01965667, 0.02257144, 0.02472707, 0.02669977, 0.03021538, 0.03331495, 0.03606935, 0.04034478, 0.04459075, 0.04884839, 0.05313582, 0.06174815, 0.07043283, 0.09845376, 0.1263128, 0.1817749, 0.2709611, 0.3601899, 0.539447", \
                        "0.01479515, 0.01772712, 0.01979156, 0.02168426, 0.02506628, 0.02757277, 0.02988873, 0.03404124, 0.03770844, 0.04101246, 0.04579742, 0.0500852, 0.05431875, 0.05857186, 0.06716098, 0.0758665, 0.1038921, 0.1317018, 0.1871072, 0.2762613, 0.3655066, 0.5448233", \
                        "0.01553479, 0.01892137, 0.02129054, 0.02344476, 0.02734683, 0.03016394, 0.03278837, 0.03755137, 0.04178356, 0.04559894, 0.05113169, 0.05608386, 0.06063956, 0.06488667, 0.07343163, 0.08211854, 0.1101828, 0.1379814, 0.1933083, 0.2824123, 0.3716472, 0.5509943", \
                        "0.01594044, 0.01973444, 0.02238713, 0.02479073, 0.02915284, 0.03230503, 0.03518322, 0.04043854, 0.04515682, 0.04943884, 0.05561936, 0.06118138, 0.06626442, 0.07100726, 0.0797454, 0.08840007, 0.1164541, 0.1442796, 0.1995847, 0.2886265, 0.3778183, 0.5571351", \
                        "0.01614433, 0.02063644, 0.02377509, 0.02662108, 0.03176962, 0.03551837, 0.03894615, 0.04508519, 0.05057665, 0.05562768, 0.06297897, 0.06957491, 0.07559584, 0.08122361, 0.09152038, 0.1009743, 0.1290256, 0.1568516, 0.212192, 0.3011475, 0.3902607, 0.5694739", \
                        "0.01579236, 0.02094342, 0.02454862, 0.02781086, 0.03373885, 0.03805806, 0.04202096, 0.04913356, 0.05545374, 0.06119053, 0.06964448, 0.07728772, 0.08429332, 0.09077938, 0.1026484, 0.1135278, 0.1436229, 0.17137, 0.2267072, 0.315678, 0.4047058, 0.5838082", \
                        "0.01504727, 0.02077597, 0.02478803, 0.02840474, 0.03499671, 0.03982348, 0.04423337, 0.05218201, 0.05926624, 0.06569179, 0.07507241, 0.08360096, 0.09144312, 0.09873183, 0.1120309, 0.1241384, 0.1576652, 0.1859739, 0.2412266, 0.3302109, 0.4192493, 0.5982051", \
                        "0.01409161, 0.0202816, 0.02465944, 0.02859123, 0.03577439, 0.04103386, 0.04584111, 0.0545447, 0.06230155, 0.06934322, 0.07963416, 0.088913, 0.09752789, 0.1055206, 0.1201345, 0.1334043, 0.170062, 0.2006133, 0.255802, 0.34473, 0.4337871, 0.6126743", \
                        "0.01295148, 0.01956723, 0.02425243, 0.02849768, 0.03619177, 0.04184389, 0.0470267, 0.05641665, 0.06475427, 0.07236886, 0.08348947, 0.09351569, 0.1028002, 0.1114224, 0.1272349, 0.1415925, 0.1811414, 0.2140899, 0.2704141, 0.3592733, 0.4483159, 0.6271988", \
                        "0.009858084, 0.01734325, 0.02263311, 0.02742572, 0.03624582, 0.04267309, 0.04861272, 0.05930873, 0.06891737, 0.07766355, 0.09042537, 0.1019869, 0.1126703, 0.1226272, 0.1408617, 0.1574397, 0.2030738, 0.2410407, 0.3041149, 0.3928969, 0.481833, 0.6607169", \
                        "0.006258034, 0.01447638, 0.02032732, 0.02562799, 0.03533696, 0.04249331, 0.04907371, 0.0609239, 0.07155997, 0.08126518, 0.09550155, 0.1083741, 0.1202756, 0.1314121, 0.1517468, 0.1702418, 0.221327, 0.2637235, 0.3341807, 0.4266842, 0.5154615, 0.6942114", \
                        "0.002278501, 0.01114617, 0.01749652, 0.02326086, 0.03379807, 0.04156166, 0.04872498, 0.06161209, 0.07318552, 0.08373969, 0.09925947, 0.113312, 0.1262707, 0.1384838, 0.1606916, 0.1809619, 0.2369048, 0.2834067, 0.3605577, 0.4606261, 0.5491862, 0.7277448", \
                        "-0.002026288, 0.007477206, 0.01428235, 0.02044676, 0.03178395, 0.0400923, 0.04776567, 0.06163881, 0.07400914, 0.0853617, 0.1020524, 0.1171396, 0.1311225, 0.1442248, 0.1681963, 0.1900864, 0.2504852, 0.3006912, 0.3840268, 0.4921183, 0.5830858, 0.7613343", \
                        "-0.007279298, 0.002907428, 0.010173, 0.01680415, 0.02894077, 0.03789151, 0.04608525, 0.06096387, 0.07429266, 0.08643047, 0.1043488, 0.1205463, 0.1355733, 0.1496695, 0.175477, 0.1990208, 0.264081, 0.3183491, 0.4084135, 0.5251304, 0.6222224, 0.8001689", \
                        "-0.01275597, -0.001933947, 0.005765164, 0.01277503, 0.02571182, 0.03529601, 0.04392635, 0.05970453, 0.07388744, 0.0868264, 0.1057969, 0.123106, 0.1390899, 0.1540567, 0.1816075, 0.2066387, 0.2759975, 0.3340389, 0.4303808, 0.5551004, 0.6587798, 0.8391146", \
                        "-0.02413979, -0.01223075, -0.003673141, 0.004002426, 0.01814989, 0.02871791, 0.03847433, 0.0559326, 0.07157675, 0.08594687, 0.1070013, 0.1261538, 0.143837, 0.1604873, 0.1910511, 0.2189016, 0.2960598, 0.3609531, 0.4685531, 0.6080298, 0.7241348, 0.9174437", \
                        "-0.02995364, -0.01758866, -0.008655341, -0.0006415857, 0.01406216, 0.02501277, 0.03526358, 0.05349185, 0.06986005, 0.08479031, 0.1068661, 0.126849, 0.1454014, 0.1627298, 0.1946957, 0.2238374, 0.3045848, 0.3725218, 0.485423, 0.6317669, 0.7535047, 0.9561857", \
                        "-0.03581551, -0.023038, -0.01376261, -0.005425602, 0.009754829, 0.02114781, 0.03164745, 0.05067416, 0.06772838, 0.08333252, 0.106319, 0.1271366, 0.146388, 0.1644142, 0.1977988, 0.2281138, 0.3123179, 0.3830875, 0.5010173, 0.6539792, 0.7810522, 0.9926899", \
                        "-0.04170162, -0.02855721, -0.01898659, -0.01033878, 0.005320381, 0.01705356, 0.02800603, 0.04771217, 0.06546223, 0.08165805, 0.1054369, 0.1270538, 0.1470212, 0.1657469, 0.2003476, 0.2318249, 0.3193491, 0.39279, 0.5154486, 0.6747502, 0.8070924, 1.027364", \
                        "-0.04760612, -0.03412556, -0.0243101, -0.01534535, 0.0007757424, 0.0128142, 0.0240831, 0.04456875, 0.0628167, 0.07959143, 0.104231, 0.1266112, 0.1473535, 0.1667121, 0.202487, 0.2350883, 0.3257477, 0.4017779, 0.5290272, 0.6943261, 0.8317824, 1.060484");
                }
                rise_transition ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007002787, 0.009735748, 0.01194649, 0.01415501, 0.01847916, 0.02191237, 0.02535045, 0.03224304, 0.03915456, 0.0460802, 0.05726855, 0.06846884, 0.0796717, 0.09086961, 0.1132333, 0.1355453, 0.2074974, 0.2795263, 0.4236833, 0.6562517, 0.8887838, 1.353534", \
                        "0.008834723, 0.0111107, 0.01299908, 0.01494584, 0.01887759, 0.02209558, 0.02539557, 0.03221835, 0.03915341, 0.04609333, 0.05729485, 0.06850462, 0.07971363, 0.09091675, 0.1132909, 0.1356066, 0.2075296, 0.2795336, 0.4236815, 0.6562549, 0.8887876, 1.353536", \
                        "0.01191637, 0.01438637, 0.01604694, 0.01773554, 0.02115486, 0.02398731, 0.02693288, 0.03309933, 0.03954042, 0.04618412, 0.05722756, 0.06845236, 0.07967307, 0.09088622, 0.1132828, 0.1356186, 0.2075759, 0.279583, 0.4237011, 0.6562516, 0.8887869, 1.353538", \
                        "0.01455181, 0.01740683, 0.0194073, 0.02125138, 0.02442207, 0.02695993, 0.02961054, 0.03522786, 0.04117741, 0.04737999, 0.05778714, 0.06855099, 0.07958439, 0.0908074, 0.1132236, 0.1355802, 0.2075853, 0.2796123, 0.4237367, 0.6562658, 0.8887852, 1.353538", \
                        "0.01722825, 0.02051839, 0.02279198, 0.02488068, 0.02849961, 0.03104534, 0.03346159, 0.03859461, 0.04405407, 0.04980159, 0.05954531, 0.0697283, 0.08024254, 0.09100896, 0.1131122, 0.1354929, 0.2075621, 0.2796189, 0.4237654, 0.6562932, 0.8888001, 1.353534", \
                        "0.01957807, 0.02327523, 0.02581815, 0.02815502, 0.03216343, 0.03499274, 0.0376314, 0.04251704, 0.04760009, 0.05297865, 0.06212959, 0.07177422, 0.08179543, 0.09211484, 0.1134288, 0.1353778, 0.2075102, 0.2796032, 0.423779, 0.6563172, 0.888821, 1.353539", \
                        "0.02356812, 0.02797644, 0.03103316, 0.03383052, 0.03861125, 0.04196904, 0.04507153, 0.0506864, 0.05576593, 0.06063674, 0.06889541, 0.07763635, 0.08678667, 0.09629627, 0.1161479, 0.1368305, 0.2072856, 0.2795116, 0.4237702, 0.6563446, 0.8888565, 1.353572", \
                        "0.02741718, 0.03246767, 0.036036, 0.03928735, 0.04492381, 0.04888229, 0.05249009, 0.05901768, 0.06477493, 0.0701664, 0.07813446, 0.08617184, 0.09457132, 0.1032972, 0.121662, 0.1410141, 0.2079876, 0.2792359, 0.4237175, 0.6563465, 0.8888779, 1.353609", \
                        "0.03086969, 0.03644808, 0.04037506, 0.04402142, 0.05037601, 0.05487566, 0.05897653, 0.06637412, 0.07287019, 0.07885849, 0.08761592, 0.09567667, 0.1035342, 0.1117029, 0.1288859, 0.1470634, 0.2107944, 0.27956, 0.4235475, 0.6563248, 0.8888808, 1.353635", \
                        "0.03408442, 0.03996453, 0.04438768, 0.04828406, 0.05523682, 0.06022451, 0.06476365, 0.0729734, 0.08021896, 0.08678192, 0.09637005, 0.1051125, 0.1131804, 0.1209223, 0.1372442, 0.1544441, 0.2152123, 0.2815667, 0.4232352, 0.6562854, 0.888869, 1.353649", \
                        "0.03723058, 0.04343435, 0.04802743, 0.05236027, 0.05992505, 0.06508299, 0.07009621, 0.07896893, 0.08692404, 0.09405227, 0.1044979, 0.1139108, 0.1225521, 0.1306287, 0.1463199, 0.1627589, 0.2208704, 0.2849458, 0.4231696, 0.6561877, 0.8888456, 1.353654", \
                        "0.04406466, 0.05096119, 0.05601192, 0.06065311, 0.06916813, 0.0752024, 0.08101147, 0.09139826, 0.1005184, 0.1090437, 0.1211657, 0.132183, 0.1421859, 0.1513977, 0.1683271, 0.1840138, 0.2373919, 0.2967188, 0.4273042, 0.6555181, 0.8887146, 1.353631", \
                        "0.05061892, 0.05801172, 0.0634814, 0.06856692, 0.07765551, 0.08399402, 0.09080163, 0.1021866, 0.1124553, 0.121782, 0.1358229, 0.1481901, 0.1595574, 0.1699721, 0.188853, 0.2059346, 0.257056, 0.3125539, 0.4361545, 0.6560493, 0.8881256, 1.353576", \
                        "0.057, 0.06479498, 0.07062641, 0.07598142, 0.08578809, 0.09292109, 0.09938998, 0.1117136, 0.1234065, 0.1337774, 0.1494424, 0.162564, 0.1751828, 0.1867582, 0.2076426, 0.2262171, 0.2784661, 0.3311196, 0.4485069, 0.660402, 0.887402, 1.353455", \
                        "0.06329202, 0.07142296, 0.0774826, 0.08323985, 0.09357726, 0.1010497, 0.1081252, 0.1216152, 0.1336266, 0.1447723, 0.1611359, 0.1758607, 0.1894336, 0.2021171, 0.2249181, 0.2450567, 0.3008368, 0.3514651, 0.4635633, 0.6679163, 0.8890946, 1.352975", \
                        "0.07043716, 0.07891327, 0.08526853, 0.09128794, 0.1022155, 0.1098758, 0.1175137, 0.1315365, 0.1441879, 0.156697, 0.1747854, 0.1896202, 0.2057205, 0.2183834, 0.2431792, 0.2653682, 0.3253545, 0.3764547, 0.4835513, 0.6797733, 0.894432, 1.352095", \
                        "0.07751908, 0.08627658, 0.09288749, 0.09915827, 0.1105395, 0.1188708, 0.1267209, 0.1413455, 0.1548501, 0.1679933, 0.1868023, 0.2039414, 0.2193456, 0.2350989, 0.2601351, 0.2841872, 0.3484874, 0.402189, 0.5056293, 0.6944727, 0.9028686, 1.351444", \
                        "0.09154794, 0.1007187, 0.1077077, 0.1144463, 0.1266106, 0.1355219, 0.1441327, 0.1600039, 0.1746056, 0.1881033, 0.2092643, 0.2280037, 0.2456332, 0.2618184, 0.2913677, 0.3180338, 0.391215, 0.4509793, 0.5538771, 0.7304432, 0.9272602, 1.357645", \
                        "0.09853474, 0.1078485, 0.1150274, 0.1219358, 0.1345215, 0.1436531, 0.1524159, 0.1689525, 0.184111, 0.1983113, 0.2192806, 0.2395424, 0.2573383, 0.2748853, 0.3065951, 0.3340089, 0.4105966, 0.4738766, 0.5793078, 0.7510225, 0.9425363, 1.364152", \
                        "0.1054772, 0.1149359, 0.1222642, 0.1292666, 0.1421519, 0.1516379, 0.1606326, 0.1777172, 0.1931097, 0.2080271, 0.2299196, 0.2502184, 0.2700781, 0.2880481, 0.3200291, 0.3499608, 0.4298397, 0.4957736, 0.6051611, 0.7729391, 0.9594626, 1.372633", \
                        "0.1124109, 0.1219649, 0.129407, 0.1366322, 0.1497865, 0.1594879, 0.1687603, 0.1862634, 0.2024236, 0.2174854, 0.240524, 0.2603833, 0.279846, 0.2995335, 0.3340998, 0.364528, 0.4480354, 0.5167523, 0.6302889, 0.7958821, 0.9778826, 1.382895", \
                        "0.1193311, 0.128984, 0.1365487, 0.1438981, 0.1573351, 0.1671628, 0.1767377, 0.1945516, 0.211206, 0.2267716, 0.2498537, 0.2712892, 0.2917857, 0.3116161, 0.3462744, 0.3773592, 0.465214, 0.5369486, 0.6546421, 0.8196978, 0.9976486, 1.394765");
                }
                fall_transition ("del_1_22_22") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.181529, 1.287686, 1.393843, 1.5");
                    index_2 ("0.0005, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.03078183, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003907027, 0.005102835, 0.006082999, 0.007092272, 0.009218375, 0.01101788, 0.01281509, 0.01640566, 0.01998804, 0.02356275, 0.0293226, 0.0350792, 0.04083535, 0.04659285, 0.05811658, 0.06965741, 0.106894, 0.1441046, 0.2184936, 0.3384422, 0.4584046, 0.6984327", \
                        "0.006133712, 0.007597794, 0.008606682, 0.009504396, 0.01115147, 0.01260154, 0.01409785, 0.01720183, 0.02042899, 0.02375576, 0.0292982, 0.03506028, 0.04083125, 0.04659209, 0.0581152, 0.06965626, 0.1068941, 0.1441066, 0.2184967, 0.3384418, 0.458401, 0.6984244", \
                        "0.008033788, 0.00981249, 0.01105902, 0.01215798, 0.01424637, 0.01583926, 0.01725554, 0.01990941, 0.02271613, 0.02565494, 0.0306169, 0.03580826, 0.04117846, 0.04669471, 0.05807924, 0.06965155, 0.1068936, 0.1441064, 0.2184974, 0.3384435, 0.4584013, 0.6984215", \
                        "0.009735979, 0.01180856, 0.01326341, 0.01455113, 0.0168874, 0.01870138, 0.02036883, 0.02336836, 0.02598331, 0.02860693, 0.03308598, 0.037822, 0.04277984, 0.04792358, 0.0586225, 0.06973829, 0.1068914, 0.1441065, 0.2184979, 0.3384446, 0.4584025, 0.698421", \
                        "0.01156095, 0.01395101, 0.01561773, 0.01709598, 0.0197459, 0.02170688, 0.02355929, 0.0269596, 0.02995044, 0.03270723, 0.03678696, 0.04109245, 0.04562994, 0.05037592, 0.06037674, 0.07088684, 0.1068329, 0.144103, 0.2184985, 0.3384457, 0.4584039, 0.6984219", \
                        "0.01330776, 0.01597261, 0.01784148, 0.01948397, 0.02241285, 0.02456414, 0.0265502, 0.03022511, 0.03356929, 0.03655208, 0.0409822, 0.0450085, 0.04920571, 0.05360609, 0.06295924, 0.07291639, 0.1074119, 0.1440563, 0.2184992, 0.3384469, 0.4584054, 0.6984233", \
                        "0.01667712, 0.01981616, 0.02201406, 0.02393244, 0.02732928, 0.02980553, 0.03210809, 0.03627724, 0.04003242, 0.04352747, 0.04865625, 0.05323358, 0.05753335, 0.06152118, 0.06983282, 0.07876732, 0.1106213, 0.1451432, 0.2184597, 0.3384492, 0.4584083, 0.6984265", \
                        "0.02045834, 0.02402586, 0.02651696, 0.02874688, 0.03256365, 0.03533956, 0.03794286, 0.04266547, 0.04690114, 0.05078005, 0.05653628, 0.06182147, 0.06660374, 0.07107632, 0.07941286, 0.08748584, 0.1166392, 0.1490042, 0.2189494, 0.3384402, 0.4584115, 0.6984303", \
                        "0.02414217, 0.02808732, 0.03078018, 0.0332527, 0.03749197, 0.04051897, 0.0433732, 0.04857532, 0.05324886, 0.0575247, 0.06381455, 0.0695507, 0.07490855, 0.07987452, 0.08892996, 0.09733263, 0.1243477, 0.1547849, 0.2215122, 0.33834, 0.4584135, 0.6984339", \
                        "0.02773174, 0.03197376, 0.0348855, 0.03757334, 0.04218914, 0.0454485, 0.04853901, 0.05414166, 0.05921074, 0.06386236, 0.07066574, 0.07687115, 0.08258032, 0.08797958, 0.09784978, 0.1067882, 0.1332531, 0.1618592, 0.2257486, 0.3388786, 0.4583564, 0.6984373", \
                        "0.03120849, 0.03572828, 0.03886432, 0.04171037, 0.0467148, 0.05020496, 0.05346466, 0.05944447, 0.06487909, 0.06986403, 0.07716315, 0.08379491, 0.08988996, 0.09563728, 0.1062209, 0.1157912, 0.1429407, 0.170033, 0.2312685, 0.3408939, 0.458232, 0.6984405", \
                        "0.03870561, 0.04395553, 0.04755904, 0.05082838, 0.05649287, 0.06056, 0.06425878, 0.07097404, 0.07709667, 0.08277095, 0.09109834, 0.09865224, 0.10558, 0.112059, 0.1240111, 0.1348805, 0.1652118, 0.1916186, 0.2473538, 0.3498929, 0.4613015, 0.6983379", \
                        "0.04578808, 0.05166995, 0.05573831, 0.05938031, 0.06568255, 0.07017243, 0.07431217, 0.08182071, 0.0884972, 0.09476284, 0.1039958, 0.1123337, 0.1200308, 0.1271645, 0.1403657, 0.1523918, 0.185714, 0.2142749, 0.2670669, 0.3633529, 0.4693313, 0.6985085", \
                        "0.05265206, 0.05905404, 0.06350503, 0.06753191, 0.07442428, 0.07930899, 0.08381829, 0.09207847, 0.09938682, 0.1060992, 0.1160804, 0.1252289, 0.1335937, 0.141306, 0.155679, 0.1686514, 0.2048415, 0.2356057, 0.2891073, 0.3797133, 0.4810739, 0.7022208", \
                        "0.05942408, 0.06621144, 0.07094807, 0.07535881, 0.08283798, 0.08807482, 0.09292865, 0.1018011, 0.1098064, 0.1170271, 0.1276376, 0.1374493, 0.1464818, 0.154768, 0.1701466, 0.1840316, 0.222823, 0.2556989, 0.3121698, 0.3986126, 0.4955908, 0.7092131", \
                        "0.06713798, 0.07436256, 0.07941176, 0.08401623, 0.09218163, 0.09783875, 0.1030702, 0.1125905, 0.1211585, 0.1290462, 0.1404073, 0.1509227, 0.1605644, 0.1695491, 0.1859865, 0.2008906, 0.2425252, 0.2777238, 0.3376014, 0.422689, 0.5149097, 0.7206615", \
                        "0.07473886, 0.08235633, 0.08768251, 0.09256578, 0.1010914, 0.107059, 0.1128897, 0.122993, 0.1321276, 0.1405252, 0.152822, 0.1638019, 0.1740776, 0.1836235, 0.2011336, 0.2170063, 0.2612273, 0.2986205, 0.3619466, 0.4484743, 0.5367085, 0.7350136", \
                        "0.08968868, 0.09792221, 0.1037127, 0.1091622, 0.1186667, 0.1253329, 0.1314831, 0.1429216, 0.153064, 0.1624114, 0.1761358, 0.1884973, 0.1998835, 0.2103864, 0.2297558, 0.2474445, 0.2963852, 0.337598, 0.4075995, 0.5013807, 0.5855744, 0.7706096", \
                        "0.09701405, 0.1055283, 0.1115379, 0.1172058, 0.1270618, 0.1341691, 0.1404509, 0.152577, 0.1631403, 0.1730203, 0.1872806, 0.2003211, 0.2121602, 0.223217, 0.2434403, 0.2618724, 0.31304, 0.3561066, 0.4292351, 0.5266939, 0.6117955, 0.7912437", \
                        "0.1042626, 0.1130081, 0.1192101, 0.1250945, 0.1354949, 0.142698, 0.1496222, 0.1621763, 0.1732342, 0.1833169, 0.1981646, 0.2117885, 0.2242437, 0.2358277, 0.2567412, 0.2758848, 0.3291686, 0.3740902, 0.4501467, 0.5512911, 0.638793, 0.8134133", \
                        "0.1113959, 0.1203845, 0.1268166, 0.132882, 0.1437289, 0.1512557, 0.1581981, 0.1713297, 0.1828249, 0.1932635, 0.208794, 0.2229556, 0.2359445, 0.247976, 0.269761, 0.2896132, 0.3448121, 0.3915784, 0.4705433, 0.5751643, 0.6652899, 0.836853", \
                        "0.1184573, 0.1276526, 0.1342994, 0.1405201, 0.1518025, 0.1596673, 0.166883, 0.1802068, 0.192462, 0.2033157, 0.2192494, 0.2339137, 0.2473051, 0.2598002, 0.2824416, 0.3029968, 0.3600897, 0.4085497, 0.49023, 0.5983467, 0.691037, 0.8613813");
                }
            }
        }
    }
}
