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
                    values("0.124343, 0.131361, 0.144807, 0.170113, 0.21914, 0.320887, 0.543499", \
                           "0.128659, 0.13568, 0.149121, 0.174429, 0.223457, 0.325208, 0.54782", \
                           "0.138883, 0.145911, 0.159349, 0.184648, 0.233678, 0.335436, 0.558072", \
                           "0.16264, 0.16967, 0.183101, 0.208366, 0.257346, 0.359109, 0.581793", \
                           "0.208687, 0.216005, 0.229855, 0.25543, 0.304545, 0.406267, 0.628945", \
                           "0.277549, 0.285967, 0.301592, 0.329403, 0.380372, 0.482857, 0.705481", \
                           "0.376134, 0.386526, 0.405978, 0.439642, 0.496435, 0.602221, 0.825833");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0330811, 0.039501, 0.0529858, 0.0819573, 0.147144, 0.297215, 0.637971", \
                           "0.0330753, 0.0395066, 0.0529721, 0.0819597, 0.147144, 0.297209, 0.637968", \
                           "0.0331199, 0.0395625, 0.0530115, 0.0819832, 0.147166, 0.297216, 0.638033", \
                           "0.0333604, 0.0397885, 0.0532364, 0.0821524, 0.147259, 0.29724, 0.638113", \
                           "0.0359039, 0.0423668, 0.0556366, 0.0839714, 0.148209, 0.297507, 0.638053", \
                           "0.04349, 0.050447, 0.0640031, 0.0916502, 0.153617, 0.299998, 0.63841", \
                           "0.0583252, 0.0666825, 0.0824468, 0.11102, 0.16939, 0.308846, 0.641982");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.156996, 0.165215, 0.180915, 0.209482, 0.26071, 0.357497, 0.557642", \
                           "0.160983, 0.169204, 0.184904, 0.213471, 0.264703, 0.361493, 0.561642", \
                           "0.170765, 0.17898, 0.194669, 0.223225, 0.274463, 0.371265, 0.571421", \
                           "0.193745, 0.201916, 0.217573, 0.246071, 0.297338, 0.394216, 0.594437", \
                           "0.238673, 0.247008, 0.262863, 0.291623, 0.343161, 0.44027, 0.64059", \
                           "0.299838, 0.30885, 0.325904, 0.356611, 0.410784, 0.510393, 0.711839", \
                           "0.378617, 0.388852, 0.40801, 0.441961, 0.500675, 0.604819, 0.808781");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0387032, 0.0448514, 0.0571231, 0.0816739, 0.132697, 0.245558, 0.506198", \
                           "0.0387105, 0.0448391, 0.0571312, 0.0816838, 0.13264, 0.245579, 0.506241", \
                           "0.0387349, 0.0448619, 0.057165, 0.0817208, 0.132644, 0.245566, 0.506211", \
                           "0.038956, 0.0450903, 0.0573918, 0.0819582, 0.132821, 0.245626, 0.50626", \
                           "0.041849, 0.0478524, 0.0599615, 0.0840353, 0.13415, 0.246236, 0.506384", \
                           "0.0497979, 0.0558496, 0.0680254, 0.0922155, 0.141786, 0.251602, 0.508583", \
                           "0.0655436, 0.0712781, 0.0831499, 0.107002, 0.155808, 0.262537, 0.514471");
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
                    values("0.160592, 0.167434, 0.180452, 0.20485, 0.252414, 0.352786, 0.574612", \
                           "0.164528, 0.171369, 0.184389, 0.208786, 0.256352, 0.356722, 0.578578", \
                           "0.174418, 0.18125, 0.194266, 0.218668, 0.266238, 0.366618, 0.58845", \
                           "0.196237, 0.203073, 0.216082, 0.240475, 0.288078, 0.388493, 0.610356", \
                           "0.229102, 0.235985, 0.249029, 0.273586, 0.321322, 0.421811, 0.643709", \
                           "0.270695, 0.277672, 0.290899, 0.315595, 0.363493, 0.464097, 0.685873", \
                           "0.325149, 0.332367, 0.345941, 0.371061, 0.419398, 0.520293, 0.742179");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0324138, 0.038741, 0.0520017, 0.0807282, 0.145892, 0.296356, 0.637622", \
                           "0.0324095, 0.0387421, 0.052004, 0.0807317, 0.145899, 0.296355, 0.637724", \
                           "0.0324144, 0.0387405, 0.0520121, 0.0807311, 0.145899, 0.296359, 0.637635", \
                           "0.0324419, 0.038793, 0.0520423, 0.0807559, 0.145906, 0.296354, 0.637715", \
                           "0.0327923, 0.0391186, 0.0523939, 0.0811105, 0.146125, 0.296426, 0.637725", \
                           "0.0334978, 0.0398884, 0.0531294, 0.081691, 0.146483, 0.296709, 0.637494", \
                           "0.0351066, 0.0415716, 0.0547826, 0.0831107, 0.147502, 0.297056, 0.637638");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.170057, 0.177688, 0.192215, 0.218705, 0.267108, 0.361103, 0.55972", \
                           "0.174269, 0.181902, 0.196428, 0.222911, 0.271316, 0.365303, 0.56392", \
                           "0.184441, 0.192073, 0.206597, 0.233088, 0.281496, 0.375489, 0.57411", \
                           "0.206422, 0.214051, 0.228568, 0.255075, 0.30351, 0.397534, 0.596158", \
                           "0.240881, 0.248514, 0.263111, 0.289702, 0.338226, 0.432302, 0.630963", \
                           "0.291435, 0.299113, 0.313736, 0.340459, 0.389159, 0.483378, 0.68208", \
                           "0.36575, 0.373661, 0.388667, 0.415952, 0.465277, 0.56, 0.758909");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0343177, 0.0403648, 0.0525454, 0.0769717, 0.127917, 0.241511, 0.503958", \
                           "0.0343095, 0.0403552, 0.0525267, 0.0769383, 0.127854, 0.241497, 0.504034", \
                           "0.0343114, 0.0403565, 0.0525455, 0.0769323, 0.12786, 0.241498, 0.503976", \
                           "0.0343307, 0.040379, 0.0525785, 0.0769445, 0.127866, 0.241487, 0.504057", \
                           "0.0345046, 0.0405717, 0.0528026, 0.0771754, 0.128027, 0.241543, 0.503933", \
                           "0.0351086, 0.0411619, 0.0533172, 0.0775943, 0.12831, 0.241544, 0.50414", \
                           "0.037095, 0.0431439, 0.0552687, 0.0793839, 0.129777, 0.242589, 0.504449");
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
                    values("0.078368, 0.0852759, 0.0984541, 0.123095, 0.171003, 0.271838, 0.494109", \
                           "0.0826301, 0.0895412, 0.102721, 0.127378, 0.175311, 0.276148, 0.498399", \
                           "0.0928051, 0.0996818, 0.112819, 0.137435, 0.185395, 0.286271, 0.50855", \
                           "0.11535, 0.12213, 0.135115, 0.159644, 0.207602, 0.308531, 0.530855", \
                           "0.147278, 0.154895, 0.168957, 0.194591, 0.243587, 0.344825, 0.567073", \
                           "0.18313, 0.192261, 0.20902, 0.237573, 0.288221, 0.390184, 0.613174", \
                           "0.214627, 0.225455, 0.245993, 0.281531, 0.338951, 0.443538, 0.666667");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0314356, 0.0378104, 0.0511642, 0.0800946, 0.145535, 0.296276, 0.637769", \
                           "0.0314354, 0.0378169, 0.0511652, 0.080097, 0.14553, 0.296267, 0.637663", \
                           "0.0313202, 0.037726, 0.0511529, 0.0800828, 0.145526, 0.296265, 0.637776", \
                           "0.0322339, 0.0384745, 0.0516145, 0.0803755, 0.145647, 0.296273, 0.637788", \
                           "0.0379607, 0.0442151, 0.0568759, 0.0845431, 0.14823, 0.297233, 0.63776", \
                           "0.0473226, 0.0546843, 0.06809, 0.0939024, 0.153686, 0.300266, 0.63901", \
                           "0.0611306, 0.0702625, 0.0870876, 0.115685, 0.170922, 0.307795, 0.642224");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.132797, 0.140824, 0.156215, 0.184291, 0.235009, 0.331435, 0.531393", \
                           "0.135874, 0.143887, 0.15927, 0.187354, 0.23807, 0.334491, 0.534482", \
                           "0.144754, 0.152744, 0.168083, 0.196124, 0.246841, 0.343262, 0.543266", \
                           "0.168604, 0.176544, 0.191766, 0.219726, 0.270394, 0.366859, 0.566916", \
                           "0.221704, 0.22983, 0.245385, 0.273556, 0.324467, 0.421179, 0.621373", \
                           "0.300243, 0.309214, 0.326184, 0.356756, 0.410788, 0.510667, 0.71256", \
                           "0.421188, 0.431492, 0.450844, 0.485085, 0.54377, 0.647526, 0.851601");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0354057, 0.0417043, 0.0543823, 0.0795317, 0.131326, 0.245047, 0.506063", \
                           "0.0353815, 0.0416885, 0.0543544, 0.0795235, 0.131336, 0.244986, 0.506047", \
                           "0.035321, 0.0416299, 0.0542974, 0.0795766, 0.131327, 0.244981, 0.506068", \
                           "0.0351173, 0.0414618, 0.0541868, 0.0794415, 0.131264, 0.24501, 0.505997", \
                           "0.0381463, 0.0443775, 0.0567564, 0.0813602, 0.132382, 0.245421, 0.506284", \
                           "0.0464496, 0.0528596, 0.0654616, 0.0903391, 0.140904, 0.25212, 0.509195", \
                           "0.0592743, 0.0662444, 0.0795343, 0.104683, 0.154169, 0.261749, 0.515475");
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
                    values("0.140286, 0.14717, 0.160349, 0.185278, 0.233979, 0.335548, 0.558095", \
                           "0.143883, 0.150779, 0.163953, 0.188879, 0.237591, 0.339158, 0.561675", \
                           "0.154416, 0.161285, 0.174468, 0.199417, 0.248134, 0.349691, 0.572238", \
                           "0.18125, 0.188138, 0.20133, 0.226282, 0.274995, 0.376537, 0.599083", \
                           "0.233957, 0.240747, 0.253882, 0.278852, 0.327601, 0.429144, 0.651653", \
                           "0.306466, 0.313349, 0.32652, 0.351401, 0.400053, 0.50136, 0.723566", \
                           "0.415454, 0.42257, 0.43604, 0.461168, 0.5101, 0.611805, 0.834022");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0331051, 0.0394536, 0.0528856, 0.08196, 0.147296, 0.297311, 0.638032", \
                           "0.0330893, 0.0394526, 0.0528775, 0.0819525, 0.147291, 0.297309, 0.637975", \
                           "0.0330665, 0.0394295, 0.0528446, 0.0819354, 0.147282, 0.29731, 0.638101", \
                           "0.0330264, 0.0393911, 0.0528156, 0.0819077, 0.147266, 0.297301, 0.638117", \
                           "0.0328948, 0.0392522, 0.0527414, 0.0819612, 0.14736, 0.29735, 0.638029", \
                           "0.0335764, 0.0398771, 0.0531789, 0.0821107, 0.147275, 0.297051, 0.637618", \
                           "0.0353831, 0.0416075, 0.0547052, 0.0832618, 0.148223, 0.297742, 0.637369");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.119201, 0.126822, 0.141367, 0.168038, 0.216806, 0.311206, 0.510201", \
                           "0.123734, 0.13135, 0.1459, 0.17256, 0.221308, 0.315728, 0.514718", \
                           "0.134444, 0.142066, 0.156616, 0.183235, 0.231965, 0.326354, 0.52533", \
                           "0.158305, 0.165914, 0.180431, 0.207003, 0.255628, 0.349964, 0.548923", \
                           "0.195989, 0.203432, 0.217696, 0.243856, 0.292217, 0.386408, 0.585301", \
                           "0.232646, 0.240142, 0.254501, 0.280909, 0.329289, 0.423052, 0.620925", \
                           "0.263324, 0.270914, 0.285461, 0.312207, 0.361157, 0.455998, 0.655545");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.033891, 0.0399592, 0.0521579, 0.0765455, 0.12743, 0.241246, 0.503918", \
                           "0.0338825, 0.0399562, 0.0521785, 0.0765285, 0.127459, 0.241201, 0.503803", \
                           "0.0338371, 0.0399157, 0.0520974, 0.0765237, 0.127548, 0.241249, 0.50396", \
                           "0.0336138, 0.0396874, 0.0519455, 0.076362, 0.127408, 0.241196, 0.503784", \
                           "0.0327009, 0.038781, 0.0509518, 0.075456, 0.126838, 0.241044, 0.50395", \
                           "0.0330146, 0.0391405, 0.051436, 0.0758988, 0.126846, 0.24007, 0.502792", \
                           "0.03406, 0.0401881, 0.0525718, 0.0770819, 0.128336, 0.24258, 0.504627");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.018385, 0.0183831, 0.0184041, 0.0184859, 0.018632, 0.0187775, 0.0188736", \
                           "0.0182684, 0.0182666, 0.018287, 0.0183685, 0.018515, 0.0186611, 0.0187572", \
                           "0.0181384, 0.0181356, 0.018154, 0.0182317, 0.0183759, 0.0185231, 0.0186212", \
                           "0.0182266, 0.0182186, 0.0182265, 0.0182824, 0.0184057, 0.0185513, 0.0186581", \
                           "0.0191607, 0.0191278, 0.0190873, 0.0190711, 0.0191181, 0.0192288, 0.0193376", \
                           "0.0223434, 0.022268, 0.0221565, 0.0220124, 0.0219105, 0.0218932, 0.0219531", \
                           "0.0317125, 0.031573, 0.0313326, 0.0310115, 0.0306593, 0.0303954, 0.0302489");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0239397, 0.0238645, 0.023807, 0.0238466, 0.0239785, 0.0241121, 0.0241729", \
                           "0.0238524, 0.0237768, 0.0237218, 0.0237585, 0.0238904, 0.0240241, 0.0241002", \
                           "0.0237928, 0.0237158, 0.0236576, 0.02369, 0.0238182, 0.0239547, 0.0240398", \
                           "0.0239343, 0.0238446, 0.0237721, 0.0237764, 0.0238915, 0.0240363, 0.0241373", \
                           "0.0251753, 0.0250503, 0.0249192, 0.0248355, 0.024879, 0.0249988, 0.0251139", \
                           "0.0290136, 0.0288208, 0.0285663, 0.0283134, 0.0282208, 0.0282314, 0.0283314", \
                           "0.0388202, 0.0385198, 0.0381009, 0.0375935, 0.0372471, 0.0370375, 0.0370146");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0244047, 0.0243887, 0.0243762, 0.0243544, 0.0242954, 0.0241903, 0.0240862", \
                           "0.0242741, 0.0242602, 0.0242459, 0.0242267, 0.024165, 0.0240611, 0.0239484", \
                           "0.024154, 0.0241394, 0.0241263, 0.0241062, 0.0240461, 0.0239447, 0.0238452", \
                           "0.0243022, 0.0242881, 0.0242751, 0.0242512, 0.0241967, 0.0241011, 0.0240069", \
                           "0.0253939, 0.0253637, 0.025343, 0.0253205, 0.0252695, 0.0251964, 0.0250955", \
                           "0.0287023, 0.0286779, 0.0286422, 0.0286025, 0.0285638, 0.0284871, 0.0284098", \
                           "0.037524, 0.037504, 0.0374367, 0.0373835, 0.0373211, 0.0372459, 0.0371515");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0206499, 0.0206067, 0.0205695, 0.02054, 0.0204866, 0.0204123, 0.0203483", \
                           "0.0204974, 0.0204544, 0.020417, 0.0203869, 0.0203333, 0.0202597, 0.0201958", \
                           "0.0202726, 0.020229, 0.0201906, 0.0201604, 0.0201083, 0.0200362, 0.0199731", \
                           "0.0201743, 0.0201292, 0.0200883, 0.0200584, 0.0200123, 0.0199459, 0.0198851", \
                           "0.0208553, 0.0208059, 0.0207597, 0.0207284, 0.0206915, 0.020635, 0.0205787", \
                           "0.0237826, 0.0237253, 0.0236667, 0.0236291, 0.0235994, 0.0235555, 0.0235042", \
                           "0.0325413, 0.0324656, 0.0323818, 0.032321, 0.0322793, 0.0322394, 0.0321925");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00887718, 0.00890037, 0.00895511, 0.00903181, 0.00908657, 0.00910637, 0.00910633", \
                           "0.0086981, 0.00872022, 0.00877354, 0.00885178, 0.00891114, 0.00893352, 0.00893231", \
                           "0.00847729, 0.00849673, 0.0085363, 0.00860884, 0.00867765, 0.00870856, 0.00871268", \
                           "0.00844694, 0.00843744, 0.00844469, 0.00847752, 0.00853384, 0.00857537, 0.00858826", \
                           "0.00918972, 0.00914108, 0.00908537, 0.00904602, 0.00904241, 0.00906654, 0.00907945", \
                           "0.0120145, 0.0119238, 0.0117988, 0.0116588, 0.0115323, 0.0114607, 0.0114367", \
                           "0.0202477, 0.0200853, 0.0198447, 0.0195347, 0.0191993, 0.0189121, 0.0187184");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0202446, 0.0202072, 0.0202168, 0.0202714, 0.0204139, 0.0204989, 0.0204699", \
                           "0.0199044, 0.0198617, 0.0198792, 0.0199582, 0.0200693, 0.0201644, 0.0201626", \
                           "0.0195949, 0.0195585, 0.0195619, 0.0196409, 0.0197645, 0.0198488, 0.01988", \
                           "0.0195797, 0.0195341, 0.019523, 0.019587, 0.0197082, 0.0198163, 0.0198621", \
                           "0.0204919, 0.0204116, 0.0203511, 0.020339, 0.0204294, 0.0205336, 0.0206252", \
                           "0.0235762, 0.0234118, 0.0232417, 0.0231276, 0.0231037, 0.0231621, 0.0232375", \
                           "0.0315469, 0.0313547, 0.0309589, 0.0306087, 0.0304252, 0.0303542, 0.0303772");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.023362, 0.0233314, 0.0233141, 0.0233309, 0.0233523, 0.023451, 0.0235099", \
                           "0.0231065, 0.023084, 0.0230749, 0.0230863, 0.0231282, 0.0232258, 0.023284", \
                           "0.0229746, 0.0229645, 0.0229533, 0.0229617, 0.0230114, 0.0230993, 0.0231794", \
                           "0.0232375, 0.0232165, 0.0232048, 0.0232228, 0.0232809, 0.0233632, 0.0234341", \
                           "0.0242599, 0.024232, 0.0242173, 0.0242343, 0.0242956, 0.0243625, 0.0244284", \
                           "0.0269453, 0.0269031, 0.0268837, 0.0268841, 0.0269189, 0.0269762, 0.0270479", \
                           "0.0335756, 0.033526, 0.0334886, 0.0334546, 0.0334726, 0.0335348, 0.0335964");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0132595, 0.0132214, 0.013198, 0.0132253, 0.0132975, 0.0133702, 0.0134149", \
                           "0.0131759, 0.0131385, 0.0131163, 0.0131416, 0.0132103, 0.0132815, 0.0133263", \
                           "0.0131425, 0.0131076, 0.013088, 0.0131101, 0.0131707, 0.0132354, 0.0132775", \
                           "0.0132593, 0.0132287, 0.0132141, 0.0132323, 0.0132759, 0.0133237, 0.0133576", \
                           "0.0139506, 0.0139228, 0.0139097, 0.0139273, 0.0139623, 0.0139911, 0.0140121", \
                           "0.0161808, 0.0161476, 0.0161287, 0.016145, 0.0161733, 0.0161832, 0.0161813", \
                           "0.0224425, 0.0223962, 0.022355, 0.0223451, 0.0223573, 0.0223685, 0.0223533");
                }
            }
        }
    }
}
