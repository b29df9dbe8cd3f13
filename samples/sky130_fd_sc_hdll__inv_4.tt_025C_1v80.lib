library ("pulse_margin_hdll__tt_025C_1v80") {
    /* Written by pulse-margin (commit 7727f84, plan ci) from its own ngspice runs and the ekv2 model. */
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
    lu_table_template ("del_1_21_23") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23");
    }
    cell ("sky130_fd_sc_hdll__inv_4") {
        area : 7.5072;
        cell_leakage_power : 0.001459355;
        leakage_power () {
            when : "!A";
            value : 0.0003929151;
        }
        leakage_power () {
            when : "A";
            value : 0.002525796;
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
            capacitance : 0.009025637;
            rise_capacitance : 0.009025793;
            fall_capacitance : 0.00902548;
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
                cell_rise ("del_1_21_23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.000752225, 0.0008152813, 0.0008783375, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.01235308, 0.01291775, 0.01305567, 0.0131934, 0.01347249, 0.01459677, 0.0162165, 0.01774568, 0.0192543, 0.02077324, 0.02303613, 0.02520507, 0.02936704, 0.03750291, 0.04978128, 0.06182077, 0.08602945, 0.1227652, 0.1590697, 0.2304721, 0.3378547, 0.4454786, 0.6625119", \
                        "0.01736365, 0.01785125, 0.01797308, 0.01809633, 0.01834386, 0.01934828, 0.02082653, 0.02226783, 0.02369754, 0.02514057, 0.02730513, 0.02942388, 0.03355129, 0.04168899, 0.05388768, 0.0658972, 0.0900457, 0.1266676, 0.1628743, 0.2346789, 0.3425324, 0.4502418, 0.6672443", \
                        "0.02223388, 0.02285893, 0.02301601, 0.02317045, 0.02347676, 0.02466743, 0.0262914, 0.02772491, 0.02911591, 0.03052882, 0.0326455, 0.03472074, 0.03881881, 0.04694112, 0.0590811, 0.07105753, 0.09514516, 0.1316793, 0.1678617, 0.2396488, 0.3474392, 0.4553295, 0.672718", \
                        "0.02619169, 0.02694393, 0.02712865, 0.02731313, 0.02768204, 0.02909933, 0.03102422, 0.03275005, 0.03436231, 0.03589491, 0.03802645, 0.04008366, 0.044146, 0.05227486, 0.06439884, 0.07635049, 0.1003996, 0.1368768, 0.1730158, 0.244778, 0.3525695, 0.4604347, 0.6777704", \
                        "0.03012211, 0.03101879, 0.03123902, 0.03145845, 0.03188584, 0.03353933, 0.03579378, 0.03780784, 0.03967858, 0.04144946, 0.04393352, 0.04620321, 0.05030349, 0.05840535, 0.07055432, 0.0825032, 0.106532, 0.1429544, 0.1790701, 0.250796, 0.3585793, 0.4664621, 0.683737", \
                        "0.0336305, 0.03466771, 0.03492053, 0.0351689, 0.03566301, 0.03752547, 0.04007816, 0.04236489, 0.04446811, 0.04646044, 0.04925698, 0.05179862, 0.05638191, 0.06454632, 0.07669177, 0.08865887, 0.1127052, 0.1490974, 0.185181, 0.2568749, 0.3646521, 0.4725272, 0.6897512", \
                        "0.03976155, 0.04105272, 0.04136772, 0.04167183, 0.04226857, 0.04456462, 0.04765614, 0.05044321, 0.05301022, 0.05540466, 0.05873494, 0.06180724, 0.06730396, 0.07672699, 0.08898605, 0.100941, 0.1250301, 0.1614519, 0.1975049, 0.2691559, 0.3768905, 0.4847605, 0.7019134", \
                        "0.04575276, 0.04732035, 0.04768121, 0.04805485, 0.0487802, 0.05152957, 0.05521565, 0.05851915, 0.06156777, 0.06441953, 0.06836482, 0.07196432, 0.07843446, 0.08943388, 0.1031803, 0.1151467, 0.1392121, 0.1757117, 0.2117752, 0.283394, 0.3911063, 0.4989361, 0.7160313", \
                        "0.05067448, 0.05245346, 0.05289434, 0.05330237, 0.05413313, 0.05728884, 0.06155909, 0.06551729, 0.06899993, 0.0724081, 0.07693918, 0.08106241, 0.08843168, 0.1009776, 0.1164513, 0.1294206, 0.1534185, 0.1899348, 0.2260634, 0.2976782, 0.4053637, 0.5131942, 0.7302296", \
                        "0.05937582, 0.0615089, 0.06202246, 0.06253465, 0.06355277, 0.06745423, 0.07268666, 0.07753707, 0.08185944, 0.08590716, 0.09161768, 0.09682187, 0.1060293, 0.1213665, 0.1402004, 0.1558213, 0.1820063, 0.2184213, 0.2545937, 0.3263116, 0.4339757, 0.5417715, 0.7587317", \
                        "0.06390795, 0.06623183, 0.06680774, 0.06736116, 0.06846802, 0.07270468, 0.07846785, 0.08369337, 0.08845919, 0.09289071, 0.09916762, 0.1047556, 0.1149551, 0.1319225, 0.1525556, 0.1696692, 0.1981454, 0.2348896, 0.2710365, 0.3428079, 0.4504939, 0.5582756, 0.7751845", \
                        "0.06822107, 0.07072652, 0.07133853, 0.07194979, 0.07313556, 0.0777207, 0.08389455, 0.08951687, 0.09460625, 0.09942727, 0.1062011, 0.1122675, 0.1232895, 0.1418231, 0.1641657, 0.1827009, 0.2134051, 0.2513947, 0.2875001, 0.3592919, 0.4670178, 0.5747897, 0.7916634", \
                        "0.07657189, 0.0793485, 0.08003092, 0.08070743, 0.08206193, 0.08721678, 0.09417883, 0.1003554, 0.1061213, 0.1116247, 0.1191913, 0.1261809, 0.1386293, 0.1597747, 0.1856028, 0.2067587, 0.241763, 0.2841856, 0.3205291, 0.3922844, 0.5000788, 0.6078599, 0.8246903", \
                        "0.08440661, 0.0874843, 0.08822924, 0.08898626, 0.09043132, 0.09604626, 0.1036785, 0.1105116, 0.1168341, 0.1228213, 0.1312246, 0.1388565, 0.152672, 0.1761697, 0.2050678, 0.2288086, 0.267821, 0.3148433, 0.3536322, 0.4253084, 0.5331382, 0.6409295, 0.8577371", \
                        "0.09177248, 0.09508895, 0.09590091, 0.09671093, 0.09830608, 0.104387, 0.1125658, 0.1199768, 0.1268131, 0.1333346, 0.1424215, 0.150804, 0.1658081, 0.1914115, 0.2229655, 0.2492215, 0.2919993, 0.343452, 0.3857357, 0.4584082, 0.5662314, 0.6740345, 0.8908145", \
                        "0.107707, 0.1114079, 0.1123171, 0.1132355, 0.1150304, 0.1220018, 0.1315071, 0.1399827, 0.1478772, 0.1554195, 0.1660223, 0.1758022, 0.193297, 0.2233363, 0.2605382, 0.2914681, 0.3425687, 0.4034869, 0.4532818, 0.5347337, 0.6425225, 0.7503848, 0.9670885", \
                        "0.1229746, 0.1269824, 0.1279559, 0.1289192, 0.1308405, 0.1383468, 0.1488301, 0.1583321, 0.1671657, 0.1754968, 0.1873377, 0.1983045, 0.2181017, 0.2520235, 0.2941219, 0.3293501, 0.3875551, 0.4571844, 0.5141195, 0.6065486, 0.7190136, 0.8267476, 1.043479", \
                        "0.1376568, 0.1420854, 0.1431306, 0.1441864, 0.1462565, 0.1541398, 0.1652379, 0.1755287, 0.1851382, 0.1943053, 0.2071848, 0.2191236, 0.2408822, 0.2781687, 0.3248666, 0.3639141, 0.4285999, 0.506472, 0.5697417, 0.6726069, 0.7954129, 0.9032702, 1.119904", \
                        "0.1449345, 0.1495025, 0.1505789, 0.1516692, 0.1537996, 0.1619531, 0.1732958, 0.183847, 0.1937784, 0.2032949, 0.2167296, 0.2291128, 0.2517195, 0.2906155, 0.3393744, 0.3803143, 0.4480223, 0.5296683, 0.5959914, 0.7039676, 0.8324862, 0.9415607, 1.15809", \
                        "0.1485886, 0.1531831, 0.1542874, 0.15539, 0.1575524, 0.1658106, 0.1772912, 0.1879548, 0.1980658, 0.2076873, 0.2213907, 0.2340123, 0.2570271, 0.296729, 0.3464831, 0.3882238, 0.4574878, 0.5409305, 0.608808, 0.7192784, 0.850532, 0.960693, 1.177197", \
                        "0.1522677, 0.1568826, 0.1579914, 0.1590951, 0.1612786, 0.1696521, 0.1812775, 0.1920383, 0.202271, 0.2120559, 0.2260075, 0.2388539, 0.2622585, 0.3027421, 0.3534798, 0.3960557, 0.4668039, 0.5520422, 0.6213951, 0.7343097, 0.8683451, 0.9798366, 1.196309");
                }
                cell_fall ("del_1_21_23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.000752225, 0.0008152813, 0.0008783375, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.008522617, 0.008796228, 0.008862656, 0.008929487, 0.009060158, 0.009584707, 0.01034649, 0.0110869, 0.0118349, 0.01259692, 0.01371568, 0.01477678, 0.01680451, 0.02079309, 0.02679885, 0.03269262, 0.04459531, 0.06268983, 0.08059373, 0.1161142, 0.1694508, 0.2227201, 0.3300611", \
                        "0.01173554, 0.012106, 0.0121995, 0.01229245, 0.0124771, 0.01319678, 0.01416363, 0.01501724, 0.01581746, 0.01657652, 0.01765784, 0.01870778, 0.02074458, 0.02474241, 0.03069824, 0.03655287, 0.04836971, 0.06637518, 0.08421329, 0.1196834, 0.1730102, 0.226438, 0.3340887", \
                        "0.01381935, 0.0143127, 0.01443343, 0.01454782, 0.01478042, 0.0156826, 0.01694938, 0.01807087, 0.01910695, 0.02010158, 0.02151255, 0.02280088, 0.02513975, 0.02922526, 0.03524589, 0.04112349, 0.05291966, 0.07084831, 0.08863853, 0.1240185, 0.1772999, 0.2306946, 0.338297", \
                        "0.01545431, 0.01602972, 0.01616612, 0.01631063, 0.01659007, 0.01764906, 0.01910035, 0.02046405, 0.02170372, 0.02285236, 0.02450341, 0.02603536, 0.02878577, 0.03356586, 0.03970437, 0.0456118, 0.05748964, 0.07540443, 0.09314979, 0.1284726, 0.1816807, 0.2350262, 0.3425579", \
                        "0.01687093, 0.01754189, 0.01770548, 0.01787019, 0.01819236, 0.01944841, 0.02115657, 0.02270923, 0.02416501, 0.02553136, 0.02741841, 0.02916202, 0.03236067, 0.03783179, 0.04479613, 0.05075441, 0.06265904, 0.08067796, 0.09841336, 0.133677, 0.1868225, 0.2401011, 0.3475416", \
                        "0.01794576, 0.01870373, 0.01889337, 0.019073, 0.01944225, 0.02085901, 0.02279687, 0.02455513, 0.02619886, 0.02774238, 0.02990324, 0.03187071, 0.03543831, 0.04158994, 0.04932306, 0.05589731, 0.06780574, 0.08588158, 0.1036842, 0.1389237, 0.192001, 0.2452469, 0.3525904", \
                        "0.01948931, 0.0204257, 0.02066102, 0.02087568, 0.02132822, 0.02298908, 0.02534515, 0.02746819, 0.02941966, 0.03126906, 0.03387295, 0.03626285, 0.04056965, 0.04796378, 0.05714951, 0.06492146, 0.07816957, 0.0962076, 0.1140926, 0.1494556, 0.2024667, 0.2556216, 0.3628156", \
                        "0.02064687, 0.02175474, 0.02202396, 0.02229855, 0.02280455, 0.02478602, 0.02747842, 0.02998705, 0.03229145, 0.03442034, 0.03745028, 0.0402391, 0.0452758, 0.05392249, 0.06470565, 0.07373641, 0.08899862, 0.1081726, 0.1260156, 0.1614975, 0.2146052, 0.2676978, 0.3747685", \
                        "0.0212973, 0.02256776, 0.02286015, 0.02317458, 0.02374772, 0.02601483, 0.02908433, 0.03188855, 0.03450524, 0.03694511, 0.04033321, 0.04347287, 0.04918081, 0.05889879, 0.07107614, 0.08132603, 0.09853703, 0.1198155, 0.1379949, 0.1734382, 0.2266949, 0.2798368, 0.3867938", \
                        "0.02151417, 0.0230473, 0.02341767, 0.02376483, 0.02450699, 0.0272193, 0.03103913, 0.0344215, 0.03760379, 0.04056209, 0.04468135, 0.04846434, 0.05530973, 0.06703386, 0.08159413, 0.09390148, 0.1145898, 0.1399931, 0.1611517, 0.1974064, 0.2506631, 0.3039965, 0.4110163", \
                        "0.02117719, 0.02285723, 0.02328915, 0.02368961, 0.02448077, 0.02746857, 0.03158843, 0.03531658, 0.0387791, 0.04198322, 0.04653446, 0.05066191, 0.0581192, 0.07091374, 0.0867016, 0.1000875, 0.1225436, 0.1501377, 0.1730654, 0.2113559, 0.2644546, 0.3178201, 0.4250135", \
                        "0.02062221, 0.02243516, 0.02291235, 0.02335261, 0.02420618, 0.02747057, 0.03186841, 0.0359248, 0.03962906, 0.04312983, 0.04797417, 0.05248792, 0.06051886, 0.07427762, 0.09129079, 0.1056576, 0.1297756, 0.1594214, 0.1840926, 0.2250019, 0.278303, 0.3316138, 0.4389491", \
                        "0.01910703, 0.02114362, 0.02164858, 0.02217079, 0.02310343, 0.02680125, 0.03185557, 0.03643281, 0.04066087, 0.04458251, 0.0501184, 0.05517007, 0.0643644, 0.07991499, 0.09924323, 0.1154286, 0.1426658, 0.176065, 0.2038586, 0.24983, 0.3061577, 0.3592698, 0.4666391", \
                        "0.01711704, 0.01946639, 0.01998886, 0.02052363, 0.02159563, 0.02560805, 0.03120491, 0.03625288, 0.0409333, 0.04528986, 0.05138567, 0.05702324, 0.06714379, 0.08442748, 0.1058211, 0.1237674, 0.1538343, 0.190622, 0.2213549, 0.2721064, 0.3336974, 0.3870485, 0.4942442", \
                        "0.01488823, 0.01740498, 0.0180003, 0.01858845, 0.01975465, 0.02415803, 0.0300959, 0.03559552, 0.04067962, 0.04542806, 0.05208507, 0.05818217, 0.06924673, 0.0881073, 0.1113625, 0.1309636, 0.1637014, 0.2037233, 0.2370548, 0.2922539, 0.359034, 0.4150747, 0.5218831", \
                        "0.009448326, 0.01214871, 0.01293751, 0.01362363, 0.0149273, 0.01996402, 0.02682877, 0.03307608, 0.03880341, 0.04431013, 0.05199759, 0.05919328, 0.07203646, 0.09406786, 0.1213636, 0.1442818, 0.1826992, 0.2294998, 0.2683864, 0.3327565, 0.4107745, 0.4756105, 0.5859876", \
                        "0.003268071, 0.006371963, 0.007003821, 0.007705273, 0.009147396, 0.01472783, 0.02245753, 0.02939332, 0.03587768, 0.04186519, 0.05029933, 0.05822654, 0.07292114, 0.0977044, 0.1284852, 0.154438, 0.1978094, 0.2507877, 0.2946861, 0.3671895, 0.4552057, 0.528492, 0.650258", \
                        "-0.003502273, -0.0002033646, 0.0006091312, 0.001326032, 0.003093159, 0.008773036, 0.0171888, 0.02473855, 0.03207076, 0.03867462, 0.04788897, 0.05643207, 0.07218329, 0.0996581, 0.1336025, 0.1622409, 0.2101737, 0.2687985, 0.3173183, 0.3975132, 0.4945655, 0.575352, 0.7093677", \
                        "-0.006773532, -0.003433866, -0.002744893, -0.001888433, -0.0002469306, 0.005903276, 0.01429828, 0.02218112, 0.02961106, 0.03666433, 0.04631662, 0.05513753, 0.07152902, 0.1001618, 0.1355617, 0.1654355, 0.2156101, 0.276827, 0.3275679, 0.4113573, 0.5126479, 0.5969547, 0.7370384", \
                        "-0.008994112, -0.004971116, -0.004702413, -0.003550262, -0.002079656, 0.004205183, 0.01309761, 0.02077843, 0.02859145, 0.03552376, 0.04546612, 0.05451746, 0.07098752, 0.1003161, 0.1364136, 0.1669177, 0.2181523, 0.2806046, 0.3324694, 0.4179692, 0.52134, 0.6074072, 0.7504145", \
                        "-0.01104738, -0.007371957, -0.006384415, -0.005130952, -0.003736452, 0.002564705, 0.01133675, 0.0194007, 0.02724537, 0.03444822, 0.04462218, 0.05383502, 0.07049239, 0.1001761, 0.137198, 0.1682895, 0.2205294, 0.2842825, 0.3372036, 0.4244025, 0.5298201, 0.6176286, 0.7634871");
                }
                rise_transition ("del_1_21_23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.000752225, 0.0008152813, 0.0008783375, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.009021322, 0.009884402, 0.01009953, 0.01031525, 0.0107458, 0.01245994, 0.01502967, 0.01757845, 0.02010864, 0.02262933, 0.02640744, 0.03016833, 0.03766261, 0.05262005, 0.07508362, 0.09746723, 0.1423543, 0.2101578, 0.2778756, 0.4130955, 0.6170532, 0.8211089, 1.22961", \
                        "0.009955339, 0.01070285, 0.01088825, 0.01107683, 0.01145273, 0.01298397, 0.01534205, 0.01774753, 0.02018509, 0.0226813, 0.02646312, 0.03021652, 0.03768263, 0.05261339, 0.07507681, 0.0974634, 0.1423347, 0.2101706, 0.2778768, 0.4131647, 0.6171398, 0.8211669, 1.229749", \
                        "0.01287638, 0.01351734, 0.01366318, 0.01381627, 0.0141214, 0.01538164, 0.01736836, 0.01943978, 0.02159411, 0.02380721, 0.02720572, 0.03066722, 0.0378134, 0.05265702, 0.07510283, 0.09747638, 0.1423341, 0.210158, 0.2778712, 0.4131311, 0.6171638, 0.8212225, 1.229802", \
                        "0.01561995, 0.01637877, 0.01656349, 0.01674618, 0.01710121, 0.01848575, 0.02031786, 0.02210694, 0.0239933, 0.02597, 0.02902802, 0.03216996, 0.03875508, 0.05284293, 0.07513769, 0.09751084, 0.1423493, 0.2101618, 0.2778486, 0.4131288, 0.6171284, 0.8211418, 1.229805", \
                        "0.01854091, 0.01937727, 0.01957787, 0.01977748, 0.02017699, 0.02170809, 0.02379754, 0.02570852, 0.02745678, 0.02920788, 0.0319325, 0.03473455, 0.04070776, 0.05387949, 0.07526658, 0.09752913, 0.1423849, 0.2101749, 0.2778703, 0.4131302, 0.6171491, 0.8212219, 1.229854", \
                        "0.02122247, 0.02211052, 0.02233394, 0.0225573, 0.0229969, 0.02468703, 0.02696907, 0.02904176, 0.03098278, 0.03284044, 0.035386, 0.03792712, 0.0433384, 0.05561197, 0.0760509, 0.09760531, 0.1424228, 0.210187, 0.2778927, 0.4131151, 0.6170989, 0.8211648, 1.229802", \
                        "0.02589947, 0.02689341, 0.02715195, 0.02741827, 0.027952, 0.02998991, 0.03269309, 0.03509307, 0.03736518, 0.03950197, 0.04245796, 0.04515398, 0.05000585, 0.06066493, 0.07926947, 0.09937356, 0.1424398, 0.2102635, 0.2779416, 0.4131557, 0.6171421, 0.8211824, 1.229835", \
                        "0.03053696, 0.03163954, 0.03195538, 0.03225311, 0.03286606, 0.03528121, 0.03846863, 0.04128776, 0.04391107, 0.04639785, 0.04985083, 0.05293002, 0.05842262, 0.06833267, 0.08500441, 0.1035005, 0.144085, 0.2102576, 0.2780089, 0.4132092, 0.6171669, 0.8211971, 1.229815", \
                        "0.03514077, 0.03645953, 0.03677657, 0.03713348, 0.03781575, 0.04056316, 0.04417791, 0.0471201, 0.05008716, 0.05271121, 0.05661519, 0.06009783, 0.06624577, 0.07698608, 0.09229886, 0.1093017, 0.1474828, 0.2109783, 0.2780145, 0.4132601, 0.617166, 0.8211542, 1.229718", \
                        "0.04361463, 0.04534286, 0.04578204, 0.04621178, 0.04704629, 0.05020467, 0.05462238, 0.0582327, 0.06162584, 0.06488165, 0.06941374, 0.07342015, 0.08058336, 0.09316589, 0.109418, 0.1243565, 0.1581629, 0.2165752, 0.2797221, 0.4133122, 0.6172986, 0.8212333, 1.229766", \
                        "0.04804369, 0.05001357, 0.05047562, 0.05096183, 0.05189141, 0.0554411, 0.06011484, 0.06419821, 0.06794589, 0.07142958, 0.07624875, 0.080825, 0.08847708, 0.1018638, 0.1192244, 0.1342372, 0.1660527, 0.2216821, 0.2826744, 0.4133465, 0.6173605, 0.8212928, 1.229876", \
                        "0.05207739, 0.0542251, 0.05474729, 0.0552638, 0.05630826, 0.06017668, 0.0653711, 0.0697419, 0.07391559, 0.07769976, 0.08283363, 0.08772915, 0.09607335, 0.1101848, 0.1286452, 0.1444503, 0.1748906, 0.2278657, 0.2867914, 0.4141951, 0.6173578, 0.8214043, 1.229914", \
                        "0.05916451, 0.06161632, 0.06221445, 0.06281285, 0.06397171, 0.06841656, 0.07450088, 0.07991053, 0.08468315, 0.08899316, 0.09512595, 0.1005697, 0.1103055, 0.126316, 0.1464895, 0.163902, 0.1943243, 0.2428944, 0.2977782, 0.419047, 0.6174161, 0.821478, 1.229924", \
                        "0.06540514, 0.06820539, 0.06889086, 0.06953669, 0.0708699, 0.07578603, 0.08257615, 0.08869991, 0.0942135, 0.09921187, 0.1060693, 0.112384, 0.12337, 0.1413966, 0.1633716, 0.1821878, 0.2147565, 0.2605569, 0.3118376, 0.4271412, 0.618838, 0.8215677, 1.230111", \
                        "0.07109946, 0.07425735, 0.07501861, 0.07576171, 0.07721721, 0.08267868, 0.09006905, 0.0967574, 0.1029322, 0.1084769, 0.1161743, 0.1230549, 0.1353242, 0.1553814, 0.1795561, 0.1996178, 0.2343894, 0.279917, 0.3281491, 0.4378612, 0.6231841, 0.8216616, 1.230227", \
                        "0.0830609, 0.0869108, 0.08783353, 0.08871926, 0.09049385, 0.09710644, 0.106023, 0.1138279, 0.1209718, 0.1275955, 0.1368765, 0.145227, 0.1601399, 0.1844867, 0.2134445, 0.2372741, 0.2766667, 0.3267665, 0.371608, 0.4702485, 0.6416834, 0.8292945, 1.230235", \
                        "0.09381191, 0.09830334, 0.09936727, 0.1004265, 0.1024661, 0.1100347, 0.1202887, 0.1293922, 0.1374662, 0.1448466, 0.1552586, 0.164887, 0.1820577, 0.2102031, 0.2439932, 0.2712821, 0.315941, 0.371089, 0.4186697, 0.5101741, 0.6692097, 0.8466358, 1.232358", \
                        "0.1044382, 0.1091788, 0.1103626, 0.1114518, 0.1136353, 0.1219898, 0.1334829, 0.1435637, 0.1527052, 0.1609459, 0.1722914, 0.1828763, 0.2020405, 0.2339793, 0.271765, 0.3026412, 0.3526546, 0.412541, 0.4640509, 0.5549045, 0.7033349, 0.8711766, 1.241775", \
                        "0.109816, 0.114643, 0.1158218, 0.116933, 0.1191586, 0.1276561, 0.1397217, 0.1503351, 0.1598762, 0.1685477, 0.1804449, 0.1913959, 0.2114256, 0.2450831, 0.2848804, 0.3174249, 0.3700194, 0.4325574, 0.4859734, 0.5782354, 0.7223491, 0.8857146, 1.249081", \
                        "0.1125912, 0.1174262, 0.1185937, 0.1197086, 0.1218938, 0.1304786, 0.142761, 0.1536487, 0.1633159, 0.1722691, 0.1844473, 0.1955818, 0.2159868, 0.2504182, 0.2912188, 0.3247248, 0.3785009, 0.442423, 0.4966787, 0.5900593, 0.7322795, 0.8934122, 1.253341", \
                        "0.1153946, 0.1202245, 0.1213905, 0.1225141, 0.124678, 0.1332563, 0.1457346, 0.1569018, 0.1667939, 0.1758932, 0.1883612, 0.199727, 0.2204916, 0.2556696, 0.2974569, 0.3318069, 0.3868508, 0.4521034, 0.5072896, 0.6019981, 0.74238, 0.9015353, 1.257823");
                }
                fall_transition ("del_1_21_23") {
                    index_1 ("0.01, 0.0230506, 0.03809175, 0.0531329, 0.07046817, 0.08780345, 0.122474, 0.1624332, 0.2023925, 0.282311, 0.328365, 0.374419, 0.466527, 0.558635, 0.650743, 0.8630572, 1.075371, 1.287686, 1.393843, 1.446921, 1.5");
                    index_2 ("0.0005, 0.000752225, 0.0008152813, 0.0008783375, 0.00100445, 0.0015089, 0.00227005, 0.0030312, 0.00379235, 0.0045535, 0.005702013, 0.006850525, 0.00914755, 0.0137416, 0.02067355, 0.0276055, 0.0414694, 0.06238855, 0.0833077, 0.125146, 0.1882757, 0.2514055, 0.377665");
                    values ("0.003940774, 0.004298669, 0.004387426, 0.00447748, 0.004655793, 0.005386573, 0.006553872, 0.007714767, 0.008868095, 0.01001918, 0.01175016, 0.01347207, 0.01689812, 0.02373611, 0.03404162, 0.04433659, 0.06495318, 0.09609196, 0.1272116, 0.189419, 0.2832213, 0.3769815, 0.564654", \
                        "0.006039776, 0.00639409, 0.006483939, 0.006573411, 0.006751938, 0.007442657, 0.008290773, 0.009164214, 0.01009298, 0.01106039, 0.01255233, 0.01406682, 0.01720008, 0.02377547, 0.03406601, 0.04435136, 0.06495506, 0.09607183, 0.127186, 0.1893893, 0.283243, 0.377098, 0.5648499", \
                        "0.007990843, 0.008393889, 0.008493821, 0.008597832, 0.008802351, 0.009627643, 0.01075602, 0.01175461, 0.01274007, 0.01373187, 0.01503863, 0.01629898, 0.01894405, 0.0248609, 0.03441961, 0.04436398, 0.06498336, 0.09608715, 0.1271874, 0.1893591, 0.2831904, 0.377048, 0.564873", \
                        "0.009829921, 0.01030676, 0.01042894, 0.01054253, 0.01077456, 0.01171194, 0.01300794, 0.01416632, 0.0152386, 0.01627797, 0.01784194, 0.01928174, 0.02178021, 0.02691484, 0.03574969, 0.04510642, 0.06499292, 0.09612322, 0.1272135, 0.1893577, 0.2831623, 0.3769841, 0.5647937", \
                        "0.01185771, 0.01244147, 0.0125828, 0.01271986, 0.01299334, 0.01404071, 0.01553372, 0.01686026, 0.01806716, 0.01920519, 0.02086538, 0.02245038, 0.02536323, 0.03025568, 0.03822792, 0.04688887, 0.06571253, 0.09614437, 0.127252, 0.1893889, 0.2831553, 0.3769642, 0.5647716", \
                        "0.01379385, 0.01447476, 0.01463418, 0.01479977, 0.01510908, 0.01628066, 0.01793937, 0.01944418, 0.02078594, 0.02204042, 0.02381907, 0.02551837, 0.02868125, 0.03405298, 0.04146953, 0.04947792, 0.06718702, 0.09654795, 0.1272868, 0.1894307, 0.2831755, 0.3769647, 0.5647068", \
                        "0.01738626, 0.01819507, 0.01838493, 0.01859148, 0.01896735, 0.02044471, 0.02237567, 0.02417572, 0.02584159, 0.02734656, 0.02942883, 0.03136793, 0.03495272, 0.04119793, 0.04917109, 0.05644932, 0.07198747, 0.0990581, 0.1282522, 0.1895147, 0.2832631, 0.3769896, 0.5646645", \
                        "0.02110264, 0.02203591, 0.02226764, 0.02248879, 0.02296274, 0.02470281, 0.02703898, 0.02908125, 0.03102388, 0.03286951, 0.03534847, 0.03759767, 0.04168038, 0.04876062, 0.05774417, 0.06570529, 0.07991901, 0.1040879, 0.1314756, 0.1901531, 0.283375, 0.377112, 0.5647228", \
                        "0.02453674, 0.02558865, 0.02586607, 0.02611125, 0.02664853, 0.02859212, 0.03126404, 0.03362258, 0.03578995, 0.03784396, 0.04072928, 0.04331767, 0.04789849, 0.05580816, 0.06578693, 0.07441876, 0.08950836, 0.1110505, 0.1363477, 0.192655, 0.283415, 0.3772384, 0.5647703", \
                        "0.03084622, 0.03212904, 0.03244675, 0.03278823, 0.03339203, 0.03589997, 0.03910518, 0.04196746, 0.04452271, 0.04697145, 0.05044415, 0.05360805, 0.05921046, 0.06856838, 0.08035908, 0.09045158, 0.1077653, 0.1295092, 0.1505783, 0.2011211, 0.2868313, 0.3775075, 0.5650055", \
                        "0.03432184, 0.03577613, 0.03609403, 0.0364458, 0.03713191, 0.03978887, 0.04334555, 0.04649978, 0.0492985, 0.0519637, 0.05563033, 0.05907775, 0.06518931, 0.075305, 0.08811197, 0.09894574, 0.1175087, 0.1407737, 0.1611978, 0.207926, 0.2908094, 0.3791046, 0.5651797", \
                        "0.03767345, 0.03927619, 0.03960909, 0.03998582, 0.04074418, 0.04360921, 0.04747141, 0.05077918, 0.0538873, 0.05670391, 0.0607081, 0.06431548, 0.07090294, 0.08183398, 0.09549105, 0.107085, 0.1267971, 0.1514055, 0.1726315, 0.2162113, 0.2956295, 0.3819479, 0.5651889", \
                        "0.04406764, 0.04596487, 0.04638908, 0.04676872, 0.04768121, 0.05092836, 0.05541016, 0.05918026, 0.06250667, 0.06572193, 0.07023133, 0.07441236, 0.08171481, 0.09411718, 0.1092949, 0.1223894, 0.1442208, 0.1714659, 0.1949107, 0.2361645, 0.3082552, 0.3905397, 0.5668776", \
                        "0.05026442, 0.05230237, 0.05286746, 0.05338127, 0.05431713, 0.05783359, 0.06273229, 0.06714651, 0.07094999, 0.07435585, 0.07922385, 0.08379109, 0.09203142, 0.1056204, 0.1223792, 0.1366426, 0.1605808, 0.1902514, 0.2155687, 0.2590343, 0.32473, 0.4021566, 0.5722074", \
                        "0.05618993, 0.05842669, 0.05899059, 0.0595403, 0.06058752, 0.06442881, 0.06974612, 0.07452445, 0.07883295, 0.08268418, 0.08787509, 0.09278452, 0.1016949, 0.1165351, 0.1347886, 0.1501471, 0.1760616, 0.2079492, 0.2351512, 0.2817836, 0.344201, 0.4165496, 0.5805547", \
                        "0.06870849, 0.07155465, 0.07190799, 0.07248023, 0.0737201, 0.07826639, 0.08463234, 0.09030509, 0.09539234, 0.09997796, 0.1065118, 0.1122562, 0.1225985, 0.140072, 0.1613765, 0.1792606, 0.2090972, 0.2458944, 0.2769694, 0.3297053, 0.3963877, 0.4593743, 0.6087502", \
                        "0.08090772, 0.08360632, 0.08457005, 0.0853172, 0.08664473, 0.091458, 0.09819091, 0.1047872, 0.1106906, 0.1161096, 0.1233818, 0.130215, 0.1419946, 0.1616593, 0.1859726, 0.2060772, 0.2397386, 0.2807652, 0.3154563, 0.373889, 0.4472581, 0.5105485, 0.6462497", \
                        "0.09246513, 0.09580184, 0.09650077, 0.09741143, 0.09820592, 0.104326, 0.1113305, 0.1183555, 0.1243935, 0.130611, 0.1389871, 0.1463457, 0.1600534, 0.1820881, 0.2088332, 0.2312737, 0.2682642, 0.3133379, 0.351458, 0.4151924, 0.4944817, 0.5631159, 0.6908935", \
                        "0.09694924, 0.1008273, 0.1020289, 0.1027324, 0.1041819, 0.1097424, 0.1178413, 0.1248403, 0.131471, 0.1375984, 0.1464322, 0.1544111, 0.1683701, 0.191889, 0.2198111, 0.2433562, 0.2819077, 0.3289956, 0.3686116, 0.4349797, 0.5171637, 0.5880509, 0.7152213", \
                        "0.1005258, 0.1029167, 0.1053108, 0.1052954, 0.1073606, 0.1130049, 0.1203111, 0.1282046, 0.1343286, 0.1411568, 0.1500122, 0.1581425, 0.172675, 0.1966318, 0.2251873, 0.2492226, 0.2885983, 0.3367456, 0.3770072, 0.4446978, 0.5282963, 0.6002562, 0.7276621", \
                        "0.1035383, 0.1071505, 0.1077062, 0.1075068, 0.1099169, 0.1160387, 0.1240552, 0.1314112, 0.1378102, 0.1444217, 0.153412, 0.1618204, 0.1768106, 0.2016996, 0.2304774, 0.2550181, 0.295288, 0.3443344, 0.385325, 0.4542894, 0.5393071, 0.6123372, 0.7403344");
                }
            }
        }
    }
}
