/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 c9ead2f78b1718c4793c9cd36c01b5dc86ecc5a576ce22b83912a24a33de6937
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
            capacitance : 0.00212624;
            rise_capacitance : 0.00212586;
            fall_capacitance : 0.00212624;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00403404;
            rise_capacitance : 0.00403377;
            fall_capacitance : 0.00403404;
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
                    values("0.124184, 0.131209, 0.144632, 0.169905, 0.218939, 0.320679, 0.543176", \
                           "0.128579, 0.135589, 0.149024, 0.174299, 0.223328, 0.325076, 0.547566", \
                           "0.138865, 0.145879, 0.159313, 0.184582, 0.233608, 0.335362, 0.557859", \
                           "0.162643, 0.169674, 0.183097, 0.208326, 0.257313, 0.359068, 0.5816", \
                           "0.208707, 0.216042, 0.229861, 0.255456, 0.304537, 0.406268, 0.628796", \
                           "0.277592, 0.286029, 0.30163, 0.32939, 0.380313, 0.482826, 0.705434", \
                           "0.376211, 0.386612, 0.406069, 0.439701, 0.496354, 0.602142, 0.825733");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0332169, 0.0396371, 0.0530497, 0.081913, 0.147151, 0.297254, 0.637828", \
                           "0.0332595, 0.0395699, 0.0530195, 0.0819412, 0.147148, 0.297258, 0.637826", \
                           "0.0333018, 0.0395976, 0.0530688, 0.0819733, 0.147164, 0.297262, 0.637826", \
                           "0.0334936, 0.0398251, 0.053314, 0.0821364, 0.147256, 0.297281, 0.637827", \
                           "0.0360002, 0.0423945, 0.055678, 0.083994, 0.148184, 0.297548, 0.637857", \
                           "0.0436653, 0.050453, 0.064027, 0.0915152, 0.15351, 0.300036, 0.638477", \
                           "0.0583079, 0.066629, 0.0823367, 0.110726, 0.169059, 0.308769, 0.642048");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.156768, 0.164979, 0.180677, 0.209218, 0.260441, 0.357214, 0.55738", \
                           "0.160852, 0.169053, 0.184746, 0.213302, 0.264526, 0.361302, 0.56147", \
                           "0.170701, 0.1789, 0.194578, 0.223124, 0.274354, 0.371147, 0.57133", \
                           "0.193686, 0.201864, 0.217494, 0.245994, 0.297247, 0.394115, 0.594358", \
                           "0.238651, 0.246965, 0.262808, 0.291546, 0.343075, 0.440174, 0.640526", \
                           "0.299763, 0.308762, 0.325816, 0.356473, 0.410615, 0.510204, 0.711694", \
                           "0.378574, 0.3888, 0.407952, 0.441834, 0.50044, 0.604582, 0.808583");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0388511, 0.0448754, 0.0571703, 0.0816184, 0.132425, 0.24522, 0.505518", \
                           "0.0389499, 0.045023, 0.0571585, 0.0815919, 0.132422, 0.245224, 0.505512", \
                           "0.0389616, 0.0450543, 0.0572064, 0.081621, 0.132453, 0.245238, 0.505516", \
                           "0.0391808, 0.0452758, 0.0574381, 0.0818402, 0.132608, 0.245303, 0.50553", \
                           "0.0420708, 0.0479693, 0.05996, 0.0839415, 0.133946, 0.245908, 0.50569", \
                           "0.0498, 0.0559557, 0.067983, 0.0920695, 0.141487, 0.251387, 0.507888", \
                           "0.0656443, 0.0712458, 0.0830271, 0.106761, 0.155351, 0.262033, 0.513758");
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
                    values("0.160433, 0.167264, 0.18026, 0.204622, 0.2522, 0.352574, 0.574236", \
                           "0.164448, 0.171281, 0.184287, 0.208645, 0.256214, 0.356589, 0.578258", \
                           "0.174387, 0.181217, 0.194224, 0.218582, 0.266158, 0.36654, 0.588212", \
                           "0.196231, 0.203052, 0.21606, 0.240409, 0.288021, 0.388434, 0.610114", \
                           "0.22906, 0.235947, 0.249005, 0.273498, 0.321243, 0.421736, 0.643441", \
                           "0.270643, 0.277605, 0.290824, 0.31547, 0.363397, 0.464008, 0.685771", \
                           "0.325079, 0.332286, 0.345846, 0.370934, 0.41928, 0.520177, 0.741968");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0326236, 0.0389331, 0.0520521, 0.0807166, 0.145893, 0.296447, 0.637464", \
                           "0.0325969, 0.0388129, 0.0520273, 0.0807131, 0.145907, 0.296436, 0.637457", \
                           "0.0326136, 0.0388234, 0.0520143, 0.0807066, 0.14591, 0.296433, 0.637458", \
                           "0.0326468, 0.0389305, 0.0521098, 0.0806809, 0.145925, 0.296443, 0.637463", \
                           "0.0330397, 0.0393178, 0.0525282, 0.0810387, 0.146128, 0.296509, 0.63747", \
                           "0.0337705, 0.0400902, 0.0531605, 0.0816188, 0.146492, 0.296662, 0.637509", \
                           "0.0351101, 0.0416387, 0.0548357, 0.083055, 0.147494, 0.297151, 0.637592");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.169907, 0.177535, 0.192079, 0.218568, 0.266945, 0.360926, 0.559568", \
                           "0.174159, 0.181822, 0.196349, 0.222835, 0.27121, 0.365193, 0.563834", \
                           "0.184386, 0.192042, 0.206569, 0.233055, 0.281438, 0.375427, 0.574071", \
                           "0.206429, 0.214059, 0.228583, 0.255095, 0.303502, 0.397513, 0.596165", \
                           "0.240927, 0.248565, 0.263134, 0.289721, 0.33823, 0.432302, 0.630972", \
                           "0.291461, 0.299121, 0.313759, 0.340475, 0.389159, 0.483367, 0.682103", \
                           "0.365756, 0.373664, 0.388675, 0.415936, 0.465258, 0.559963, 0.75889");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0343923, 0.0404063, 0.0525978, 0.0768393, 0.127669, 0.241168, 0.503217", \
                           "0.0345556, 0.040526, 0.0525764, 0.0768949, 0.127661, 0.241166, 0.503217", \
                           "0.0345507, 0.0405238, 0.0525755, 0.0768941, 0.127657, 0.241164, 0.503217", \
                           "0.0346166, 0.0405894, 0.0526178, 0.0768997, 0.127665, 0.24115, 0.503212", \
                           "0.0347846, 0.0407612, 0.0528349, 0.0771146, 0.127777, 0.241199, 0.503224", \
                           "0.0353561, 0.0413356, 0.0533571, 0.0775241, 0.128088, 0.241378, 0.5033", \
                           "0.0372049, 0.0432809, 0.0553236, 0.0793285, 0.129534, 0.242279, 0.503657");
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
                    values("0.078219, 0.0851166, 0.0982893, 0.122891, 0.170793, 0.271628, 0.493694", \
                           "0.0825897, 0.0894789, 0.102645, 0.127251, 0.175194, 0.276026, 0.498089", \
                           "0.0928296, 0.0996823, 0.112791, 0.137368, 0.185343, 0.286211, 0.508288", \
                           "0.115379, 0.122147, 0.135121, 0.159599, 0.207572, 0.308492, 0.5306", \
                           "0.147291, 0.154892, 0.16896, 0.194547, 0.243532, 0.344778, 0.566859", \
                           "0.183141, 0.192282, 0.209048, 0.237572, 0.288138, 0.390127, 0.613132", \
                           "0.214652, 0.225502, 0.246052, 0.281593, 0.338941, 0.44346, 0.666516");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0316917, 0.0379428, 0.0511614, 0.0800872, 0.145541, 0.296334, 0.637454", \
                           "0.0316804, 0.0379562, 0.0512603, 0.0800184, 0.145562, 0.296326, 0.637449", \
                           "0.0315755, 0.0378724, 0.0512265, 0.0800022, 0.145551, 0.296321, 0.637449", \
                           "0.0324892, 0.038629, 0.05172, 0.080334, 0.145671, 0.296354, 0.637454", \
                           "0.038042, 0.0443181, 0.056937, 0.0844231, 0.148224, 0.297312, 0.637512", \
                           "0.0473774, 0.054767, 0.0680283, 0.0937888, 0.153576, 0.300211, 0.639148", \
                           "0.0610863, 0.0701164, 0.0870021, 0.115441, 0.170681, 0.307729, 0.642034");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.132714, 0.140755, 0.15613, 0.184207, 0.234891, 0.331284, 0.5313", \
                           "0.135807, 0.143812, 0.159187, 0.187276, 0.23796, 0.334359, 0.534376", \
                           "0.144724, 0.152725, 0.168053, 0.196093, 0.246767, 0.343169, 0.543193", \
                           "0.168582, 0.176515, 0.191742, 0.219674, 0.270321, 0.366771, 0.566846", \
                           "0.221671, 0.229791, 0.245362, 0.273546, 0.324435, 0.421111, 0.621301", \
                           "0.300192, 0.30915, 0.326125, 0.356661, 0.410685, 0.510536, 0.712474", \
                           "0.421139, 0.431459, 0.450791, 0.484993, 0.543611, 0.64737, 0.851508");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0356314, 0.0418146, 0.0543993, 0.0794811, 0.131086, 0.244633, 0.505371", \
                           "0.0354737, 0.0418014, 0.0543964, 0.0794155, 0.131112, 0.244654, 0.505377", \
                           "0.0354772, 0.0417129, 0.0543781, 0.0794454, 0.131073, 0.244631, 0.505372", \
                           "0.0351677, 0.0415697, 0.0542722, 0.079386, 0.131054, 0.244612, 0.505364", \
                           "0.038109, 0.0444479, 0.0568294, 0.0812955, 0.132109, 0.245077, 0.505481", \
                           "0.0465043, 0.0529056, 0.0653681, 0.0901662, 0.140599, 0.251894, 0.508593", \
                           "0.0592154, 0.0662287, 0.0794733, 0.104389, 0.153677, 0.261121, 0.514729");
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
                    values("0.140163, 0.147047, 0.160214, 0.185127, 0.233838, 0.33539, 0.557797", \
                           "0.143793, 0.15067, 0.163851, 0.188767, 0.237467, 0.339028, 0.561428", \
                           "0.15438, 0.161262, 0.174443, 0.199368, 0.248072, 0.349621, 0.572018", \
                           "0.181237, 0.188108, 0.201298, 0.226228, 0.274927, 0.376471, 0.598865", \
                           "0.233903, 0.240718, 0.253856, 0.278801, 0.327542, 0.429068, 0.651456", \
                           "0.306397, 0.31327, 0.326436, 0.351318, 0.39996, 0.501255, 0.723446", \
                           "0.415385, 0.422512, 0.435943, 0.461084, 0.510008, 0.6117, 0.833846");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0333509, 0.0396498, 0.0529338, 0.0819262, 0.147295, 0.297348, 0.637842", \
                           "0.0332775, 0.0395009, 0.052898, 0.0819442, 0.14728, 0.297357, 0.637846", \
                           "0.0332398, 0.0394508, 0.0529053, 0.0819345, 0.147276, 0.297353, 0.637844", \
                           "0.033214, 0.0395426, 0.0528519, 0.0818838, 0.147242, 0.29735, 0.637846", \
                           "0.0331615, 0.039448, 0.0528522, 0.081913, 0.147354, 0.29739, 0.63785", \
                           "0.0338376, 0.0400665, 0.0532043, 0.0820905, 0.147266, 0.297079, 0.63762", \
                           "0.035421, 0.0416908, 0.0547456, 0.0832167, 0.148212, 0.297772, 0.637419");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.119086, 0.12671, 0.141263, 0.167912, 0.216659, 0.311061, 0.510058", \
                           "0.123698, 0.131327, 0.145867, 0.172516, 0.22125, 0.315651, 0.514648", \
                           "0.134396, 0.142038, 0.156575, 0.183192, 0.231894, 0.326275, 0.525266", \
                           "0.158284, 0.165907, 0.180431, 0.206983, 0.255597, 0.349916, 0.548882", \
                           "0.196003, 0.203419, 0.217684, 0.243854, 0.292195, 0.386368, 0.585284", \
                           "0.232629, 0.24013, 0.254487, 0.280882, 0.329232, 0.422983, 0.620891", \
                           "0.263377, 0.270948, 0.285492, 0.312223, 0.361139, 0.455969, 0.655527");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0340252, 0.0400537, 0.0521642, 0.0764681, 0.127243, 0.240903, 0.503144", \
                           "0.0341552, 0.0401545, 0.0522208, 0.0764963, 0.127251, 0.240908, 0.503147", \
                           "0.0340688, 0.0400725, 0.0521596, 0.0764703, 0.127239, 0.240913, 0.503148", \
                           "0.0337404, 0.0397599, 0.0519229, 0.076329, 0.127194, 0.240901, 0.503145", \
                           "0.0328789, 0.0389256, 0.0509412, 0.0754532, 0.126653, 0.24069, 0.503102", \
                           "0.0332747, 0.0393358, 0.0515025, 0.0758801, 0.126657, 0.239728, 0.501963", \
                           "0.0343335, 0.0403925, 0.0525533, 0.0770178, 0.128109, 0.242261, 0.503911");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.018428, 0.0184248, 0.0184458, 0.0185278, 0.0186739, 0.0188193, 0.0189157", \
                           "0.018284, 0.0182816, 0.018303, 0.0183845, 0.0185304, 0.0186765, 0.0187726", \
                           "0.0181621, 0.0181589, 0.0181779, 0.0182556, 0.018399, 0.0185462, 0.0186444", \
                           "0.0182405, 0.0182347, 0.0182415, 0.0182975, 0.018421, 0.0185669, 0.0186736", \
                           "0.0191573, 0.0191249, 0.0190824, 0.0190675, 0.0191158, 0.0192255, 0.0193352", \
                           "0.0223134, 0.0222385, 0.0221266, 0.0219932, 0.0218928, 0.02188, 0.0219351", \
                           "0.0316257, 0.0314827, 0.0312602, 0.0309543, 0.0306073, 0.0303246, 0.030181");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0239019, 0.0238226, 0.0237673, 0.0238093, 0.0239464, 0.0240769, 0.024158", \
                           "0.0238132, 0.0237364, 0.0236814, 0.0237213, 0.023852, 0.0239843, 0.0240703", \
                           "0.0237588, 0.0236806, 0.023622, 0.0236554, 0.0237848, 0.0239211, 0.0240099", \
                           "0.0238853, 0.0237999, 0.0237229, 0.0237323, 0.0238476, 0.0239924, 0.0240952", \
                           "0.0251061, 0.0249849, 0.0248449, 0.0247678, 0.024811, 0.0249338, 0.0250476", \
                           "0.0289029, 0.0287127, 0.0284553, 0.028219, 0.028107, 0.0281337, 0.0282223", \
                           "0.0386593, 0.0383753, 0.0379442, 0.0374608, 0.0370831, 0.0368948, 0.0368663");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0243724, 0.0243594, 0.0243468, 0.024327, 0.0242638, 0.0241643, 0.0240593", \
                           "0.0242395, 0.0242249, 0.0242128, 0.0241934, 0.0241331, 0.0240275, 0.0239271", \
                           "0.024125, 0.0241102, 0.0240977, 0.0240775, 0.0240187, 0.0239164, 0.0238172", \
                           "0.0242563, 0.024244, 0.024231, 0.0242084, 0.0241535, 0.0240589, 0.0239624", \
                           "0.0253208, 0.0253008, 0.0252837, 0.0252592, 0.0252106, 0.025128, 0.0250381", \
                           "0.0286075, 0.0285854, 0.0285552, 0.0285208, 0.0284733, 0.0284001, 0.0283153", \
                           "0.0373831, 0.0373468, 0.0372953, 0.0372379, 0.0371763, 0.0371017, 0.0370191");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0206867, 0.0206428, 0.0206053, 0.0205765, 0.0205235, 0.0204494, 0.0203859", \
                           "0.0205103, 0.0204694, 0.0204321, 0.0204023, 0.0203492, 0.0202764, 0.0202125", \
                           "0.0202928, 0.0202508, 0.0202126, 0.0201823, 0.0201308, 0.0200594, 0.0199965", \
                           "0.0201849, 0.0201382, 0.0200966, 0.020068, 0.0200218, 0.0199557, 0.0198953", \
                           "0.0208465, 0.020798, 0.02075, 0.0207204, 0.0206843, 0.0206277, 0.0205714", \
                           "0.0237578, 0.0236997, 0.0236431, 0.0236051, 0.0235759, 0.0235315, 0.0234808", \
                           "0.0324574, 0.0323825, 0.032299, 0.0322412, 0.0322065, 0.0321663, 0.0321158");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00889188, 0.0089124, 0.00896812, 0.00904557, 0.00909953, 0.0091185, 0.00911926", \
                           "0.00866762, 0.00869246, 0.00874607, 0.00882356, 0.00888256, 0.00890405, 0.00890247", \
                           "0.00844299, 0.00846396, 0.00850893, 0.00858198, 0.00864997, 0.00868118, 0.00868284", \
                           "0.00841433, 0.00840819, 0.00841366, 0.00844924, 0.00850787, 0.0085515, 0.00856343", \
                           "0.00913532, 0.00909514, 0.0090468, 0.00901154, 0.00901132, 0.00903425, 0.00904689", \
                           "0.0119506, 0.0118662, 0.0117432, 0.0116007, 0.01148, 0.0114115, 0.0113773", \
                           "0.020125, 0.0199709, 0.0197399, 0.0194395, 0.0191124, 0.0188306, 0.0186339");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0202873, 0.0202456, 0.0202541, 0.0203398, 0.0204586, 0.0205552, 0.0205861", \
                           "0.0199142, 0.0198803, 0.0198862, 0.0199719, 0.0200869, 0.0201721, 0.0202186", \
                           "0.0196044, 0.0195696, 0.019572, 0.0196497, 0.0197692, 0.0198583, 0.0199047", \
                           "0.0195732, 0.0195352, 0.0195258, 0.0195869, 0.0197076, 0.0198142, 0.0198748", \
                           "0.0204677, 0.0203927, 0.0203233, 0.0203226, 0.0204066, 0.0205229, 0.0206078", \
                           "0.0235121, 0.0233615, 0.0231777, 0.0230456, 0.0230265, 0.0230948, 0.0231778", \
                           "0.0314361, 0.031191, 0.0308411, 0.0304995, 0.0302955, 0.0302419, 0.0302742");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0233924, 0.0233643, 0.0233519, 0.0233642, 0.0234184, 0.0235148, 0.0235795", \
                           "0.0231091, 0.0230919, 0.0230806, 0.023094, 0.023146, 0.0232309, 0.0233104", \
                           "0.0229764, 0.0229596, 0.0229499, 0.022964, 0.0230212, 0.0231054, 0.0231804", \
                           "0.023232, 0.0232178, 0.0232115, 0.0232308, 0.0232907, 0.0233706, 0.0234418", \
                           "0.0242321, 0.024218, 0.0242088, 0.0242269, 0.024281, 0.0243548, 0.024422", \
                           "0.0268871, 0.0268611, 0.02684, 0.0268426, 0.0268845, 0.0269471, 0.0270075", \
                           "0.0334831, 0.0334463, 0.0334021, 0.033376, 0.0333942, 0.0334445, 0.0334967");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0132768, 0.0132395, 0.0132166, 0.0132425, 0.0133156, 0.0133875, 0.0134326", \
                           "0.0131523, 0.0131134, 0.0130916, 0.0131172, 0.0131856, 0.0132573, 0.0133018", \
                           "0.0131041, 0.0130678, 0.0130486, 0.0130713, 0.0131313, 0.0131966, 0.0132386", \
                           "0.0132344, 0.0132026, 0.013187, 0.0132058, 0.013249, 0.013297, 0.0133308", \
                           "0.0139023, 0.0138728, 0.0138582, 0.0138773, 0.0139105, 0.0139414, 0.013962", \
                           "0.0161294, 0.0160972, 0.0160785, 0.0160942, 0.0161224, 0.0161342, 0.0161318", \
                           "0.0223452, 0.0222989, 0.0222589, 0.0222494, 0.0222666, 0.0222802, 0.0222651");
                }
            }
        }
    }
}
