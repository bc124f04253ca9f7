/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 3d1976621993ba177a9ff1065d50a2a750de44a99467ee0772d57936e60c8594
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
        cell_leakage_power : 0.871508;
        leakage_power () {
            when : "!A&!B";
            value : 1.19298;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.550037;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.748483;
        }
        leakage_power () {
            when : "A&B";
            value : 0.994532;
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
            capacitance : 0.00241761;
            rise_capacitance : 0.00241753;
            fall_capacitance : 0.00241761;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00402997;
            rise_capacitance : 0.00402997;
            fall_capacitance : 0.00402889;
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
                    values("0.125275, 0.131737, 0.144208, 0.168013, 0.215084, 0.31428, 0.532265", \
                           "0.129808, 0.136276, 0.148736, 0.172541, 0.219614, 0.318814, 0.536801", \
                           "0.14042, 0.146898, 0.159372, 0.183177, 0.230253, 0.329466, 0.547475", \
                           "0.164676, 0.171183, 0.183685, 0.2075, 0.254569, 0.353809, 0.571879", \
                           "0.211517, 0.218277, 0.231142, 0.255247, 0.302411, 0.40165, 0.619798", \
                           "0.280913, 0.28877, 0.303265, 0.329278, 0.37791, 0.477714, 0.695885", \
                           "0.374442, 0.384571, 0.403054, 0.43432, 0.487403, 0.588856, 0.807103");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0317495, 0.0375768, 0.0501567, 0.0778094, 0.140661, 0.285264, 0.612234", \
                           "0.0317505, 0.0375726, 0.0501714, 0.0778185, 0.140661, 0.28527, 0.612281", \
                           "0.0318254, 0.0376461, 0.0502209, 0.0778382, 0.140679, 0.285269, 0.612263", \
                           "0.0321512, 0.0379334, 0.050466, 0.0780081, 0.140759, 0.285292, 0.61229", \
                           "0.0343543, 0.0400677, 0.0523233, 0.0793392, 0.14138, 0.285422, 0.612357", \
                           "0.0419495, 0.0477333, 0.0597175, 0.0856092, 0.145497, 0.287253, 0.612664", \
                           "0.0570725, 0.0640765, 0.0771926, 0.102053, 0.157058, 0.292236, 0.614193");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.159709, 0.16753, 0.182272, 0.208649, 0.255588, 0.344245, 0.528089", \
                           "0.164203, 0.172027, 0.186764, 0.213147, 0.260085, 0.348743, 0.532596", \
                           "0.175207, 0.183031, 0.197754, 0.224128, 0.271082, 0.359765, 0.54363", \
                           "0.201297, 0.209078, 0.223775, 0.250115, 0.297102, 0.385893, 0.569824", \
                           "0.254791, 0.262663, 0.277461, 0.303934, 0.351128, 0.440115, 0.624189", \
                           "0.335135, 0.343623, 0.35955, 0.387767, 0.437104, 0.52813, 0.713091", \
                           "0.446954, 0.456677, 0.47483, 0.506551, 0.560283, 0.655422, 0.842562");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0385504, 0.0438643, 0.0545828, 0.0762634, 0.122035, 0.224022, 0.460023", \
                           "0.0385806, 0.0438887, 0.0545982, 0.0762755, 0.12205, 0.224022, 0.460004", \
                           "0.0386182, 0.0439239, 0.0546421, 0.076324, 0.122051, 0.224031, 0.459991", \
                           "0.0388742, 0.0441724, 0.0548726, 0.0765286, 0.122212, 0.224096, 0.460011", \
                           "0.0408969, 0.0460351, 0.0565227, 0.0778263, 0.12302, 0.224503, 0.460226", \
                           "0.047506, 0.0527147, 0.0633551, 0.0845902, 0.129017, 0.228635, 0.461712", \
                           "0.0613752, 0.0665996, 0.0773495, 0.0985094, 0.141672, 0.238102, 0.466781");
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
                    values("0.160578, 0.166827, 0.17888, 0.201918, 0.247884, 0.346107, 0.56356", \
                           "0.165061, 0.171307, 0.183365, 0.206402, 0.252371, 0.3506, 0.568049", \
                           "0.176149, 0.182386, 0.194444, 0.21749, 0.263461, 0.361691, 0.579067", \
                           "0.201392, 0.20763, 0.219682, 0.242718, 0.288699, 0.386969, 0.604372", \
                           "0.243039, 0.249333, 0.261474, 0.28459, 0.330645, 0.428967, 0.646463", \
                           "0.299955, 0.306304, 0.31853, 0.341784, 0.387992, 0.48644, 0.70385", \
                           "0.378869, 0.385439, 0.398002, 0.421684, 0.468304, 0.566995, 0.784527");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0303858, 0.0361619, 0.0486694, 0.0763364, 0.13957, 0.284853, 0.612424", \
                           "0.030395, 0.0361622, 0.0486685, 0.0763441, 0.13957, 0.284848, 0.612432", \
                           "0.0303961, 0.0361631, 0.0486709, 0.0763474, 0.139563, 0.284849, 0.612277", \
                           "0.0303972, 0.0361769, 0.0486852, 0.0763551, 0.139575, 0.284846, 0.612276", \
                           "0.0306751, 0.03647, 0.0489921, 0.0766133, 0.139702, 0.284891, 0.6123", \
                           "0.0313145, 0.0370728, 0.0495368, 0.0770583, 0.140009, 0.28501, 0.61222", \
                           "0.0330787, 0.0388001, 0.051156, 0.0784348, 0.140955, 0.285427, 0.612409");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.162548, 0.169417, 0.182396, 0.205994, 0.249394, 0.334828, 0.517175", \
                           "0.166928, 0.173795, 0.186773, 0.210379, 0.253771, 0.339208, 0.521562", \
                           "0.177528, 0.184389, 0.19737, 0.220972, 0.264378, 0.349809, 0.532182", \
                           "0.200616, 0.207475, 0.22043, 0.244043, 0.287477, 0.37295, 0.555324", \
                           "0.236103, 0.242945, 0.255937, 0.279624, 0.323158, 0.408699, 0.591107", \
                           "0.284403, 0.291289, 0.304314, 0.328047, 0.371685, 0.457347, 0.639827", \
                           "0.349699, 0.356779, 0.370124, 0.394306, 0.438446, 0.524458, 0.707063");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0316109, 0.0367891, 0.0473018, 0.0689176, 0.11493, 0.218598, 0.457317", \
                           "0.0316067, 0.0367903, 0.0473033, 0.0689338, 0.114969, 0.218596, 0.457267", \
                           "0.0316118, 0.0367846, 0.0473062, 0.0689111, 0.114928, 0.21857, 0.457348", \
                           "0.0316208, 0.036802, 0.0473248, 0.0689211, 0.114965, 0.218532, 0.457331", \
                           "0.0317617, 0.036952, 0.0475003, 0.0691242, 0.115042, 0.218585, 0.457274", \
                           "0.0321501, 0.0373327, 0.0478362, 0.069383, 0.115244, 0.218648, 0.457302", \
                           "0.0337586, 0.03893, 0.0493998, 0.0707599, 0.116285, 0.219228, 0.457583");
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
                    values("0.07613, 0.0825121, 0.094822, 0.118158, 0.164363, 0.262858, 0.480486", \
                           "0.0807791, 0.0871602, 0.0994481, 0.122787, 0.169018, 0.267521, 0.485168", \
                           "0.0915972, 0.0979135, 0.110134, 0.13341, 0.179667, 0.278218, 0.495894", \
                           "0.115354, 0.121582, 0.133664, 0.156845, 0.203117, 0.301761, 0.519514", \
                           "0.150324, 0.157215, 0.1701, 0.19404, 0.241067, 0.339988, 0.557831", \
                           "0.189616, 0.198191, 0.213561, 0.239757, 0.287705, 0.38699, 0.605527", \
                           "0.220224, 0.231012, 0.250768, 0.283654, 0.336628, 0.43663, 0.654428");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0298747, 0.0357155, 0.0483323, 0.0761317, 0.139476, 0.284837, 0.612275", \
                           "0.0298668, 0.0357192, 0.0483348, 0.0761344, 0.13948, 0.284823, 0.612279", \
                           "0.0297381, 0.0356134, 0.0482909, 0.0761128, 0.139465, 0.284819, 0.612334", \
                           "0.0304562, 0.0361395, 0.0485699, 0.0762501, 0.1395, 0.284832, 0.612333", \
                           "0.0359789, 0.0412608, 0.0528516, 0.0794153, 0.141442, 0.285544, 0.612426", \
                           "0.0467096, 0.0523981, 0.0634008, 0.0870657, 0.145217, 0.287618, 0.613543", \
                           "0.0622616, 0.0697696, 0.08328, 0.106828, 0.15812, 0.291433, 0.614713");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.134648, 0.142198, 0.15649, 0.182277, 0.228599, 0.316871, 0.500632", \
                           "0.138382, 0.145913, 0.160195, 0.185969, 0.232294, 0.320602, 0.504358", \
                           "0.148791, 0.1563, 0.170538, 0.196275, 0.242577, 0.330873, 0.514638", \
                           "0.175984, 0.183451, 0.197612, 0.223235, 0.269511, 0.357879, 0.541682", \
                           "0.239296, 0.246884, 0.26111, 0.286809, 0.333223, 0.421757, 0.60571", \
                           "0.340346, 0.349113, 0.365422, 0.39397, 0.443454, 0.534783, 0.719847", \
                           "0.493416, 0.503967, 0.523652, 0.557596, 0.613279, 0.709203, 0.89675");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0343403, 0.0399621, 0.051166, 0.0736407, 0.120298, 0.223254, 0.459869", \
                           "0.0343304, 0.0399486, 0.0511659, 0.073639, 0.120327, 0.223284, 0.459951", \
                           "0.0342979, 0.0399101, 0.051149, 0.0736029, 0.120305, 0.223265, 0.45981", \
                           "0.0342044, 0.0398595, 0.0511126, 0.0736106, 0.12033, 0.22327, 0.459797", \
                           "0.0362695, 0.0417053, 0.0526086, 0.074603, 0.120899, 0.223506, 0.459892", \
                           "0.0457903, 0.0515493, 0.0627123, 0.0843681, 0.12932, 0.229436, 0.46218", \
                           "0.0609488, 0.0675602, 0.080116, 0.102593, 0.145416, 0.240565, 0.46895");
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
                    values("0.157844, 0.164189, 0.176461, 0.200058, 0.247002, 0.346156, 0.564177", \
                           "0.161731, 0.16807, 0.180339, 0.203943, 0.250884, 0.350049, 0.568077", \
                           "0.173134, 0.179459, 0.191743, 0.215349, 0.262284, 0.361447, 0.579463", \
                           "0.202605, 0.208932, 0.221222, 0.244832, 0.291777, 0.390935, 0.608922", \
                           "0.268083, 0.274437, 0.286742, 0.310397, 0.357348, 0.456484, 0.674486", \
                           "0.368977, 0.375356, 0.387676, 0.411309, 0.458246, 0.557214, 0.775192", \
                           "0.518347, 0.524975, 0.537573, 0.561468, 0.608686, 0.708077, 0.925828");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0312201, 0.0369599, 0.0495761, 0.0774809, 0.140663, 0.285339, 0.612311", \
                           "0.0311923, 0.0369561, 0.0495686, 0.0774747, 0.140659, 0.285339, 0.612341", \
                           "0.0311954, 0.0369429, 0.0495591, 0.0774756, 0.140653, 0.285335, 0.612318", \
                           "0.0311469, 0.0369127, 0.0495319, 0.0774579, 0.140641, 0.285341, 0.612243", \
                           "0.0313561, 0.0370658, 0.0496304, 0.0775026, 0.140684, 0.285364, 0.612347", \
                           "0.0318635, 0.037502, 0.0499435, 0.0776688, 0.140666, 0.285219, 0.61215", \
                           "0.0342059, 0.0395949, 0.0515836, 0.0787967, 0.141566, 0.285788, 0.611876");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.11364, 0.120404, 0.133237, 0.156753, 0.200269, 0.285942, 0.46851", \
                           "0.118437, 0.125195, 0.138022, 0.161524, 0.205027, 0.290688, 0.473264", \
                           "0.129802, 0.13656, 0.149379, 0.172856, 0.216319, 0.301962, 0.484526", \
                           "0.155439, 0.162178, 0.174965, 0.198382, 0.241762, 0.327353, 0.509891", \
                           "0.195418, 0.202053, 0.214681, 0.237837, 0.281025, 0.36655, 0.549074", \
                           "0.236745, 0.243411, 0.256117, 0.27946, 0.322703, 0.407881, 0.589611", \
                           "0.271529, 0.278304, 0.291191, 0.314801, 0.358446, 0.444096, 0.626283");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0309738, 0.0362376, 0.0468638, 0.0685797, 0.114674, 0.218431, 0.457407", \
                           "0.0309649, 0.0362125, 0.0468608, 0.0685828, 0.114678, 0.21848, 0.457409", \
                           "0.0309268, 0.0361803, 0.0468218, 0.0685639, 0.114686, 0.218456, 0.457415", \
                           "0.0307291, 0.0359898, 0.0466818, 0.0685, 0.114683, 0.218416, 0.457315", \
                           "0.0300658, 0.0353489, 0.0460274, 0.0677946, 0.114249, 0.218345, 0.457251", \
                           "0.0303271, 0.0356003, 0.0463131, 0.0681448, 0.11424, 0.217564, 0.456252", \
                           "0.03135, 0.0366022, 0.0472567, 0.0690091, 0.115092, 0.218541, 0.45662");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0196198, 0.019632, 0.0196682, 0.0197604, 0.0199158, 0.0200736, 0.0201814", \
                           "0.0194821, 0.0194937, 0.0195304, 0.0196217, 0.0197777, 0.0199363, 0.0200441", \
                           "0.0192728, 0.0192839, 0.0193169, 0.0194059, 0.0195616, 0.0197232, 0.0198347", \
                           "0.0190392, 0.0190481, 0.0190783, 0.0191559, 0.0192998, 0.0194667, 0.019594", \
                           "0.0191166, 0.0191109, 0.0191148, 0.0191512, 0.0192521, 0.0194091, 0.0195606", \
                           "0.0201395, 0.0201054, 0.0200649, 0.0200322, 0.0200511, 0.0201514, 0.0202962", \
                           "0.0239503, 0.0238831, 0.0237772, 0.0236412, 0.0235276, 0.0234974, 0.0235718");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0245794, 0.0245818, 0.0246363, 0.0247551, 0.0250543, 0.0251715, 0.0252895", \
                           "0.0245103, 0.0245008, 0.0245641, 0.0246993, 0.024934, 0.0251055, 0.0252345", \
                           "0.02439, 0.0243915, 0.0244392, 0.0245894, 0.0248115, 0.0249977, 0.0251227", \
                           "0.0242904, 0.0242843, 0.0243145, 0.024436, 0.0246489, 0.0248629, 0.0249969", \
                           "0.0246365, 0.0245975, 0.0245853, 0.024669, 0.0248148, 0.0250415, 0.0251981", \
                           "0.0263298, 0.0262494, 0.0261583, 0.0261172, 0.0261793, 0.0263516, 0.0265407", \
                           "0.0313615, 0.0311572, 0.030946, 0.0307447, 0.0306412, 0.0306806, 0.0308235");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0262246, 0.0262394, 0.0262806, 0.0262956, 0.0262843, 0.0262668, 0.0262606", \
                           "0.0260838, 0.0260993, 0.0261363, 0.0261787, 0.0261846, 0.0261542, 0.0260933", \
                           "0.0258905, 0.025912, 0.0259415, 0.0259928, 0.0260169, 0.025976, 0.0259162", \
                           "0.0257551, 0.025777, 0.0258072, 0.0258535, 0.0258859, 0.0258551, 0.0258098", \
                           "0.0260954, 0.0261075, 0.0261443, 0.0261903, 0.0262096, 0.0262022, 0.0261779", \
                           "0.0276408, 0.0276499, 0.0276713, 0.0277052, 0.0277439, 0.027758, 0.0277362", \
                           "0.0322367, 0.0322101, 0.03219, 0.0322122, 0.032253, 0.0322821, 0.032288");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0199391, 0.0199789, 0.0200617, 0.0201747, 0.0202529, 0.0202738, 0.0202691", \
                           "0.0197673, 0.0198067, 0.0198881, 0.0200002, 0.0200786, 0.0200997, 0.0200951", \
                           "0.0194761, 0.0195141, 0.0195936, 0.0197041, 0.0197828, 0.0198056, 0.0198025", \
                           "0.0191427, 0.019179, 0.0192548, 0.0193639, 0.0194495, 0.0194812, 0.0194825", \
                           "0.0191398, 0.0191728, 0.0192422, 0.0193444, 0.0194405, 0.0194862, 0.019496", \
                           "0.0201438, 0.0201708, 0.020231, 0.0203325, 0.020439, 0.0205023, 0.0205239", \
                           "0.0241736, 0.0241868, 0.0242305, 0.0243187, 0.0244287, 0.0245135, 0.0245546");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0104846, 0.0105385, 0.010638, 0.0107629, 0.0108492, 0.0108834, 0.0108922", \
                           "0.0103268, 0.0103788, 0.0104764, 0.0105998, 0.0106918, 0.0107294, 0.010738", \
                           "0.0100845, 0.0101312, 0.0102129, 0.0103265, 0.0104247, 0.0104776, 0.0104921", \
                           "0.00981051, 0.00983071, 0.00988054, 0.0099671, 0.0100729, 0.0101514, 0.0101874", \
                           "0.00980974, 0.00980187, 0.00980785, 0.00985481, 0.00994255, 0.0100254, 0.0100827", \
                           "0.0106751, 0.010641, 0.0106065, 0.0105845, 0.0106024, 0.0106606, 0.010723", \
                           "0.0138852, 0.0138043, 0.0137019, 0.0135806, 0.0134917, 0.0134555, 0.0134669");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0197841, 0.0198225, 0.0199587, 0.0201614, 0.0203576, 0.0204412, 0.0205396", \
                           "0.0194255, 0.0194651, 0.0195983, 0.0197999, 0.0199952, 0.0201473, 0.020225", \
                           "0.0190535, 0.0191008, 0.0192201, 0.0194168, 0.0196276, 0.0197713, 0.0198593", \
                           "0.0188323, 0.0188782, 0.0189673, 0.0191435, 0.0193489, 0.0195121, 0.0196154", \
                           "0.018989, 0.0190081, 0.0190655, 0.019189, 0.0193817, 0.0195875, 0.0197202", \
                           "0.0200851, 0.0200476, 0.0200245, 0.0200906, 0.0202255, 0.0204204, 0.0205941", \
                           "0.0233188, 0.0232005, 0.0230785, 0.0229975, 0.0230758, 0.0231996, 0.0233834");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0247386, 0.0247688, 0.0248025, 0.0248701, 0.0250039, 0.0251004, 0.0251959", \
                           "0.0244686, 0.0244818, 0.0245187, 0.0245917, 0.0247196, 0.0248535, 0.0249444", \
                           "0.0242445, 0.0242587, 0.0242957, 0.0243758, 0.0245008, 0.0246243, 0.0247362", \
                           "0.0242824, 0.0242997, 0.0243389, 0.0244273, 0.024545, 0.0246764, 0.0247861", \
                           "0.0247527, 0.0247579, 0.0248054, 0.0248894, 0.0250083, 0.0251444, 0.0252429", \
                           "0.0259506, 0.0259392, 0.0259929, 0.0260461, 0.0261794, 0.0262946, 0.0264013", \
                           "0.0288772, 0.0288853, 0.0288938, 0.028949, 0.0290578, 0.0291756, 0.02928");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0135277, 0.0135632, 0.0136322, 0.0137434, 0.0138744, 0.0139823, 0.0140489", \
                           "0.0134682, 0.0135033, 0.0135731, 0.0136822, 0.0138094, 0.0139151, 0.0139813", \
                           "0.0134443, 0.013482, 0.0135532, 0.0136588, 0.0137759, 0.0138734, 0.0139361", \
                           "0.013475, 0.0135131, 0.0135843, 0.0136821, 0.0137815, 0.013861, 0.0139145", \
                           "0.0137233, 0.013761, 0.0138299, 0.0139257, 0.0140156, 0.0140774, 0.014117", \
                           "0.0146896, 0.0147236, 0.0147902, 0.0148882, 0.0149811, 0.0150321, 0.0150514", \
                           "0.0174425, 0.0174695, 0.0175268, 0.0176232, 0.0177236, 0.0177827, 0.0177864");
                }
            }
        }
    }
}
