/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 3d1976621993ba177a9ff1065d50a2a750de44a99467ee0772d57936e60c8594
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
        area : 12.7872;
        cell_footprint : "xor2";
        cell_leakage_power : 37.1149;
        leakage_power () {
            when : "!A&!B";
            value : 49.9387;
        }
        leakage_power () {
            when : "!A&B";
            value : 24.2971;
        }
        leakage_power () {
            when : "A&!B";
            value : 31.5572;
        }
        leakage_power () {
            when : "A&B";
            value : 42.6667;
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
            capacitance : 0.0024766;
            rise_capacitance : 0.00247659;
            fall_capacitance : 0.0024766;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00408613;
            rise_capacitance : 0.00408613;
            fall_capacitance : 0.00408575;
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
                    values("0.128395, 0.134904, 0.147318, 0.170631, 0.215603, 0.308331, 0.510717", \
                           "0.132591, 0.139084, 0.151506, 0.174817, 0.219784, 0.312521, 0.514891", \
                           "0.142641, 0.149139, 0.16156, 0.184869, 0.229836, 0.322588, 0.524981", \
                           "0.166026, 0.172554, 0.185007, 0.20832, 0.253276, 0.34603, 0.548432", \
                           "0.212308, 0.219085, 0.231902, 0.255494, 0.300559, 0.393269, 0.595674", \
                           "0.284108, 0.291808, 0.306187, 0.33185, 0.378736, 0.472278, 0.6747", \
                           "0.392752, 0.402148, 0.419918, 0.45099, 0.503516, 0.600658, 0.804394");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0336058, 0.0393894, 0.0514865, 0.0775937, 0.13648, 0.272239, 0.581238", \
                           "0.0336096, 0.0393809, 0.0514936, 0.077596, 0.136475, 0.272238, 0.58122", \
                           "0.033697, 0.0394599, 0.0515673, 0.0776351, 0.136496, 0.272247, 0.581238", \
                           "0.0341023, 0.0398307, 0.0518692, 0.0778725, 0.136622, 0.272283, 0.581222", \
                           "0.0365661, 0.0423625, 0.0542194, 0.0796623, 0.137579, 0.272555, 0.581265", \
                           "0.0440717, 0.0502668, 0.0624483, 0.0873627, 0.143195, 0.275349, 0.58195", \
                           "0.0593958, 0.0667296, 0.0807872, 0.106642, 0.159452, 0.285143, 0.586306");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.153996, 0.161737, 0.17667, 0.204191, 0.254177, 0.349635, 0.549108", \
                           "0.157848, 0.165582, 0.180526, 0.20805, 0.258022, 0.353495, 0.552972", \
                           "0.167393, 0.175122, 0.190048, 0.217546, 0.267555, 0.363028, 0.562534", \
                           "0.189567, 0.197275, 0.212149, 0.239612, 0.289635, 0.385231, 0.584798", \
                           "0.230673, 0.238537, 0.253629, 0.281343, 0.331647, 0.427461, 0.627109", \
                           "0.284179, 0.292533, 0.308534, 0.337813, 0.390357, 0.488365, 0.689108", \
                           "0.349907, 0.359213, 0.376903, 0.408862, 0.465257, 0.567104, 0.769594");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0407673, 0.0462945, 0.0578219, 0.0816446, 0.132019, 0.244911, 0.506062", \
                           "0.0407974, 0.0463285, 0.0578309, 0.0816306, 0.132009, 0.244916, 0.506043", \
                           "0.0408763, 0.046402, 0.0579313, 0.0817235, 0.132068, 0.244889, 0.506056", \
                           "0.0414052, 0.0468447, 0.0582952, 0.0820213, 0.132253, 0.245012, 0.506084", \
                           "0.0449419, 0.0501021, 0.0611804, 0.0843031, 0.133765, 0.245627, 0.506295", \
                           "0.0530183, 0.057878, 0.0687241, 0.0919179, 0.140816, 0.250747, 0.508331", \
                           "0.0698563, 0.073749, 0.083483, 0.105938, 0.153885, 0.260475, 0.513433");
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
                    values("0.158862, 0.165259, 0.177454, 0.200185, 0.244093, 0.335837, 0.537686", \
                           "0.162731, 0.169131, 0.181312, 0.204051, 0.247964, 0.339707, 0.541583", \
                           "0.172404, 0.1788, 0.190984, 0.213716, 0.25763, 0.349383, 0.55124", \
                           "0.192858, 0.199258, 0.211438, 0.234163, 0.278087, 0.369869, 0.571764", \
                           "0.221758, 0.228192, 0.240406, 0.263219, 0.307282, 0.399142, 0.60106", \
                           "0.256468, 0.262967, 0.275323, 0.298271, 0.34244, 0.434376, 0.636247", \
                           "0.297356, 0.304046, 0.31672, 0.340068, 0.384626, 0.476819, 0.67881");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0325827, 0.0382661, 0.0502594, 0.0761911, 0.135161, 0.271535, 0.581126", \
                           "0.0325706, 0.0382838, 0.0502511, 0.076186, 0.13516, 0.271535, 0.581143", \
                           "0.0325851, 0.038286, 0.0502605, 0.076194, 0.135161, 0.271533, 0.581122", \
                           "0.0326168, 0.0383218, 0.0502775, 0.0762191, 0.135174, 0.271533, 0.581137", \
                           "0.0329744, 0.0386759, 0.0506283, 0.0765677, 0.135441, 0.271615, 0.581147", \
                           "0.0336587, 0.0393709, 0.0513506, 0.0771399, 0.135775, 0.271809, 0.58109", \
                           "0.0353335, 0.041143, 0.0531157, 0.0787227, 0.136904, 0.272344, 0.581289");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.162544, 0.169541, 0.183024, 0.207952, 0.254333, 0.346533, 0.544595", \
                           "0.166584, 0.173577, 0.187061, 0.211987, 0.258372, 0.350572, 0.548634", \
                           "0.176632, 0.183629, 0.197104, 0.222026, 0.26841, 0.360624, 0.558678", \
                           "0.198849, 0.205835, 0.219303, 0.244223, 0.290633, 0.382876, 0.58095", \
                           "0.234409, 0.241382, 0.254875, 0.279903, 0.326441, 0.418753, 0.616857", \
                           "0.288114, 0.295167, 0.308757, 0.33389, 0.380603, 0.473081, 0.671261", \
                           "0.371102, 0.378386, 0.392381, 0.418142, 0.465572, 0.558568, 0.756946");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0330534, 0.0386811, 0.0502173, 0.0739251, 0.124638, 0.23939, 0.503473", \
                           "0.0330633, 0.0386812, 0.0502116, 0.0739241, 0.124635, 0.239421, 0.503484", \
                           "0.033058, 0.0386848, 0.0502208, 0.0739258, 0.124665, 0.23939, 0.50355", \
                           "0.0330794, 0.0387112, 0.050241, 0.073935, 0.124679, 0.239386, 0.503556", \
                           "0.0332971, 0.0389297, 0.0504899, 0.0741915, 0.1248, 0.239436, 0.503551", \
                           "0.0339981, 0.0396347, 0.0511534, 0.0747426, 0.125232, 0.239573, 0.503529", \
                           "0.0362619, 0.0419293, 0.0534698, 0.0769383, 0.12694, 0.240678, 0.504127");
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
                    values("0.076987, 0.0834203, 0.0957326, 0.118644, 0.162732, 0.254692, 0.456729", \
                           "0.0812933, 0.0877118, 0.100008, 0.122927, 0.167028, 0.259004, 0.461039", \
                           "0.0914791, 0.097864, 0.110085, 0.132955, 0.177071, 0.269076, 0.471135", \
                           "0.114003, 0.120265, 0.132314, 0.155018, 0.199105, 0.29117, 0.493318", \
                           "0.145807, 0.152816, 0.165829, 0.189523, 0.234526, 0.326962, 0.529066", \
                           "0.181586, 0.189925, 0.205402, 0.231956, 0.278592, 0.371616, 0.574531", \
                           "0.213718, 0.223497, 0.242254, 0.275244, 0.328825, 0.424614, 0.627518");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.031287, 0.0370749, 0.0492733, 0.0755776, 0.13489, 0.271458, 0.581103", \
                           "0.0312749, 0.0370708, 0.0492631, 0.0755786, 0.134881, 0.271462, 0.581099", \
                           "0.0311227, 0.0369524, 0.0492009, 0.0755703, 0.13487, 0.271453, 0.5811", \
                           "0.0320803, 0.0377484, 0.0496628, 0.0758285, 0.134978, 0.271478, 0.581144", \
                           "0.0379312, 0.0435701, 0.0550857, 0.079995, 0.137668, 0.272543, 0.581211", \
                           "0.0474749, 0.0541213, 0.0663862, 0.0898576, 0.14345, 0.27546, 0.582837", \
                           "0.062331, 0.0702749, 0.085572, 0.111852, 0.161709, 0.284146, 0.586047");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.129342, 0.136893, 0.151525, 0.178559, 0.227939, 0.323035, 0.522466", \
                           "0.132645, 0.140183, 0.154809, 0.181838, 0.231224, 0.326361, 0.525768", \
                           "0.141863, 0.149376, 0.16396, 0.190944, 0.240314, 0.335442, 0.534851", \
                           "0.166207, 0.173674, 0.188164, 0.215023, 0.26435, 0.359551, 0.559036", \
                           "0.219151, 0.226809, 0.241638, 0.268807, 0.318419, 0.413865, 0.613463", \
                           "0.29696, 0.305355, 0.321482, 0.350857, 0.403457, 0.501861, 0.702938", \
                           "0.416038, 0.425625, 0.443891, 0.476669, 0.533629, 0.635664, 0.83855");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0355793, 0.0415641, 0.0537653, 0.0784509, 0.129911, 0.243926, 0.505836", \
                           "0.0355694, 0.0415616, 0.0537682, 0.0784422, 0.129934, 0.243921, 0.505834", \
                           "0.0355248, 0.0415301, 0.0537406, 0.0784349, 0.129935, 0.243922, 0.505901", \
                           "0.03539, 0.0414133, 0.0536867, 0.0784307, 0.129916, 0.243932, 0.505884", \
                           "0.0386822, 0.0446611, 0.0566315, 0.0807376, 0.131223, 0.244515, 0.505951", \
                           "0.0472806, 0.0533066, 0.0654826, 0.0897276, 0.139879, 0.251103, 0.508922", \
                           "0.0606221, 0.0671205, 0.079799, 0.104367, 0.153146, 0.260516, 0.51475");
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
                    values("0.149538, 0.15593, 0.168187, 0.191259, 0.236075, 0.328802, 0.531175", \
                           "0.152963, 0.15936, 0.171616, 0.194693, 0.239509, 0.332227, 0.534638", \
                           "0.163158, 0.169551, 0.181807, 0.204887, 0.249713, 0.342428, 0.544825", \
                           "0.189713, 0.196098, 0.208368, 0.231456, 0.276282, 0.368986, 0.57136", \
                           "0.244782, 0.251165, 0.263457, 0.286586, 0.331427, 0.424138, 0.626514", \
                           "0.322363, 0.328735, 0.340949, 0.363997, 0.408738, 0.501291, 0.703445", \
                           "0.436276, 0.442892, 0.455349, 0.478624, 0.523616, 0.616547, 0.818791");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0333324, 0.0389899, 0.0510794, 0.077338, 0.136492, 0.272344, 0.581241", \
                           "0.0333073, 0.0389853, 0.0510568, 0.0773319, 0.136486, 0.272333, 0.581262", \
                           "0.0332999, 0.0389626, 0.0510301, 0.0773045, 0.136476, 0.272331, 0.581257", \
                           "0.0332261, 0.0388991, 0.050985, 0.0772687, 0.136455, 0.272326, 0.581244", \
                           "0.0331408, 0.0388459, 0.051034, 0.0773523, 0.136531, 0.272374, 0.581251", \
                           "0.0336689, 0.0392971, 0.0512649, 0.0774233, 0.136483, 0.272147, 0.58103", \
                           "0.0354979, 0.0410737, 0.0528031, 0.0786072, 0.137417, 0.272909, 0.580975");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.114915, 0.121826, 0.135173, 0.160019, 0.206528, 0.299018, 0.497357", \
                           "0.119403, 0.126304, 0.139652, 0.164486, 0.210985, 0.303469, 0.501803", \
                           "0.130182, 0.137093, 0.150435, 0.175248, 0.221708, 0.314163, 0.512486", \
                           "0.154422, 0.161318, 0.174639, 0.199405, 0.24579, 0.338173, 0.53646", \
                           "0.191437, 0.198226, 0.211378, 0.235876, 0.282013, 0.374352, 0.572602", \
                           "0.229218, 0.236054, 0.2493, 0.27402, 0.32031, 0.412309, 0.609748", \
                           "0.261635, 0.268599, 0.282093, 0.307206, 0.354107, 0.447195, 0.646097");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0323295, 0.0380196, 0.0496664, 0.0734868, 0.124322, 0.239259, 0.503482", \
                           "0.0323175, 0.0380136, 0.0496603, 0.0734845, 0.124329, 0.239247, 0.503503", \
                           "0.0322842, 0.0379753, 0.0496187, 0.0734739, 0.124327, 0.239267, 0.503464", \
                           "0.0320907, 0.037791, 0.0494614, 0.0733708, 0.12428, 0.239231, 0.503511", \
                           "0.0314392, 0.0371322, 0.0487789, 0.0726425, 0.123819, 0.239145, 0.503484", \
                           "0.0318616, 0.0375789, 0.0492825, 0.07319, 0.123993, 0.238437, 0.502522", \
                           "0.0333978, 0.0391176, 0.0508143, 0.0747143, 0.125673, 0.240893, 0.504438");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0204174, 0.0203957, 0.0203825, 0.0204157, 0.0205176, 0.0206362, 0.020718", \
                           "0.0202669, 0.0202447, 0.0202302, 0.0202639, 0.0203662, 0.0204854, 0.0205674", \
                           "0.0200923, 0.0200687, 0.0200518, 0.0200829, 0.0201808, 0.0203026, 0.0203876", \
                           "0.0201342, 0.0201058, 0.0200796, 0.020089, 0.0201698, 0.0202917, 0.0203862", \
                           "0.0211318, 0.0210798, 0.0210091, 0.0209445, 0.0209417, 0.0210188, 0.0211108", \
                           "0.0247188, 0.0246251, 0.0244744, 0.0242852, 0.0241238, 0.0240527, 0.0240744", \
                           "0.0354043, 0.0352394, 0.0349698, 0.0345941, 0.0341659, 0.0337613, 0.0335431");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0259311, 0.0258196, 0.025766, 0.0258068, 0.0259349, 0.0260648, 0.0261608", \
                           "0.025848, 0.0257511, 0.0256729, 0.0257071, 0.0258337, 0.025922, 0.0259802", \
                           "0.0257768, 0.0256766, 0.0255956, 0.0256014, 0.02573, 0.0258828, 0.0259764", \
                           "0.0259189, 0.0258142, 0.0257111, 0.0256884, 0.0257941, 0.0259478, 0.0260638", \
                           "0.0272761, 0.0271363, 0.0269591, 0.0268439, 0.0268578, 0.0269833, 0.0271071", \
                           "0.0315087, 0.0312786, 0.0310043, 0.0307094, 0.0305587, 0.0305678, 0.0306587", \
                           "0.0425665, 0.042257, 0.0418045, 0.041246, 0.04081, 0.0406124, 0.0405372");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0270373, 0.0270134, 0.0269997, 0.0270039, 0.0269884, 0.0269594, 0.0269093", \
                           "0.0269009, 0.0268939, 0.0268964, 0.0269021, 0.0269055, 0.026885, 0.026793", \
                           "0.0267681, 0.0267554, 0.0267609, 0.026783, 0.0267847, 0.0267547, 0.0266902", \
                           "0.0269239, 0.026918, 0.0269144, 0.0269345, 0.0269512, 0.0269224, 0.0268824", \
                           "0.0281427, 0.0281367, 0.0281298, 0.0281454, 0.0281574, 0.0281423, 0.0281057", \
                           "0.0319385, 0.031911, 0.0318974, 0.0318845, 0.0318743, 0.0318812, 0.0318473", \
                           "0.0420548, 0.0420067, 0.0419725, 0.0419184, 0.0419015, 0.0418809, 0.0418444");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0207152, 0.0207025, 0.0207176, 0.0207712, 0.0208101, 0.0208086, 0.0207875", \
                           "0.0205285, 0.0205144, 0.020529, 0.0205815, 0.0206201, 0.020619, 0.0205978", \
                           "0.020272, 0.0202587, 0.020272, 0.0203235, 0.0203617, 0.0203621, 0.0203422", \
                           "0.0201758, 0.0201583, 0.0201674, 0.0202159, 0.0202622, 0.0202703, 0.0202548", \
                           "0.0209828, 0.0209611, 0.020963, 0.0210037, 0.0210531, 0.0210738, 0.0210664", \
                           "0.0243721, 0.0243389, 0.0243254, 0.0243558, 0.0244088, 0.0244399, 0.0244436", \
                           "0.0344338, 0.0343772, 0.0343329, 0.0343256, 0.0343502, 0.0343832, 0.0343915");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0107279, 0.0107592, 0.0108309, 0.0109322, 0.0110086, 0.0110407, 0.0110443", \
                           "0.0105577, 0.0105869, 0.0106562, 0.0107585, 0.0108392, 0.0108738, 0.0108772", \
                           "0.0103323, 0.0103539, 0.010409, 0.0105006, 0.0105897, 0.0106359, 0.0106449", \
                           "0.0102717, 0.0102613, 0.0102696, 0.0103199, 0.0103947, 0.0104544, 0.0104775", \
                           "0.0109595, 0.0109114, 0.0108645, 0.0108257, 0.0108331, 0.0108697, 0.0108961", \
                           "0.0137635, 0.0136704, 0.0135235, 0.0133661, 0.013239, 0.0131746, 0.013152", \
                           "0.0220589, 0.0218725, 0.0216173, 0.0212792, 0.0209126, 0.0206205, 0.0204213");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0204861, 0.020469, 0.0204677, 0.0205991, 0.0207869, 0.0208426, 0.0209735", \
                           "0.0201447, 0.0201244, 0.0201609, 0.0202707, 0.0204384, 0.0205747, 0.0206542", \
                           "0.0198201, 0.0197948, 0.0198266, 0.0199358, 0.0201085, 0.0202472, 0.0203184", \
                           "0.019777, 0.0197452, 0.0197494, 0.0198467, 0.0200101, 0.0201619, 0.0202423", \
                           "0.0206675, 0.0206082, 0.0205479, 0.0205619, 0.0206776, 0.0208447, 0.0209574", \
                           "0.0237466, 0.0235623, 0.023393, 0.0232641, 0.0232675, 0.0233658, 0.0234919", \
                           "0.0316762, 0.0314188, 0.0310731, 0.0306987, 0.0304841, 0.0305119, 0.0305181");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0257741, 0.0257465, 0.025713, 0.0257328, 0.0257943, 0.0258833, 0.0259432", \
                           "0.0254832, 0.0254574, 0.0254397, 0.025452, 0.0255196, 0.0256143, 0.0256818", \
                           "0.0252975, 0.0252794, 0.0252568, 0.0252737, 0.0253345, 0.0254265, 0.0255006", \
                           "0.0255026, 0.025487, 0.025471, 0.0254875, 0.0255603, 0.0256427, 0.025729", \
                           "0.0265259, 0.0265058, 0.026497, 0.0265076, 0.02657, 0.0266628, 0.0267446", \
                           "0.0292506, 0.0292219, 0.029191, 0.0291987, 0.0292415, 0.0293294, 0.0293899", \
                           "0.036071, 0.0360145, 0.0359654, 0.0359378, 0.0359693, 0.0360262, 0.0360817");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0140139, 0.0140009, 0.014013, 0.0140731, 0.0141737, 0.0142685, 0.0143273", \
                           "0.0139315, 0.0139179, 0.0139303, 0.0139889, 0.014086, 0.0141787, 0.0142367", \
                           "0.01391, 0.0138999, 0.0139143, 0.0139723, 0.0140607, 0.014145, 0.0141996", \
                           "0.0140558, 0.0140476, 0.0140658, 0.0141187, 0.0141924, 0.0142592, 0.0143037", \
                           "0.0147259, 0.0147204, 0.0147382, 0.0147906, 0.0148543, 0.0149031, 0.0149335", \
                           "0.0169525, 0.0169381, 0.01695, 0.0169987, 0.0170617, 0.0170942, 0.0170987", \
                           "0.0233233, 0.0232911, 0.0232938, 0.0232857, 0.0233247, 0.0233614, 0.0233637");
                }
            }
        }
    }
}
