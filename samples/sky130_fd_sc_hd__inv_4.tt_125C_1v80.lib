library ("pulse_margin_hd__tt_125C_1v80") {
    /* Written by pulse-margin (commit 3d18c3b, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_21_25") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25");
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        area : 6.256;
        cell_leakage_power : 0.2912426;
        leakage_power () {
            when : "!A";
            value : 0.1879142;
        }
        leakage_power () {
            when : "A";
            value : 0.394571;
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
            capacitance : 0.008573972;
            rise_capacitance : 0.008574056;
            fall_capacitance : 0.008573889;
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
                cell_rise ("del_1_21_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002061398, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01302869, 0.01403666, 0.01517661, 0.01598599, 0.01680913, 0.0176447, 0.01848259, 0.02016677, 0.02185013, 0.02453746, 0.02717322, 0.02975568, 0.03228104, 0.03724583, 0.04201838, 0.05014979, 0.05815853, 0.07383824, 0.1040707, 0.1547643, 0.2045094, 0.3024056, 0.4627426, 0.6224048, 0.9403448", \
                        "0.01775825, 0.01889219, 0.02001398, 0.02092683, 0.02180385, 0.02261026, 0.02337096, 0.02491047, 0.02650412, 0.02916896, 0.03176032, 0.03430535, 0.03680759, 0.0416927, 0.04644378, 0.05462531, 0.06268995, 0.07851798, 0.1090459, 0.1594033, 0.2092325, 0.3076508, 0.468656, 0.6282899, 0.9461849", \
                        "0.02161276, 0.02314876, 0.02467608, 0.02579153, 0.02686227, 0.02789295, 0.02888285, 0.03075013, 0.03248456, 0.03510366, 0.03754572, 0.04010665, 0.04259527, 0.04739553, 0.05212821, 0.06024543, 0.06824093, 0.08394869, 0.1144234, 0.1653133, 0.2151117, 0.3133106, 0.4742331, 0.6347186, 0.9529412", \
                        "0.02445332, 0.02634545, 0.02820366, 0.02954765, 0.03084502, 0.03209261, 0.03328253, 0.03552692, 0.03761101, 0.04075251, 0.04361595, 0.04625772, 0.04871216, 0.05350285, 0.05817563, 0.06612124, 0.07409288, 0.08973965, 0.1201263, 0.1707315, 0.220926, 0.319329, 0.4799378, 0.6401352, 0.9595837", \
                        "0.02700109, 0.02925563, 0.03144578, 0.03305682, 0.0345511, 0.03600804, 0.03738434, 0.0400418, 0.04247472, 0.04613577, 0.04948288, 0.05258643, 0.05544887, 0.0606608, 0.06538665, 0.07324227, 0.08102767, 0.09661375, 0.1269464, 0.1773091, 0.2273096, 0.3263338, 0.486811, 0.646775, 0.9657895", \
                        "0.02923777, 0.03184718, 0.03411549, 0.03603224, 0.03776432, 0.03939187, 0.0408837, 0.04380375, 0.04659138, 0.05073293, 0.05450939, 0.05797686, 0.06121535, 0.06714023, 0.07241707, 0.08045084, 0.08822132, 0.1035831, 0.1338972, 0.184098, 0.2339286, 0.3327025, 0.4938702, 0.6536356, 0.9723067", \
                        "0.03392112, 0.03677519, 0.03949078, 0.04149372, 0.04340193, 0.04526005, 0.04706112, 0.05053029, 0.05358746, 0.05842412, 0.0630427, 0.06712524, 0.07091208, 0.07799239, 0.08435017, 0.09401401, 0.1025279, 0.117893, 0.1480191, 0.1980392, 0.2476198, 0.3459874, 0.5073432, 0.6677866, 0.9859356", \
                        "0.03842791, 0.04168192, 0.0448036, 0.04704834, 0.04922965, 0.05137097, 0.0533942, 0.05719555, 0.06087259, 0.06629175, 0.07127365, 0.07597597, 0.08056318, 0.08847342, 0.09578058, 0.107009, 0.1170871, 0.1343796, 0.1645066, 0.2142776, 0.2638135, 0.3618423, 0.5225458, 0.683295, 1.002169", \
                        "0.04226377, 0.04596081, 0.0494487, 0.05187881, 0.05428618, 0.0566434, 0.05894684, 0.06312885, 0.06717157, 0.07321624, 0.07883148, 0.08404884, 0.08886878, 0.09799391, 0.1059222, 0.1183176, 0.1294683, 0.1491939, 0.1810315, 0.2306475, 0.2800913, 0.3780031, 0.5381632, 0.6984907, 1.018705", \
                        "0.0457037, 0.04969922, 0.05341605, 0.05636636, 0.05887238, 0.06136954, 0.06378642, 0.06843024, 0.07290565, 0.07947516, 0.08553252, 0.09125938, 0.09656404, 0.1063636, 0.115352, 0.1285663, 0.1407749, 0.1621862, 0.1973883, 0.2471767, 0.2963903, 0.3943962, 0.5541229, 0.7139973, 1.033852", \
                        "0.04938288, 0.05359792, 0.05733813, 0.06031187, 0.06336191, 0.06605904, 0.06854775, 0.07338644, 0.07800384, 0.08515246, 0.09172323, 0.09780544, 0.1036008, 0.1142383, 0.1237786, 0.138254, 0.1511082, 0.1741236, 0.2124607, 0.2636366, 0.3128491, 0.4108166, 0.5702783, 0.7298301, 1.049083", \
                        "0.05352815, 0.05791693, 0.06199965, 0.06504478, 0.06796908, 0.07093475, 0.07376293, 0.07881619, 0.08355813, 0.09133265, 0.09829531, 0.1048398, 0.1109863, 0.1224487, 0.1328766, 0.1482559, 0.1624221, 0.1870464, 0.2283625, 0.2828437, 0.3319284, 0.4295746, 0.5891083, 0.7483071, 1.066955", \
                        "0.05748349, 0.06210386, 0.06638779, 0.06964732, 0.07267083, 0.07562511, 0.07849896, 0.08414165, 0.08905295, 0.09705155, 0.1045375, 0.1114393, 0.1179379, 0.130017, 0.1411769, 0.1577654, 0.1725874, 0.1991357, 0.242711, 0.3015104, 0.3508811, 0.448411, 0.6080905, 0.7669538, 1.085007", \
                        "0.06513239, 0.0700379, 0.07462233, 0.07810559, 0.08154332, 0.08490331, 0.0880083, 0.09380354, 0.09971273, 0.1080057, 0.1160199, 0.1236175, 0.1309007, 0.1439724, 0.1562419, 0.1748206, 0.1915835, 0.2212634, 0.2699433, 0.3354041, 0.3892867, 0.4864728, 0.6458074, 0.8047467, 1.121847", \
                        "0.0721998, 0.07761316, 0.08258115, 0.08626032, 0.08986987, 0.09339359, 0.09674402, 0.1033288, 0.1094006, 0.1184478, 0.1268732, 0.1351139, 0.1428957, 0.1570955, 0.169961, 0.1900632, 0.2083877, 0.2407559, 0.2946758, 0.3651492, 0.4250525, 0.5244453, 0.6835157, 0.8427034, 1.159208", \
                        "0.07901984, 0.08480469, 0.09002633, 0.0941463, 0.09794343, 0.1015563, 0.1051059, 0.1119485, 0.118586, 0.1281371, 0.1373053, 0.1457365, 0.1541059, 0.1695349, 0.1835329, 0.2042265, 0.223726, 0.2588532, 0.317171, 0.3931081, 0.4576545, 0.5628739, 0.7213205, 0.8803094, 1.197021", \
                        "0.08679814, 0.09283791, 0.09839953, 0.1027124, 0.1068252, 0.1108485, 0.1145138, 0.1216511, 0.1284742, 0.1388877, 0.1485836, 0.1576476, 0.1663863, 0.1827505, 0.1978435, 0.2200493, 0.2404176, 0.2777592, 0.3404424, 0.4234424, 0.4915357, 0.6062308, 0.7652919, 0.9238037, 1.240959", \
                        "0.09453057, 0.1007002, 0.1065251, 0.1110412, 0.1153744, 0.1195516, 0.1236017, 0.1310788, 0.138162, 0.1491148, 0.1592005, 0.168888, 0.1778415, 0.1949755, 0.211289, 0.2345387, 0.2559995, 0.2954164, 0.3626014, 0.4515156, 0.5241206, 0.6465895, 0.8089409, 0.9673201, 1.284786", \
                        "0.1094676, 0.1162279, 0.1222855, 0.1270951, 0.1317726, 0.1363191, 0.1407216, 0.1491348, 0.1569673, 0.1683739, 0.1793858, 0.1900141, 0.2001619, 0.2184621, 0.2358601, 0.2622945, 0.285825, 0.3283056, 0.4023625, 0.5020692, 0.5841174, 0.7194464, 0.8974965, 1.055263, 1.371262", \
                        "0.1239971, 0.1312901, 0.1377952, 0.1428099, 0.1476089, 0.1523703, 0.1570302, 0.1660401, 0.1745716, 0.1872062, 0.1986585, 0.2099049, 0.2205062, 0.2404425, 0.2592477, 0.2872972, 0.3129801, 0.3596579, 0.4382916, 0.5466773, 0.6375304, 0.7854434, 0.9807863, 1.142978, 1.458276", \
                        "0.1372966, 0.1455574, 0.1528096, 0.1582692, 0.163343, 0.1681501, 0.1729119, 0.1823082, 0.1913662, 0.2049133, 0.2174676, 0.2289699, 0.2402371, 0.2615484, 0.2810697, 0.3109978, 0.3383585, 0.3877852, 0.4725487, 0.5881789, 0.6850976, 0.8474315, 1.056687, 1.231361, 1.546059");
                }
                cell_fall ("del_1_21_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002061398, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.00980813, 0.01038753, 0.01107144, 0.01158427, 0.01202778, 0.01248219, 0.01292772, 0.01379448, 0.01462844, 0.01620599, 0.01771418, 0.01916707, 0.0205671, 0.02322953, 0.02573066, 0.03042904, 0.03502415, 0.04379473, 0.06043598, 0.08874822, 0.1166497, 0.1715635, 0.2613439, 0.3506203, 0.5281934", \
                        "0.01252854, 0.01339345, 0.01432775, 0.01499141, 0.01563403, 0.01625402, 0.01684977, 0.01797319, 0.01901866, 0.02066464, 0.02216442, 0.02365213, 0.02506479, 0.02770241, 0.03019806, 0.03480612, 0.03931063, 0.04807684, 0.06483458, 0.09340815, 0.1212865, 0.1759183, 0.2659787, 0.3557315, 0.5336025", \
                        "0.0140553, 0.01526517, 0.01652956, 0.01743735, 0.01828298, 0.01910582, 0.01989218, 0.02136563, 0.02272694, 0.02487072, 0.02680852, 0.02858901, 0.03023807, 0.03322346, 0.03588716, 0.04032402, 0.04471811, 0.053439, 0.07010575, 0.09839364, 0.1263762, 0.1815036, 0.2712639, 0.3607377, 0.5390255", \
                        "0.01483031, 0.01635911, 0.01772835, 0.01890264, 0.01999828, 0.02098828, 0.02189451, 0.0235777, 0.02522492, 0.02783451, 0.03013252, 0.03226512, 0.03423548, 0.03779532, 0.04096662, 0.04596356, 0.0504158, 0.05895034, 0.07560162, 0.1037172, 0.1315442, 0.1864861, 0.2768422, 0.3661245, 0.5440603", \
                        "0.01565688, 0.01733218, 0.01903129, 0.02022093, 0.02136872, 0.02247913, 0.02362701, 0.02564155, 0.02738534, 0.03035542, 0.03310887, 0.035546, 0.03776318, 0.04192289, 0.04561864, 0.05143081, 0.05657106, 0.06549938, 0.08201356, 0.1100341, 0.1377283, 0.1924556, 0.2828343, 0.372565, 0.5502094", \
                        "0.01610132, 0.01797095, 0.01988651, 0.02123177, 0.02252143, 0.02375961, 0.02494927, 0.0272117, 0.0292856, 0.03246427, 0.03539133, 0.03822249, 0.04076796, 0.04520869, 0.04938948, 0.05594672, 0.06174213, 0.07175204, 0.088478, 0.1164315, 0.1440555, 0.1986092, 0.2886759, 0.3787127, 0.5565501", \
                        "0.0162402, 0.01845606, 0.02074234, 0.02238898, 0.02389792, 0.02537123, 0.02679113, 0.02946443, 0.03195053, 0.03577271, 0.03923281, 0.04241817, 0.04538149, 0.05085171, 0.05560287, 0.06313765, 0.0700602, 0.08204798, 0.1013237, 0.1292761, 0.1568458, 0.2112258, 0.3008255, 0.3904161, 0.5694517", \
                        "0.01589688, 0.01847883, 0.02091201, 0.02283414, 0.02468613, 0.02639054, 0.02798041, 0.03092082, 0.03381306, 0.03830647, 0.0422991, 0.04601864, 0.04945904, 0.05573161, 0.06135747, 0.07001301, 0.077688, 0.09143316, 0.1139331, 0.1442353, 0.1716402, 0.2260483, 0.3152559, 0.4044666, 0.5827878", \
                        "0.01536774, 0.01814193, 0.02094735, 0.02296759, 0.0248827, 0.02678253, 0.02862485, 0.03196166, 0.03492913, 0.03996138, 0.04451429, 0.04860177, 0.05243583, 0.05949004, 0.06583037, 0.0755631, 0.08424798, 0.09936655, 0.1243797, 0.1584358, 0.1865633, 0.2407258, 0.3299532, 0.4188676, 0.5966317", \
                        "0.01449891, 0.01750498, 0.02054377, 0.02278198, 0.02490734, 0.02692264, 0.02883525, 0.03252558, 0.03585958, 0.04108355, 0.04604551, 0.05060803, 0.05478516, 0.06239409, 0.06936234, 0.08010919, 0.08965952, 0.1063358, 0.1334069, 0.1708479, 0.2014064, 0.255523, 0.3447936, 0.4334807, 0.6107984", \
                        "0.01329989, 0.01659162, 0.01983947, 0.02227195, 0.02455912, 0.02675425, 0.02885301, 0.03276229, 0.03639529, 0.042043, 0.04717308, 0.05208125, 0.05664248, 0.06478012, 0.07220184, 0.08387177, 0.09425827, 0.1123637, 0.1418079, 0.1818077, 0.2149931, 0.2704044, 0.3594822, 0.4482478, 0.625184", \
                        "0.01156723, 0.01520298, 0.01872693, 0.02143067, 0.02388004, 0.02618977, 0.02846499, 0.03271894, 0.03664788, 0.04272404, 0.04827924, 0.05339071, 0.05824794, 0.06713879, 0.07493986, 0.08751707, 0.09873739, 0.1183455, 0.1503715, 0.1930713, 0.2290915, 0.2876325, 0.3764562, 0.4653816, 0.6419449", \
                        "0.009716457, 0.01380645, 0.01732524, 0.02031518, 0.02298577, 0.02549038, 0.02782443, 0.03232096, 0.03655177, 0.04305365, 0.04896417, 0.05444673, 0.05954487, 0.06901131, 0.07742809, 0.09050012, 0.1025321, 0.1235575, 0.157978, 0.2034561, 0.2417705, 0.3045139, 0.3935225, 0.4822904, 0.6588651", \
                        "0.006246702, 0.01037625, 0.014557, 0.01760003, 0.02060637, 0.02350093, 0.02615978, 0.03097443, 0.03543349, 0.04289666, 0.04953419, 0.05555965, 0.06127067, 0.07171761, 0.0811527, 0.0956515, 0.1086573, 0.1320814, 0.1707714, 0.2221063, 0.2641809, 0.3346524, 0.4278396, 0.5162558, 0.6930343", \
                        "0.002454982, 0.006750704, 0.011246, 0.01463834, 0.01781913, 0.02087824, 0.02382289, 0.02928283, 0.03406788, 0.04176403, 0.04918471, 0.05585422, 0.06197409, 0.07337961, 0.08371333, 0.09948004, 0.1137676, 0.139073, 0.1813556, 0.2379469, 0.2841651, 0.3607571, 0.4621356, 0.5504731, 0.7269979", \
                        "-0.001571316, 0.002933315, 0.007515613, 0.01116083, 0.01461607, 0.01800336, 0.02113752, 0.02698298, 0.03235339, 0.04039088, 0.04801989, 0.05537543, 0.06210392, 0.07415299, 0.08532119, 0.1023835, 0.1176986, 0.1448005, 0.1901813, 0.2515501, 0.3018051, 0.3837164, 0.4937861, 0.5848544, 0.7608761", \
                        "-0.006847201, -0.001792157, 0.003034587, 0.006840685, 0.01046843, 0.01405407, 0.01747332, 0.0239068, 0.02978587, 0.03843606, 0.04640782, 0.0539764, 0.06137309, 0.07448873, 0.08623899, 0.1046642, 0.121185, 0.1503979, 0.1989444, 0.2650484, 0.3197059, 0.4086297, 0.5266606, 0.6243219, 0.8001733", \
                        "-0.01254236, -0.006977168, -0.001772322, 0.002288814, 0.006050771, 0.009631431, 0.0133685, 0.02025157, 0.02660242, 0.03600486, 0.04447077, 0.05236136, 0.05992021, 0.0741623, 0.08670067, 0.1061375, 0.1237619, 0.1548466, 0.2066678, 0.2768336, 0.335433, 0.4309676, 0.5562631, 0.6610554, 0.8396462", \
                        "-0.02394648, -0.01731937, -0.01185047, -0.007407427, -0.003116797, 0.0008209186, 0.004551115, 0.0117948, 0.01884149, 0.02964263, 0.03925905, 0.0480656, 0.0563051, 0.07160796, 0.08587901, 0.1072933, 0.1267388, 0.1613976, 0.219074, 0.2963873, 0.3618835, 0.4696874, 0.6089881, 0.7260468, 0.9189722", \
                        "-0.03510972, -0.02830748, -0.02188385, -0.01743597, -0.01324239, -0.008377418, -0.004354389, 0.002950994, 0.009999039, 0.02181868, 0.03255827, 0.04225045, 0.05132206, 0.0678414, 0.08314526, 0.1067045, 0.1277753, 0.1653622, 0.2283382, 0.3127648, 0.3835693, 0.5022497, 0.6558108, 0.7820143, 0.9945486", \
                        "-0.04690694, -0.03969118, -0.03245443, -0.02797383, -0.02301587, -0.01852207, -0.01383075, -0.005745092, 0.001447572, 0.01309328, 0.02455443, 0.03536477, 0.04531843, 0.06318557, 0.07938313, 0.1044656, 0.1273144, 0.1675467, 0.2351917, 0.3261929, 0.4022037, 0.5299034, 0.6968508, 0.833405, 1.062168");
                }
                rise_transition ("del_1_21_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002061398, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007168558, 0.008396485, 0.009650722, 0.01070549, 0.0117667, 0.01284586, 0.01393516, 0.01610396, 0.01827065, 0.02177994, 0.02528076, 0.02876719, 0.03223058, 0.03919553, 0.04616387, 0.05729653, 0.0684433, 0.0907551, 0.1354744, 0.2075326, 0.2795273, 0.4235259, 0.6556435, 0.8876746, 1.352138", \
                        "0.009411296, 0.0103751, 0.01129501, 0.01218715, 0.01308941, 0.0139878, 0.01488293, 0.01671684, 0.0186242, 0.02183853, 0.02513756, 0.02850483, 0.03192846, 0.03891175, 0.045898, 0.05710008, 0.06830425, 0.09072844, 0.1355236, 0.207459, 0.2794424, 0.4236005, 0.6560461, 0.8882268, 1.352542", \
                        "0.01260096, 0.01383123, 0.01489071, 0.0157381, 0.01653656, 0.01728717, 0.01805384, 0.0196342, 0.02128294, 0.02398198, 0.0268284, 0.02986604, 0.03298336, 0.03941189, 0.04602826, 0.05694917, 0.06813495, 0.09053795, 0.1353517, 0.2075371, 0.2795289, 0.4235648, 0.6559234, 0.8885175, 1.353106", \
                        "0.01512624, 0.01663972, 0.01793612, 0.01894951, 0.01989833, 0.0207989, 0.02166807, 0.02331287, 0.02484883, 0.0272823, 0.02984883, 0.03253763, 0.03533923, 0.04125552, 0.04745375, 0.05767074, 0.06833022, 0.09046504, 0.1352718, 0.2073398, 0.2795164, 0.4236581, 0.6558335, 0.8882413, 1.353552", \
                        "0.01754654, 0.01936149, 0.0209073, 0.02207313, 0.0231834, 0.02423673, 0.02526848, 0.02714716, 0.02894803, 0.03151618, 0.03391778, 0.03637982, 0.03896468, 0.04439675, 0.05014256, 0.05963882, 0.06966182, 0.09082853, 0.1352629, 0.2072199, 0.2793092, 0.4237586, 0.655887, 0.8880396, 1.353006", \
                        "0.01964944, 0.02168912, 0.02347866, 0.02481162, 0.02607368, 0.02723583, 0.0283675, 0.03053914, 0.03252727, 0.03541495, 0.03807585, 0.04060698, 0.043046, 0.04812757, 0.05352968, 0.06243891, 0.07187617, 0.09203265, 0.135331, 0.2072229, 0.2792282, 0.4235327, 0.6559987, 0.8881441, 1.3529", \
                        "0.02324764, 0.02568727, 0.02784534, 0.02944073, 0.03096782, 0.03239099, 0.03379782, 0.03634126, 0.03872517, 0.04223802, 0.04537642, 0.04833691, 0.05112031, 0.05641697, 0.06142772, 0.0694809, 0.07807138, 0.09648687, 0.1370238, 0.207285, 0.2792225, 0.4233275, 0.6558837, 0.8883809, 1.352757", \
                        "0.02699098, 0.02969126, 0.03209223, 0.03399296, 0.03576814, 0.0374005, 0.03900264, 0.0420854, 0.04484736, 0.04891269, 0.05263026, 0.05616111, 0.05929353, 0.06524495, 0.07079022, 0.07882428, 0.08671402, 0.1037491, 0.1413642, 0.2083368, 0.2793771, 0.4233055, 0.65552, 0.8882538, 1.353034", \
                        "0.03055119, 0.03333586, 0.03590679, 0.03807581, 0.04001402, 0.04184392, 0.04358712, 0.04709042, 0.05022375, 0.0547927, 0.05897078, 0.06285421, 0.06656007, 0.07324678, 0.0793631, 0.08816741, 0.09623751, 0.112242, 0.1476544, 0.211203, 0.2801001, 0.4234579, 0.6554663, 0.8878837, 1.353485", \
                        "0.0338584, 0.03698202, 0.03969814, 0.04179174, 0.04405077, 0.04598953, 0.04790776, 0.05160888, 0.05498604, 0.06001943, 0.06469072, 0.06897039, 0.07307025, 0.08054473, 0.08723337, 0.09682319, 0.1055669, 0.1215508, 0.1551844, 0.2157312, 0.2821192, 0.4236822, 0.6554168, 0.8876687, 1.353025", \
                        "0.03690616, 0.04017477, 0.04314461, 0.04553247, 0.04759214, 0.0497281, 0.05183605, 0.05567222, 0.05948752, 0.06493491, 0.06985766, 0.07458373, 0.07895356, 0.08707707, 0.09457095, 0.104913, 0.1142934, 0.1311383, 0.1635165, 0.2216431, 0.2855372, 0.4242815, 0.6555376, 0.8876472, 1.352539", \
                        "0.04028894, 0.04377256, 0.0469006, 0.04942508, 0.05176763, 0.05403208, 0.05616148, 0.06036817, 0.06420988, 0.0700298, 0.07551043, 0.08046603, 0.08528628, 0.09410031, 0.1021594, 0.1137401, 0.1237489, 0.1418968, 0.1737251, 0.2295454, 0.2909661, 0.4254522, 0.655814, 0.8876193, 1.352239", \
                        "0.04373506, 0.04723716, 0.05052276, 0.053161, 0.05578235, 0.05818878, 0.06050196, 0.06473308, 0.06896338, 0.07486798, 0.08066831, 0.0860809, 0.09106582, 0.1006344, 0.1092656, 0.1216033, 0.132801, 0.1518895, 0.1846222, 0.2384597, 0.2977251, 0.4281808, 0.6561036, 0.887854, 1.351999", \
                        "0.05050074, 0.05424248, 0.05764108, 0.06056997, 0.06322479, 0.06570726, 0.0683244, 0.07341244, 0.07753236, 0.08431123, 0.09034048, 0.09637549, 0.1019175, 0.1123987, 0.1221587, 0.1360294, 0.1485352, 0.1704104, 0.2067067, 0.2579963, 0.3138121, 0.4372371, 0.6573361, 0.8882558, 1.352079", \
                        "0.05715222, 0.06112051, 0.06452458, 0.06754072, 0.07037577, 0.07310778, 0.07586647, 0.08088467, 0.08583726, 0.09298445, 0.09974, 0.1057596, 0.1116985, 0.1232946, 0.1338047, 0.1490814, 0.1628203, 0.1872874, 0.2272825, 0.2793955, 0.3325011, 0.4500501, 0.6615722, 0.8890937, 1.352361", \
                        "0.0634773, 0.06771483, 0.07160003, 0.07445649, 0.07733546, 0.08026454, 0.08309412, 0.08854303, 0.0935484, 0.1013943, 0.1082961, 0.1151624, 0.1212218, 0.1331162, 0.1443321, 0.1609629, 0.1759858, 0.2023465, 0.2461662, 0.3018372, 0.3525943, 0.4654325, 0.6692475, 0.8907762, 1.3529", \
                        "0.07061648, 0.0749298, 0.0790784, 0.0823239, 0.08545255, 0.08812549, 0.09111083, 0.09682435, 0.1023676, 0.1102542, 0.1178056, 0.1249792, 0.1316681, 0.1442345, 0.1560647, 0.1736682, 0.1899004, 0.2185226, 0.2667518, 0.3268573, 0.3774961, 0.4856482, 0.6814895, 0.8960293, 1.353449", \
                        "0.07781702, 0.08205984, 0.0862446, 0.08976312, 0.09308967, 0.09621465, 0.09911678, 0.1049087, 0.1106658, 0.1187866, 0.1269457, 0.1344564, 0.14188, 0.1553127, 0.1673075, 0.1860915, 0.2033274, 0.2336706, 0.2850705, 0.350014, 0.4036179, 0.507544, 0.6967941, 0.9046196, 1.354733", \
                        "0.09248832, 0.09644323, 0.1004648, 0.1040713, 0.1076214, 0.111081, 0.1144277, 0.1207222, 0.1267128, 0.1357191, 0.1441764, 0.1521321, 0.1598813, 0.1753797, 0.1890865, 0.2084766, 0.2273365, 0.2616359, 0.3187139, 0.3924425, 0.4530094, 0.5546615, 0.7334178, 0.9297193, 1.360346", \
                        "0.106577, 0.1110818, 0.1149001, 0.1184324, 0.1219544, 0.1254711, 0.1290002, 0.1358326, 0.1423938, 0.1517211, 0.1607282, 0.1690082, 0.1774838, 0.1938591, 0.2086897, 0.2301222, 0.2500798, 0.2861735, 0.3492764, 0.4310515, 0.4977108, 0.6074011, 0.776073, 0.9631465, 1.375692", \
                        "0.1197262, 0.1248525, 0.1294659, 0.1331569, 0.1365247, 0.1399253, 0.1434087, 0.1504145, 0.1572709, 0.1675276, 0.1767662, 0.1857519, 0.194126, 0.2108335, 0.2274027, 0.2502344, 0.2715362, 0.3103139, 0.3776175, 0.4654395, 0.5397564, 0.6577423, 0.8221313, 1.001702, 1.398425");
                }
                fall_transition ("del_1_21_25") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002061398, 0.002510045, 0.002958692, 0.00340734, 0.004304635, 0.00520193, 0.006649039, 0.008096147, 0.009543256, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.00368609, 0.004226011, 0.004791426, 0.005321806, 0.005825928, 0.006338592, 0.0068498, 0.007875035, 0.00890657, 0.01069099, 0.01249704, 0.01433851, 0.01616575, 0.01977992, 0.02335102, 0.02920732, 0.03504781, 0.04661408, 0.06961143, 0.1068293, 0.1440447, 0.2184356, 0.3383372, 0.4581579, 0.6978253", \
                        "0.005738251, 0.006497631, 0.007167616, 0.007698097, 0.008206637, 0.008697678, 0.009172383, 0.0100727, 0.01092751, 0.01228279, 0.01370997, 0.01526435, 0.01685885, 0.02010996, 0.0234336, 0.02900104, 0.03473741, 0.0463759, 0.06949314, 0.106849, 0.1440708, 0.2183287, 0.3383407, 0.458387, 0.6981489", \
                        "0.007934062, 0.008858518, 0.009682645, 0.01030698, 0.01090517, 0.0114873, 0.0120535, 0.0131453, 0.01418909, 0.01567878, 0.01708562, 0.01839521, 0.01972798, 0.02253271, 0.02550148, 0.03041909, 0.03559908, 0.04652205, 0.06939901, 0.1066801, 0.1439473, 0.2184317, 0.3383143, 0.4582481, 0.6982034", \
                        "0.009899545, 0.01095958, 0.01192024, 0.01264011, 0.01332065, 0.01396905, 0.01458868, 0.01578395, 0.01696249, 0.01868004, 0.02026094, 0.02176619, 0.02321054, 0.0259262, 0.02862363, 0.03307149, 0.03777938, 0.04785479, 0.06964153, 0.1066325, 0.1438629, 0.2182914, 0.3384215, 0.4582694, 0.6980238", \
                        "0.01190499, 0.01313325, 0.01420711, 0.01506307, 0.0158597, 0.01660088, 0.01729917, 0.01862379, 0.01986997, 0.02179646, 0.02359358, 0.02524373, 0.02680718, 0.02984134, 0.03268333, 0.03688907, 0.04122778, 0.05048664, 0.07094874, 0.1066713, 0.1438414, 0.2182077, 0.3383586, 0.4583937, 0.6980516", \
                        "0.01375758, 0.01513926, 0.01634285, 0.01728887, 0.01816694, 0.01899865, 0.01979555, 0.02126562, 0.0226359, 0.0247159, 0.02665049, 0.02849711, 0.03021669, 0.03337002, 0.03646078, 0.04099646, 0.04518772, 0.05388882, 0.07311089, 0.1074355, 0.1438531, 0.2181977, 0.338209, 0.4583527, 0.6981194", \
                        "0.01714321, 0.01880893, 0.02022005, 0.02135737, 0.0223995, 0.02337909, 0.02432004, 0.0260589, 0.02766995, 0.03009993, 0.03235163, 0.03444302, 0.03642301, 0.04013223, 0.04347513, 0.0484967, 0.0532283, 0.06183915, 0.07930792, 0.1107991, 0.1452603, 0.2182704, 0.3381214, 0.458135, 0.698382", \
                        "0.02072884, 0.02269467, 0.02428565, 0.02562872, 0.02688154, 0.02802014, 0.02907197, 0.03103778, 0.03290801, 0.035698, 0.03826408, 0.04065874, 0.042933, 0.04713087, 0.05100116, 0.05654709, 0.06166024, 0.07116338, 0.08818985, 0.1171443, 0.149242, 0.2192439, 0.3382271, 0.4580466, 0.697973", \
                        "0.02429698, 0.02641814, 0.028231, 0.02965504, 0.03100687, 0.0323162, 0.0335526, 0.03576311, 0.0377586, 0.04086765, 0.04374657, 0.04637965, 0.04887637, 0.05356557, 0.05784238, 0.06402005, 0.06963532, 0.07986482, 0.09784318, 0.1252218, 0.1552685, 0.221804, 0.3383949, 0.4581349, 0.6978624", \
                        "0.02778276, 0.0300164, 0.03199775, 0.03352377, 0.03498281, 0.03637695, 0.03773006, 0.04025117, 0.04248785, 0.04573584, 0.04886547, 0.05181251, 0.05449804, 0.05953807, 0.06423506, 0.07092587, 0.07708373, 0.08809146, 0.1071374, 0.1342702, 0.162766, 0.2261361, 0.3393789, 0.4582697, 0.6978364", \
                        "0.03110051, 0.03355283, 0.03562691, 0.03725332, 0.03882148, 0.04030512, 0.04172409, 0.0444415, 0.04696724, 0.0504745, 0.05375444, 0.05688024, 0.05986699, 0.06523053, 0.07023688, 0.07745712, 0.08403079, 0.09587502, 0.1162424, 0.1439029, 0.1712752, 0.2318394, 0.3414282, 0.4584951, 0.6978738", \
                        "0.03481124, 0.03748275, 0.03977636, 0.04141964, 0.04310731, 0.04468336, 0.0462069, 0.04909856, 0.05183073, 0.05566908, 0.0591901, 0.06251465, 0.06568663, 0.07158609, 0.07683853, 0.08456216, 0.09162072, 0.104386, 0.1261438, 0.1550904, 0.1818533, 0.2397562, 0.3452375, 0.4598441, 0.6980757", \
                        "0.03842874, 0.04109852, 0.04374692, 0.04557829, 0.04730521, 0.04891169, 0.05052064, 0.05361366, 0.05648201, 0.060612, 0.06442488, 0.06794577, 0.07130212, 0.07755583, 0.08328197, 0.09137505, 0.09887733, 0.1123883, 0.1355012, 0.165919, 0.1929845, 0.2488151, 0.3505213, 0.4620838, 0.6982988", \
                        "0.04523089, 0.04838094, 0.0509942, 0.05330475, 0.05529874, 0.05717847, 0.05891884, 0.0623064, 0.06553272, 0.0700019, 0.07421918, 0.07822704, 0.08197866, 0.08892032, 0.09533226, 0.1043737, 0.1125425, 0.1274205, 0.1531584, 0.1866244, 0.2153918, 0.2691833, 0.3643847, 0.4701323, 0.6993762", \
                        "0.05209716, 0.05532897, 0.0580402, 0.06044371, 0.06280407, 0.06491363, 0.06694122, 0.0705979, 0.07407722, 0.07904596, 0.08352433, 0.08784919, 0.09198159, 0.09961217, 0.1066275, 0.1165292, 0.1255141, 0.1416248, 0.169374, 0.2057806, 0.2368715, 0.2912898, 0.3816136, 0.4820989, 0.7033493", \
                        "0.05881941, 0.0621043, 0.06511363, 0.06755411, 0.07000314, 0.07211178, 0.0743708, 0.07864763, 0.082326, 0.08765653, 0.09261431, 0.09712162, 0.1014537, 0.1097413, 0.117333, 0.1279706, 0.1376992, 0.1550358, 0.1846393, 0.223819, 0.257078, 0.3140521, 0.4012647, 0.4971248, 0.7103661", \
                        "0.06685108, 0.07018272, 0.07304683, 0.07562055, 0.07821203, 0.0805413, 0.08286034, 0.08723894, 0.09140501, 0.09733143, 0.102597, 0.1076048, 0.1121404, 0.1209522, 0.1290793, 0.1406284, 0.1510447, 0.1698404, 0.201493, 0.2435171, 0.2790332, 0.3398024, 0.425757, 0.5173552, 0.7219569", \
                        "0.0744675, 0.07821028, 0.08140144, 0.08384827, 0.08648971, 0.08919657, 0.09125548, 0.09580787, 0.1002132, 0.1065727, 0.1123013, 0.1175896, 0.1225707, 0.1317144, 0.1403299, 0.1526994, 0.1637956, 0.1838311, 0.2177563, 0.2620145, 0.2998981, 0.3642996, 0.4515237, 0.5399342, 0.7367397", \
                        "0.0897045, 0.09361421, 0.09684503, 0.1001453, 0.1029658, 0.1054802, 0.1080583, 0.1129398, 0.1176835, 0.1242286, 0.1308649, 0.1369652, 0.1424025, 0.152745, 0.1620723, 0.1755962, 0.1881009, 0.210173, 0.2482584, 0.2969007, 0.3389632, 0.4100325, 0.5041046, 0.5892997, 0.7734774", \
                        "0.1034346, 0.1085292, 0.1125748, 0.1157727, 0.1190906, 0.1208693, 0.1240808, 0.1299671, 0.1350575, 0.1415235, 0.1482785, 0.1552307, 0.1615628, 0.1728041, 0.1829961, 0.1974221, 0.21093, 0.2352335, 0.2764714, 0.3300027, 0.3749226, 0.4523843, 0.5542747, 0.6419505, 0.8174242", \
                        "0.1178223, 0.1233789, 0.1268189, 0.1316875, 0.1337955, 0.1369123, 0.1389287, 0.1456695, 0.1515281, 0.1587469, 0.1658216, 0.172393, 0.179056, 0.191917, 0.2029358, 0.2185721, 0.2328537, 0.2590275, 0.3032717, 0.361162, 0.4094047, 0.4924194, 0.6013581, 0.6943084, 0.8657748");
                }
            }
        }
    }
}
