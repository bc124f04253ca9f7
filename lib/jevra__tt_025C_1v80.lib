/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 49d2d96f6e4fec15c20403c75626227a18688a5ca970583e5d7dce8a85fcdac0
*/
library ("jevra__tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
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
        cell_leakage_power : 0.621372;
        leakage_power () {
            when : "!A&!B";
            value : 0.825529;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.391342;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.488263;
        }
        leakage_power () {
            when : "A&B";
            value : 0.780356;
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
            capacitance : 0.00223923;
            rise_capacitance : 0.00223923;
            fall_capacitance : 0.00223891;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00419465;
            rise_capacitance : 0.00419465;
            fall_capacitance : 0.00419327;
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
                    values("0.121765, 0.12872, 0.142143, 0.16784, 0.219055, 0.327847, 0.567425", \
                           "0.126393, 0.133346, 0.146766, 0.172466, 0.223686, 0.332479, 0.572049", \
                           "0.137065, 0.144025, 0.15746, 0.183173, 0.234397, 0.3432, 0.582748", \
                           "0.161169, 0.16818, 0.181665, 0.207366, 0.25858, 0.367412, 0.607073", \
                           "0.20673, 0.214024, 0.227887, 0.253914, 0.305208, 0.414032, 0.653742", \
                           "0.273406, 0.281867, 0.297424, 0.325288, 0.377878, 0.487126, 0.726893", \
                           "0.360843, 0.371847, 0.391703, 0.424929, 0.481581, 0.591995, 0.831762");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0330377, 0.0393961, 0.0531243, 0.0834635, 0.152942, 0.3128, 0.673283", \
                           "0.0330365, 0.039394, 0.0531345, 0.0834709, 0.152943, 0.3128, 0.673258", \
                           "0.0331123, 0.0394749, 0.0532113, 0.0835088, 0.152964, 0.312805, 0.673246", \
                           "0.0334333, 0.0397662, 0.0534454, 0.083688, 0.153053, 0.31281, 0.673258", \
                           "0.0357141, 0.0419968, 0.0554101, 0.0850685, 0.15365, 0.312919, 0.673302", \
                           "0.0434559, 0.0497745, 0.0627824, 0.0910826, 0.157347, 0.314423, 0.673608", \
                           "0.0591167, 0.0667476, 0.0807287, 0.107271, 0.167862, 0.318539, 0.674783");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.164147, 0.172223, 0.187328, 0.214139, 0.261539, 0.350625, 0.534636", \
                           "0.168698, 0.176767, 0.191877, 0.218691, 0.26609, 0.355186, 0.539195", \
                           "0.179872, 0.187954, 0.203028, 0.229849, 0.277268, 0.366375, 0.550397", \
                           "0.206556, 0.214603, 0.229642, 0.256427, 0.303876, 0.39306, 0.577151", \
                           "0.262911, 0.270993, 0.286107, 0.31298, 0.360614, 0.449987, 0.634194", \
                           "0.350466, 0.359209, 0.375532, 0.404245, 0.454105, 0.545552, 0.730539", \
                           "0.47479, 0.484849, 0.503518, 0.535906, 0.590472, 0.68642, 0.87395");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0393763, 0.044631, 0.0553258, 0.077026, 0.122738, 0.224439, 0.459888", \
                           "0.0393934, 0.0446498, 0.055338, 0.0770249, 0.122751, 0.224462, 0.459925", \
                           "0.0394209, 0.0446747, 0.0553746, 0.0770522, 0.122725, 0.224488, 0.459917", \
                           "0.0396035, 0.0448511, 0.0555568, 0.0772078, 0.122828, 0.224473, 0.45988", \
                           "0.0413894, 0.0464667, 0.0569667, 0.0783156, 0.12351, 0.224776, 0.460015", \
                           "0.0485147, 0.0536312, 0.0641654, 0.0853646, 0.129665, 0.228962, 0.461472", \
                           "0.0631766, 0.0681386, 0.0786859, 0.0997683, 0.143004, 0.239152, 0.467073");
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
                    values("0.164175, 0.170801, 0.183657, 0.208444, 0.258511, 0.366301, 0.605278", \
                           "0.168681, 0.175313, 0.188166, 0.212949, 0.263025, 0.370821, 0.609804", \
                           "0.179895, 0.186528, 0.199385, 0.224159, 0.274247, 0.382042, 0.621018", \
                           "0.205937, 0.212569, 0.225427, 0.250216, 0.300295, 0.408137, 0.647191", \
                           "0.250985, 0.257663, 0.270597, 0.295471, 0.345613, 0.453529, 0.692736", \
                           "0.314049, 0.320804, 0.333858, 0.358901, 0.409269, 0.517293, 0.756264", \
                           "0.404105, 0.411118, 0.424545, 0.450048, 0.50086, 0.609176, 0.848214");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0311324, 0.0374654, 0.0512438, 0.0818568, 0.151956, 0.312508, 0.673379", \
                           "0.0311321, 0.0374601, 0.0512434, 0.0818555, 0.151949, 0.31251, 0.673409", \
                           "0.0311343, 0.0374668, 0.0512521, 0.0818578, 0.151952, 0.312509, 0.67339", \
                           "0.0311363, 0.037478, 0.0512566, 0.0818696, 0.15195, 0.312495, 0.673474", \
                           "0.0314426, 0.037814, 0.0515839, 0.082108, 0.152063, 0.312525, 0.67383", \
                           "0.0321419, 0.038473, 0.0522095, 0.0826461, 0.152436, 0.312657, 0.673239", \
                           "0.0340218, 0.0402971, 0.0538844, 0.0840718, 0.153414, 0.313108, 0.673352");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.170857, 0.178287, 0.192195, 0.217119, 0.262118, 0.348948, 0.531837", \
                           "0.175344, 0.182773, 0.196691, 0.221611, 0.266607, 0.353446, 0.536327", \
                           "0.186031, 0.193456, 0.207359, 0.232284, 0.277275, 0.364124, 0.547011", \
                           "0.208796, 0.21621, 0.230098, 0.255017, 0.300051, 0.386923, 0.569824", \
                           "0.243355, 0.250786, 0.264719, 0.289711, 0.334833, 0.421764, 0.604677", \
                           "0.289973, 0.297405, 0.311336, 0.336359, 0.381586, 0.468616, 0.651613", \
                           "0.351091, 0.358678, 0.372857, 0.398237, 0.44387, 0.531224, 0.714337");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0339732, 0.0393651, 0.0501959, 0.0721716, 0.1182, 0.220966, 0.45818", \
                           "0.0339755, 0.039369, 0.050217, 0.0721552, 0.118219, 0.220937, 0.458186", \
                           "0.0339761, 0.0393661, 0.0501985, 0.0721417, 0.118257, 0.220933, 0.45819", \
                           "0.0339973, 0.0393751, 0.0502191, 0.0721379, 0.118229, 0.220974, 0.458168", \
                           "0.0341039, 0.039525, 0.0504035, 0.0723465, 0.118266, 0.220973, 0.458188", \
                           "0.0344266, 0.0398237, 0.0506626, 0.0725054, 0.118454, 0.22099, 0.458191", \
                           "0.0357944, 0.0411857, 0.0519863, 0.0736572, 0.119351, 0.221621, 0.458438");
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
                    values("0.0758475, 0.0826316, 0.0957632, 0.120858, 0.171165, 0.279235, 0.518597", \
                           "0.0805165, 0.0872992, 0.100414, 0.125514, 0.175851, 0.283938, 0.523261", \
                           "0.0913698, 0.0980862, 0.111107, 0.13615, 0.186521, 0.294677, 0.533918", \
                           "0.114868, 0.121475, 0.134377, 0.159331, 0.209728, 0.317988, 0.557278", \
                           "0.149012, 0.156251, 0.169881, 0.195543, 0.246684, 0.355153, 0.594482", \
                           "0.187275, 0.196184, 0.212131, 0.239746, 0.291528, 0.400401, 0.640424", \
                           "0.215833, 0.227121, 0.247612, 0.281594, 0.337562, 0.446749, 0.686213");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0306318, 0.0370544, 0.0509517, 0.0817163, 0.151904, 0.312488, 0.673699", \
                           "0.0306452, 0.0370783, 0.050963, 0.0817231, 0.151915, 0.312491, 0.673552", \
                           "0.0305284, 0.0369863, 0.0509287, 0.0817132, 0.151897, 0.312509, 0.67346", \
                           "0.0312748, 0.0375458, 0.051193, 0.0818155, 0.151917, 0.312518, 0.673384", \
                           "0.0363048, 0.0421564, 0.0550601, 0.0847416, 0.153642, 0.313084, 0.673348", \
                           "0.0466757, 0.0527377, 0.0647556, 0.0913383, 0.156779, 0.315011, 0.674451", \
                           "0.0621698, 0.0699831, 0.0841114, 0.109593, 0.167761, 0.317845, 0.675618");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.132886, 0.140531, 0.154947, 0.180877, 0.227385, 0.315937, 0.499825", \
                           "0.136435, 0.144068, 0.158477, 0.184389, 0.230899, 0.319471, 0.50334", \
                           "0.146631, 0.154238, 0.168598, 0.194469, 0.240945, 0.32952, 0.513392", \
                           "0.17367, 0.181222, 0.195508, 0.221252, 0.267727, 0.356336, 0.540256", \
                           "0.236478, 0.244222, 0.258616, 0.28447, 0.331101, 0.419888, 0.603939", \
                           "0.336109, 0.345016, 0.36149, 0.390214, 0.439936, 0.531553, 0.716854", \
                           "0.487404, 0.498117, 0.518037, 0.552131, 0.607917, 0.704014, 0.891693");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0338757, 0.039566, 0.0508932, 0.073528, 0.120402, 0.223373, 0.459613", \
                           "0.033866, 0.0395358, 0.0508958, 0.0735124, 0.120434, 0.223387, 0.459669", \
                           "0.033817, 0.0395084, 0.0508521, 0.0734828, 0.120371, 0.223426, 0.459661", \
                           "0.0337093, 0.039407, 0.0507958, 0.0734656, 0.12035, 0.223319, 0.459714", \
                           "0.0358993, 0.0414281, 0.0524154, 0.0745437, 0.120926, 0.223564, 0.459692", \
                           "0.0452967, 0.0510823, 0.0623085, 0.0840725, 0.129184, 0.22956, 0.462162", \
                           "0.060141, 0.066795, 0.0793986, 0.101896, 0.144881, 0.240351, 0.468882");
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
                    values("0.156097, 0.162804, 0.175867, 0.201189, 0.252117, 0.360822, 0.600383", \
                           "0.159895, 0.166605, 0.179657, 0.204982, 0.255924, 0.364629, 0.604173", \
                           "0.171233, 0.177936, 0.191005, 0.216328, 0.267277, 0.375966, 0.61551", \
                           "0.200779, 0.20749, 0.220554, 0.245894, 0.296838, 0.405521, 0.64504", \
                           "0.266122, 0.272855, 0.285948, 0.311315, 0.362304, 0.470948, 0.710476", \
                           "0.36579, 0.372553, 0.385656, 0.411027, 0.461985, 0.570461, 0.80999", \
                           "0.513321, 0.520342, 0.533709, 0.559344, 0.61059, 0.719487, 0.95875");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0319372, 0.0382551, 0.0520976, 0.0829016, 0.152832, 0.312858, 0.673236", \
                           "0.0319261, 0.0382388, 0.0520905, 0.0828946, 0.152828, 0.312849, 0.673241", \
                           "0.0319057, 0.0382229, 0.0520836, 0.0828718, 0.152822, 0.312846, 0.673241", \
                           "0.0318665, 0.0381869, 0.052045, 0.0828396, 0.152808, 0.312846, 0.673242", \
                           "0.0320761, 0.0383495, 0.0521607, 0.082926, 0.15286, 0.312842, 0.673274", \
                           "0.0325587, 0.0387765, 0.0524607, 0.0830775, 0.152823, 0.31271, 0.673166", \
                           "0.0348726, 0.0408029, 0.0540186, 0.0841601, 0.153743, 0.313227, 0.672856");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.120064, 0.127388, 0.141149, 0.165986, 0.21109, 0.298131, 0.481207", \
                           "0.124842, 0.132168, 0.14592, 0.170746, 0.21584, 0.302879, 0.485955", \
                           "0.136086, 0.143407, 0.157142, 0.181943, 0.227002, 0.314035, 0.497099", \
                           "0.161747, 0.169043, 0.182748, 0.207481, 0.252456, 0.339432, 0.522481", \
                           "0.204386, 0.211535, 0.225017, 0.249429, 0.294269, 0.381193, 0.564231", \
                           "0.247353, 0.254539, 0.268102, 0.292692, 0.337457, 0.423971, 0.606154", \
                           "0.283969, 0.291233, 0.304929, 0.329747, 0.374862, 0.461858, 0.644493");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0334009, 0.0388676, 0.0498408, 0.0719055, 0.118018, 0.220805, 0.458127", \
                           "0.0333936, 0.0388741, 0.0498314, 0.0718998, 0.118003, 0.220808, 0.458131", \
                           "0.0333496, 0.0388221, 0.0497861, 0.0718534, 0.118024, 0.220819, 0.458176", \
                           "0.0331292, 0.0386165, 0.0496437, 0.071769, 0.117983, 0.220868, 0.458206", \
                           "0.0322566, 0.0377508, 0.0487278, 0.0709908, 0.11752, 0.220719, 0.45814", \
                           "0.0324462, 0.0379717, 0.0490334, 0.0712187, 0.117316, 0.219749, 0.457176", \
                           "0.033198, 0.0387271, 0.0497455, 0.0719379, 0.11812, 0.220828, 0.457375");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0186159, 0.018632, 0.0186762, 0.0187802, 0.0189448, 0.019104, 0.0192101", \
                           "0.0185087, 0.0185249, 0.0185689, 0.0186725, 0.0188378, 0.0189978, 0.0191042", \
                           "0.0183322, 0.0183466, 0.0183893, 0.0184915, 0.018657, 0.0188191, 0.0189288", \
                           "0.0181199, 0.0181337, 0.018171, 0.0182601, 0.0184128, 0.0185827, 0.0187099", \
                           "0.0181745, 0.0181739, 0.0181841, 0.0182322, 0.0183441, 0.018506, 0.018653", \
                           "0.0190719, 0.0190437, 0.019014, 0.0189985, 0.0190305, 0.0191512, 0.0192965", \
                           "0.0224656, 0.022402, 0.0223087, 0.0221951, 0.0220977, 0.0220876, 0.0221803");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0232672, 0.0232673, 0.023335, 0.0234568, 0.0236313, 0.0237541, 0.0238507", \
                           "0.0231937, 0.0231893, 0.02322, 0.0233645, 0.0235511, 0.0236874, 0.0238077", \
                           "0.0230865, 0.0230758, 0.0231182, 0.0232428, 0.0234338, 0.0235856, 0.0236853", \
                           "0.0229881, 0.022974, 0.0229994, 0.0231037, 0.0232966, 0.0234753, 0.0235867", \
                           "0.0232926, 0.0232464, 0.0232239, 0.0232855, 0.0234272, 0.023628, 0.0237608", \
                           "0.024804, 0.0247197, 0.0246266, 0.0245681, 0.0246181, 0.024762, 0.0249169", \
                           "0.029219, 0.0290548, 0.0288494, 0.028669, 0.028517, 0.0285196, 0.0287008");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0247967, 0.0248124, 0.0248571, 0.0248946, 0.0248638, 0.0248257, 0.0248307", \
                           "0.0246606, 0.0246783, 0.0247191, 0.0247621, 0.0247663, 0.0247511, 0.0246431", \
                           "0.0244868, 0.0245051, 0.024541, 0.0245953, 0.0246044, 0.02458, 0.0245014", \
                           "0.0243603, 0.0243782, 0.0244157, 0.0244674, 0.0244918, 0.0244554, 0.0244019", \
                           "0.0246402, 0.024655, 0.024691, 0.0247315, 0.0247624, 0.0247523, 0.0247127", \
                           "0.0259616, 0.0259943, 0.0260044, 0.0260433, 0.0260928, 0.0260925, 0.0260871", \
                           "0.0299203, 0.0299063, 0.0299333, 0.0299416, 0.0299836, 0.0300342, 0.0299876");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0191564, 0.0191892, 0.0192632, 0.0193651, 0.0194342, 0.0194501, 0.0194436", \
                           "0.0190208, 0.0190524, 0.0191249, 0.019227, 0.0192958, 0.0193119, 0.0193056", \
                           "0.0187645, 0.0187959, 0.0188672, 0.0189684, 0.0190379, 0.0190556, 0.0190505", \
                           "0.0184547, 0.0184841, 0.0185522, 0.0186529, 0.0187261, 0.0187503, 0.0187487", \
                           "0.0184282, 0.0184545, 0.0185173, 0.0186138, 0.0186983, 0.0187311, 0.0187359", \
                           "0.0192982, 0.0193193, 0.0193713, 0.0194652, 0.0195581, 0.019611, 0.0196271", \
                           "0.0228326, 0.0228432, 0.0228789, 0.0229585, 0.0230569, 0.023129, 0.023161");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0099614, 0.0100173, 0.0101173, 0.0102337, 0.0103065, 0.01033, 0.0103331", \
                           "0.00979639, 0.00985003, 0.00994619, 0.0100635, 0.0101428, 0.0101696, 0.010172", \
                           "0.00954209, 0.00958925, 0.00967092, 0.0097783, 0.00986652, 0.00990685, 0.00991579", \
                           "0.00924517, 0.00927108, 0.00931975, 0.00940409, 0.0095039, 0.00957526, 0.00960428", \
                           "0.00921786, 0.00921356, 0.0092245, 0.00927708, 0.00936271, 0.00943629, 0.00948897", \
                           "0.0100353, 0.0100065, 0.00998308, 0.00996839, 0.00999466, 0.0100539, 0.010113", \
                           "0.0131546, 0.0130874, 0.013002, 0.0129013, 0.0128264, 0.0128039, 0.0128195");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0196381, 0.0196767, 0.019783, 0.0199808, 0.0201499, 0.0202602, 0.0203653", \
                           "0.019268, 0.019321, 0.0194475, 0.0196202, 0.0197916, 0.0199191, 0.019963", \
                           "0.0188988, 0.0189387, 0.0190534, 0.0192257, 0.0194055, 0.0195342, 0.0195865", \
                           "0.0186704, 0.0187046, 0.0188028, 0.0189557, 0.0191345, 0.0192766, 0.0193503", \
                           "0.0188256, 0.0188397, 0.018891, 0.0190187, 0.0191855, 0.0193608, 0.0194659", \
                           "0.0198782, 0.0198544, 0.0198582, 0.0199056, 0.020042, 0.0202148, 0.020357", \
                           "0.0230784, 0.0229615, 0.0228507, 0.0228129, 0.0228646, 0.0230147, 0.0231556");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0238542, 0.0238572, 0.0239026, 0.0239635, 0.024046, 0.0241571, 0.0242636", \
                           "0.0235538, 0.023568, 0.0236062, 0.0236735, 0.0237962, 0.0239237, 0.0239933", \
                           "0.0233232, 0.0233426, 0.0233777, 0.0234514, 0.0235708, 0.0236995, 0.0237884", \
                           "0.0233665, 0.0233806, 0.0234295, 0.0235047, 0.0236175, 0.0237398, 0.0238406", \
                           "0.0238202, 0.0238402, 0.0238771, 0.0239637, 0.0240757, 0.0242025, 0.0242974", \
                           "0.0249784, 0.0250006, 0.0250319, 0.0251105, 0.0252252, 0.0253314, 0.0254321", \
                           "0.027852, 0.0278362, 0.0278684, 0.0279233, 0.0280167, 0.0281337, 0.0282338");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0131427, 0.0131688, 0.0132263, 0.0133239, 0.013439, 0.013533, 0.0135906", \
                           "0.0130709, 0.0130984, 0.013156, 0.0132518, 0.0133635, 0.013456, 0.0135134", \
                           "0.0130208, 0.0130499, 0.0131085, 0.0132009, 0.0133045, 0.0133903, 0.0134452", \
                           "0.0130182, 0.0130481, 0.0131082, 0.0131939, 0.0132801, 0.0133522, 0.0133997", \
                           "0.0132374, 0.0132661, 0.0133222, 0.0134056, 0.0134852, 0.0135429, 0.0135799", \
                           "0.0141822, 0.01421, 0.0142663, 0.0143513, 0.0144308, 0.014474, 0.0144919", \
                           "0.0169065, 0.0169284, 0.0169737, 0.0170549, 0.0171421, 0.0171893, 0.0171934");
                }
            }
        }
    }
}
