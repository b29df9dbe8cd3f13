library ("pulse_margin_hdll__tt_125C_1v80") {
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
    lu_table_template ("del_1_18_18") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.1606577;
        leakage_power () {
            when : "!A";
            value : 0.08834934;
        }
        leakage_power () {
            when : "A";
            value : 0.232966;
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
            capacitance : 0.009367083;
            rise_capacitance : 0.009368083;
            fall_capacitance : 0.009366083;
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
                cell_rise ("del_1_18_18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01251882, 0.01470359, 0.01629365, 0.01779284, 0.02078489, 0.02309968, 0.02535667, 0.02972294, 0.0379916, 0.04979641, 0.06128024, 0.08469848, 0.1204637, 0.1557128, 0.225601, 0.3306059, 0.4358257, 0.6481465", \
                        "0.01680523, 0.01888335, 0.02031785, 0.02171529, 0.02458636, 0.02675782, 0.02886069, 0.03299611, 0.04115532, 0.05305486, 0.06471013, 0.0882377, 0.1241409, 0.1595411, 0.2295752, 0.3346001, 0.439831, 0.6521634", \
                        "0.02055833, 0.02319606, 0.02492462, 0.02648838, 0.02939723, 0.03155018, 0.03365516, 0.03775828, 0.04564084, 0.05743987, 0.06914066, 0.09265799, 0.1284842, 0.1639086, 0.2340731, 0.3392731, 0.4445524, 0.6568722", \
                        "0.02340834, 0.02652679, 0.02856678, 0.03040098, 0.03383858, 0.03625328, 0.03844544, 0.04252987, 0.05043962, 0.06206229, 0.07373751, 0.09730551, 0.1330226, 0.1683987, 0.2385688, 0.3438606, 0.4491941, 0.6615793", \
                        "0.02602089, 0.02964946, 0.03203041, 0.03415725, 0.03811964, 0.04090021, 0.04344039, 0.04798778, 0.05592346, 0.06754136, 0.07912118, 0.1027124, 0.1383995, 0.1737119, 0.2438403, 0.3491566, 0.4545585, 0.6669948", \
                        "0.02820089, 0.03228856, 0.03497207, 0.03738317, 0.04181745, 0.04493028, 0.04778075, 0.05287871, 0.06140743, 0.07301616, 0.08457235, 0.1081225, 0.143849, 0.1791239, 0.2491957, 0.3544978, 0.4599156, 0.6723725", \
                        "0.03176389, 0.03664932, 0.03985563, 0.0427562, 0.04809612, 0.0517799, 0.05515867, 0.06125312, 0.07146482, 0.08396874, 0.09549894, 0.1189863, 0.1547489, 0.1900602, 0.2600355, 0.3652816, 0.4707041, 0.6831467", \
                        "0.03521137, 0.04079968, 0.04449732, 0.04785171, 0.05406738, 0.0583913, 0.06231356, 0.06935436, 0.08127298, 0.09585408, 0.1081352, 0.1315705, 0.1673259, 0.2026745, 0.2726866, 0.3778546, 0.4832286, 0.6956212", \
                        "0.0383484, 0.04447957, 0.04857316, 0.05229125, 0.0592179, 0.06405553, 0.06847763, 0.07642068, 0.08978467, 0.1063064, 0.1201112, 0.1442118, 0.1799362, 0.2153014, 0.2853667, 0.3905145, 0.4958478, 0.708163", \
                        "0.04401902, 0.0512069, 0.05583895, 0.06013815, 0.06815912, 0.07378431, 0.07899128, 0.08843453, 0.1043707, 0.1241638, 0.1408285, 0.1689579, 0.2052949, 0.2406108, 0.3107238, 0.4159224, 0.5212129, 0.7333946", \
                        "0.04993172, 0.05790362, 0.06332397, 0.06818668, 0.07715808, 0.08348427, 0.08942574, 0.1001769, 0.1185337, 0.1415066, 0.1609759, 0.1938831, 0.2344951, 0.2699183, 0.3399968, 0.4452435, 0.5505324, 0.7626164", \
                        "0.05557411, 0.06419563, 0.07002293, 0.07545629, 0.08549097, 0.0920934, 0.09920419, 0.1103504, 0.130961, 0.1566452, 0.178469, 0.2155826, 0.2612853, 0.2992697, 0.3693501, 0.4745917, 0.5798906, 0.7919311", \
                        "0.0657348, 0.07565328, 0.08228349, 0.08840523, 0.0998598, 0.1074935, 0.1149101, 0.128894, 0.1520919, 0.1825833, 0.2085965, 0.2527309, 0.3076139, 0.3529005, 0.4281812, 0.5334039, 0.6386984, 0.8506483", \
                        "0.07618586, 0.08735378, 0.09484168, 0.1017559, 0.1145404, 0.1236901, 0.1320122, 0.1467507, 0.1736606, 0.2090309, 0.2380381, 0.2889151, 0.3526176, 0.4055587, 0.4928155, 0.6013469, 0.7065806, 0.9184335", \
                        "0.08108509, 0.0927804, 0.1006595, 0.1079065, 0.1213335, 0.1308963, 0.1395468, 0.1552921, 0.183515, 0.2201592, 0.2514721, 0.3052646, 0.3728065, 0.4292526, 0.522187, 0.6353261, 0.7405969, 0.9523766", \
                        "0.08582343, 0.09801557, 0.1062558, 0.1138153, 0.1278161, 0.1378358, 0.1468783, 0.1635162, 0.1934511, 0.2315738, 0.2632842, 0.3207445, 0.391799, 0.4515489, 0.5498858, 0.6691438, 0.7746106, 0.9863351", \
                        "0.09492039, 0.1080309, 0.1168801, 0.1250505, 0.1401975, 0.1507289, 0.1606738, 0.1789021, 0.2109261, 0.251732, 0.2870163, 0.3492482, 0.4270712, 0.4927399, 0.6011313, 0.7325184, 0.8426401, 1.054282", \
                        "0.1036561, 0.1175671, 0.1269871, 0.1356567, 0.1518066, 0.1631051, 0.1736829, 0.1930455, 0.2271281, 0.2717138, 0.3089292, 0.3741425, 0.4594565, 0.5302493, 0.6479773, 0.7908077, 0.9097108, 1.122368");
                }
                cell_fall ("del_1_18_18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009882455, 0.01108596, 0.01196002, 0.01281337, 0.01452036, 0.01579408, 0.01705124, 0.01952313, 0.02426697, 0.03113528, 0.0378555, 0.05152744, 0.07244751, 0.09306868, 0.1338742, 0.1951863, 0.2566444, 0.3806588", \
                        "0.01279496, 0.01435773, 0.01541469, 0.01637851, 0.0181349, 0.01943405, 0.02069926, 0.023132, 0.02772306, 0.0345491, 0.04133584, 0.05500121, 0.07584693, 0.09648784, 0.1374076, 0.1987982, 0.2602787, 0.3842609", \
                        "0.01467708, 0.0166716, 0.01801945, 0.01923262, 0.02151947, 0.02314223, 0.0246335, 0.02728917, 0.03195411, 0.03872194, 0.04546638, 0.0592168, 0.08000903, 0.100594, 0.1414621, 0.2029017, 0.2644336, 0.3884992", \
                        "0.01615399, 0.01846484, 0.02002662, 0.02146609, 0.02407429, 0.02594087, 0.02768548, 0.03082967, 0.03612303, 0.04291475, 0.04963563, 0.06338151, 0.08426354, 0.1048157, 0.1456284, 0.2070234, 0.2685527, 0.39262", \
                        "0.01751845, 0.02018521, 0.02195018, 0.02358116, 0.02658727, 0.02864136, 0.03058651, 0.03416899, 0.04027216, 0.04775839, 0.05446224, 0.06817069, 0.08909318, 0.1097139, 0.1504936, 0.2118303, 0.2733434, 0.3974089", \
                        "0.01856198, 0.02154249, 0.02353058, 0.0253495, 0.02871136, 0.03101332, 0.03312296, 0.03702995, 0.04384215, 0.05221901, 0.05932969, 0.07298439, 0.09390635, 0.1145585, 0.1554047, 0.2167048, 0.2781718, 0.4021951", \
                        "0.0200244, 0.0235559, 0.02591419, 0.02807224, 0.03205536, 0.03480994, 0.03735258, 0.0419093, 0.04980029, 0.0597978, 0.06819856, 0.08273606, 0.1035653, 0.1242204, 0.1651474, 0.2265283, 0.2879333, 0.4118509", \
                        "0.02105314, 0.02513711, 0.02786451, 0.03035107, 0.03495139, 0.03814411, 0.04109096, 0.04641884, 0.05548228, 0.06696412, 0.07675217, 0.09339574, 0.1148127, 0.1354026, 0.1763324, 0.2377865, 0.2992689, 0.4230953", \
                        "0.02162519, 0.02622123, 0.029268, 0.03205639, 0.03719481, 0.04076309, 0.04405827, 0.05003599, 0.06026057, 0.07303113, 0.08402869, 0.1026849, 0.1261238, 0.1466824, 0.1875328, 0.2489929, 0.310525, 0.4343949", \
                        "0.02198556, 0.02743195, 0.03107161, 0.03437439, 0.04043673, 0.04465568, 0.04855507, 0.05563652, 0.06780009, 0.08303299, 0.09601766, 0.1182763, 0.1458714, 0.1691347, 0.2101175, 0.2714461, 0.3329656, 0.4569947", \
                        "0.02162405, 0.02792306, 0.03211706, 0.03591724, 0.04293321, 0.04775725, 0.05223623, 0.06039583, 0.07442616, 0.09205188, 0.1070973, 0.1328389, 0.164801, 0.1915977, 0.2364821, 0.2974931, 0.3588893, 0.4828663", \
                        "0.02087131, 0.02782633, 0.03248579, 0.03673635, 0.04453039, 0.04994253, 0.05493435, 0.06397996, 0.07960079, 0.09932173, 0.1161802, 0.1450193, 0.1808662, 0.2108745, 0.2609629, 0.3237635, 0.3849606, 0.50875", \
                        "0.01851655, 0.02665141, 0.03204865, 0.03700055, 0.04615295, 0.05249315, 0.05835206, 0.06900586, 0.08732326, 0.1105571, 0.1305058, 0.1646626, 0.2072057, 0.2429169, 0.3025236, 0.375327, 0.4375973, 0.5607853", \
                        "0.01479959, 0.02413694, 0.03034492, 0.03597561, 0.04634074, 0.05358847, 0.06030086, 0.07248943, 0.09350532, 0.1200709, 0.1430153, 0.1823109, 0.2313364, 0.2726781, 0.3417673, 0.4261996, 0.496947, 0.6213129", \
                        "0.01266505, 0.02253859, 0.02910816, 0.03506963, 0.04599546, 0.0536219, 0.06071799, 0.07360149, 0.0957847, 0.1239013, 0.148183, 0.1897703, 0.2417027, 0.2855672, 0.3589178, 0.448645, 0.5238261, 0.6517986", \
                        "0.01040344, 0.02075986, 0.02768215, 0.03394263, 0.04542866, 0.05340361, 0.06083221, 0.07438864, 0.09768036, 0.127244, 0.1527536, 0.1964629, 0.2511994, 0.2974292, 0.3747983, 0.4695539, 0.5490339, 0.6824636", \
                        "0.005626415, 0.01681809, 0.02434533, 0.03118103, 0.04372018, 0.05240778, 0.06039163, 0.07511072, 0.1005701, 0.1327176, 0.1604472, 0.208119, 0.2680065, 0.31865, 0.4034498, 0.5076504, 0.5948811, 0.7409897", \
                        "0.0006530085, 0.01252622, 0.02054176, 0.02790106, 0.04130076, 0.05061608, 0.05931281, 0.07499229, 0.1023561, 0.1369042, 0.1667309, 0.2180626, 0.2825869, 0.3372153, 0.4287308, 0.5415821, 0.6360683, 0.7943076");
                }
                rise_transition ("del_1_18_18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01041172, 0.01378014, 0.01628129, 0.01874991, 0.02376495, 0.02760864, 0.03143328, 0.03903539, 0.05411584, 0.07671996, 0.09928865, 0.1446582, 0.2133148, 0.2818126, 0.4186091, 0.6248867, 0.831254, 1.244661", \
                        "0.0121649, 0.01494524, 0.01710373, 0.01930185, 0.02398502, 0.0276823, 0.03146082, 0.03900924, 0.05407907, 0.07668691, 0.09926618, 0.1446369, 0.2133078, 0.2818235, 0.4186277, 0.6248921, 0.8312521, 1.244655", \
                        "0.01528178, 0.0179272, 0.0197432, 0.02161284, 0.02571262, 0.02904034, 0.03243755, 0.03942856, 0.05398412, 0.07663088, 0.09927637, 0.1446374, 0.2132931, 0.2818051, 0.4186215, 0.624906, 0.8312683, 1.244661", \
                        "0.01789083, 0.02100545, 0.02307149, 0.02483441, 0.02847807, 0.03149199, 0.03458524, 0.04101161, 0.05461062, 0.07645096, 0.09914033, 0.144655, 0.2132952, 0.2817977, 0.4186085, 0.6249012, 0.8312731, 1.244677", \
                        "0.0206824, 0.02418127, 0.02651588, 0.02857172, 0.03240559, 0.03512438, 0.03794725, 0.04380893, 0.0563989, 0.07700606, 0.09891623, 0.1445325, 0.2133066, 0.2818013, 0.4186006, 0.6248914, 0.8312685, 1.244685", \
                        "0.02333602, 0.0271931, 0.02976068, 0.03206134, 0.03621153, 0.0391873, 0.04188859, 0.04731292, 0.0590123, 0.07845474, 0.09943881, 0.1442937, 0.2132667, 0.2818106, 0.4185996, 0.6248842, 0.8312619, 1.244684", \
                        "0.02803444, 0.03268195, 0.0357134, 0.03840965, 0.0433236, 0.04663272, 0.04973912, 0.05545889, 0.06591909, 0.08331542, 0.1025398, 0.1446769, 0.2129062, 0.2816977, 0.4186115, 0.6248793, 0.8312521, 1.244675", \
                        "0.03249578, 0.03795689, 0.04156465, 0.04477988, 0.05055042, 0.05443533, 0.05798632, 0.06433406, 0.07545664, 0.09111146, 0.1085611, 0.1477556, 0.2128853, 0.2812879, 0.41853, 0.6248852, 0.8312489, 1.244665", \
                        "0.03621435, 0.04242144, 0.04654451, 0.05023484, 0.05683923, 0.06130534, 0.06536819, 0.07253139, 0.08474179, 0.1003458, 0.1163644, 0.1529099, 0.2149104, 0.2811026, 0.4182413, 0.6248742, 0.8312523, 1.24466", \
                        "0.04255363, 0.04969438, 0.0548357, 0.05931885, 0.06739314, 0.07290133, 0.0779291, 0.08678655, 0.1015157, 0.1195477, 0.1350783, 0.1673993, 0.2237535, 0.2853967, 0.4175082, 0.6244651, 0.8311963, 1.24466", \
                        "0.04925928, 0.05743071, 0.06300303, 0.06814599, 0.07752351, 0.08398994, 0.08988847, 0.1004868, 0.1182166, 0.13933, 0.1571174, 0.188292, 0.2393066, 0.2962846, 0.4208749, 0.6236471, 0.8306742, 1.24467", \
                        "0.05579647, 0.06469351, 0.07074372, 0.07634193, 0.08621774, 0.09384335, 0.09955078, 0.1126388, 0.1326096, 0.1569269, 0.177102, 0.2110867, 0.2585827, 0.3115096, 0.4291895, 0.624145, 0.8299108, 1.244374", \
                        "0.06815515, 0.07821056, 0.08507791, 0.09143189, 0.1030518, 0.1114827, 0.1189738, 0.1325313, 0.1578565, 0.1872666, 0.2117908, 0.2527058, 0.3027927, 0.3502017, 0.4561344, 0.6364063, 0.8314501, 1.243059", \
                        "0.08152848, 0.09255798, 0.100171, 0.1072464, 0.1203572, 0.1290527, 0.1375094, 0.1539551, 0.1818145, 0.2155197, 0.2457811, 0.2942275, 0.3523996, 0.4015861, 0.498225, 0.66394, 0.8466743, 1.242081", \
                        "0.08795534, 0.09946635, 0.1073469, 0.1147576, 0.1284537, 0.1376458, 0.146753, 0.1635792, 0.1927304, 0.2295413, 0.2609126, 0.3129564, 0.375251, 0.4271271, 0.5219974, 0.6815227, 0.8586094, 1.244934", \
                        "0.09425809, 0.1062021, 0.1143263, 0.1220424, 0.1363572, 0.1458327, 0.1554115, 0.1727333, 0.2023284, 0.2415117, 0.2764818, 0.3305058, 0.3969292, 0.451552, 0.5469357, 0.7010832, 0.8728595, 1.250317", \
                        "0.1066095, 0.1192421, 0.1279633, 0.1360932, 0.1512789, 0.1620115, 0.1718756, 0.1903066, 0.2224116, 0.2655755, 0.3029453, 0.3632842, 0.4369984, 0.4975385, 0.5990057, 0.7448286, 0.9069556, 1.267698", \
                        "0.1186746, 0.1319008, 0.1410984, 0.1497258, 0.1656687, 0.1768719, 0.1874221, 0.2071206, 0.241636, 0.2859352, 0.3271671, 0.3951906, 0.4737094, 0.5401296, 0.6496637, 0.7927211, 0.9469817, 1.292364");
                }
                fall_transition ("del_1_18_18") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.004802838, 0.006537749, 0.007857692, 0.009183192, 0.01185788, 0.01387175, 0.01588482, 0.01991082, 0.02793878, 0.04001907, 0.05209729, 0.07629579, 0.1128484, 0.1493717, 0.2223787, 0.3325156, 0.4426698, 0.663102", \
                        "0.006941809, 0.008418227, 0.009378583, 0.01039675, 0.01264853, 0.01444653, 0.01627932, 0.02001977, 0.02779613, 0.0399484, 0.05208646, 0.07629238, 0.1128465, 0.1493715, 0.2223814, 0.3325179, 0.4426707, 0.6631014", \
                        "0.00877407, 0.01067948, 0.0119718, 0.01313378, 0.01533292, 0.01689658, 0.01848917, 0.02178649, 0.02875538, 0.03996093, 0.05183092, 0.07623591, 0.1128439, 0.14937, 0.2223811, 0.3325193, 0.4426727, 0.6631028", \
                        "0.01050554, 0.01269456, 0.01417395, 0.01551629, 0.01800538, 0.01985272, 0.02161725, 0.02461345, 0.03089266, 0.04123054, 0.05229961, 0.07597803, 0.1127955, 0.1493665, 0.2223808, 0.33252, 0.442674, 0.6631045", \
                        "0.01240581, 0.01494262, 0.01661093, 0.01811384, 0.02087665, 0.02284257, 0.02473884, 0.02830254, 0.03427245, 0.04369462, 0.05399096, 0.07636253, 0.1125791, 0.1493021, 0.2223805, 0.3325208, 0.4426754, 0.6631064", \
                        "0.01419947, 0.01704579, 0.0189202, 0.02058822, 0.02360417, 0.02572864, 0.02773629, 0.03151943, 0.03823036, 0.04692469, 0.0564982, 0.07767113, 0.1125798, 0.1491226, 0.2223597, 0.3325215, 0.4426768, 0.6631082", \
                        "0.01761928, 0.02100062, 0.0232525, 0.02521448, 0.02869158, 0.03111353, 0.03340131, 0.03763377, 0.04514048, 0.05480558, 0.06323169, 0.08221942, 0.1146269, 0.1493976, 0.222137, 0.3325075, 0.4426794, 0.6631116", \
                        "0.02141899, 0.02531126, 0.02787634, 0.03019072, 0.03414908, 0.03684802, 0.03941589, 0.04418345, 0.05252313, 0.0632854, 0.07260065, 0.08966055, 0.1193515, 0.1520666, 0.2220333, 0.3323341, 0.4426611, 0.6631153", \
                        "0.02513037, 0.02946102, 0.03229798, 0.03486862, 0.03931175, 0.04226421, 0.04506153, 0.05029248, 0.0594724, 0.07117897, 0.081322, 0.09863574, 0.1259036, 0.1566329, 0.223875, 0.3320361, 0.4425091, 0.6631188", \
                        "0.03236365, 0.03741347, 0.04069274, 0.04371929, 0.04900869, 0.05246298, 0.05566081, 0.06161568, 0.07224359, 0.08578126, 0.09740589, 0.1172181, 0.1427742, 0.1699058, 0.2314371, 0.3338882, 0.4419795, 0.6629581", \
                        "0.04026944, 0.04609131, 0.04981152, 0.05325092, 0.0592867, 0.06334045, 0.06705282, 0.07374277, 0.08565672, 0.1011096, 0.1143109, 0.1366785, 0.1647392, 0.1899128, 0.2454346, 0.3413828, 0.444652, 0.6624397", \
                        "0.04763001, 0.05411906, 0.05838687, 0.0622217, 0.06893561, 0.07340831, 0.07756201, 0.08514584, 0.09816826, 0.1152596, 0.1299132, 0.1545337, 0.1855482, 0.2122131, 0.2636024, 0.3531816, 0.4518196, 0.6624709", \
                        "0.06090893, 0.06881079, 0.07389162, 0.07852714, 0.08668067, 0.09202108, 0.09693637, 0.1059105, 0.1214753, 0.141076, 0.1583103, 0.1870974, 0.223034, 0.2540225, 0.3071208, 0.3861661, 0.4759485, 0.6731229", \
                        "0.07491406, 0.08406295, 0.09006809, 0.09550489, 0.1050112, 0.111343, 0.1171996, 0.1276421, 0.1456004, 0.1683437, 0.1877428, 0.2208563, 0.2619288, 0.2970498, 0.3570071, 0.4346204, 0.5153624, 0.6986081", \
                        "0.08167572, 0.09128109, 0.09768602, 0.1035025, 0.113632, 0.120371, 0.1266216, 0.1378775, 0.1570191, 0.1810834, 0.2016266, 0.2366351, 0.2800628, 0.3170807, 0.3804599, 0.4609638, 0.5385419, 0.715132", \
                        "0.08830201, 0.09838067, 0.1050554, 0.1112519, 0.1219986, 0.1291031, 0.1357176, 0.1476726, 0.1679938, 0.1933587, 0.2150184, 0.2518363, 0.2974589, 0.3364025, 0.4028493, 0.4866792, 0.5632397, 0.7336638", \
                        "0.1011618, 0.112178, 0.1194576, 0.126163, 0.1379328, 0.1457717, 0.1531441, 0.1663826, 0.1888902, 0.2168889, 0.2407108, 0.2808838, 0.3306368, 0.3730373, 0.4452755, 0.5359298, 0.615574, 0.7757765", \
                        "0.1135715, 0.1255377, 0.1334036, 0.1405506, 0.1533386, 0.161904, 0.1696716, 0.1841239, 0.2088004, 0.2392044, 0.2649853, 0.3082957, 0.3618887, 0.4074827, 0.4852659, 0.5824179, 0.666635, 0.823013");
                }
            }
        }
    }
}
