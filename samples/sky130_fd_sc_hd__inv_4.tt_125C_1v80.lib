library ("pulse_margin_hd__tt_125C_1v80") {
    /* Written by pulse-margin (commit c73ad99, plan ci) from its own ngspice runs and the ekv2 model. */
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
            capacitance : 0.008573931;
            rise_capacitance : 0.008574028;
            fall_capacitance : 0.008573833;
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
                    index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.01271621, 0.01382291, 0.01490612, 0.01664843, 0.01833982, 0.02168796, 0.02439227, 0.02707103, 0.03230809, 0.03744411, 0.04243391, 0.05034913, 0.05810152, 0.07342882, 0.08880955, 0.1043157, 0.1544478, 0.2042384, 0.3033534, 0.4627947, 0.6223243, 0.9426598", \
                        "0.01536777, 0.01642225, 0.01746761, 0.0190983, 0.02074192, 0.02398702, 0.02656375, 0.02915936, 0.03431233, 0.03940482, 0.04442741, 0.05239021, 0.06021528, 0.07566214, 0.0910892, 0.1066654, 0.156915, 0.206744, 0.3058603, 0.4653257, 0.6248811, 0.9452411", \
                        "0.01771805, 0.01899979, 0.02019019, 0.02180683, 0.02339694, 0.02659541, 0.02914288, 0.03163648, 0.03664113, 0.04167218, 0.046669, 0.0546109, 0.06246866, 0.0779778, 0.09342956, 0.1090195, 0.1593441, 0.2092675, 0.3084118, 0.467874, 0.6274508, 0.9478091", \
                        "0.0215836, 0.02323577, 0.02478096, 0.02702316, 0.02903965, 0.03269668, 0.03526578, 0.03776846, 0.04267731, 0.04750523, 0.05234475, 0.06021529, 0.06805644, 0.0836034, 0.09909759, 0.1146718, 0.1649391, 0.2149142, 0.3142853, 0.473855, 0.6334301, 0.9537876", \
                        "0.02441418, 0.02640651, 0.02825415, 0.03094065, 0.03335248, 0.03768746, 0.04082776, 0.04371222, 0.04881904, 0.05367347, 0.05845843, 0.0661574, 0.07390802, 0.0894573, 0.1049661, 0.1205077, 0.1706905, 0.2206395, 0.3200638, 0.4797445, 0.6393744, 0.9597223", \
                        "0.02695453, 0.02928875, 0.0314461, 0.03458723, 0.03740083, 0.04245162, 0.04610037, 0.04944266, 0.05542042, 0.06073597, 0.06554226, 0.07322576, 0.08087923, 0.09631436, 0.1118186, 0.1273566, 0.1774462, 0.2273563, 0.3267727, 0.4865637, 0.6462383, 0.9666187", \
                        "0.0290729, 0.03170025, 0.03411906, 0.03765434, 0.0408275, 0.04651581, 0.05062718, 0.05437922, 0.06110623, 0.06705176, 0.07245705, 0.08029432, 0.08793951, 0.1032649, 0.1187283, 0.134262, 0.1843074, 0.2341609, 0.3335591, 0.4933657, 0.6531213, 0.9735216", \
                        "0.03281745, 0.03588464, 0.03871459, 0.04286352, 0.04662031, 0.05336384, 0.05825768, 0.06273898, 0.07076727, 0.07786744, 0.08430182, 0.09361164, 0.102015, 0.1173351, 0.1326806, 0.1481621, 0.1981378, 0.2479236, 0.3472143, 0.5070295, 0.6668215, 0.9873241", \
                        "0.03698676, 0.04040101, 0.04355718, 0.04818905, 0.05242423, 0.060104, 0.0656961, 0.07084695, 0.0801244, 0.08835971, 0.09582396, 0.1066397, 0.1163643, 0.13354, 0.14893, 0.1643305, 0.2141891, 0.2639309, 0.363142, 0.5228972, 0.6826899, 1.003186", \
                        "0.04116191, 0.0448378, 0.04824114, 0.05325705, 0.05783295, 0.06620656, 0.07234807, 0.07802935, 0.08832968, 0.09752343, 0.1058842, 0.1180166, 0.1289189, 0.1481632, 0.1651351, 0.1806339, 0.2303341, 0.2800067, 0.3791675, 0.5388648, 0.6986421, 1.019091", \
                        "0.04508083, 0.04910417, 0.05275717, 0.0580848, 0.06300517, 0.07195708, 0.07855014, 0.08465881, 0.09580684, 0.1058103, 0.1149552, 0.128253, 0.1402361, 0.1613681, 0.1799558, 0.1968295, 0.2465922, 0.2961597, 0.395244, 0.5548827, 0.7146264, 1.035024", \
                        "0.04886602, 0.05309365, 0.05703336, 0.06265664, 0.06787452, 0.07738441, 0.08438646, 0.09088108, 0.1027701, 0.1134651, 0.1232714, 0.1375838, 0.1505878, 0.1734275, 0.1936005, 0.2117865, 0.2629034, 0.3123909, 0.4113563, 0.5709665, 0.7306604, 1.051036", \
                        "0.05720762, 0.06176393, 0.06601189, 0.07240717, 0.07817781, 0.08885815, 0.09673965, 0.1040118, 0.1172782, 0.1294541, 0.140549, 0.1569001, 0.1717185, 0.1982083, 0.2214119, 0.2424738, 0.3004117, 0.3500656, 0.4486853, 0.6081238, 0.7677534, 1.087961", \
                        "0.06494896, 0.06993069, 0.07452175, 0.08123953, 0.08757362, 0.09924764, 0.1078861, 0.1159787, 0.1304404, 0.1436451, 0.155865, 0.1739047, 0.190453, 0.2199209, 0.2459101, 0.2693979, 0.3342287, 0.3878819, 0.4862323, 0.6452941, 0.8049371, 1.125022", \
                        "0.07219194, 0.07747603, 0.0825193, 0.08967387, 0.09631415, 0.1090645, 0.1182303, 0.1269448, 0.1425271, 0.1568481, 0.1700705, 0.1895711, 0.2072818, 0.2393318, 0.2679357, 0.2937167, 0.3648387, 0.4235024, 0.5240123, 0.6827332, 0.8422122, 1.162235", \
                        "0.07920306, 0.08460914, 0.08996623, 0.09770393, 0.1046723, 0.1180274, 0.1279418, 0.1373528, 0.1539847, 0.1691678, 0.1832141, 0.2041091, 0.2229642, 0.2574648, 0.287768, 0.3159509, 0.3924696, 0.4563155, 0.5617624, 0.7202384, 0.8793941, 1.199428", \
                        "0.08726867, 0.09254268, 0.09814242, 0.1063775, 0.1139419, 0.1279775, 0.1385741, 0.1483944, 0.1664201, 0.1825348, 0.1975806, 0.2197932, 0.2399262, 0.2766768, 0.3095128, 0.339159, 0.4223164, 0.4912985, 0.6049543, 0.7636971, 0.9225689, 1.242338", \
                        "0.09510836, 0.1004198, 0.1060308, 0.1146249, 0.1226237, 0.1374827, 0.1486103, 0.1590898, 0.1778877, 0.1950879, 0.210832, 0.2345586, 0.255603, 0.2945503, 0.3295304, 0.3611391, 0.449853, 0.5232187, 0.6450767, 0.8073253, 0.965794, 1.285365", \
                        "0.1026031, 0.1082435, 0.1138441, 0.1226195, 0.1309579, 0.1467267, 0.1583775, 0.1692329, 0.1893405, 0.2073049, 0.2237457, 0.2485093, 0.2711973, 0.3117112, 0.3484604, 0.382151, 0.4756594, 0.553462, 0.682972, 0.8507309, 1.009255, 1.328137", \
                        "0.110415, 0.1159406, 0.1217081, 0.13047, 0.1390171, 0.1556355, 0.1678405, 0.1790799, 0.2000999, 0.2187113, 0.236235, 0.2617445, 0.2851342, 0.3281168, 0.3662327, 0.4016426, 0.5000714, 0.5821151, 0.7187472, 0.8946277, 1.052814, 1.371331", \
                        "0.1246831, 0.1307951, 0.1369631, 0.1461861, 0.1548049, 0.1724805, 0.1859531, 0.1981843, 0.2203292, 0.240812, 0.2591407, 0.2873568, 0.3125288, 0.3587182, 0.4003405, 0.4378826, 0.5446437, 0.6351816, 0.7843712, 0.9776744, 1.139779, 1.457774", \
                        "0.1387082, 0.1453379, 0.1513214, 0.1617829, 0.1705876, 0.188616, 0.2030989, 0.2163255, 0.2398531, 0.2614327, 0.2813588, 0.3110574, 0.3376724, 0.3872912, 0.4313873, 0.4722617, 0.5867998, 0.6837763, 0.8449918, 1.054213, 1.227342, 1.544746");
                }
                cell_fall ("del_1_22_22") {
                    index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.009555777, 0.01026925, 0.01097204, 0.01191987, 0.0128202, 0.01467244, 0.01617628, 0.01765925, 0.02056635, 0.02339637, 0.02615567, 0.03050905, 0.03478077, 0.04325347, 0.05178788, 0.06051326, 0.0887865, 0.1166798, 0.1720093, 0.2609314, 0.3500016, 0.5293983", \
                        "0.01109505, 0.01196146, 0.01281551, 0.01402618, 0.01510113, 0.01711796, 0.01862745, 0.02008087, 0.02286834, 0.02561536, 0.02834379, 0.0326827, 0.03695612, 0.0454479, 0.05400305, 0.0627241, 0.09099304, 0.1189499, 0.1743499, 0.2632579, 0.3523157, 0.5317021", \
                        "0.01216675, 0.01316805, 0.0141548, 0.01555509, 0.01680491, 0.01915714, 0.02091529, 0.02250857, 0.02533704, 0.02803923, 0.03069479, 0.03498195, 0.03925657, 0.04775233, 0.05629637, 0.06500788, 0.09323131, 0.1211866, 0.176644, 0.2656098, 0.3546558, 0.5340185", \
                        "0.01376806, 0.01503758, 0.01627288, 0.0180488, 0.01962506, 0.02257992, 0.02480931, 0.02682875, 0.03040747, 0.03352568, 0.03631173, 0.04052525, 0.04471159, 0.05316975, 0.06174367, 0.07044248, 0.09855419, 0.1264501, 0.181882, 0.2709319, 0.3600567, 0.5394368", \
                        "0.01478391, 0.01628327, 0.0177242, 0.0197889, 0.02165172, 0.02507262, 0.02765621, 0.03002122, 0.03423363, 0.03792297, 0.0412299, 0.04599612, 0.05026296, 0.05863847, 0.06718088, 0.07589696, 0.1040082, 0.1318383, 0.1872053, 0.2762276, 0.3653741, 0.5448244", \
                        "0.01547647, 0.01722017, 0.01888825, 0.02127145, 0.023402, 0.02734254, 0.03024486, 0.03292596, 0.03774323, 0.04199745, 0.04580934, 0.05132366, 0.0562418, 0.06499284, 0.07348087, 0.08217673, 0.1103219, 0.1381325, 0.1934138, 0.2823749, 0.3715119, 0.5509853", \
                        "0.01582142, 0.01777865, 0.01965994, 0.02233414, 0.02472247, 0.02913221, 0.03237792, 0.03531789, 0.04064048, 0.04536998, 0.04964917, 0.0558023, 0.06132772, 0.07108952, 0.07981852, 0.08847833, 0.1166079, 0.1444526, 0.1996859, 0.2885865, 0.377679, 0.5571271", \
                        "0.0159279, 0.01825439, 0.02048296, 0.02366015, 0.02648778, 0.03169672, 0.03556001, 0.03906064, 0.04528104, 0.0507926, 0.05582884, 0.06314646, 0.06970161, 0.08127732, 0.09155824, 0.101052, 0.1292058, 0.1570407, 0.2123135, 0.3011061, 0.390123, 0.5694635", \
                        "0.01553454, 0.0182302, 0.02076352, 0.02439682, 0.02765879, 0.03363441, 0.03806514, 0.04210448, 0.04931365, 0.05566345, 0.06139643, 0.06981866, 0.07739525, 0.09080528, 0.1026552, 0.1135698, 0.1438324, 0.1715779, 0.2268395, 0.315645, 0.4045666, 0.5837885", \
                        "0.01489407, 0.01783356, 0.02062503, 0.02466777, 0.02826437, 0.03489848, 0.03980701, 0.04430721, 0.0523407, 0.0594605, 0.06589743, 0.07522101, 0.08370865, 0.09872565, 0.1120122, 0.1241487, 0.1578463, 0.1861953, 0.2413631, 0.3301884, 0.4191099, 0.5981903", \
                        "0.0141127, 0.01727217, 0.02021772, 0.02458107, 0.02851574, 0.03568911, 0.04103889, 0.04591802, 0.05469874, 0.06249457, 0.06954215, 0.07978153, 0.08900762, 0.1055084, 0.1200849, 0.1334016, 0.1702336, 0.2008263, 0.2559368, 0.3446989, 0.4336515, 0.6126628", \
                        "0.01308057, 0.0165107, 0.01967279, 0.02422645, 0.02846555, 0.03613688, 0.04185338, 0.04712536, 0.05655551, 0.0649311, 0.07257245, 0.08363945, 0.09360489, 0.1114057, 0.1271785, 0.1415722, 0.1813075, 0.2142777, 0.2705607, 0.3592365, 0.4481834, 0.6271911", \
                        "0.009970348, 0.01390507, 0.01763035, 0.02287805, 0.02754095, 0.03634813, 0.04275307, 0.04867227, 0.05947456, 0.06909903, 0.07785246, 0.09055828, 0.1020896, 0.122547, 0.1407712, 0.1574113, 0.2032204, 0.2412294, 0.3042346, 0.3928339, 0.4816698, 0.6607121", \
                        "0.006280775, 0.01046867, 0.01457444, 0.02059643, 0.02583418, 0.03550936, 0.04270786, 0.04925241, 0.06103714, 0.07173287, 0.08148771, 0.09568353, 0.1084482, 0.1313165, 0.1515968, 0.1702131, 0.2214225, 0.2639126, 0.3342825, 0.4266082, 0.5152545, 0.6941879", \
                        "0.002521394, 0.006721477, 0.0110415, 0.01753466, 0.02340228, 0.03399746, 0.04182557, 0.04899344, 0.06181546, 0.07332756, 0.08394601, 0.09946654, 0.1134671, 0.1383938, 0.1605919, 0.1808365, 0.2370132, 0.2835891, 0.3606905, 0.4605245, 0.5489562, 0.7276888", \
                        "-0.001570138, 0.002713784, 0.007133367, 0.01400855, 0.02019168, 0.0318931, 0.0403741, 0.04807946, 0.06194113, 0.07418081, 0.08549663, 0.1022409, 0.11729, 0.1441533, 0.1681207, 0.1899921, 0.2505683, 0.3008549, 0.3841756, 0.4919741, 0.582813, 0.7612252", \
                        "-0.006716974, -0.001985231, 0.002606346, 0.009646817, 0.01623295, 0.02887826, 0.0380683, 0.04639707, 0.06129992, 0.07455445, 0.08656975, 0.104481, 0.1207585, 0.1496971, 0.1753162, 0.198933, 0.2641023, 0.3185482, 0.4085818, 0.5250073, 0.6219254, 0.8000159", \
                        "-0.0121472, -0.007036349, -0.002024187, 0.005119103, 0.01186596, 0.02523715, 0.03526962, 0.0441857, 0.06005739, 0.07420089, 0.08706315, 0.1058747, 0.1232578, 0.1541409, 0.181483, 0.2065644, 0.276086, 0.3342689, 0.4305179, 0.5550318, 0.658439, 0.8389247", \
                        "-0.01782869, -0.01236469, -0.006870792, 0.0005105458, 0.007493639, 0.02134309, 0.03189603, 0.0415372, 0.05835161, 0.07328334, 0.08691004, 0.1067437, 0.124965, 0.1576482, 0.1866811, 0.2130959, 0.2868005, 0.348331, 0.4503908, 0.5825517, 0.6923002, 0.8779504", \
                        "-0.02366109, -0.01786899, -0.01210547, -0.004034791, 0.002964334, 0.01708728, 0.02804783, 0.03839892, 0.05622032, 0.07191009, 0.08622663, 0.1071524, 0.1261316, 0.1605105, 0.1910427, 0.2188778, 0.2962404, 0.3609316, 0.468747, 0.6080687, 0.7238695, 0.9171454", \
                        "-0.03559213, -0.02922653, -0.02290813, -0.01375919, -0.006003445, 0.008479351, 0.02000527, 0.03121831, 0.0508962, 0.0681991, 0.08373099, 0.1065206, 0.1272224, 0.1643805, 0.1977441, 0.2281322, 0.3125573, 0.3832919, 0.5012482, 0.6540328, 0.7809177, 0.9923314", \
                        "-0.04771829, -0.04094538, -0.03411446, -0.02405956, -0.01548949, -0.000532179, 0.01143117, 0.02318388, 0.04422871, 0.06324742, 0.08001079, 0.1044254, 0.1266891, 0.1664849, 0.2022712, 0.2350792, 0.3257992, 0.4020442, 0.5293152, 0.6943515, 0.8317581, 1.060154");
                }
                rise_transition ("del_1_22_22") {
                    index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.007136992, 0.008457094, 0.009802008, 0.01195542, 0.01409374, 0.01841187, 0.02193046, 0.02543622, 0.0324212, 0.03937292, 0.04630982, 0.05746365, 0.06859468, 0.09086375, 0.1131756, 0.1355418, 0.2077472, 0.2798432, 0.4239503, 0.6561934, 0.888567, 1.353541", \
                        "0.007756336, 0.008908316, 0.0101136, 0.01208565, 0.01413289, 0.01844164, 0.02194355, 0.02543934, 0.03241151, 0.03936086, 0.04629018, 0.05744686, 0.06858545, 0.09086589, 0.1131709, 0.1355343, 0.2077367, 0.2798536, 0.4239378, 0.6561698, 0.8885697, 1.353492", \
                        "0.009141483, 0.01014275, 0.01121942, 0.01300638, 0.01485792, 0.01877904, 0.0220783, 0.02546254, 0.0324144, 0.03935524, 0.04628538, 0.05743879, 0.06857664, 0.09085007, 0.1131613, 0.1355367, 0.2077327, 0.2798567, 0.4239484, 0.6562179, 0.8885351, 1.353615", \
                        "0.01213348, 0.01342851, 0.01466543, 0.01629765, 0.01780598, 0.02114868, 0.02404797, 0.02704913, 0.03326237, 0.03971323, 0.0463425, 0.05742089, 0.06857525, 0.09085956, 0.1131695, 0.1355392, 0.2077406, 0.2798284, 0.4239494, 0.6562023, 0.8885433, 1.353597", \
                        "0.01459644, 0.01609093, 0.01750418, 0.01952831, 0.02135339, 0.02455779, 0.0271299, 0.02981203, 0.03545652, 0.04140433, 0.04758329, 0.05793412, 0.06863781, 0.09083879, 0.1131659, 0.1355402, 0.2077215, 0.2798231, 0.4239322, 0.6561751, 0.8885104, 1.353576", \
                        "0.0171971, 0.01890429, 0.02050534, 0.02279403, 0.02484368, 0.02859884, 0.03140553, 0.03381382, 0.03891667, 0.04434309, 0.05004579, 0.0597159, 0.06982841, 0.09101327, 0.1131188, 0.1355254, 0.2077373, 0.2798337, 0.4239418, 0.6562007, 0.8884672, 1.353517", \
                        "0.0195953, 0.02148686, 0.02326345, 0.02579989, 0.02805881, 0.03218352, 0.03522354, 0.03804081, 0.04297466, 0.04798378, 0.05328248, 0.06231816, 0.07188058, 0.09211527, 0.1134163, 0.1354711, 0.2077445, 0.2798489, 0.4239403, 0.6562329, 0.8885309, 1.353607", \
                        "0.02383128, 0.02606034, 0.02815199, 0.03113412, 0.033803, 0.03862579, 0.04215457, 0.04538674, 0.05119495, 0.056427, 0.06112375, 0.06918997, 0.0777775, 0.09627786, 0.1161272, 0.1369331, 0.2076665, 0.2798525, 0.4239316, 0.6562328, 0.8885467, 1.353513", \
                        "0.02786841, 0.03046232, 0.03287918, 0.03636906, 0.03945799, 0.04504726, 0.04912761, 0.05283018, 0.05947155, 0.06537486, 0.07075052, 0.07861639, 0.08639256, 0.1032841, 0.1216229, 0.1411076, 0.2084763, 0.2797547, 0.4239104, 0.6562325, 0.8885686, 1.35346", \
                        "0.03117526, 0.03416143, 0.03686913, 0.0407623, 0.04428373, 0.05061033, 0.05521093, 0.05939843, 0.06682659, 0.07342682, 0.07938924, 0.08813471, 0.09605952, 0.1117499, 0.1288403, 0.1471425, 0.2113358, 0.2802341, 0.4238813, 0.6561877, 0.8884755, 1.353606", \
                        "0.03416711, 0.03745187, 0.0403959, 0.04468773, 0.04849972, 0.05551121, 0.06059505, 0.06522517, 0.07345872, 0.08070341, 0.087262, 0.09680399, 0.1054158, 0.1210494, 0.1371736, 0.1544723, 0.2158051, 0.2823618, 0.4238012, 0.6562346, 0.8885659, 1.353614", \
                        "0.03700766, 0.04055768, 0.04370768, 0.04834744, 0.05243323, 0.05994201, 0.06549779, 0.07053314, 0.07947114, 0.08739526, 0.09451004, 0.1048887, 0.1141149, 0.1308126, 0.1462046, 0.1627251, 0.2214727, 0.2858362, 0.4239303, 0.6562235, 0.8884717, 1.353556", \
                        "0.04387903, 0.04745627, 0.05097678, 0.05610301, 0.0608788, 0.06931768, 0.07557003, 0.0813988, 0.09194616, 0.1010301, 0.1094068, 0.1214937, 0.1323476, 0.1513495, 0.1683367, 0.1839852, 0.2378455, 0.2976761, 0.4284529, 0.6560331, 0.8885284, 1.353561", \
                        "0.0507712, 0.0545391, 0.05804571, 0.06334008, 0.06850233, 0.0779408, 0.08477703, 0.09103491, 0.1028024, 0.1132446, 0.1225839, 0.1362018, 0.14832, 0.1697438, 0.1885981, 0.2058706, 0.2573425, 0.3134738, 0.4375317, 0.6570815, 0.8884164, 1.353515", \
                        "0.05758317, 0.06131621, 0.06508499, 0.07041297, 0.07564408, 0.08567495, 0.09332741, 0.10009, 0.1128806, 0.1240808, 0.1343853, 0.1493229, 0.1629325, 0.1865815, 0.2071556, 0.2259348, 0.2785379, 0.3318776, 0.4500147, 0.6618844, 0.8881862, 1.353461", \
                        "0.06440381, 0.0680074, 0.07187613, 0.07747655, 0.08262191, 0.09320843, 0.1013642, 0.1084452, 0.1220891, 0.1342499, 0.1453105, 0.1614599, 0.1762631, 0.2018457, 0.2246288, 0.2446174, 0.3010113, 0.3519619, 0.4651588, 0.6697732, 0.8904909, 1.353368", \
                        "0.07246227, 0.07569536, 0.07941111, 0.08527891, 0.09055789, 0.1012981, 0.1099071, 0.1179414, 0.1321153, 0.1452118, 0.157017, 0.1744422, 0.1904652, 0.2183058, 0.2427503, 0.2650733, 0.3250948, 0.3764975, 0.4849726, 0.6818932, 0.8963043, 1.353201", \
                        "0.08058046, 0.08347316, 0.08696777, 0.0927975, 0.09839734, 0.1093825, 0.1182231, 0.1265342, 0.1421205, 0.1557216, 0.1684423, 0.1865923, 0.2040615, 0.2337872, 0.2598998, 0.2837974, 0.3479781, 0.4024588, 0.5068194, 0.6967116, 0.9052641, 1.353268", \
                        "0.08829649, 0.09140706, 0.09455673, 0.1001838, 0.1058497, 0.1174152, 0.126208, 0.1349343, 0.1508787, 0.165404, 0.1789403, 0.1983538, 0.2159755, 0.2481017, 0.2759097, 0.3010247, 0.3696603, 0.4270705, 0.5299494, 0.7139467, 0.9167109, 1.355658", \
                        "0.09596835, 0.09926384, 0.1023218, 0.1075456, 0.1132444, 0.1251236, 0.1342839, 0.1431088, 0.1595521, 0.1751964, 0.1888417, 0.2096586, 0.2285748, 0.2616639, 0.2913384, 0.3177717, 0.3901464, 0.4504383, 0.5541204, 0.7327716, 0.9302006, 1.360683", \
                        "0.1102587, 0.1140958, 0.1177519, 0.1225588, 0.1278103, 0.1401369, 0.1502239, 0.1592359, 0.1765838, 0.1928385, 0.2087238, 0.2302865, 0.2509879, 0.2871196, 0.3193325, 0.3491363, 0.4291792, 0.4945199, 0.6052238, 0.7748273, 0.9628496, 1.376738", \
                        "0.1239866, 0.12824, 0.132162, 0.1378841, 0.1426314, 0.1546371, 0.1651771, 0.1751487, 0.1929319, 0.209815, 0.2262369, 0.2501193, 0.2725991, 0.3109923, 0.3458697, 0.3773307, 0.4639531, 0.535281, 0.6541984, 0.8207113, 1.000789, 1.399417");
                }
                fall_transition ("del_1_22_22") {
                    index_1 ("0.01, 0.0165253, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.2423517, 0.282311, 0.374419, 0.466527, 0.558635, 0.650743, 0.7569001, 0.8630572, 0.9692144, 1.075371, 1.287686, 1.5");
                    index_2 ("0.0005, 0.001056375, 0.00161275, 0.002510045, 0.00340734, 0.00520193, 0.006649039, 0.008096147, 0.01099037, 0.01388458, 0.0167788, 0.02144647, 0.02611415, 0.0354495, 0.04478485, 0.0541202, 0.0842314, 0.1143426, 0.174565, 0.2716885, 0.368812, 0.563059");
                    values ("0.003980856, 0.004562033, 0.005146289, 0.006121968, 0.007139682, 0.009250406, 0.01097249, 0.01272803, 0.01634219, 0.01994189, 0.02352797, 0.02930068, 0.03506609, 0.04659156, 0.05811646, 0.06965595, 0.1068905, 0.1441097, 0.218502, 0.3384546, 0.4583888, 0.69845", \
                        "0.005133089, 0.005833812, 0.006473144, 0.007370986, 0.008237068, 0.0101019, 0.01168268, 0.01330051, 0.01657761, 0.01997758, 0.02348572, 0.02927974, 0.03505338, 0.0465828, 0.05811217, 0.06965734, 0.1068911, 0.1441013, 0.218497, 0.3384487, 0.4583826, 0.6984361", \
                        "0.006089327, 0.006871107, 0.007594529, 0.008645559, 0.0096092, 0.01135259, 0.0127916, 0.01428141, 0.01737571, 0.02055678, 0.02382932, 0.02932546, 0.03502042, 0.04657967, 0.05811393, 0.06965483, 0.1068949, 0.1441114, 0.2185009, 0.3384511, 0.4583964, 0.6984036", \
                        "0.008011399, 0.008954211, 0.009818062, 0.01110173, 0.0122488, 0.01435025, 0.01592022, 0.0174027, 0.02012151, 0.02294325, 0.02587514, 0.03081219, 0.03592573, 0.04674828, 0.05806895, 0.06965143, 0.1068934, 0.1440978, 0.2184964, 0.3384328, 0.4584112, 0.6984114", \
                        "0.009753375, 0.01083529, 0.01180625, 0.01326809, 0.01459971, 0.01693212, 0.01868654, 0.02035885, 0.02341712, 0.02617271, 0.02884136, 0.03332542, 0.03804251, 0.04805247, 0.05870216, 0.0697931, 0.1068955, 0.144111, 0.2185012, 0.3384527, 0.4584119, 0.6983897", \
                        "0.01167118, 0.01288159, 0.01398014, 0.01561334, 0.01710037, 0.01972021, 0.02160085, 0.02343101, 0.0268513, 0.02993487, 0.03278867, 0.03700929, 0.04133773, 0.05058089, 0.06052061, 0.07099456, 0.106866, 0.1441083, 0.2184984, 0.3384529, 0.4584139, 0.6983717", \
                        "0.01351423, 0.01487513, 0.01607634, 0.01786111, 0.01949706, 0.02235667, 0.02440878, 0.02632562, 0.02999991, 0.03339193, 0.0364862, 0.04105205, 0.04522396, 0.05383888, 0.06314318, 0.07304967, 0.1074912, 0.1440677, 0.2185044, 0.3384367, 0.4583788, 0.6984036", \
                        "0.01705641, 0.0186702, 0.02005779, 0.02213358, 0.02403899, 0.02732476, 0.02967605, 0.03187513, 0.03591978, 0.03968529, 0.0432455, 0.04847625, 0.05319492, 0.06171691, 0.07003761, 0.07893821, 0.1107566, 0.1452468, 0.218471, 0.3384555, 0.4584154, 0.6984401", \
                        "0.02077781, 0.02272848, 0.02435612, 0.02674183, 0.02889448, 0.03266059, 0.03530627, 0.03778191, 0.04234508, 0.04648977, 0.05035801, 0.05621077, 0.06156975, 0.07104558, 0.07953151, 0.08763259, 0.1167022, 0.1491638, 0.2190442, 0.3384394, 0.4584112, 0.6984311", \
                        "0.02427029, 0.02646906, 0.02832414, 0.03099997, 0.0334483, 0.03762346, 0.0405786, 0.04332147, 0.04833412, 0.05290172, 0.05712065, 0.06342419, 0.06925583, 0.07972217, 0.08890791, 0.09738077, 0.1243783, 0.154779, 0.2216858, 0.3383642, 0.4584043, 0.6983826", \
                        "0.02769413, 0.02997985, 0.03203971, 0.03498904, 0.03768774, 0.04233656, 0.0455283, 0.04853325, 0.0539908, 0.05891934, 0.06351814, 0.07029878, 0.07653886, 0.08779943, 0.0977584, 0.1067707, 0.1332325, 0.1617959, 0.2259864, 0.339005, 0.4583443, 0.6984057", \
                        "0.03102193, 0.03342835, 0.03555555, 0.0387637, 0.04166584, 0.04681196, 0.05030118, 0.05348027, 0.0593751, 0.06468327, 0.06956652, 0.07684605, 0.08349198, 0.0954576, 0.1060973, 0.115731, 0.1428359, 0.1699605, 0.2312823, 0.3410971, 0.4583029, 0.6984443", \
                        "0.03840346, 0.04098018, 0.04341325, 0.04684755, 0.05013193, 0.05613493, 0.06046134, 0.06427087, 0.07094154, 0.07698875, 0.08262595, 0.0909094, 0.09844898, 0.1119768, 0.1239561, 0.1347907, 0.1651874, 0.1914311, 0.2471162, 0.3502402, 0.4615223, 0.6983792", \
                        "0.04584276, 0.04834013, 0.0510128, 0.05467551, 0.05823387, 0.06468359, 0.06952019, 0.07397021, 0.08176544, 0.0884379, 0.09457874, 0.1038475, 0.1122433, 0.1271943, 0.1404266, 0.1523452, 0.1857551, 0.214277, 0.2668846, 0.3632273, 0.4697349, 0.698687", \
                        "0.05285179, 0.05544941, 0.05823024, 0.06223789, 0.06598904, 0.07282756, 0.07801444, 0.0829156, 0.09169403, 0.09922673, 0.105939, 0.1158706, 0.1251068, 0.1413899, 0.1557663, 0.1687602, 0.2048109, 0.2356765, 0.2888896, 0.3794493, 0.4813712, 0.7025495", \
                        "0.0598976, 0.06293753, 0.06571082, 0.06963461, 0.07393179, 0.0810197, 0.08618601, 0.091396, 0.1009414, 0.1093942, 0.1168008, 0.1273899, 0.1372592, 0.1548653, 0.1702516, 0.1841787, 0.2228013, 0.2558605, 0.3122104, 0.3983959, 0.4956026, 0.70968", \
                        "0.06798205, 0.07105206, 0.07402315, 0.07802143, 0.08234108, 0.0899805, 0.09572439, 0.1009088, 0.1111378, 0.1203069, 0.1285554, 0.1400984, 0.1505315, 0.1695237, 0.1862005, 0.2010829, 0.2426082, 0.2777726, 0.3377512, 0.4225841, 0.5147855, 0.7212858", \
                        "0.07564534, 0.07900006, 0.08213625, 0.0865286, 0.09093709, 0.09893181, 0.1047789, 0.1104446, 0.1209095, 0.1307288, 0.1396087, 0.1523353, 0.1633733, 0.1833745, 0.2013064, 0.2171747, 0.2612889, 0.2986025, 0.3622231, 0.4484021, 0.5366656, 0.7357323", \
                        "0.08315505, 0.08682998, 0.08980429, 0.09521462, 0.09915174, 0.1074239, 0.113803, 0.1196251, 0.1304575, 0.1407618, 0.1502199, 0.1639074, 0.1758429, 0.1968495, 0.215726, 0.2326632, 0.2791347, 0.3186067, 0.3856424, 0.4754121, 0.5604578, 0.7526177", \
                        "0.09035694, 0.09429017, 0.09800092, 0.1031981, 0.1077574, 0.1161452, 0.1229636, 0.1286727, 0.1401158, 0.1505459, 0.1605035, 0.1749745, 0.1877855, 0.2098764, 0.2295138, 0.2475036, 0.29644, 0.3378933, 0.4079708, 0.5015983, 0.5856686, 0.7714077", \
                        "0.1042367, 0.1087985, 0.1130767, 0.1191654, 0.1242519, 0.1328206, 0.140043, 0.1461759, 0.1588485, 0.1697217, 0.1801655, 0.1960993, 0.210318, 0.2349394, 0.2561506, 0.2755517, 0.3291194, 0.3742237, 0.4504165, 0.5516297, 0.638965, 0.8142829", \
                        "0.1180484, 0.1230939, 0.127654, 0.134566, 0.1404833, 0.1506016, 0.1571146, 0.1633786, 0.1771374, 0.1886817, 0.1995692, 0.2162674, 0.231668, 0.2586323, 0.2816524, 0.302247, 0.360184, 0.4086358, 0.490429, 0.5989096, 0.6912138, 0.8620784");
                }
            }
        }
    }
}
