library ("pulse_margin_hdll__tt_125C_1v80") {
    /* Written by pulse-margin (commit f800c8f, plan ci) from its own ngspice runs and the ekv2 model. */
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
    default_max_transition : 3.45;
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
    lu_table_template ("del_1_20_20") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.2149282;
        leakage_power () {
            when : "!A";
            value : 0.08753191;
        }
        leakage_power () {
            when : "A";
            value : 0.3423244;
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
            capacitance : 0.009370083;
            rise_capacitance : 0.009370222;
            fall_capacitance : 0.009369944;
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
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.2514055, 0.377665");
                    values ("0.01288216, 0.01389015, 0.01503253, 0.01653255, 0.01804447, 0.01954007, 0.02102022, 0.02548476, 0.02967541, 0.0336874, 0.03754477, 0.04991875, 0.06181942, 0.07332503, 0.08448156, 0.1205301, 0.1559414, 0.2249386, 0.4370442, 0.6470748", \
                        "0.01656519, 0.01766814, 0.0185313, 0.02019433, 0.02163034, 0.02299138, 0.02442084, 0.0288784, 0.03305664, 0.03702264, 0.04081545, 0.05333007, 0.06537163, 0.0769998, 0.08829991, 0.1243007, 0.1595583, 0.2287641, 0.4416595, 0.6516248", \
                        "0.02059051, 0.0218774, 0.0231928, 0.02483949, 0.02640348, 0.02787925, 0.02925354, 0.0332448, 0.0374707, 0.04138488, 0.04514691, 0.05761115, 0.06959306, 0.08119694, 0.09247943, 0.1286451, 0.1642094, 0.2334088, 0.4460332, 0.6567933", \
                        "0.02351854, 0.02506995, 0.02666392, 0.02864786, 0.03052613, 0.03229389, 0.03395657, 0.03830556, 0.04221164, 0.04612583, 0.04991101, 0.06210185, 0.07408463, 0.08569118, 0.09697914, 0.1329793, 0.1684632, 0.2381792, 0.4505555, 0.6610971", \
                        "0.0281795, 0.03028306, 0.0322969, 0.03508381, 0.03749662, 0.03980583, 0.04202095, 0.04790208, 0.05288664, 0.05725281, 0.06115527, 0.0731327, 0.08483485, 0.09640779, 0.1077434, 0.1435596, 0.1788738, 0.2483433, 0.4615682, 0.6717645", \
                        "0.03194572, 0.03438716, 0.03682556, 0.03999419, 0.04298261, 0.04571509, 0.04816217, 0.05535137, 0.06125391, 0.06652525, 0.0712761, 0.0843092, 0.09597879, 0.1074187, 0.1187142, 0.1544341, 0.1896911, 0.2590114, 0.4720588, 0.682851", \
                        "0.03564175, 0.03843771, 0.04124972, 0.04491443, 0.04832083, 0.0514819, 0.05444285, 0.0625162, 0.06956053, 0.07559861, 0.08083924, 0.09628543, 0.108808, 0.1202306, 0.1314632, 0.1670631, 0.2023, 0.271608, 0.4840657, 0.695305", \
                        "0.03882345, 0.04196077, 0.04506644, 0.04918044, 0.05298647, 0.05652098, 0.05983693, 0.06897457, 0.07675221, 0.0836859, 0.08971589, 0.1067203, 0.1208731, 0.1330298, 0.1442418, 0.1798119, 0.2149416, 0.2843702, 0.4964116, 0.7072498", \
                        "0.04446401, 0.04815055, 0.05153495, 0.05647425, 0.06089919, 0.06493738, 0.06881345, 0.0797612, 0.08908482, 0.09739788, 0.1047978, 0.1249246, 0.1416686, 0.1560797, 0.1691092, 0.2053809, 0.2404548, 0.3096634, 0.5215797, 0.7318829", \
                        "0.05071338, 0.05464108, 0.05859826, 0.06383466, 0.068783, 0.07356598, 0.07770844, 0.09020573, 0.1010207, 0.1104971, 0.119273, 0.142921, 0.1623794, 0.1791867, 0.1941729, 0.2347966, 0.2699322, 0.3390231, 0.5510747, 0.7608996", \
                        "0.0561022, 0.0604746, 0.06482559, 0.07061136, 0.07602092, 0.08114659, 0.0859872, 0.09942523, 0.1114395, 0.1219263, 0.1314835, 0.1581817, 0.1804367, 0.1995497, 0.216432, 0.2615814, 0.2994593, 0.3685768, 0.5804422, 0.7903224", \
                        "0.06522163, 0.07057854, 0.07530427, 0.08259977, 0.08866273, 0.09449048, 0.100118, 0.1157385, 0.1292952, 0.141965, 0.1531624, 0.1843289, 0.2106597, 0.2336072, 0.2546182, 0.3088045, 0.3534652, 0.4275764, 0.6389711, 0.8494819", \
                        "0.0760766, 0.08147805, 0.08703119, 0.09472463, 0.1018541, 0.1084474, 0.1142265, 0.1320106, 0.1474529, 0.1613339, 0.174372, 0.2100316, 0.2402273, 0.2668335, 0.2907277, 0.3550496, 0.4072913, 0.4924066, 0.707067, 0.916783", \
                        "0.08590055, 0.09173401, 0.09760175, 0.1059619, 0.114113, 0.1213546, 0.1279461, 0.1466412, 0.1636305, 0.1788222, 0.1929307, 0.2324678, 0.2659854, 0.2957964, 0.3222388, 0.3947759, 0.4542672, 0.5513714, 0.7755145, 0.9848225", \
                        "0.09540472, 0.1015124, 0.1078404, 0.1165595, 0.1251528, 0.1332009, 0.1405096, 0.1606257, 0.1787047, 0.1950767, 0.2101464, 0.2525769, 0.2893222, 0.3216363, 0.3510951, 0.4294805, 0.4960818, 0.6033594, 0.8433912, 1.052938", \
                        "0.1041626, 0.1108744, 0.1172608, 0.126616, 0.1356765, 0.1442112, 0.1523172, 0.1736751, 0.1928087, 0.2104117, 0.226379, 0.271938, 0.3108909, 0.3454956, 0.377076, 0.4617324, 0.5338628, 0.6514354, 0.9106517, 1.121432", \
                        "0.1233035, 0.1313651, 0.1382806, 0.1492494, 0.1584804, 0.1676787, 0.1768221, 0.2013434, 0.2233713, 0.2424241, 0.2609119, 0.3110211, 0.3555159, 0.3946585, 0.4305258, 0.5275724, 0.6096686, 0.7475621, 1.05206, 1.277823", \
                        "0.1424685, 0.1510403, 0.1594278, 0.1709074, 0.1815762, 0.1908574, 0.1998891, 0.2262172, 0.2500667, 0.2720924, 0.2918915, 0.346988, 0.394904, 0.4388117, 0.4782451, 0.5851326, 0.6766114, 0.8292561, 1.175512, 1.428613", \
                        "0.1603172, 0.1697267, 0.1789211, 0.1916594, 0.2023038, 0.2133297, 0.223444, 0.2498686, 0.2750283, 0.2987821, 0.3210655, 0.37993, 0.4316399, 0.4779881, 0.5218522, 0.637696, 0.7361981, 0.9045518, 1.286934, 1.568134", \
                        "0.1777047, 0.1875242, 0.197287, 0.2101941, 0.2222224, 0.2342759, 0.2456916, 0.2725143, 0.2999857, 0.3248614, 0.3470749, 0.4108868, 0.4660387, 0.515869, 0.561103, 0.685811, 0.7916086, 0.9725443, 1.387466, 1.693904");
                }
                cell_fall ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.2514055, 0.377665");
                    values ("0.009903653, 0.01042401, 0.01107486, 0.01199717, 0.0128711, 0.01369844, 0.01448617, 0.01715333, 0.01959555, 0.02185437, 0.02395668, 0.03142284, 0.03842281, 0.04512634, 0.05149733, 0.07254212, 0.09316443, 0.1334451, 0.2576321, 0.3799827", \
                        "0.01278875, 0.01351302, 0.01432413, 0.01533079, 0.01630909, 0.01724182, 0.01813096, 0.02051669, 0.02300246, 0.02526845, 0.02736776, 0.03469937, 0.04166439, 0.0483461, 0.05478318, 0.07601488, 0.09682682, 0.1369791, 0.2612214, 0.3841753", \
                        "0.01492633, 0.01587377, 0.01693467, 0.01823632, 0.01949141, 0.0206825, 0.02180754, 0.02483896, 0.0274027, 0.02964518, 0.03179248, 0.03889767, 0.04583195, 0.05250487, 0.0589262, 0.07995217, 0.1006091, 0.1410463, 0.2653435, 0.3879675", \
                        "0.01617626, 0.01741024, 0.01849666, 0.02026109, 0.02166715, 0.02301104, 0.02435379, 0.028034, 0.03111349, 0.0337874, 0.03616066, 0.04331491, 0.05012117, 0.05676429, 0.06323456, 0.08415462, 0.1047018, 0.1449692, 0.2697309, 0.3921175", \
                        "0.01872766, 0.02018794, 0.02172963, 0.0236831, 0.02552389, 0.02726224, 0.02886532, 0.03330593, 0.03742002, 0.04070161, 0.0437852, 0.05287945, 0.06022742, 0.06677307, 0.0731623, 0.09405255, 0.1145924, 0.1546134, 0.2788273, 0.4022248", \
                        "0.0200566, 0.02181209, 0.02367636, 0.02603628, 0.02825947, 0.0303389, 0.03229174, 0.03763501, 0.04220269, 0.04632122, 0.04985156, 0.06028938, 0.06905178, 0.07657909, 0.08316419, 0.1039822, 0.1244411, 0.1646173, 0.2882605, 0.4111205", \
                        "0.02089191, 0.02301328, 0.02493776, 0.02794035, 0.03044465, 0.03276931, 0.03505102, 0.04136566, 0.0467276, 0.05144911, 0.05569951, 0.06746091, 0.07745676, 0.08601319, 0.09375942, 0.1154976, 0.1358884, 0.1759417, 0.2995063, 0.4219423", \
                        "0.0216815, 0.02391545, 0.02621593, 0.02921016, 0.03218692, 0.03477392, 0.03704999, 0.04431669, 0.05025118, 0.05559551, 0.06040073, 0.07375401, 0.0847404, 0.09437918, 0.1026398, 0.1268706, 0.1473923, 0.1873273, 0.3109755, 0.4330835", \
                        "0.0223598, 0.02501421, 0.02770782, 0.03130038, 0.03464447, 0.03772989, 0.0406218, 0.0486822, 0.05589224, 0.06202612, 0.06756534, 0.08371454, 0.09702206, 0.1084665, 0.1186436, 0.1462631, 0.1699215, 0.2102736, 0.3338773, 0.4558952", \
                        "0.0219101, 0.02519866, 0.0282641, 0.03258565, 0.03630222, 0.03990319, 0.04326589, 0.05263395, 0.06068824, 0.06789315, 0.07429475, 0.09255096, 0.1079496, 0.1214364, 0.1333692, 0.1654783, 0.192043, 0.2367807, 0.3600571, 0.4825169", \
                        "0.02156307, 0.02492904, 0.02834371, 0.03302139, 0.037412, 0.04122499, 0.04479409, 0.05545086, 0.06441636, 0.07244383, 0.07968935, 0.09975435, 0.1169516, 0.1318782, 0.1454427, 0.181758, 0.2116369, 0.26095, 0.3864411, 0.5085616", \
                        "0.01950398, 0.02363354, 0.02760886, 0.03288368, 0.03782822, 0.04258892, 0.04692393, 0.05886637, 0.06958464, 0.07890253, 0.08745278, 0.111372, 0.131334, 0.1490046, 0.1646625, 0.2080897, 0.2440672, 0.3028362, 0.4395107, 0.5611618", \
                        "0.01538564, 0.0202303, 0.02503421, 0.03134514, 0.03699143, 0.04217044, 0.04724342, 0.06123357, 0.07309733, 0.0839497, 0.09362965, 0.1210041, 0.1441288, 0.1643611, 0.1827041, 0.2316474, 0.2737037, 0.3425254, 0.4984648, 0.6222635", \
                        "0.01093327, 0.01612844, 0.02106076, 0.02840386, 0.0347789, 0.04066876, 0.04609507, 0.0618351, 0.07526005, 0.08714272, 0.09798047, 0.1279642, 0.1538913, 0.1765559, 0.1969191, 0.2518199, 0.2978116, 0.3755897, 0.5501961, 0.6835431", \
                        "0.006741732, 0.01196197, 0.0171839, 0.02450869, 0.03179649, 0.03817236, 0.04397135, 0.0612002, 0.07595496, 0.08916319, 0.1009586, 0.133587, 0.1615906, 0.1863088, 0.2087236, 0.2689314, 0.3191872, 0.4039347, 0.5969065, 0.7415466", \
                        "0.002094172, 0.007760652, 0.01317023, 0.02067205, 0.02796965, 0.0351123, 0.04143522, 0.05998406, 0.07563697, 0.08995016, 0.102846, 0.1378927, 0.1679596, 0.1945463, 0.2184641, 0.283431, 0.338044, 0.4283954, 0.638602, 0.7942544", \
                        "-0.01025639, -0.004213842, 0.002473767, 0.01111763, 0.01888046, 0.0262967, 0.03365045, 0.0547707, 0.07305931, 0.08891942, 0.1034986, 0.1443395, 0.1784714, 0.2089477, 0.2364259, 0.3106607, 0.3733821, 0.478237, 0.7202841, 0.90252", \
                        "-0.0247859, -0.01651756, -0.00962559, -0.00002723125, 0.008733251, 0.01683517, 0.02433279, 0.04751546, 0.06784961, 0.0859014, 0.101789, 0.1468746, 0.1852126, 0.2186905, 0.249348, 0.3316172, 0.4014822, 0.5187251, 0.7879763, 0.9937294", \
                        "-0.03816199, -0.03101786, -0.02266987, -0.01145514, -0.002245553, 0.006550425, 0.01456133, 0.03883226, 0.06100826, 0.08081037, 0.09858746, 0.1465943, 0.1889305, 0.2255591, 0.2586221, 0.3483314, 0.4243192, 0.5522405, 0.8453311, 1.072656", \
                        "-0.05258549, -0.04417756, -0.03557078, -0.02418731, -0.01455257, -0.004553722, 0.004111589, 0.02937502, 0.0526409, 0.0739936, 0.09369386, 0.1450647, 0.1898367, 0.2300317, 0.2655347, 0.3618958, 0.4433476, 0.581291, 0.8980689, 1.142324");
                }
                rise_transition ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.2514055, 0.377665");
                    values ("0.01018722, 0.01183151, 0.01353924, 0.01612803, 0.01867472, 0.02118283, 0.02365372, 0.03141332, 0.03897975, 0.04645287, 0.05390368, 0.07677178, 0.09948806, 0.122067, 0.1445237, 0.2132943, 0.2818698, 0.418261, 0.8313002, 1.243578", \
                        "0.01100126, 0.0125139, 0.01388639, 0.01636712, 0.01876306, 0.02112762, 0.0235131, 0.0311831, 0.03883322, 0.04635327, 0.05376633, 0.07669383, 0.09944653, 0.1220677, 0.1445834, 0.213304, 0.2817372, 0.4182244, 0.8318299, 1.244071", \
                        "0.01469405, 0.01611359, 0.01738038, 0.01919644, 0.02116815, 0.02324548, 0.02541482, 0.03204161, 0.03914236, 0.04645421, 0.05384156, 0.07670836, 0.09940246, 0.1219734, 0.1444393, 0.2132302, 0.2818166, 0.418248, 0.8315236, 1.24445", \
                        "0.017787, 0.01939068, 0.02095949, 0.02296905, 0.02480194, 0.02661675, 0.02853374, 0.0344445, 0.04081634, 0.0475394, 0.05450199, 0.07672472, 0.0994797, 0.1220229, 0.1444487, 0.2131217, 0.2816234, 0.4183742, 0.8315095, 1.244213", \
                        "0.02364388, 0.02564759, 0.0275313, 0.03016204, 0.03242525, 0.03461267, 0.03672542, 0.04218181, 0.04749341, 0.05316715, 0.05914091, 0.07898592, 0.1000999, 0.122044, 0.144639, 0.2131962, 0.2815852, 0.4180106, 0.831731, 1.244031", \
                        "0.02838424, 0.03075574, 0.03302233, 0.03608533, 0.03887809, 0.04141663, 0.04367355, 0.05026456, 0.05570651, 0.06073753, 0.0660426, 0.08410593, 0.1034943, 0.1239184, 0.1450898, 0.213355, 0.2817586, 0.4180086, 0.8314663, 1.244355", \
                        "0.0326385, 0.03544947, 0.03813056, 0.04179001, 0.04509478, 0.04811519, 0.05086894, 0.05825841, 0.06474908, 0.07023644, 0.07513859, 0.09188885, 0.1097753, 0.1286995, 0.1484722, 0.2133898, 0.2817962, 0.4181559, 0.8312103, 1.244345", \
                        "0.03616484, 0.03927936, 0.04233233, 0.04652176, 0.0503081, 0.0537747, 0.05696869, 0.06547379, 0.07266804, 0.07902358, 0.08458378, 0.1008261, 0.1174961, 0.1352625, 0.1538842, 0.2156207, 0.2816257, 0.418466, 0.8310992, 1.243855", \
                        "0.04222372, 0.04606144, 0.04934014, 0.05470316, 0.05918229, 0.06318941, 0.06718108, 0.07765719, 0.08661163, 0.09429423, 0.1012733, 0.1198089, 0.1357692, 0.1514137, 0.1683456, 0.2249587, 0.2862439, 0.4178223, 0.8313314, 1.24352", \
                        "0.04904832, 0.05337051, 0.05736846, 0.06294677, 0.06822117, 0.07285204, 0.07723311, 0.08954034, 0.0997924, 0.1091172, 0.1172973, 0.139313, 0.1576924, 0.1738156, 0.1887023, 0.2406118, 0.2976373, 0.4213345, 0.831916, 1.243592", \
                        "0.05584211, 0.06014667, 0.06443945, 0.07073644, 0.07643316, 0.08162067, 0.08649697, 0.0996312, 0.1116658, 0.1219911, 0.1313188, 0.1565405, 0.1773013, 0.1954797, 0.2118669, 0.2595067, 0.3130083, 0.4300956, 0.8315694, 1.244148", \
                        "0.06822751, 0.07334453, 0.07826627, 0.08451263, 0.09116318, 0.09744955, 0.1031883, 0.1186595, 0.132484, 0.1445032, 0.15591, 0.1857545, 0.2110999, 0.2336264, 0.2528388, 0.3039089, 0.3510692, 0.4577009, 0.8328903, 1.244522", \
                        "0.0808898, 0.08677134, 0.09200583, 0.09955333, 0.1068863, 0.113199, 0.1199025, 0.1378961, 0.153388, 0.1677385, 0.1805121, 0.2148814, 0.2443098, 0.2696351, 0.2934483, 0.3530361, 0.402835, 0.4991632, 0.848741, 1.243263", \
                        "0.09425612, 0.09997786, 0.1055613, 0.1139817, 0.1209983, 0.1284138, 0.135337, 0.1548316, 0.1725556, 0.1880973, 0.2026993, 0.2410657, 0.2740701, 0.3028421, 0.3287222, 0.3962805, 0.4527242, 0.5478119, 0.8753702, 1.251732", \
                        "0.1064558, 0.1128336, 0.1181485, 0.1273853, 0.1352676, 0.1428208, 0.1505008, 0.1705662, 0.1896392, 0.2071033, 0.2225808, 0.265016, 0.3010447, 0.3329979, 0.3613631, 0.4355585, 0.4975615, 0.6005507, 0.9101313, 1.269795", \
                        "0.1180255, 0.1252358, 0.1316961, 0.1409124, 0.1487484, 0.1567623, 0.1643815, 0.1865594, 0.2058231, 0.2243897, 0.2415587, 0.2861338, 0.3254428, 0.3605933, 0.3917392, 0.4711777, 0.5385791, 0.6506856, 0.949868, 1.295118", \
                        "0.1458786, 0.1536443, 0.1616402, 0.1699759, 0.1803673, 0.1880677, 0.1954771, 0.2201225, 0.2411707, 0.2617178, 0.2801784, 0.3323541, 0.3763232, 0.416638, 0.4533524, 0.5470715, 0.6241659, 0.7543852, 1.055632, 1.373349", \
                        "0.1718477, 0.1809845, 0.1883061, 0.1973041, 0.207056, 0.2182458, 0.2269731, 0.2516932, 0.2759245, 0.2970486, 0.3169467, 0.3734919, 0.4230543, 0.4664222, 0.5069395, 0.6136203, 0.7014573, 0.8461073, 1.173997, 1.469335", \
                        "0.198684, 0.2066902, 0.2144858, 0.2231676, 0.2372537, 0.2461992, 0.2554207, 0.2818885, 0.3081648, 0.331241, 0.3518407, 0.4117741, 0.4658528, 0.5142573, 0.5564902, 0.6726507, 0.771639, 0.9300506, 1.29009, 1.577978", \
                        "0.2243804, 0.232042, 0.2404046, 0.2520769, 0.2650044, 0.2747417, 0.2833328, 0.3141352, 0.3362149, 0.3612949, 0.387103, 0.448747, 0.505515, 0.5571264, 0.6048556, 0.7272906, 0.8349729, 1.009106, 1.397718, 1.695551");
                }
                fall_transition ("del_1_20_20") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.374419, 0.466527, 0.650743, 0.8630572, 1.075371, 1.287686, 1.5, 1.9875, 2.475, 2.9625, 3.45");
                    index_2 ("0.0005, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.006850525, 0.00914755, 0.01144458, 0.0137416, 0.02067355, 0.0276055, 0.03453745, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.2514055, 0.377665");
                    values ("0.004614088, 0.00545571, 0.006291162, 0.007617228, 0.008931678, 0.01024674, 0.0115913, 0.01572212, 0.01979312, 0.02382021, 0.02781259, 0.03999394, 0.05211638, 0.0642125, 0.07624902, 0.1127721, 0.1492811, 0.2222541, 0.4425297, 0.6625702", \
                        "0.006695933, 0.007606967, 0.008448126, 0.009525503, 0.01057859, 0.01168244, 0.01282999, 0.016313, 0.02003214, 0.02390537, 0.02783637, 0.03992962, 0.05204491, 0.06413026, 0.07618589, 0.1127607, 0.14934, 0.2222245, 0.4425507, 0.6629771", \
                        "0.008796526, 0.009856963, 0.01086546, 0.01217761, 0.0134327, 0.01462779, 0.01577876, 0.0188419, 0.0220467, 0.02543389, 0.02898395, 0.04026544, 0.05204916, 0.06418172, 0.07623693, 0.1127102, 0.1491971, 0.2222029, 0.4425295, 0.6627214", \
                        "0.01062606, 0.01184121, 0.01288711, 0.01448448, 0.01580723, 0.01709139, 0.01838693, 0.02187963, 0.02496113, 0.02803898, 0.03124929, 0.04162799, 0.05272884, 0.06429674, 0.07628838, 0.1127839, 0.1492133, 0.2220853, 0.4426904, 0.6626643", \
                        "0.0146087, 0.01613281, 0.01746883, 0.01936671, 0.0210556, 0.02260419, 0.02401958, 0.0280344, 0.03183747, 0.03498812, 0.0381429, 0.04743028, 0.05713887, 0.06741389, 0.07816596, 0.1129201, 0.1493997, 0.2221494, 0.442363, 0.6630573", \
                        "0.01817962, 0.01996743, 0.02153353, 0.02380377, 0.02580903, 0.02762008, 0.02929838, 0.03398813, 0.03810173, 0.04188544, 0.04526212, 0.05484906, 0.06377367, 0.07315268, 0.08294545, 0.1151524, 0.1496977, 0.2224155, 0.4422801, 0.6625483", \
                        "0.02196591, 0.02406494, 0.02580928, 0.02846819, 0.03077637, 0.03286633, 0.03482094, 0.04017326, 0.04489322, 0.04914604, 0.05306348, 0.0633605, 0.07272611, 0.08131831, 0.09044161, 0.1202529, 0.1526403, 0.2222452, 0.4423815, 0.6623563", \
                        "0.02571582, 0.02801144, 0.02995428, 0.03280622, 0.03542812, 0.0377663, 0.03989422, 0.04589604, 0.05110187, 0.0558557, 0.06020858, 0.07156785, 0.08150641, 0.09070651, 0.09897267, 0.127123, 0.1576433, 0.2240475, 0.4426421, 0.6623928", \
                        "0.03239408, 0.03526408, 0.03763815, 0.04095627, 0.04392924, 0.04673056, 0.04937088, 0.05628028, 0.06245772, 0.06802273, 0.07309147, 0.08639952, 0.09792723, 0.108383, 0.1180027, 0.1438599, 0.1716515, 0.2325488, 0.4425789, 0.6628054", \
                        "0.03948428, 0.04262005, 0.04555929, 0.04951095, 0.05300271, 0.05619321, 0.05918133, 0.06721397, 0.07426962, 0.08066003, 0.08660076, 0.1016823, 0.1148806, 0.1267305, 0.1376729, 0.1660905, 0.1916241, 0.2477058, 0.4448487, 0.6633588", \
                        "0.04611809, 0.04959778, 0.05260316, 0.05734433, 0.06134172, 0.06494459, 0.06837534, 0.07729196, 0.08519483, 0.09235329, 0.09892469, 0.1157426, 0.1303322, 0.1434919, 0.1555745, 0.186912, 0.2141511, 0.2663735, 0.452453, 0.6629432", \
                        "0.05851723, 0.06293205, 0.06657474, 0.07163072, 0.07645702, 0.08074999, 0.08493341, 0.0959858, 0.1053425, 0.1135181, 0.1214693, 0.1412247, 0.1585685, 0.1738399, 0.1878845, 0.2242925, 0.2558739, 0.3104752, 0.4780902, 0.6734041", \
                        "0.07328185, 0.07813172, 0.08197867, 0.08770307, 0.09292019, 0.09793393, 0.1022979, 0.1153983, 0.1265902, 0.1363278, 0.1451173, 0.1677469, 0.1874499, 0.2054007, 0.2214221, 0.2628985, 0.2986009, 0.3604314, 0.5188546, 0.6992775", \
                        "0.08808317, 0.09281931, 0.09745258, 0.1032849, 0.1094285, 0.1147357, 0.1196917, 0.133125, 0.1461829, 0.1573227, 0.1674312, 0.1922548, 0.2141292, 0.2338566, 0.2521814, 0.2981694, 0.337694, 0.4058331, 0.5669205, 0.7351853", \
                        "0.1023464, 0.10749, 0.1120207, 0.1187614, 0.1243883, 0.1308258, 0.1371272, 0.150425, 0.1643493, 0.1769454, 0.1882989, 0.215777, 0.2394491, 0.2606782, 0.2804061, 0.33107, 0.3741583, 0.4477865, 0.6196098, 0.7778161", \
                        "0.115621, 0.1216704, 0.1266841, 0.1326279, 0.1397676, 0.1456571, 0.1524671, 0.1672919, 0.1818913, 0.1953914, 0.208004, 0.2380575, 0.2633013, 0.2864814, 0.3073161, 0.3623167, 0.4084635, 0.4873598, 0.6711245, 0.8250683", \
                        "0.143932, 0.150684, 0.1578246, 0.1658553, 0.1717229, 0.1790913, 0.1857282, 0.2048219, 0.2203622, 0.2353215, 0.2503584, 0.2854886, 0.3153704, 0.341483, 0.3656767, 0.427392, 0.4815527, 0.5717198, 0.779896, 0.9452917", \
                        "0.1700225, 0.1782995, 0.1855222, 0.1961144, 0.2038755, 0.2117255, 0.2183383, 0.2387369, 0.2574077, 0.2735145, 0.2890462, 0.3286269, 0.3628307, 0.3929152, 0.4197545, 0.4884852, 0.5471464, 0.6487053, 0.8784657, 1.060864", \
                        "0.1962473, 0.204754, 0.2125695, 0.2249218, 0.2345291, 0.2424943, 0.2503462, 0.2715117, 0.2914923, 0.3098274, 0.326664, 0.3693859, 0.4068654, 0.4404995, 0.4706548, 0.5458913, 0.6099945, 0.7207446, 0.9703387, 1.168015", \
                        "0.2217938, 0.2316013, 0.2401373, 0.2523792, 0.2634126, 0.2731145, 0.2810004, 0.3041924, 0.3260775, 0.3452565, 0.3619686, 0.4078323, 0.4486513, 0.4852809, 0.5183863, 0.600229, 0.6701755, 0.7869947, 1.057635, 1.26829");
                }
            }
        }
    }
}
