/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 df942bbef65a4fa3cf0a4853ce88d98638ae4995b4eb4375e12612074b806d33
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
        area : 14.3856;
        cell_footprint : "xor2";
        cell_leakage_power : 0.621348;
        leakage_power () {
            when : "!A&!B";
            value : 0.825377;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.39116;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.48848;
        }
        leakage_power () {
            when : "A&B";
            value : 0.780374;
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
            capacitance : 0.00210228;
            rise_capacitance : 0.00210214;
            fall_capacitance : 0.00210228;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00398588;
            rise_capacitance : 0.00398534;
            fall_capacitance : 0.00398588;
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
                    values("0.121362, 0.128324, 0.141802, 0.167652, 0.219098, 0.328071, 0.567779", \
                           "0.126073, 0.133048, 0.146516, 0.172366, 0.223821, 0.332795, 0.572503", \
                           "0.136952, 0.143919, 0.157394, 0.18324, 0.234687, 0.343671, 0.583389", \
                           "0.161719, 0.168699, 0.182184, 0.207996, 0.259395, 0.368402, 0.608173", \
                           "0.208916, 0.216203, 0.230059, 0.256207, 0.307692, 0.4167, 0.656549", \
                           "0.277399, 0.285913, 0.301541, 0.329631, 0.382565, 0.492096, 0.732077", \
                           "0.366039, 0.377103, 0.397098, 0.430709, 0.487959, 0.598927, 0.838926");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0314517, 0.0379514, 0.0518583, 0.0824532, 0.152086, 0.311864, 0.672107", \
                           "0.031383, 0.037943, 0.0518597, 0.0824586, 0.152084, 0.311871, 0.672111", \
                           "0.0314601, 0.0380024, 0.0518993, 0.0824792, 0.152088, 0.31187, 0.672109", \
                           "0.0317565, 0.0381285, 0.0519733, 0.0825886, 0.15216, 0.311876, 0.672113", \
                           "0.0337818, 0.0401587, 0.0539243, 0.0839674, 0.152764, 0.312004, 0.672117", \
                           "0.0413967, 0.0479119, 0.06121, 0.0900184, 0.156572, 0.3136, 0.67251", \
                           "0.0561416, 0.0639799, 0.0785462, 0.105981, 0.167276, 0.317912, 0.673789");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.163272, 0.1716, 0.187098, 0.214513, 0.262713, 0.352705, 0.537329", \
                           "0.168039, 0.176362, 0.191868, 0.219268, 0.267474, 0.357467, 0.542093", \
                           "0.179342, 0.187662, 0.203148, 0.230554, 0.278766, 0.368774, 0.553411", \
                           "0.205994, 0.214277, 0.229733, 0.257092, 0.305337, 0.395413, 0.580103", \
                           "0.262575, 0.270927, 0.286472, 0.313983, 0.362406, 0.452692, 0.637517", \
                           "0.350287, 0.359437, 0.376396, 0.405948, 0.456804, 0.549307, 0.735016", \
                           "0.4734, 0.484155, 0.503887, 0.537625, 0.59367, 0.691066, 0.879748");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0371306, 0.0428891, 0.0542441, 0.0764328, 0.122609, 0.224565, 0.459629", \
                           "0.0371576, 0.0429044, 0.0541635, 0.0764891, 0.122619, 0.224574, 0.45963", \
                           "0.0371482, 0.0429085, 0.0542714, 0.0764675, 0.122629, 0.224572, 0.45963", \
                           "0.0372618, 0.0430316, 0.0543159, 0.076667, 0.122731, 0.224618, 0.459638", \
                           "0.0388142, 0.0446141, 0.0557954, 0.0777766, 0.123435, 0.224924, 0.459713", \
                           "0.0459329, 0.0517897, 0.063132, 0.0850021, 0.129807, 0.22932, 0.461364", \
                           "0.0609614, 0.0669184, 0.0783995, 0.100183, 0.14378, 0.240035, 0.467437");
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
                    values("0.16271, 0.169422, 0.182364, 0.207172, 0.257102, 0.364671, 0.603431", \
                           "0.167387, 0.174096, 0.18703, 0.211831, 0.261763, 0.369343, 0.608101", \
                           "0.178704, 0.185414, 0.198356, 0.223162, 0.273096, 0.380672, 0.619438", \
                           "0.204965, 0.211676, 0.224605, 0.249412, 0.299367, 0.406985, 0.645769", \
                           "0.2504, 0.257164, 0.270181, 0.295079, 0.345132, 0.452828, 0.691652", \
                           "0.313939, 0.320807, 0.333957, 0.359052, 0.409317, 0.517146, 0.756051", \
                           "0.404404, 0.411542, 0.425098, 0.450676, 0.501403, 0.609527, 0.848466");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0308102, 0.0370846, 0.0508032, 0.0812531, 0.151074, 0.311284, 0.67183", \
                           "0.0307081, 0.0370474, 0.0508236, 0.0812268, 0.151074, 0.311281, 0.671829", \
                           "0.0308095, 0.0370833, 0.0508088, 0.0812506, 0.151075, 0.311284, 0.671829", \
                           "0.030605, 0.0370591, 0.0508157, 0.0812414, 0.151068, 0.311286, 0.671831", \
                           "0.0310626, 0.0373942, 0.0511392, 0.081472, 0.15118, 0.311305, 0.67183", \
                           "0.0317352, 0.0380053, 0.0516719, 0.0819973, 0.151479, 0.311431, 0.671866", \
                           "0.0334804, 0.0396729, 0.0532654, 0.0833006, 0.15238, 0.31181, 0.671888");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.170894, 0.178472, 0.192667, 0.21798, 0.263506, 0.350899, 0.53403", \
                           "0.175457, 0.183071, 0.197269, 0.222575, 0.268098, 0.355492, 0.538624", \
                           "0.186248, 0.193843, 0.208035, 0.233347, 0.278881, 0.36628, 0.549416", \
                           "0.209231, 0.216821, 0.231007, 0.256331, 0.301896, 0.389317, 0.572462", \
                           "0.244221, 0.251811, 0.266035, 0.291431, 0.337084, 0.42456, 0.607721", \
                           "0.291125, 0.298726, 0.312969, 0.338432, 0.3842, 0.471768, 0.654985", \
                           "0.351998, 0.359775, 0.374304, 0.400151, 0.446336, 0.534225, 0.717534");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0331476, 0.0387887, 0.0498583, 0.0721469, 0.118275, 0.220667, 0.457262", \
                           "0.0331673, 0.0387534, 0.0499468, 0.0721259, 0.118252, 0.220672, 0.457267", \
                           "0.0331539, 0.038743, 0.0499001, 0.0721437, 0.118264, 0.220657, 0.457265", \
                           "0.0331663, 0.0387581, 0.0499248, 0.0721472, 0.118256, 0.22065, 0.457263", \
                           "0.0332461, 0.0389048, 0.0500674, 0.0723002, 0.118336, 0.220687, 0.457261", \
                           "0.033644, 0.0392722, 0.0503246, 0.0724808, 0.11846, 0.220761, 0.457314", \
                           "0.0348625, 0.0405138, 0.051608, 0.0735759, 0.119253, 0.221228, 0.457436");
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
                    values("0.0772687, 0.084095, 0.0972605, 0.122381, 0.172728, 0.28083, 0.520069", \
                           "0.0819938, 0.0888187, 0.10197, 0.127104, 0.177483, 0.285604, 0.524837", \
                           "0.0928567, 0.099645, 0.112744, 0.137847, 0.188264, 0.296427, 0.535677", \
                           "0.116716, 0.123441, 0.136458, 0.161501, 0.211951, 0.320206, 0.559521", \
                           "0.151869, 0.159322, 0.173236, 0.199172, 0.250496, 0.358955, 0.598299", \
                           "0.191283, 0.200643, 0.217186, 0.2454, 0.29761, 0.406664, 0.64688", \
                           "0.221711, 0.233632, 0.25512, 0.290321, 0.347262, 0.456933, 0.696559");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0302658, 0.0365852, 0.0503315, 0.0808874, 0.150859, 0.311236, 0.671831", \
                           "0.0301307, 0.0365167, 0.0503591, 0.0808501, 0.150868, 0.31123, 0.671829", \
                           "0.0301387, 0.0365009, 0.0503377, 0.0808645, 0.150859, 0.311232, 0.671832", \
                           "0.0308539, 0.0370155, 0.050649, 0.0810537, 0.150902, 0.31124, 0.671831", \
                           "0.0362591, 0.0420334, 0.0547634, 0.084187, 0.152786, 0.31185, 0.67185", \
                           "0.0466989, 0.0529136, 0.0650102, 0.0912709, 0.156203, 0.31391, 0.67317", \
                           "0.0615635, 0.0699747, 0.084702, 0.110274, 0.16786, 0.31702, 0.674215");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.138582, 0.146645, 0.161734, 0.188606, 0.236279, 0.325918, 0.510399", \
                           "0.142077, 0.150094, 0.16518, 0.192062, 0.239732, 0.329378, 0.513859", \
                           "0.152157, 0.160152, 0.175196, 0.202041, 0.249698, 0.339344, 0.523828", \
                           "0.178783, 0.186748, 0.201701, 0.228439, 0.276082, 0.365766, 0.550285", \
                           "0.241966, 0.250009, 0.264979, 0.291725, 0.33947, 0.429307, 0.613944", \
                           "0.343407, 0.352765, 0.369969, 0.399698, 0.450668, 0.543533, 0.729425", \
                           "0.497086, 0.508392, 0.529236, 0.564689, 0.622101, 0.719862, 0.908801");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0342417, 0.0401189, 0.0517657, 0.0746825, 0.121554, 0.224123, 0.459514", \
                           "0.0342848, 0.0402095, 0.0518129, 0.0746764, 0.121563, 0.224101, 0.45951", \
                           "0.0342311, 0.0401646, 0.051782, 0.074653, 0.121555, 0.224096, 0.459509", \
                           "0.0339819, 0.0399348, 0.0516954, 0.0746144, 0.121537, 0.224101, 0.459507", \
                           "0.0357634, 0.0414645, 0.0527704, 0.075353, 0.121913, 0.224256, 0.459542", \
                           "0.0450138, 0.051025, 0.062662, 0.0848286, 0.130097, 0.230181, 0.461965", \
                           "0.0594317, 0.0665124, 0.0797174, 0.102807, 0.146121, 0.241341, 0.469122");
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
                    values("0.148018, 0.154853, 0.168108, 0.193656, 0.244794, 0.353569, 0.5932", \
                           "0.152152, 0.158981, 0.172229, 0.197778, 0.248924, 0.357689, 0.597317", \
                           "0.16396, 0.170791, 0.184049, 0.209603, 0.260744, 0.369502, 0.609123", \
                           "0.193826, 0.20067, 0.21392, 0.239476, 0.290624, 0.399368, 0.638977", \
                           "0.257204, 0.264076, 0.27737, 0.302971, 0.354138, 0.462882, 0.702475", \
                           "0.35222, 0.359111, 0.372425, 0.398017, 0.449149, 0.557661, 0.797261", \
                           "0.494301, 0.501476, 0.515085, 0.540945, 0.592377, 0.701274, 0.940603");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0315198, 0.0378161, 0.0516637, 0.0824746, 0.152228, 0.311935, 0.672118", \
                           "0.0313826, 0.037836, 0.0517382, 0.0824704, 0.152212, 0.311946, 0.67212", \
                           "0.0314964, 0.0377973, 0.0516574, 0.0824609, 0.152219, 0.311934, 0.672117", \
                           "0.0313156, 0.0377194, 0.0516549, 0.0824195, 0.152214, 0.311941, 0.672123", \
                           "0.0315617, 0.0379131, 0.051808, 0.08252, 0.152272, 0.311958, 0.672123", \
                           "0.03216, 0.0383861, 0.0521134, 0.0826817, 0.152186, 0.311755, 0.672057", \
                           "0.0343418, 0.040243, 0.0535987, 0.0837294, 0.153059, 0.312187, 0.671604");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.119097, 0.126691, 0.140891, 0.166349, 0.212206, 0.299954, 0.483375", \
                           "0.124013, 0.13162, 0.145794, 0.171252, 0.217101, 0.304849, 0.48827", \
                           "0.1352, 0.142795, 0.156983, 0.182401, 0.228214, 0.315946, 0.499363", \
                           "0.160457, 0.168002, 0.182145, 0.207496, 0.253227, 0.340905, 0.524301", \
                           "0.201279, 0.208655, 0.222545, 0.247533, 0.293042, 0.380593, 0.56395", \
                           "0.241029, 0.248449, 0.262441, 0.287613, 0.333063, 0.420174, 0.602536", \
                           "0.272785, 0.28027, 0.29438, 0.319767, 0.365571, 0.453198, 0.636116");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0328478, 0.0384515, 0.0496632, 0.0717501, 0.117869, 0.22041, 0.45719", \
                           "0.0328687, 0.0385073, 0.0496813, 0.0717988, 0.117875, 0.22043, 0.457193", \
                           "0.0327935, 0.0383955, 0.0496141, 0.0717373, 0.117877, 0.220422, 0.457193", \
                           "0.0325459, 0.0382188, 0.0493689, 0.0716829, 0.117866, 0.220433, 0.45719", \
                           "0.0315902, 0.0372537, 0.0484434, 0.0708591, 0.11737, 0.220252, 0.45715", \
                           "0.0318257, 0.0375045, 0.0487607, 0.0710676, 0.117174, 0.219216, 0.455964", \
                           "0.0324277, 0.0381357, 0.0493292, 0.0717238, 0.117965, 0.220347, 0.456255");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0176961, 0.0177213, 0.0177855, 0.0179142, 0.0181008, 0.0182742, 0.0183881", \
                           "0.0175643, 0.0175927, 0.0176568, 0.0177855, 0.0179719, 0.0181461, 0.0182603", \
                           "0.0174086, 0.0174357, 0.0174985, 0.0176244, 0.017809, 0.0179851, 0.0181019", \
                           "0.0172519, 0.0172779, 0.0173319, 0.0174425, 0.0176127, 0.0177926, 0.0179218", \
                           "0.0173605, 0.0173693, 0.0173905, 0.0174591, 0.0175888, 0.0177626, 0.0179161", \
                           "0.0182734, 0.0182546, 0.0182368, 0.0182388, 0.0182956, 0.0184242, 0.0185797", \
                           "0.021625, 0.0215726, 0.0214951, 0.0214045, 0.02134, 0.0213558, 0.0214547");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0226546, 0.0226623, 0.0227292, 0.0228928, 0.0231131, 0.0232934, 0.023398", \
                           "0.0225554, 0.0225665, 0.0226323, 0.0227934, 0.0230114, 0.0231886, 0.0232984", \
                           "0.0224543, 0.0224651, 0.0225273, 0.0226836, 0.0228999, 0.0230823, 0.0231943", \
                           "0.0223888, 0.0223931, 0.0224429, 0.0225786, 0.0227883, 0.0229816, 0.0231077", \
                           "0.022712, 0.0226916, 0.0226989, 0.0227796, 0.0229531, 0.0231562, 0.0233105", \
                           "0.0242194, 0.0241502, 0.0240828, 0.0240665, 0.0241518, 0.024321, 0.0244917", \
                           "0.0286002, 0.0284495, 0.0282634, 0.0280979, 0.0280264, 0.0280859, 0.0282192");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0236823, 0.0236889, 0.0237065, 0.0237105, 0.0236603, 0.0235512, 0.0234376", \
                           "0.0235393, 0.0235519, 0.0235685, 0.0235732, 0.0235215, 0.0234086, 0.0233008", \
                           "0.0233721, 0.0233852, 0.0234017, 0.0234054, 0.0233539, 0.0232452, 0.0231388", \
                           "0.0232505, 0.023262, 0.023278, 0.0232818, 0.0232352, 0.023134, 0.0230307", \
                           "0.0235311, 0.0235416, 0.0235541, 0.0235584, 0.0235233, 0.0234411, 0.0233473", \
                           "0.0248421, 0.024848, 0.0248561, 0.0248613, 0.0248392, 0.0247764, 0.024695", \
                           "0.0287281, 0.0287224, 0.0287223, 0.028722, 0.0287084, 0.0286647, 0.0285981");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.019894, 0.0199091, 0.0199477, 0.019985, 0.0199801, 0.0199394, 0.0198994", \
                           "0.0197273, 0.0197444, 0.0197814, 0.0198208, 0.0198165, 0.0197753, 0.0197363", \
                           "0.0194693, 0.0194853, 0.0195212, 0.0195606, 0.0195577, 0.0195186, 0.0194804", \
                           "0.0191534, 0.0191686, 0.0192001, 0.019239, 0.0192433, 0.019211, 0.019175", \
                           "0.0191207, 0.0191322, 0.0191617, 0.0192024, 0.0192187, 0.0191979, 0.0191659", \
                           "0.0199733, 0.0199776, 0.0200017, 0.0200422, 0.0200717, 0.0200666, 0.0200432", \
                           "0.0234338, 0.023432, 0.0234445, 0.023481, 0.0235235, 0.0235396, 0.0235294");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00867894, 0.00871944, 0.00879945, 0.0088951, 0.00895502, 0.00897427, 0.00897643", \
                           "0.00846897, 0.00851262, 0.00859015, 0.00868682, 0.00875269, 0.00877446, 0.00877481", \
                           "0.0082174, 0.00825622, 0.00832405, 0.00841516, 0.00849147, 0.00852422, 0.00852817", \
                           "0.00796613, 0.00798772, 0.00802825, 0.00809971, 0.0081834, 0.00824045, 0.00826168", \
                           "0.00798916, 0.00798976, 0.00799894, 0.00803398, 0.00809733, 0.00816338, 0.00820207", \
                           "0.00888915, 0.00886016, 0.00882781, 0.00880804, 0.00882081, 0.00886112, 0.0089", \
                           "0.0120952, 0.0120313, 0.0119402, 0.0118363, 0.0117533, 0.011715, 0.0117087");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0195089, 0.0195366, 0.0196373, 0.0198021, 0.0199689, 0.0200906, 0.0201368", \
                           "0.0191215, 0.0191618, 0.0192579, 0.0194233, 0.0195883, 0.0196975, 0.0197587", \
                           "0.0187723, 0.0188113, 0.0189036, 0.0190618, 0.0192299, 0.019343, 0.019403", \
                           "0.0185662, 0.0186007, 0.01868, 0.0188206, 0.0189879, 0.0191145, 0.0191853", \
                           "0.0187218, 0.0187329, 0.0187794, 0.0188873, 0.0190474, 0.0192039, 0.0193087", \
                           "0.019808, 0.0197701, 0.0197555, 0.0197992, 0.0199174, 0.0200739, 0.0202065", \
                           "0.0230438, 0.0229235, 0.0228013, 0.0227413, 0.022776, 0.0228911, 0.0230263");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0224872, 0.0224898, 0.0225276, 0.0225971, 0.0226975, 0.0228254, 0.0229115", \
                           "0.0222063, 0.0222232, 0.0222592, 0.0223298, 0.0224291, 0.0225435, 0.0226451", \
                           "0.0220439, 0.0220615, 0.0220984, 0.022169, 0.0222723, 0.0223857, 0.0224813", \
                           "0.0221363, 0.0221545, 0.0221948, 0.0222688, 0.0223742, 0.022483, 0.022573", \
                           "0.0225925, 0.0226057, 0.0226458, 0.0227227, 0.0228274, 0.0229338, 0.0230209", \
                           "0.0237387, 0.0237475, 0.0237796, 0.0238469, 0.0239478, 0.0240528, 0.0241399", \
                           "0.0265779, 0.0265777, 0.0265957, 0.026646, 0.0267368, 0.0268413, 0.0269303");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0127756, 0.0127951, 0.0128428, 0.0129367, 0.0130521, 0.0131481, 0.0132073", \
                           "0.0126737, 0.0126934, 0.0127415, 0.0128311, 0.0129447, 0.0130392, 0.0130987", \
                           "0.0126066, 0.0126285, 0.0126774, 0.0127631, 0.0128673, 0.012955, 0.0130121", \
                           "0.0126156, 0.0126393, 0.012691, 0.0127662, 0.01285, 0.0129217, 0.0129704", \
                           "0.0128521, 0.0128778, 0.0129244, 0.0129997, 0.0130719, 0.013125, 0.0131623", \
                           "0.0138261, 0.01385, 0.013898, 0.0139745, 0.0140445, 0.0140825, 0.0140997", \
                           "0.0165578, 0.0165735, 0.0166172, 0.0166883, 0.0167644, 0.0168038, 0.0168011");
                }
            }
        }
    }
}
