/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 3d1976621993ba177a9ff1065d50a2a750de44a99467ee0772d57936e60c8594
*/
library ("jevra__ss_100C_1v60") {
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
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("ss_100C_1v60") {
        process : 1.0;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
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
        cell_leakage_power : 4.9651;
        leakage_power () {
            when : "!A&!B";
            value : 6.8351;
        }
        leakage_power () {
            when : "!A&B";
            value : 3.09488;
        }
        leakage_power () {
            when : "A&!B";
            value : 4.35787;
        }
        leakage_power () {
            when : "A&B";
            value : 5.57256;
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
            capacitance : 0.00238391;
            rise_capacitance : 0.00238376;
            fall_capacitance : 0.00238391;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00395473;
            rise_capacitance : 0.00395352;
            fall_capacitance : 0.00395473;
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
                    values("0.205213, 0.214255, 0.231493, 0.263656, 0.32529, 0.45186, 0.727984", \
                           "0.210357, 0.219403, 0.236639, 0.268796, 0.330435, 0.457007, 0.733121", \
                           "0.222584, 0.231618, 0.248866, 0.281025, 0.342678, 0.469258, 0.745379", \
                           "0.251344, 0.26039, 0.277638, 0.309815, 0.37147, 0.498078, 0.774151", \
                           "0.31711, 0.326191, 0.343464, 0.375635, 0.437278, 0.563931, 0.840137", \
                           "0.442922, 0.452689, 0.470977, 0.504363, 0.566905, 0.693857, 0.970073", \
                           "0.652753, 0.664594, 0.686221, 0.724012, 0.791029, 0.920452, 1.19721");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0468846, 0.0543739, 0.0703878, 0.105016, 0.18268, 0.361936, 0.771007", \
                           "0.046872, 0.0543716, 0.070383, 0.104977, 0.182701, 0.361944, 0.771058", \
                           "0.0469248, 0.0544083, 0.0703994, 0.105001, 0.182699, 0.361954, 0.771129", \
                           "0.0471057, 0.0545657, 0.070536, 0.105103, 0.182751, 0.36196, 0.77084", \
                           "0.0476777, 0.0550858, 0.0709673, 0.105444, 0.182904, 0.362021, 0.770938", \
                           "0.0530072, 0.0603109, 0.0759256, 0.109665, 0.185486, 0.362908, 0.770927", \
                           "0.0677867, 0.0753983, 0.0910311, 0.123812, 0.196694, 0.368846, 0.772669");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.247103, 0.258471, 0.280208, 0.320012, 0.392777, 0.534006, 0.832789", \
                           "0.251856, 0.26322, 0.284966, 0.324775, 0.397539, 0.538785, 0.837539", \
                           "0.263223, 0.27458, 0.296313, 0.336125, 0.408908, 0.550151, 0.848928", \
                           "0.289895, 0.301237, 0.322962, 0.362698, 0.435526, 0.576838, 0.875623", \
                           "0.347955, 0.35926, 0.380912, 0.420597, 0.493398, 0.634888, 0.933901", \
                           "0.444046, 0.455889, 0.4784, 0.519284, 0.593324, 0.735614, 1.03491", \
                           "0.567574, 0.580649, 0.605287, 0.649478, 0.72787, 0.874405, 1.17629");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0568931, 0.0654485, 0.0826454, 0.117686, 0.192551, 0.361845, 0.753201", \
                           "0.0569047, 0.0654678, 0.0826547, 0.1177, 0.192567, 0.361954, 0.753472", \
                           "0.0569344, 0.0654817, 0.0826841, 0.117711, 0.192572, 0.361953, 0.753334", \
                           "0.057034, 0.0655707, 0.0827896, 0.117849, 0.192687, 0.361905, 0.753465", \
                           "0.0574789, 0.0660004, 0.0832343, 0.118262, 0.193013, 0.362058, 0.753426", \
                           "0.0621094, 0.0707694, 0.0881042, 0.122919, 0.196374, 0.363626, 0.75386", \
                           "0.0719659, 0.0811611, 0.0992739, 0.134806, 0.208149, 0.372972, 0.758038");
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
                    values("0.244897, 0.253844, 0.270829, 0.302378, 0.362817, 0.488307, 0.763856", \
                           "0.249681, 0.258629, 0.275621, 0.307166, 0.367596, 0.493103, 0.768691", \
                           "0.261119, 0.270062, 0.287058, 0.318606, 0.379035, 0.504523, 0.780166", \
                           "0.287947, 0.296893, 0.313872, 0.34542, 0.405881, 0.53139, 0.80693", \
                           "0.338542, 0.347501, 0.364482, 0.396009, 0.456482, 0.582063, 0.857721", \
                           "0.404708, 0.413744, 0.430842, 0.462539, 0.523172, 0.648911, 0.924644", \
                           "0.476906, 0.486088, 0.503458, 0.535486, 0.596533, 0.722423, 0.998252");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0454908, 0.0528868, 0.0686868, 0.103053, 0.180886, 0.361085, 0.77096", \
                           "0.0454904, 0.0528778, 0.0686857, 0.103059, 0.180886, 0.361083, 0.770884", \
                           "0.0455122, 0.0528795, 0.068688, 0.103054, 0.180886, 0.361049, 0.771035", \
                           "0.0455146, 0.0528877, 0.0686929, 0.103064, 0.180881, 0.361062, 0.770878", \
                           "0.0455932, 0.0529763, 0.0687565, 0.103154, 0.180904, 0.361068, 0.771101", \
                           "0.0462425, 0.0535908, 0.0693638, 0.103654, 0.181257, 0.361226, 0.771046", \
                           "0.0476059, 0.0549733, 0.0706951, 0.104829, 0.182068, 0.361553, 0.771154");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.256823, 0.266933, 0.286394, 0.322532, 0.390523, 0.527727, 0.824973", \
                           "0.261738, 0.27185, 0.291306, 0.327448, 0.395445, 0.532641, 0.829849", \
                           "0.273708, 0.283817, 0.303268, 0.339418, 0.407412, 0.544618, 0.841827", \
                           "0.30281, 0.312919, 0.332362, 0.368491, 0.436506, 0.573721, 0.870978", \
                           "0.364304, 0.374406, 0.393824, 0.429928, 0.49803, 0.635306, 0.9326", \
                           "0.464493, 0.47462, 0.494086, 0.530289, 0.59847, 0.735963, 1.03332", \
                           "0.628055, 0.638298, 0.657952, 0.694437, 0.762994, 0.900697, 1.1982");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.04768, 0.0557908, 0.0724892, 0.107248, 0.182823, 0.355064, 0.750447", \
                           "0.0476808, 0.0557843, 0.0724725, 0.107247, 0.182818, 0.355054, 0.750095", \
                           "0.0476783, 0.0558009, 0.0724887, 0.107252, 0.182861, 0.355075, 0.750747", \
                           "0.0476889, 0.0557935, 0.0725003, 0.107251, 0.18288, 0.355056, 0.750412", \
                           "0.0477234, 0.0558336, 0.0725361, 0.107287, 0.182841, 0.355046, 0.750496", \
                           "0.0480579, 0.0561851, 0.0728871, 0.107551, 0.183056, 0.355273, 0.750031", \
                           "0.049179, 0.0572903, 0.0739621, 0.108589, 0.183648, 0.355444, 0.749786");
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
                    values("0.12454, 0.133619, 0.15081, 0.182514, 0.242993, 0.368551, 0.644299", \
                           "0.129779, 0.138847, 0.156034, 0.187751, 0.248254, 0.373816, 0.649523", \
                           "0.141975, 0.151023, 0.16817, 0.199874, 0.260408, 0.385992, 0.661757", \
                           "0.169962, 0.178898, 0.195942, 0.22754, 0.288103, 0.413781, 0.68957", \
                           "0.230495, 0.239709, 0.25696, 0.288709, 0.349422, 0.475229, 0.751057", \
                           "0.323869, 0.334997, 0.354874, 0.389322, 0.452164, 0.579382, 0.855281", \
                           "0.454945, 0.469692, 0.495965, 0.53864, 0.607376, 0.736119, 1.01291");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.044752, 0.0522262, 0.0681771, 0.102772, 0.180784, 0.361029, 0.771038", \
                           "0.044792, 0.0522392, 0.0681809, 0.102781, 0.180775, 0.361025, 0.77089", \
                           "0.0447421, 0.0522241, 0.0681978, 0.10281, 0.180773, 0.361036, 0.771208", \
                           "0.0444758, 0.052056, 0.0681267, 0.102795, 0.180758, 0.361017, 0.770954", \
                           "0.0477896, 0.0548329, 0.0701369, 0.1039, 0.18124, 0.361127, 0.77087", \
                           "0.0611798, 0.0679699, 0.0819202, 0.112953, 0.187154, 0.363873, 0.771358", \
                           "0.0841832, 0.0928049, 0.108301, 0.136835, 0.20196, 0.369796, 0.77453");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.207342, 0.218659, 0.240283, 0.279793, 0.352054, 0.492891, 0.791482", \
                           "0.211499, 0.222812, 0.244435, 0.283968, 0.356262, 0.497107, 0.795667", \
                           "0.222117, 0.233416, 0.255015, 0.294514, 0.366804, 0.507656, 0.806244", \
                           "0.249175, 0.260444, 0.28196, 0.321368, 0.393604, 0.534511, 0.833159", \
                           "0.315447, 0.326607, 0.347943, 0.387156, 0.459349, 0.600386, 0.899208", \
                           "0.443379, 0.45549, 0.478349, 0.519592, 0.593799, 0.735848, 1.0349", \
                           "0.628054, 0.642647, 0.669602, 0.716447, 0.796925, 0.944788, 1.24785");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0535981, 0.0622252, 0.0797226, 0.115337, 0.191224, 0.361306, 0.75348", \
                           "0.0536212, 0.0622325, 0.0797031, 0.115343, 0.191129, 0.361335, 0.753373", \
                           "0.0536082, 0.0622205, 0.0796979, 0.115339, 0.191138, 0.361321, 0.753274", \
                           "0.0535474, 0.0621576, 0.0796738, 0.11537, 0.19116, 0.361333, 0.753111", \
                           "0.0534511, 0.0621588, 0.0797408, 0.115499, 0.191222, 0.361304, 0.753259", \
                           "0.061882, 0.0705, 0.0878312, 0.122773, 0.196301, 0.363427, 0.753958", \
                           "0.0814386, 0.0905221, 0.108128, 0.142493, 0.213959, 0.377103, 0.760618");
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
                    values("0.240168, 0.249208, 0.266414, 0.298446, 0.360018, 0.486613, 0.762726", \
                           "0.244215, 0.25326, 0.270466, 0.302506, 0.364064, 0.490664, 0.766794", \
                           "0.255465, 0.264517, 0.281707, 0.313755, 0.375324, 0.501893, 0.777995", \
                           "0.284805, 0.293828, 0.31105, 0.34311, 0.404666, 0.531241, 0.807336", \
                           "0.355888, 0.364909, 0.382112, 0.414179, 0.475694, 0.60227, 0.878381", \
                           "0.487309, 0.496367, 0.513544, 0.545488, 0.607047, 0.733702, 1.00978", \
                           "0.669867, 0.679182, 0.696725, 0.729099, 0.790887, 0.917529, 1.19309");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0467157, 0.0540497, 0.0699412, 0.104713, 0.182634, 0.362002, 0.77093", \
                           "0.0467013, 0.0540358, 0.0699613, 0.104706, 0.18263, 0.362027, 0.770857", \
                           "0.0466851, 0.0540165, 0.0699217, 0.104673, 0.182633, 0.361999, 0.770916", \
                           "0.0466715, 0.0539726, 0.0698957, 0.104652, 0.18264, 0.362025, 0.770949", \
                           "0.046581, 0.0539212, 0.0698526, 0.104599, 0.182615, 0.361985, 0.771086", \
                           "0.0469274, 0.0541803, 0.0699228, 0.104525, 0.182673, 0.362186, 0.770861", \
                           "0.0491714, 0.0562375, 0.0716644, 0.105847, 0.183343, 0.362088, 0.770125");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.185289, 0.195316, 0.214601, 0.250607, 0.318691, 0.456221, 0.753812", \
                           "0.190725, 0.20075, 0.220045, 0.256026, 0.324117, 0.461635, 0.759234", \
                           "0.203608, 0.213632, 0.23293, 0.268905, 0.336955, 0.474458, 0.77203", \
                           "0.234254, 0.244285, 0.26358, 0.299549, 0.367529, 0.504968, 0.80254", \
                           "0.299639, 0.309672, 0.328964, 0.364906, 0.432849, 0.570237, 0.867742", \
                           "0.395973, 0.405959, 0.425174, 0.460966, 0.528565, 0.665626, 0.963073", \
                           "0.532766, 0.542852, 0.562257, 0.598396, 0.666527, 0.803702, 1.10024");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0472127, 0.0553747, 0.0721858, 0.107071, 0.18266, 0.355027, 0.750123", \
                           "0.0472027, 0.0553793, 0.0722113, 0.107061, 0.182731, 0.355049, 0.750114", \
                           "0.0472068, 0.0553731, 0.072179, 0.107052, 0.182701, 0.355032, 0.750733", \
                           "0.0471685, 0.055336, 0.0721315, 0.107069, 0.182676, 0.355044, 0.75033", \
                           "0.0471125, 0.0552358, 0.0720539, 0.106997, 0.182653, 0.355034, 0.749999", \
                           "0.0468453, 0.054987, 0.0717524, 0.106506, 0.181787, 0.354547, 0.750544", \
                           "0.047817, 0.0559596, 0.0727144, 0.107525, 0.182804, 0.354364, 0.747766");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0160192, 0.0160257, 0.0160454, 0.0160987, 0.0161928, 0.0162898, 0.0163559", \
                           "0.0159193, 0.0159257, 0.0159451, 0.0159985, 0.016093, 0.0161902, 0.0162559", \
                           "0.0157681, 0.015774, 0.0157923, 0.0158452, 0.0159404, 0.0160391, 0.0161053", \
                           "0.0155697, 0.0155742, 0.0155907, 0.0156406, 0.0157341, 0.0158366, 0.0159079", \
                           "0.0154122, 0.0154124, 0.0154214, 0.0154567, 0.0155376, 0.0156439, 0.0157293", \
                           "0.015639, 0.0156261, 0.0156111, 0.0156078, 0.0156482, 0.0157367, 0.0158309", \
                           "0.0168889, 0.0168561, 0.0168021, 0.0167355, 0.0166902, 0.016725, 0.0167982");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0197972, 0.0198051, 0.019858, 0.0199676, 0.0201824, 0.0203137, 0.0204114", \
                           "0.0197413, 0.0197544, 0.0198012, 0.0199171, 0.0201198, 0.0202847, 0.02037", \
                           "0.0196614, 0.0196717, 0.0197182, 0.0198401, 0.020033, 0.0202132, 0.0203224", \
                           "0.0195342, 0.0195426, 0.019584, 0.0197003, 0.0198809, 0.0200635, 0.0201869", \
                           "0.0194201, 0.0194283, 0.0194421, 0.0195274, 0.0196989, 0.0198967, 0.0200393", \
                           "0.0197559, 0.0197229, 0.0197163, 0.0197529, 0.0198734, 0.0200594, 0.0202443", \
                           "0.021155, 0.0211262, 0.0210598, 0.0210588, 0.0210914, 0.0212283, 0.0214054");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0212014, 0.0212288, 0.0212626, 0.0213236, 0.0214023, 0.0213937, 0.0213602", \
                           "0.021132, 0.0211513, 0.0211923, 0.0212601, 0.0213301, 0.0213412, 0.0213375", \
                           "0.0210035, 0.0210263, 0.0210697, 0.0211345, 0.0212011, 0.0212209, 0.0212125", \
                           "0.0208036, 0.020831, 0.0208743, 0.02094, 0.021002, 0.0210307, 0.0210295", \
                           "0.0207048, 0.0207204, 0.0207646, 0.0208268, 0.0208973, 0.0209315, 0.0209326", \
                           "0.021016, 0.0210338, 0.0210852, 0.0211383, 0.021206, 0.0212502, 0.0212537", \
                           "0.022402, 0.0224266, 0.0224454, 0.022501, 0.0225611, 0.0226288, 0.0226582");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0162482, 0.0162867, 0.0163636, 0.0164797, 0.0165836, 0.0166336, 0.0166466", \
                           "0.0161298, 0.016168, 0.0162445, 0.0163605, 0.016464, 0.016514, 0.016527", \
                           "0.0159341, 0.0159728, 0.0160492, 0.0161636, 0.0162678, 0.0163175, 0.0163308", \
                           "0.0156639, 0.0157011, 0.0157764, 0.0158889, 0.0159932, 0.0160457, 0.0160605", \
                           "0.0154724, 0.0155087, 0.0155801, 0.0156906, 0.0157998, 0.0158624, 0.0158838", \
                           "0.0156512, 0.0156846, 0.0157502, 0.0158553, 0.0159708, 0.0160482, 0.0160811", \
                           "0.0168124, 0.0168393, 0.0168971, 0.0169939, 0.0171141, 0.0172099, 0.017259");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00864476, 0.00868766, 0.00876495, 0.00886138, 0.00893093, 0.00896159, 0.00897123", \
                           "0.00854015, 0.00858237, 0.00865861, 0.00875698, 0.00882974, 0.00886156, 0.00887031", \
                           "0.00836108, 0.00840177, 0.00847634, 0.00857189, 0.00864915, 0.00868489, 0.00869409", \
                           "0.00810605, 0.00814051, 0.00819548, 0.00827801, 0.00836242, 0.00841313, 0.00843038", \
                           "0.00788008, 0.00789201, 0.00792826, 0.00799014, 0.00807335, 0.00814491, 0.0081834", \
                           "0.00797633, 0.00797217, 0.00798076, 0.00801589, 0.00807482, 0.00815432, 0.00820269", \
                           "0.00892518, 0.00890223, 0.00887672, 0.00885644, 0.00886285, 0.00889947, 0.00895098");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0159696, 0.0160102, 0.016111, 0.0162837, 0.0164507, 0.0165576, 0.016672", \
                           "0.0157735, 0.0158156, 0.0159238, 0.0160907, 0.0162722, 0.0163924, 0.0164387", \
                           "0.0155124, 0.0155594, 0.0156547, 0.0158225, 0.0160062, 0.0161335, 0.0161957", \
                           "0.0152551, 0.0152989, 0.0153906, 0.0155458, 0.0157295, 0.0158637, 0.0159422", \
                           "0.0151073, 0.0151453, 0.0152112, 0.01534, 0.0155136, 0.0156717, 0.0157747", \
                           "0.0152905, 0.0153002, 0.0153386, 0.0154207, 0.0155661, 0.0157357, 0.0158841", \
                           "0.0162377, 0.0162065, 0.0162008, 0.0162403, 0.0163203, 0.0164766, 0.0166229");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0199339, 0.0199451, 0.0199783, 0.0200186, 0.0201058, 0.0201996, 0.0202908", \
                           "0.0197724, 0.0197846, 0.0198165, 0.0198695, 0.0199574, 0.0200571, 0.0201327", \
                           "0.0195909, 0.0196058, 0.0196394, 0.0196997, 0.0197829, 0.0198728, 0.0199488", \
                           "0.0195051, 0.0195214, 0.019552, 0.0196125, 0.0197002, 0.0197914, 0.0198639", \
                           "0.0196678, 0.0196804, 0.019718, 0.0197808, 0.0198768, 0.0199543, 0.0200344", \
                           "0.0201364, 0.0201512, 0.0201966, 0.0202508, 0.0203475, 0.0204311, 0.0204949", \
                           "0.0212346, 0.0212689, 0.0212796, 0.0213293, 0.0214186, 0.0215065, 0.0215686");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0106783, 0.0107135, 0.0107791, 0.0108807, 0.0110032, 0.0111075, 0.0111732", \
                           "0.0106376, 0.0106729, 0.0107383, 0.01084, 0.0109604, 0.0110638, 0.0111299", \
                           "0.0105864, 0.0106227, 0.0106898, 0.0107904, 0.0109068, 0.0110065, 0.0110712", \
                           "0.0105784, 0.0106162, 0.0106853, 0.0107858, 0.010894, 0.0109845, 0.0110446", \
                           "0.0106414, 0.0106795, 0.0107485, 0.0108429, 0.0109433, 0.011022, 0.0110744", \
                           "0.0109629, 0.0109985, 0.0110656, 0.0111618, 0.0112597, 0.011332, 0.0113747", \
                           "0.0119419, 0.0119744, 0.0120341, 0.0121291, 0.0122338, 0.012312, 0.0123498");
                }
            }
        }
    }
}
