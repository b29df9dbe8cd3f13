library ("pulse_margin_hdll__tt_125C_1v80") {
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
    lu_table_template ("del_1_19_19") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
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
            capacitance : 0.009370069;
            rise_capacitance : 0.009370222;
            fall_capacitance : 0.009369917;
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
                cell_rise ("del_1_19_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01251274, 0.01359662, 0.01469681, 0.01630332, 0.0178219, 0.02078207, 0.02300231, 0.02514751, 0.02928641, 0.03737667, 0.04941476, 0.06112793, 0.08468904, 0.1204622, 0.1557143, 0.2255999, 0.3305852, 0.4357731, 0.6480571", \
                        "0.01679126, 0.01787591, 0.01886724, 0.02031614, 0.02172862, 0.0245694, 0.02667612, 0.0287231, 0.03279081, 0.0408417, 0.05281495, 0.06457646, 0.08822752, 0.1241348, 0.1595296, 0.2295697, 0.3345836, 0.4397948, 0.6520762", \
                        "0.02053862, 0.02188766, 0.02317231, 0.02491735, 0.02649616, 0.02936463, 0.03143863, 0.03346297, 0.03745168, 0.04544599, 0.05734874, 0.06904763, 0.09263106, 0.1284734, 0.1638995, 0.2340512, 0.3392471, 0.4445147, 0.6567961", \
                        "0.02338199, 0.02497455, 0.02649885, 0.02855346, 0.03040238, 0.03379244, 0.03611693, 0.03821496, 0.04215945, 0.05009165, 0.06199945, 0.07368487, 0.09725471, 0.1329928, 0.1683794, 0.2385452, 0.3438259, 0.449155, 0.6615112", \
                        "0.02599194, 0.02784811, 0.02961875, 0.03201643, 0.03415547, 0.0380659, 0.04074586, 0.04317909, 0.04756329, 0.05549001, 0.06736223, 0.0790456, 0.102623, 0.1383437, 0.1736703, 0.2438028, 0.3491131, 0.4545056, 0.6669154", \
                        "0.02816765, 0.0302631, 0.03225824, 0.03496537, 0.03738804, 0.04176749, 0.04477422, 0.04751414, 0.05241398, 0.06091465, 0.07275589, 0.08442017, 0.1079864, 0.1437553, 0.179055, 0.2491384, 0.3544356, 0.4598431, 0.6723018", \
                        "0.03173999, 0.03423423, 0.03664002, 0.03989728, 0.04281014, 0.0480843, 0.05165623, 0.0549421, 0.06081866, 0.07090773, 0.08362279, 0.09525931, 0.1187711, 0.1545574, 0.1899146, 0.2599263, 0.365178, 0.4706005, 0.6830523", \
                        "0.03522566, 0.03807309, 0.04084198, 0.04460776, 0.04800665, 0.05415785, 0.05834392, 0.06216487, 0.06902623, 0.08077977, 0.09547855, 0.1078427, 0.1312956, 0.1670414, 0.2024139, 0.2724998, 0.3776903, 0.4830689, 0.6954869", \
                        "0.03836854, 0.04151915, 0.04457233, 0.04876738, 0.05255502, 0.05941904, 0.06412252, 0.06842401, 0.07617059, 0.08949606, 0.1060052, 0.1198582, 0.1439158, 0.1796059, 0.2149573, 0.285087, 0.3902934, 0.4956395, 0.7079654", \
                        "0.04397378, 0.04761621, 0.05111177, 0.05591605, 0.06035776, 0.06844233, 0.07400308, 0.07907276, 0.08832997, 0.1042344, 0.1241751, 0.1407482, 0.168749, 0.2049323, 0.2401906, 0.3102624, 0.4155435, 0.5208823, 0.7331077", \
                        "0.04985665, 0.05396829, 0.05784442, 0.06328173, 0.0682821, 0.0773917, 0.08367133, 0.0894835, 0.1001094, 0.1186174, 0.1418881, 0.1612694, 0.1939499, 0.2341566, 0.2695001, 0.339459, 0.4447047, 0.5500303, 0.762202", \
                        "0.05559867, 0.06003021, 0.06420492, 0.0700277, 0.07551911, 0.08536126, 0.09230775, 0.09881163, 0.1105217, 0.1308811, 0.157013, 0.179158, 0.2158967, 0.261137, 0.2988096, 0.3687692, 0.47388, 0.5792476, 0.7913721", \
                        "0.06085295, 0.06562718, 0.07011493, 0.07637256, 0.0822299, 0.09287431, 0.100242, 0.1071682, 0.1198503, 0.1420964, 0.1708743, 0.1948492, 0.2357113, 0.2857076, 0.3269666, 0.3982395, 0.503244, 0.6084391, 0.8205529", \
                        "0.06560765, 0.07076704, 0.07572698, 0.08238109, 0.08851699, 0.09991378, 0.1077043, 0.1150378, 0.1285471, 0.1525772, 0.1832889, 0.2094703, 0.2538413, 0.3079276, 0.3529442, 0.4275593, 0.5326192, 0.637769, 0.8498169", \
                        "0.07082412, 0.07630211, 0.08165651, 0.08882388, 0.09530976, 0.1074939, 0.1158595, 0.1236739, 0.1379691, 0.1636278, 0.1963822, 0.2247943, 0.2729334, 0.3317397, 0.380754, 0.461248, 0.5666495, 0.6716133, 0.8835822", \
                        "0.07585397, 0.08143585, 0.08692443, 0.0947217, 0.1016241, 0.1145364, 0.1235595, 0.1316874, 0.1467432, 0.1739964, 0.2088976, 0.2390823, 0.2901866, 0.3537584, 0.4061201, 0.492705, 0.6004573, 0.7056197, 0.9172458", \
                        "0.08565128, 0.09130354, 0.09709317, 0.1056097, 0.1134865, 0.1277143, 0.1375331, 0.1467358, 0.1633006, 0.1928215, 0.2312808, 0.2647931, 0.3224492, 0.3936438, 0.4526432, 0.5505339, 0.6685058, 0.7737915, 0.9850787", \
                        "0.09522913, 0.1009606, 0.1068825, 0.1157816, 0.1240621, 0.1398376, 0.1505539, 0.1603875, 0.1784116, 0.2104272, 0.2518345, 0.288043, 0.3508778, 0.4286752, 0.4945951, 0.6021103, 0.7324674, 0.8416329, 1.053008", \
                        "0.1042342, 0.1104869, 0.1166703, 0.1253051, 0.1339426, 0.1508262, 0.1626387, 0.1733893, 0.1926037, 0.226742, 0.2707368, 0.3096664, 0.3766837, 0.4614133, 0.5325808, 0.6496521, 0.79141, 0.9092535, 1.121236");
                }
                cell_fall ("del_1_19_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009960781, 0.01052025, 0.01113101, 0.01199992, 0.01284624, 0.01451713, 0.01574652, 0.01696006, 0.01932169, 0.02398218, 0.03093943, 0.03772597, 0.05150463, 0.0725342, 0.09319352, 0.1339546, 0.1951214, 0.2564761, 0.3806128", \
                        "0.01279322, 0.01357446, 0.01437806, 0.01546945, 0.01644716, 0.01827581, 0.01951463, 0.02069489, 0.02299734, 0.02763348, 0.03453445, 0.04126748, 0.05496468, 0.07592031, 0.09658984, 0.1374653, 0.1987394, 0.2601224, 0.3842256", \
                        "0.01468569, 0.01568206, 0.01668514, 0.0180547, 0.01927123, 0.02155679, 0.02314907, 0.02458464, 0.02715623, 0.03179191, 0.03872475, 0.04548563, 0.05921363, 0.08009034, 0.1006861, 0.1415056, 0.2028048, 0.2642449, 0.3884524", \
                        "0.01614551, 0.01732281, 0.01845795, 0.02004266, 0.02147724, 0.02407994, 0.02592934, 0.02761318, 0.03063109, 0.03591653, 0.04288908, 0.04964571, 0.06339405, 0.084356, 0.1049157, 0.145661, 0.2069108, 0.2683415, 0.3925621", \
                        "0.01746489, 0.01881897, 0.02015014, 0.0219375, 0.02356727, 0.02656712, 0.02861127, 0.0305305, 0.03399373, 0.04001117, 0.04772662, 0.05446911, 0.06819448, 0.08919976, 0.1098316, 0.1505285, 0.2117052, 0.2731111, 0.3973127", \
                        "0.01845144, 0.01997902, 0.0214636, 0.02348812, 0.02530526, 0.02866204, 0.03095701, 0.03305244, 0.03690567, 0.04356411, 0.05211522, 0.05934351, 0.07302275, 0.0940186, 0.114686, 0.1554486, 0.2165697, 0.2779223, 0.402074", \
                        "0.01981456, 0.02163115, 0.02340161, 0.02580047, 0.02796902, 0.03195477, 0.03468938, 0.03720516, 0.0417401, 0.04966099, 0.05962203, 0.06811999, 0.08279272, 0.1036981, 0.1243593, 0.1652104, 0.2263894, 0.2876719, 0.4116886", \
                        "0.0207942, 0.02289603, 0.02492349, 0.02770713, 0.03019884, 0.03479931, 0.03796996, 0.04088334, 0.04614194, 0.05531763, 0.06685996, 0.07661532, 0.09338756, 0.1149652, 0.1355632, 0.1764024, 0.2376659, 0.2989936, 0.4229016", \
                        "0.02142741, 0.02375376, 0.02602674, 0.02910917, 0.03189981, 0.03701408, 0.04056014, 0.0438143, 0.04971123, 0.05997444, 0.07295473, 0.08389678, 0.102637, 0.1262496, 0.1468582, 0.1876231, 0.2488941, 0.310268, 0.4341874", \
                        "0.02207899, 0.02483259, 0.02747362, 0.03106586, 0.03437242, 0.04032529, 0.04449048, 0.04831334, 0.055267, 0.06741582, 0.08282765, 0.09587488, 0.1181515, 0.1459314, 0.169266, 0.2102347, 0.2713822, 0.3327522, 0.4567972", \
                        "0.02189862, 0.02505933, 0.02818771, 0.03242436, 0.03616289, 0.04307547, 0.0477752, 0.05213176, 0.06011607, 0.07402156, 0.09178948, 0.1068645, 0.1326522, 0.1648, 0.1916709, 0.2365771, 0.2974637, 0.3587283, 0.4827287", \
                        "0.02110794, 0.02457448, 0.02807984, 0.03289759, 0.03716844, 0.04486237, 0.05018215, 0.05504455, 0.06385615, 0.07933324, 0.09908264, 0.1159194, 0.1447912, 0.1807847, 0.210901, 0.2609675, 0.3237469, 0.3848344, 0.5086751", \
                        "0.01983805, 0.02373248, 0.02748607, 0.03271876, 0.03747464, 0.0460474, 0.05183595, 0.05716965, 0.06685184, 0.08372306, 0.1051839, 0.1236726, 0.1551948, 0.1947153, 0.2277926, 0.2827935, 0.3502213, 0.4110901, 0.5347053", \
                        "0.01823302, 0.02251198, 0.02664276, 0.03223074, 0.03730763, 0.04663672, 0.05293477, 0.05870871, 0.06921036, 0.08740501, 0.1105018, 0.1303874, 0.1643507, 0.2070876, 0.242834, 0.3024155, 0.3751857, 0.4374749, 0.5608044", \
                        "0.01611773, 0.02077887, 0.02529554, 0.03140272, 0.03681252, 0.04675257, 0.05357766, 0.05994826, 0.07122977, 0.09092059, 0.1158611, 0.1370644, 0.1738188, 0.2198041, 0.2584424, 0.3229262, 0.4016306, 0.4679965, 0.5910319", \
                        "0.01386328, 0.01882449, 0.02364215, 0.03028787, 0.03613893, 0.04657567, 0.05386941, 0.06063311, 0.07267153, 0.09384382, 0.1203745, 0.1430752, 0.1821711, 0.2311716, 0.2725984, 0.341549, 0.4259057, 0.4966792, 0.6213758", \
                        "0.009389646, 0.01464828, 0.01984686, 0.02727232, 0.0339491, 0.04554238, 0.0534859, 0.06086394, 0.07446749, 0.09807348, 0.1278355, 0.1531067, 0.1963884, 0.2511092, 0.2972257, 0.3745668, 0.4691273, 0.5486144, 0.682467", \
                        "0.005030228, 0.01065501, 0.01583258, 0.02370274, 0.03099744, 0.04381114, 0.05234857, 0.06023934, 0.07499851, 0.1008407, 0.133477, 0.1611204, 0.2084711, 0.2680972, 0.3183959, 0.4032405, 0.5070377, 0.5943123, 0.7408204", \
                        "0.0006205604, 0.006740759, 0.01201026, 0.01987676, 0.02758852, 0.04136139, 0.05062773, 0.05910768, 0.07459624, 0.102566, 0.1377639, 0.167818, 0.2188131, 0.2828422, 0.3371275, 0.4285961, 0.5408451, 0.6353931, 0.7939661");
                }
                rise_transition ("del_1_19_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01040847, 0.01209054, 0.01378212, 0.01629672, 0.01877666, 0.02376568, 0.02755081, 0.03132266, 0.03883591, 0.05388059, 0.07659106, 0.09923629, 0.1446359, 0.2133017, 0.2818159, 0.4185841, 0.6248916, 0.8312678, 1.244655", \
                        "0.01220957, 0.01355814, 0.0149896, 0.01716843, 0.01938276, 0.02402014, 0.02764985, 0.03137594, 0.03887376, 0.05390684, 0.07658798, 0.09921505, 0.1446285, 0.2132945, 0.2818235, 0.4186326, 0.6248485, 0.8312707, 1.244678", \
                        "0.01540763, 0.01681278, 0.01805646, 0.01989923, 0.02179278, 0.0258334, 0.02905961, 0.03236558, 0.03924655, 0.05386712, 0.07661299, 0.09924152, 0.1446357, 0.2132964, 0.2817786, 0.4186084, 0.6249077, 0.83121, 1.244618", \
                        "0.01809356, 0.01967604, 0.0212115, 0.02330284, 0.0251003, 0.02868501, 0.03157172, 0.03455083, 0.0408234, 0.05445146, 0.07650392, 0.09919756, 0.1446645, 0.2133035, 0.2817743, 0.4185991, 0.6248563, 0.8312575, 1.244685", \
                        "0.02094652, 0.0227471, 0.02445354, 0.02680558, 0.02889479, 0.03268386, 0.03526633, 0.03794658, 0.04361435, 0.05623187, 0.07709823, 0.09908137, 0.1445995, 0.2133307, 0.2817913, 0.4186193, 0.6248583, 0.8311698, 1.244673", \
                        "0.02363527, 0.0256486, 0.02750094, 0.03007759, 0.03240253, 0.03652694, 0.03938716, 0.04192099, 0.04710396, 0.05882695, 0.07858862, 0.09967315, 0.1444745, 0.2133184, 0.2818452, 0.418603, 0.6249022, 0.8312611, 1.244607", \
                        "0.02837807, 0.0307784, 0.0330062, 0.03600825, 0.03872316, 0.0436014, 0.0468434, 0.04982418, 0.0552817, 0.06563127, 0.0834918, 0.1029154, 0.1450772, 0.2131591, 0.2818342, 0.4186658, 0.6249171, 0.831181, 1.244571", \
                        "0.03284244, 0.03569137, 0.03830558, 0.04182233, 0.04500237, 0.05070703, 0.05452376, 0.05796396, 0.06416443, 0.07505199, 0.0912141, 0.109003, 0.1483776, 0.2133861, 0.2816387, 0.4186855, 0.6249476, 0.8312911, 1.244666", \
                        "0.036617, 0.03981398, 0.0427613, 0.04675862, 0.05035945, 0.05688092, 0.06125005, 0.06518973, 0.07219971, 0.08426192, 0.1002035, 0.1167284, 0.1536487, 0.2156476, 0.2816966, 0.4185963, 0.6249878, 0.8312952, 1.244687", \
                        "0.04305604, 0.04692219, 0.05045785, 0.05527525, 0.05953533, 0.06739597, 0.07269519, 0.07759668, 0.0861964, 0.1008161, 0.1190897, 0.1350152, 0.1680529, 0.2247406, 0.2864202, 0.4183854, 0.6249162, 0.8313624, 1.244761", \
                        "0.04952488, 0.05393661, 0.05804708, 0.06357211, 0.06848892, 0.07756287, 0.0838885, 0.08970079, 0.09990095, 0.1170897, 0.1384083, 0.1565731, 0.1884269, 0.2402789, 0.2975304, 0.422207, 0.6246949, 0.8312879, 1.244739", \
                        "0.05575731, 0.06022597, 0.06465786, 0.0708707, 0.07644998, 0.08670564, 0.09367736, 0.1000528, 0.1118257, 0.1317462, 0.1559099, 0.1760123, 0.2107365, 0.2592314, 0.3127617, 0.4308878, 0.625763, 0.8311015, 1.244831", \
                        "0.06166147, 0.06651966, 0.0711049, 0.07749898, 0.0835813, 0.09492821, 0.1026278, 0.1097505, 0.122671, 0.1446868, 0.1713182, 0.1941279, 0.2316726, 0.2800917, 0.3307599, 0.4429904, 0.6306583, 0.8311522, 1.244705", \
                        "0.06758059, 0.07249499, 0.0771744, 0.08383473, 0.09021961, 0.1025329, 0.1109322, 0.1186234, 0.1326644, 0.1563333, 0.1857705, 0.210364, 0.251171, 0.3024797, 0.3506505, 0.4579767, 0.6388342, 0.8338103, 1.244483", \
                        "0.07418785, 0.07902929, 0.08390005, 0.09108421, 0.09769913, 0.1105515, 0.1197794, 0.1280384, 0.1432879, 0.1688837, 0.2012839, 0.2279705, 0.2722766, 0.32733, 0.374988, 0.477451, 0.6513027, 0.840313, 1.244428", \
                        "0.08077386, 0.08568652, 0.09106128, 0.09824206, 0.1052997, 0.1182729, 0.1278763, 0.1370979, 0.1533985, 0.1806132, 0.2152415, 0.2441462, 0.292522, 0.3508267, 0.4009138, 0.4992378, 0.6667334, 0.8499058, 1.245025", \
                        "0.09362601, 0.09876354, 0.1043479, 0.1118049, 0.1190986, 0.1331176, 0.1433036, 0.1531625, 0.1716463, 0.2026758, 0.2413679, 0.2740898, 0.3282304, 0.3943669, 0.4500513, 0.5465263, 0.7034148, 0.8762686, 1.254366", \
                        "0.1059508, 0.1114557, 0.1173684, 0.1249217, 0.1328749, 0.1474697, 0.158143, 0.1684401, 0.1882994, 0.2221826, 0.2648083, 0.3010994, 0.361102, 0.4348624, 0.4949119, 0.5977419, 0.7461351, 0.9103812, 1.272434", \
                        "0.118173, 0.1237553, 0.1295918, 0.1388854, 0.1468126, 0.1617338, 0.1726388, 0.1832206, 0.2037055, 0.2404019, 0.2867159, 0.3254436, 0.3915844, 0.4710772, 0.5368806, 0.6473276, 0.7928027, 0.9494911, 1.297443");
                }
                fall_transition ("del_1_19_19") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.005121762, 0.005926355, 0.006742811, 0.007977698, 0.00923871, 0.01186846, 0.01387394, 0.01588229, 0.01989052, 0.02790102, 0.04000057, 0.0520868, 0.07628404, 0.1128344, 0.1493595, 0.2223615, 0.3324911, 0.4426019, 0.6630419", \
                        "0.007167797, 0.008032474, 0.008852295, 0.009892653, 0.01088722, 0.01304849, 0.01476524, 0.0165148, 0.02014389, 0.02783092, 0.03996594, 0.05209174, 0.07630194, 0.1128524, 0.1493718, 0.2223692, 0.3325022, 0.4426321, 0.6630092", \
                        "0.008916257, 0.009935059, 0.01093642, 0.012276, 0.013455, 0.01570732, 0.01725536, 0.01877394, 0.02191793, 0.02881795, 0.04009086, 0.05187254, 0.07625421, 0.1128558, 0.1493841, 0.2223904, 0.3324956, 0.4426339, 0.6630633", \
                        "0.0105978, 0.0118049, 0.01287808, 0.0144302, 0.01579334, 0.01823446, 0.02004655, 0.02177209, 0.02472458, 0.03089297, 0.04137819, 0.05246365, 0.07600781, 0.1128252, 0.1493973, 0.2224073, 0.332539, 0.4426843, 0.663051", \
                        "0.01251282, 0.01386414, 0.01509122, 0.01676881, 0.01833235, 0.02104772, 0.02295741, 0.02484379, 0.02830058, 0.03415967, 0.04380017, 0.05420188, 0.07650224, 0.1126086, 0.1493413, 0.222418, 0.332548, 0.4427041, 0.6631118", \
                        "0.01436874, 0.01586592, 0.01722092, 0.01907396, 0.02076677, 0.02377035, 0.02580132, 0.02779328, 0.03154813, 0.03791819, 0.04689697, 0.05672191, 0.0778765, 0.1127051, 0.1491747, 0.2224005, 0.3325469, 0.442696, 0.6631309", \
                        "0.01794707, 0.01971034, 0.02128195, 0.02346044, 0.02543317, 0.02890197, 0.03129011, 0.03352742, 0.03771171, 0.0450367, 0.05440528, 0.06327656, 0.08250618, 0.1147778, 0.1495804, 0.2222247, 0.3325561, 0.4427272, 0.6631709", \
                        "0.02183375, 0.02390354, 0.02573745, 0.02820803, 0.03048328, 0.03446292, 0.0371461, 0.03969965, 0.04443424, 0.05261386, 0.06306594, 0.07237722, 0.08999913, 0.1195692, 0.1521875, 0.2222465, 0.3324402, 0.4427449, 0.6631969", \
                        "0.02548222, 0.0278154, 0.02984659, 0.0326913, 0.03523853, 0.03967471, 0.04267142, 0.045503, 0.05070086, 0.05971058, 0.07117367, 0.08123248, 0.09896775, 0.1263244, 0.1568419, 0.2239879, 0.3322248, 0.4426281, 0.6632189", \
                        "0.03206174, 0.03487428, 0.03733984, 0.04074615, 0.04378709, 0.04928351, 0.05281554, 0.05615144, 0.06229116, 0.07275838, 0.08599768, 0.09757, 0.117529, 0.1434963, 0.1706275, 0.2316183, 0.3342443, 0.4422858, 0.6631159", \
                        "0.03866934, 0.04197681, 0.04503892, 0.04905149, 0.0526487, 0.05893884, 0.06324368, 0.06718522, 0.07423011, 0.08642535, 0.1014854, 0.1146158, 0.1370338, 0.1655843, 0.191022, 0.2462215, 0.341585, 0.4451631, 0.6628124", \
                        "0.04530957, 0.04873346, 0.05192673, 0.05666393, 0.06090773, 0.06796343, 0.07266945, 0.07708085, 0.08517324, 0.09878646, 0.1157246, 0.1302913, 0.1549422, 0.1862162, 0.2135106, 0.2650723, 0.3537916, 0.4522435, 0.6630913", \
                        "0.05162246, 0.05537116, 0.05880262, 0.06380417, 0.06857333, 0.07646425, 0.08163466, 0.08648732, 0.09525725, 0.1102985, 0.1290456, 0.1448373, 0.1717611, 0.2054388, 0.2347799, 0.2863658, 0.3695594, 0.4630501, 0.6670467", \
                        "0.0577398, 0.06174656, 0.06550631, 0.07080463, 0.0758605, 0.08465815, 0.09033834, 0.09547602, 0.1048788, 0.1211198, 0.1413919, 0.1585873, 0.1876274, 0.223581, 0.2550235, 0.309159, 0.3880962, 0.4770721, 0.6742461", \
                        "0.06476719, 0.06892151, 0.07291923, 0.0788143, 0.0841208, 0.0935974, 0.1000651, 0.1055034, 0.1156468, 0.1329798, 0.1548663, 0.1736272, 0.204718, 0.2434299, 0.2769762, 0.3346095, 0.4117155, 0.4960748, 0.6857538", \
                        "0.07184813, 0.07601833, 0.08025359, 0.08644851, 0.09218609, 0.1020546, 0.1089126, 0.1151896, 0.1262032, 0.1442916, 0.1678532, 0.1877179, 0.221111, 0.2624776, 0.2978108, 0.358957, 0.4371466, 0.5175785, 0.7000899", \
                        "0.08632899, 0.0904281, 0.0946899, 0.1015219, 0.1079676, 0.1188957, 0.1259596, 0.1331524, 0.1460525, 0.1662643, 0.1921042, 0.2144679, 0.251893, 0.297816, 0.3372145, 0.4044582, 0.4896114, 0.5657923, 0.735412", \
                        "0.1002772, 0.1051526, 0.1093736, 0.1163608, 0.1232563, 0.1352344, 0.1430415, 0.1503374, 0.1641662, 0.1873172, 0.2151653, 0.2395539, 0.2801789, 0.3306378, 0.373824, 0.4466258, 0.5388543, 0.618382, 0.7776083", \
                        "0.1133828, 0.1194279, 0.1243025, 0.1313422, 0.138515, 0.1510931, 0.1595247, 0.16737, 0.1818462, 0.2071506, 0.2372367, 0.2629701, 0.3070071, 0.3615233, 0.4078947, 0.4863387, 0.5853417, 0.6697231, 0.8247251");
                }
            }
        }
    }
}
