/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 df942bbef65a4fa3cf0a4853ce88d98638ae4995b4eb4375e12612074b806d33
*/
library ("jevra__tt_100C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 1;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    in_place_swap_mode : "match_footprint";
    nom_process : 1.0;
    nom_temperature : 100;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_100C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 100;
    }
    default_operating_conditions : "tt_100C_1v80";
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("energy_7") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("jv_xor2_1") {
        area : 14.3856;
        cell_footprint : "xor2";
        cell_leakage_power : 27.4719;
        leakage_power () {
            when : "!A&!B";
            value : 35.8222;
        }
        leakage_power () {
            when : "!A&B";
            value : 18.1467;
        }
        leakage_power () {
            when : "A&!B";
            value : 21.555;
        }
        leakage_power () {
            when : "A&B";
            value : 34.3636;
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "primary_power";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00215234;
            rise_capacitance : 0.00215195;
            fall_capacitance : 0.00215234;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00404258;
            rise_capacitance : 0.00404229;
            fall_capacitance : 0.00404258;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&B) | (A&!B)";
            max_capacitance : 0.06;
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.124209, 0.131234, 0.144657, 0.169931, 0.218965, 0.320705, 0.543202", \
                           "0.128603, 0.135614, 0.149049, 0.174324, 0.223354, 0.325102, 0.547592", \
                           "0.138889, 0.145903, 0.159337, 0.184606, 0.233633, 0.335387, 0.557884", \
                           "0.162666, 0.169697, 0.18312, 0.20835, 0.257337, 0.359092, 0.581624", \
                           "0.208733, 0.216068, 0.229888, 0.255483, 0.304565, 0.406296, 0.628823", \
                           "0.277621, 0.286058, 0.30166, 0.32942, 0.380344, 0.482858, 0.705467", \
                           "0.376245, 0.386646, 0.406104, 0.439736, 0.49639, 0.602179, 0.82577");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0332213, 0.0396406, 0.0530497, 0.0819127, 0.147152, 0.297255, 0.637828", \
                           "0.0332598, 0.0395668, 0.0530219, 0.0819421, 0.147148, 0.297259, 0.637826", \
                           "0.0333019, 0.0395945, 0.053071, 0.0819741, 0.147165, 0.297262, 0.637826", \
                           "0.0334924, 0.0398294, 0.0533153, 0.0821368, 0.147256, 0.297281, 0.637827", \
                           "0.0360011, 0.0423943, 0.0556774, 0.0839954, 0.148185, 0.297548, 0.637857", \
                           "0.0436646, 0.0504504, 0.0640274, 0.0915181, 0.153513, 0.300037, 0.638478", \
                           "0.0583122, 0.0666268, 0.0823367, 0.110729, 0.16906, 0.30877, 0.64205");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.156804, 0.165016, 0.180714, 0.209255, 0.260479, 0.357252, 0.557418", \
                           "0.160887, 0.169087, 0.184781, 0.213337, 0.264561, 0.361338, 0.561506", \
                           "0.170734, 0.178933, 0.194611, 0.223157, 0.274388, 0.371182, 0.571364", \
                           "0.19372, 0.201897, 0.217527, 0.246028, 0.297281, 0.39415, 0.594393", \
                           "0.238688, 0.247001, 0.262844, 0.291582, 0.343112, 0.440211, 0.640563", \
                           "0.299802, 0.3088, 0.325855, 0.356512, 0.410655, 0.510245, 0.711736", \
                           "0.378614, 0.388841, 0.407994, 0.441876, 0.500483, 0.604627, 0.80863");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0388467, 0.0448711, 0.0571707, 0.0816195, 0.132426, 0.245221, 0.505519", \
                           "0.0389511, 0.0450224, 0.0571572, 0.0815932, 0.132422, 0.245224, 0.505512", \
                           "0.0389637, 0.0450545, 0.0572056, 0.0816227, 0.132454, 0.245238, 0.505516", \
                           "0.039183, 0.0452761, 0.0574374, 0.0818422, 0.132608, 0.245304, 0.50553", \
                           "0.0420677, 0.0479656, 0.0599608, 0.083942, 0.133948, 0.245909, 0.505691", \
                           "0.0498047, 0.0559587, 0.0679829, 0.0920717, 0.141489, 0.25139, 0.50789", \
                           "0.0656467, 0.0712462, 0.0830281, 0.106763, 0.155355, 0.262037, 0.513762");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.160466, 0.167297, 0.180293, 0.204654, 0.252233, 0.352606, 0.574269", \
                           "0.164479, 0.171312, 0.184318, 0.208676, 0.256245, 0.35662, 0.578289", \
                           "0.174417, 0.181247, 0.194254, 0.218612, 0.266188, 0.366569, 0.588242", \
                           "0.196262, 0.203084, 0.216092, 0.240441, 0.288053, 0.388466, 0.610147", \
                           "0.229095, 0.235982, 0.24904, 0.273534, 0.321279, 0.421771, 0.643476", \
                           "0.270683, 0.277644, 0.290863, 0.31551, 0.363436, 0.464048, 0.68581", \
                           "0.325123, 0.33233, 0.345891, 0.370979, 0.419325, 0.520222, 0.742012");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0326251, 0.0389345, 0.052054, 0.0807158, 0.145894, 0.296447, 0.637464", \
                           "0.0325946, 0.0388116, 0.0520292, 0.0807142, 0.145906, 0.296436, 0.637457", \
                           "0.032612, 0.0388226, 0.0520165, 0.0807078, 0.14591, 0.296433, 0.637458", \
                           "0.0326484, 0.0389278, 0.0521091, 0.0806814, 0.145925, 0.296443, 0.637463", \
                           "0.0330423, 0.0393204, 0.0525276, 0.0810381, 0.146129, 0.296509, 0.63747", \
                           "0.0337717, 0.0400912, 0.0531578, 0.0816171, 0.146492, 0.296662, 0.637509", \
                           "0.0351131, 0.0416378, 0.0548385, 0.083055, 0.147495, 0.297151, 0.637592");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.169937, 0.177564, 0.192108, 0.218598, 0.266974, 0.360955, 0.559598", \
                           "0.174187, 0.18185, 0.196377, 0.222863, 0.271238, 0.365222, 0.563862", \
                           "0.184412, 0.192068, 0.206596, 0.233082, 0.281465, 0.375454, 0.574098", \
                           "0.206456, 0.214087, 0.228611, 0.255122, 0.30353, 0.397541, 0.596193", \
                           "0.240957, 0.248596, 0.263166, 0.289753, 0.338262, 0.432334, 0.631004", \
                           "0.291496, 0.299157, 0.313794, 0.34051, 0.389195, 0.483402, 0.682139", \
                           "0.365798, 0.373705, 0.388716, 0.415977, 0.4653, 0.560005, 0.758932");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0343916, 0.0404093, 0.0525989, 0.0768408, 0.127669, 0.241168, 0.503217", \
                           "0.0345533, 0.040524, 0.0525753, 0.0768947, 0.12766, 0.241166, 0.503217", \
                           "0.0345484, 0.0405218, 0.0525744, 0.0768938, 0.127656, 0.241165, 0.503217", \
                           "0.0346166, 0.0405891, 0.0526179, 0.0769004, 0.127665, 0.24115, 0.503212", \
                           "0.0347856, 0.0407619, 0.052833, 0.0771153, 0.127777, 0.2412, 0.503224", \
                           "0.0353587, 0.0413367, 0.0533552, 0.0775236, 0.128088, 0.241378, 0.5033", \
                           "0.0372018, 0.0432843, 0.0553255, 0.0793299, 0.129533, 0.24228, 0.503657");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0782206, 0.0851181, 0.0982906, 0.122892, 0.170795, 0.27163, 0.493696", \
                           "0.082591, 0.0894801, 0.102646, 0.127252, 0.175195, 0.276027, 0.49809", \
                           "0.0928309, 0.0996836, 0.112792, 0.137369, 0.185344, 0.286212, 0.508289", \
                           "0.11538, 0.122147, 0.135122, 0.1596, 0.207573, 0.308493, 0.530601", \
                           "0.147293, 0.154893, 0.168962, 0.194549, 0.243533, 0.344779, 0.56686", \
                           "0.183144, 0.192285, 0.209051, 0.237575, 0.28814, 0.390129, 0.613134", \
                           "0.214657, 0.225507, 0.246056, 0.281596, 0.338943, 0.443462, 0.666519");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0316911, 0.0379424, 0.051161, 0.0800872, 0.145541, 0.296334, 0.637454", \
                           "0.0316753, 0.0379558, 0.0512601, 0.0800184, 0.145562, 0.296326, 0.637449", \
                           "0.0315752, 0.037872, 0.0512263, 0.0800022, 0.145551, 0.296321, 0.637449", \
                           "0.0324886, 0.0386286, 0.0517199, 0.0803339, 0.145671, 0.296354, 0.637454", \
                           "0.0380408, 0.0443173, 0.0569364, 0.0844229, 0.148224, 0.297312, 0.637512", \
                           "0.0473756, 0.0547654, 0.0680269, 0.0937878, 0.153575, 0.300211, 0.639148", \
                           "0.0610847, 0.0701149, 0.0869997, 0.115439, 0.170679, 0.307728, 0.642033");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.132713, 0.140753, 0.156128, 0.184206, 0.234889, 0.331283, 0.5313", \
                           "0.135807, 0.143811, 0.159186, 0.187275, 0.23796, 0.334359, 0.534376", \
                           "0.144723, 0.152725, 0.168053, 0.196093, 0.246767, 0.343169, 0.543193", \
                           "0.168582, 0.176515, 0.191742, 0.219674, 0.270322, 0.366772, 0.566847", \
                           "0.221672, 0.229792, 0.245363, 0.273547, 0.324436, 0.421112, 0.621302", \
                           "0.300194, 0.309152, 0.326126, 0.356662, 0.410686, 0.510538, 0.712475", \
                           "0.421143, 0.431463, 0.450794, 0.484995, 0.543614, 0.647372, 0.851511");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0356313, 0.0418145, 0.0543992, 0.0794813, 0.131086, 0.244634, 0.505372", \
                           "0.0354734, 0.0418013, 0.0543964, 0.0794158, 0.131113, 0.244654, 0.505378", \
                           "0.035477, 0.0417127, 0.054378, 0.0794455, 0.131074, 0.244632, 0.505372", \
                           "0.0351674, 0.0415695, 0.0542721, 0.079386, 0.131054, 0.244612, 0.505364", \
                           "0.0381084, 0.0444472, 0.0568288, 0.0812952, 0.132109, 0.245078, 0.505481", \
                           "0.0465033, 0.0529047, 0.0653671, 0.0901654, 0.140598, 0.251894, 0.508593", \
                           "0.0592142, 0.0662274, 0.079472, 0.104388, 0.153676, 0.261121, 0.514728");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.140175, 0.14706, 0.160227, 0.185139, 0.233851, 0.335403, 0.557811", \
                           "0.143806, 0.150682, 0.163864, 0.18878, 0.237481, 0.339041, 0.561441", \
                           "0.154393, 0.161274, 0.174455, 0.199381, 0.248085, 0.349634, 0.572031", \
                           "0.181249, 0.188121, 0.20131, 0.226241, 0.27494, 0.376484, 0.598878", \
                           "0.233921, 0.240736, 0.253874, 0.278819, 0.327561, 0.429087, 0.651475", \
                           "0.306424, 0.313297, 0.326464, 0.351345, 0.399987, 0.501283, 0.723473", \
                           "0.415422, 0.422549, 0.43598, 0.461121, 0.510046, 0.611738, 0.833884");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0333526, 0.0396513, 0.0529339, 0.0819264, 0.147296, 0.297349, 0.637842", \
                           "0.033278, 0.0394998, 0.0528998, 0.0819452, 0.147281, 0.297357, 0.637846", \
                           "0.0332399, 0.0394512, 0.0529068, 0.0819354, 0.147276, 0.297354, 0.637844", \
                           "0.0332132, 0.0395422, 0.0528521, 0.0818844, 0.147242, 0.297351, 0.637846", \
                           "0.033164, 0.0394501, 0.0528524, 0.0819146, 0.147354, 0.297391, 0.63785", \
                           "0.0338371, 0.0400664, 0.0532049, 0.0820915, 0.147266, 0.29708, 0.63762", \
                           "0.0354251, 0.0416902, 0.0547481, 0.0832167, 0.148213, 0.297772, 0.637417");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.119092, 0.126715, 0.141268, 0.167917, 0.216664, 0.311067, 0.510063", \
                           "0.123703, 0.131333, 0.145872, 0.172521, 0.221256, 0.315657, 0.514654", \
                           "0.134401, 0.142043, 0.15658, 0.183198, 0.2319, 0.326281, 0.525272", \
                           "0.158291, 0.165914, 0.180438, 0.20699, 0.255604, 0.349923, 0.548889", \
                           "0.196015, 0.203432, 0.217697, 0.243867, 0.292208, 0.386381, 0.585297", \
                           "0.23265, 0.240151, 0.254508, 0.280902, 0.329253, 0.423004, 0.620912", \
                           "0.263407, 0.270979, 0.285523, 0.312253, 0.36117, 0.456, 0.655557");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0340244, 0.0400531, 0.0521647, 0.0764679, 0.127243, 0.240903, 0.503144", \
                           "0.034155, 0.0401543, 0.0522207, 0.0764964, 0.127251, 0.240908, 0.503147", \
                           "0.0340683, 0.0400722, 0.0521594, 0.0764703, 0.127239, 0.240913, 0.503148", \
                           "0.0337405, 0.0397591, 0.0519225, 0.0763288, 0.127194, 0.240901, 0.503145", \
                           "0.0328808, 0.0389269, 0.0509419, 0.0754533, 0.126653, 0.24069, 0.503102", \
                           "0.0332738, 0.0393351, 0.0515024, 0.0758806, 0.126657, 0.239728, 0.501963", \
                           "0.0343351, 0.0403935, 0.0525543, 0.0770189, 0.128109, 0.242261, 0.503911");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0184012, 0.0183981, 0.0184188, 0.018501, 0.0186471, 0.0187925, 0.0188887", \
                           "0.0182568, 0.0182544, 0.0182759, 0.0183573, 0.0185034, 0.0186494, 0.0187456", \
                           "0.0181346, 0.0181313, 0.0181506, 0.018228, 0.0183715, 0.0185188, 0.0186174", \
                           "0.0182126, 0.0182066, 0.0182136, 0.0182696, 0.0183931, 0.018539, 0.0186448", \
                           "0.0191291, 0.0190965, 0.019054, 0.0190393, 0.0190875, 0.0191971, 0.0193064", \
                           "0.0222848, 0.0222097, 0.0220979, 0.0219646, 0.021864, 0.0218513, 0.0219063", \
                           "0.0315965, 0.0314537, 0.0312313, 0.0309252, 0.0305781, 0.0302954, 0.0301522");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0239352, 0.0238557, 0.0238005, 0.0238424, 0.0239797, 0.0241104, 0.0241912", \
                           "0.0238461, 0.0237694, 0.0237143, 0.0237543, 0.0238849, 0.0240172, 0.0241032", \
                           "0.0237914, 0.0237132, 0.0236547, 0.023688, 0.0238174, 0.0239537, 0.0240427", \
                           "0.0239177, 0.0238323, 0.0237553, 0.0237647, 0.0238798, 0.0240248, 0.0241274", \
                           "0.0251382, 0.0250169, 0.0248771, 0.0247999, 0.024843, 0.0249658, 0.0250799", \
                           "0.0289349, 0.0287448, 0.0284872, 0.0282511, 0.0281391, 0.0281655, 0.0282544", \
                           "0.0386911, 0.0384072, 0.0379763, 0.0374926, 0.0371148, 0.0369265, 0.0368982");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0244023, 0.0243889, 0.0243763, 0.0243567, 0.0242935, 0.024194, 0.0240899", \
                           "0.0242689, 0.0242542, 0.0242421, 0.0242227, 0.0241624, 0.0240568, 0.0239577", \
                           "0.0241538, 0.024139, 0.0241265, 0.0241064, 0.0240475, 0.0239454, 0.023846", \
                           "0.024285, 0.0242727, 0.0242595, 0.024237, 0.0241821, 0.0240875, 0.0239912", \
                           "0.0253491, 0.0253291, 0.0253119, 0.0252875, 0.0252387, 0.0251561, 0.0250651", \
                           "0.0286355, 0.0286135, 0.0285831, 0.0285489, 0.0285012, 0.0284282, 0.0283441", \
                           "0.0374108, 0.0373747, 0.0373232, 0.0372658, 0.0372041, 0.0371294, 0.0370461");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0206639, 0.0206199, 0.0205825, 0.0205534, 0.0205004, 0.0204264, 0.0203629", \
                           "0.020487, 0.0204462, 0.0204089, 0.0203789, 0.0203258, 0.020253, 0.0201893", \
                           "0.020269, 0.0202271, 0.0201889, 0.0201586, 0.020107, 0.0200355, 0.0199727", \
                           "0.0201606, 0.0201138, 0.0200723, 0.0200437, 0.0199975, 0.0199314, 0.019871", \
                           "0.0208217, 0.0207732, 0.0207253, 0.0206956, 0.0206595, 0.0206029, 0.0205466", \
                           "0.0237326, 0.0236745, 0.0236179, 0.0235797, 0.0235507, 0.0235063, 0.0234556", \
                           "0.0324319, 0.032357, 0.0322734, 0.0322158, 0.032181, 0.0321407, 0.0320902");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00890853, 0.00892904, 0.00898475, 0.00906213, 0.00911609, 0.00913506, 0.00913546", \
                           "0.00868409, 0.00870915, 0.00876276, 0.0088403, 0.0088993, 0.00892079, 0.00891867", \
                           "0.00845977, 0.00848074, 0.00852569, 0.00859872, 0.00866671, 0.00869792, 0.00869904", \
                           "0.00843102, 0.0084249, 0.00843036, 0.00846598, 0.00852461, 0.00856806, 0.00857963", \
                           "0.00915193, 0.00911176, 0.00906342, 0.00902828, 0.00902788, 0.00905081, 0.00906309", \
                           "0.011967, 0.0118827, 0.0117597, 0.011617, 0.0114966, 0.0114281, 0.0113953", \
                           "0.0201412, 0.0199871, 0.0197563, 0.0194557, 0.0191286, 0.0188468, 0.0186501");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0202731, 0.0202316, 0.0202402, 0.0203258, 0.0204447, 0.020541, 0.0205721", \
                           "0.0199002, 0.0198662, 0.0198722, 0.0199577, 0.0200729, 0.020158, 0.0202046", \
                           "0.0195904, 0.0195556, 0.0195579, 0.0196355, 0.019755, 0.0198443, 0.0198905", \
                           "0.019559, 0.019521, 0.0195116, 0.0195726, 0.0196934, 0.0198, 0.0198607", \
                           "0.0204533, 0.0203785, 0.0203089, 0.0203082, 0.0203924, 0.0205087, 0.0205935", \
                           "0.0234975, 0.0233471, 0.0231632, 0.0230312, 0.0230121, 0.0230802, 0.0231634", \
                           "0.0314213, 0.0311764, 0.0308265, 0.0304849, 0.0302809, 0.0302273, 0.0302596");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0233786, 0.0233506, 0.0233382, 0.0233503, 0.0234047, 0.0235009, 0.0235651", \
                           "0.0230952, 0.0230781, 0.0230667, 0.0230803, 0.0231321, 0.0232172, 0.023296", \
                           "0.0229626, 0.0229458, 0.022936, 0.0229502, 0.0230074, 0.0230914, 0.023166", \
                           "0.0232182, 0.0232039, 0.0231976, 0.0232168, 0.0232767, 0.0233566, 0.0234274", \
                           "0.0242182, 0.0242041, 0.0241949, 0.024213, 0.0242672, 0.0243409, 0.0244094", \
                           "0.0268732, 0.0268472, 0.026826, 0.0268288, 0.0268705, 0.0269333, 0.0269949", \
                           "0.0334692, 0.0334325, 0.0333882, 0.0333622, 0.0333803, 0.0334305, 0.0334823");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0132937, 0.0132564, 0.0132335, 0.0132594, 0.0133325, 0.0134044, 0.0134495", \
                           "0.0131693, 0.0131304, 0.0131086, 0.0131342, 0.0132026, 0.0132743, 0.0133188", \
                           "0.0131211, 0.0130849, 0.0130657, 0.0130884, 0.0131484, 0.0132137, 0.0132556", \
                           "0.0132515, 0.0132197, 0.0132041, 0.0132229, 0.013266, 0.0133141, 0.0133479", \
                           "0.0139195, 0.0138899, 0.0138753, 0.0138944, 0.0139276, 0.0139585, 0.0139791", \
                           "0.0161465, 0.0161142, 0.0160956, 0.0161112, 0.0161394, 0.0161513, 0.0161489", \
                           "0.0223621, 0.0223158, 0.0222759, 0.0222663, 0.0222835, 0.0222969, 0.022282");
                }
            }
        }
    }
}
