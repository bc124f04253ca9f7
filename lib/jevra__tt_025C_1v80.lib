/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 c9ead2f78b1718c4793c9cd36c01b5dc86ecc5a576ce22b83912a24a33de6937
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
            capacitance : 0.00207618;
            rise_capacitance : 0.00207603;
            fall_capacitance : 0.00207618;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00397734;
            rise_capacitance : 0.0039768;
            fall_capacitance : 0.00397734;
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
                    values("0.121339, 0.128301, 0.141778, 0.167628, 0.219074, 0.328047, 0.567755", \
                           "0.126051, 0.133025, 0.146493, 0.172342, 0.223797, 0.332771, 0.57248", \
                           "0.136929, 0.143897, 0.157371, 0.183217, 0.234664, 0.343648, 0.583366", \
                           "0.161697, 0.168677, 0.182163, 0.207974, 0.259373, 0.36838, 0.60815", \
                           "0.208889, 0.216177, 0.230033, 0.25618, 0.307665, 0.416673, 0.656522", \
                           "0.277368, 0.285882, 0.30151, 0.329599, 0.382532, 0.492062, 0.732044", \
                           "0.366002, 0.377066, 0.39706, 0.430671, 0.48792, 0.598887, 0.838888");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0314481, 0.0379516, 0.0518582, 0.0824522, 0.152085, 0.311864, 0.672107", \
                           "0.0313803, 0.037941, 0.0518583, 0.0824578, 0.152084, 0.311871, 0.672111", \
                           "0.0314593, 0.0380017, 0.0518987, 0.0824789, 0.152087, 0.31187, 0.672109", \
                           "0.0317555, 0.0381278, 0.0519747, 0.0825884, 0.152159, 0.311876, 0.672113", \
                           "0.0337837, 0.0401571, 0.0539254, 0.0839669, 0.152763, 0.312004, 0.672117", \
                           "0.0413961, 0.0479106, 0.0612066, 0.0900161, 0.156571, 0.313598, 0.672509", \
                           "0.0561444, 0.0639798, 0.0785441, 0.105979, 0.167274, 0.317911, 0.673789");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.163234, 0.171562, 0.187059, 0.214473, 0.262673, 0.352665, 0.537289", \
                           "0.168003, 0.176325, 0.191832, 0.219231, 0.267437, 0.357429, 0.542054", \
                           "0.179307, 0.187628, 0.203113, 0.230519, 0.27873, 0.368738, 0.553375", \
                           "0.20596, 0.214242, 0.229698, 0.257058, 0.305302, 0.395377, 0.580067", \
                           "0.262537, 0.270889, 0.286434, 0.313945, 0.362368, 0.452654, 0.637478", \
                           "0.350245, 0.359395, 0.376355, 0.405906, 0.456761, 0.549263, 0.73497", \
                           "0.473354, 0.484108, 0.50384, 0.537577, 0.593621, 0.691016, 0.879695");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0371319, 0.0428848, 0.054242, 0.0764346, 0.122608, 0.224564, 0.459628", \
                           "0.037157, 0.0429046, 0.0541589, 0.0764895, 0.122618, 0.224574, 0.45963", \
                           "0.0371491, 0.0429044, 0.0542693, 0.076469, 0.122627, 0.224572, 0.45963", \
                           "0.0372608, 0.0430315, 0.054316, 0.0766669, 0.12273, 0.224617, 0.459638", \
                           "0.0388104, 0.0446134, 0.0557955, 0.077776, 0.123435, 0.224923, 0.459712", \
                           "0.0459348, 0.0517896, 0.0631306, 0.0850029, 0.129806, 0.229317, 0.461363", \
                           "0.0609567, 0.0669154, 0.0783974, 0.100183, 0.143779, 0.240033, 0.467433");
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
                    values("0.162675, 0.169387, 0.182329, 0.207137, 0.257067, 0.364636, 0.603396", \
                           "0.167355, 0.174063, 0.186998, 0.211799, 0.261731, 0.36931, 0.608069", \
                           "0.178673, 0.185383, 0.198325, 0.223131, 0.273065, 0.380641, 0.619407", \
                           "0.204933, 0.211644, 0.224574, 0.249381, 0.299335, 0.406954, 0.645737", \
                           "0.250363, 0.257126, 0.270143, 0.295041, 0.345094, 0.45279, 0.691614", \
                           "0.313896, 0.320763, 0.333913, 0.359008, 0.409273, 0.517102, 0.756007", \
                           "0.404353, 0.41149, 0.425047, 0.450624, 0.501351, 0.609476, 0.848415");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0308093, 0.0370835, 0.0508047, 0.0812517, 0.151074, 0.311284, 0.671829", \
                           "0.0307033, 0.0370481, 0.050823, 0.0812259, 0.151074, 0.311281, 0.671829", \
                           "0.0308084, 0.0370821, 0.05081, 0.0812494, 0.151075, 0.311283, 0.671829", \
                           "0.0305983, 0.0370578, 0.050814, 0.0812429, 0.151067, 0.311286, 0.671832", \
                           "0.0310637, 0.0373934, 0.0511396, 0.0814718, 0.15118, 0.311305, 0.67183", \
                           "0.031739, 0.0380078, 0.0516701, 0.0819976, 0.151478, 0.311431, 0.671867", \
                           "0.0334795, 0.0396744, 0.053268, 0.0833007, 0.15238, 0.31181, 0.671889");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.170866, 0.178444, 0.192639, 0.217951, 0.263478, 0.350871, 0.534002", \
                           "0.17543, 0.183044, 0.197242, 0.222548, 0.268071, 0.355464, 0.538597", \
                           "0.186221, 0.193817, 0.20801, 0.233321, 0.278854, 0.366254, 0.54939", \
                           "0.209203, 0.216794, 0.230981, 0.256304, 0.301868, 0.38929, 0.572434", \
                           "0.24419, 0.251778, 0.266003, 0.291398, 0.337051, 0.424527, 0.607688", \
                           "0.291089, 0.298688, 0.312931, 0.338394, 0.384162, 0.47173, 0.654946", \
                           "0.351951, 0.359728, 0.374258, 0.400105, 0.44629, 0.534179, 0.717488");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0331432, 0.0387854, 0.0498546, 0.0721472, 0.118275, 0.220666, 0.457262", \
                           "0.0331676, 0.0387535, 0.0499486, 0.0721247, 0.118251, 0.220672, 0.457267", \
                           "0.0331547, 0.0387437, 0.0499024, 0.0721432, 0.118264, 0.220657, 0.457265", \
                           "0.0331671, 0.0387587, 0.0499271, 0.0721466, 0.118255, 0.220651, 0.457263", \
                           "0.0332393, 0.0389035, 0.050064, 0.0723003, 0.118336, 0.220687, 0.457262", \
                           "0.0336391, 0.0392685, 0.0503202, 0.0724816, 0.11846, 0.220761, 0.457314", \
                           "0.0348535, 0.0405089, 0.0516061, 0.0735769, 0.119254, 0.221228, 0.457435");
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
                    values("0.0772677, 0.084094, 0.0972596, 0.12238, 0.172727, 0.280829, 0.520068", \
                           "0.081993, 0.088818, 0.101969, 0.127103, 0.177482, 0.285603, 0.524836", \
                           "0.0928559, 0.0996442, 0.112743, 0.137846, 0.188264, 0.296426, 0.535676", \
                           "0.116716, 0.123441, 0.136457, 0.161501, 0.211951, 0.320206, 0.559521", \
                           "0.151869, 0.159322, 0.173236, 0.199171, 0.250496, 0.358955, 0.598299", \
                           "0.191282, 0.200642, 0.217186, 0.245399, 0.297609, 0.406663, 0.646879", \
                           "0.221708, 0.233629, 0.255119, 0.29032, 0.347261, 0.456933, 0.696558");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.030266, 0.0365853, 0.0503316, 0.0808873, 0.150859, 0.311236, 0.671831", \
                           "0.0301308, 0.0365169, 0.0503591, 0.0808501, 0.150868, 0.31123, 0.671829", \
                           "0.0301388, 0.036501, 0.0503377, 0.0808644, 0.150859, 0.311232, 0.671831", \
                           "0.0308542, 0.0370157, 0.050649, 0.0810536, 0.150902, 0.31124, 0.671831", \
                           "0.03626, 0.042034, 0.0547637, 0.0841871, 0.152786, 0.31185, 0.67185", \
                           "0.0467005, 0.0529152, 0.0650113, 0.0912714, 0.156204, 0.31391, 0.67317", \
                           "0.0615659, 0.0699774, 0.0847044, 0.110276, 0.167861, 0.31702, 0.674217");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.138584, 0.146647, 0.161735, 0.188608, 0.23628, 0.325919, 0.5104", \
                           "0.142078, 0.150095, 0.165181, 0.192063, 0.239733, 0.329378, 0.513859", \
                           "0.152158, 0.160152, 0.175196, 0.202042, 0.249698, 0.339343, 0.523828", \
                           "0.178783, 0.186748, 0.201701, 0.228439, 0.276081, 0.365765, 0.550284", \
                           "0.241966, 0.250009, 0.264979, 0.291725, 0.339469, 0.429306, 0.613943", \
                           "0.343405, 0.352763, 0.369967, 0.399697, 0.450667, 0.543532, 0.729424", \
                           "0.497082, 0.508387, 0.529232, 0.564685, 0.622098, 0.719859, 0.908799");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0342418, 0.0401189, 0.0517658, 0.0746823, 0.121553, 0.224122, 0.459513", \
                           "0.0342851, 0.0402097, 0.051813, 0.0746763, 0.121563, 0.2241, 0.45951", \
                           "0.0342313, 0.0401648, 0.051782, 0.0746529, 0.121555, 0.224095, 0.459509", \
                           "0.0339821, 0.039935, 0.0516955, 0.0746143, 0.121537, 0.224101, 0.459506", \
                           "0.035764, 0.041465, 0.0527708, 0.0753531, 0.121913, 0.224256, 0.459542", \
                           "0.0450148, 0.0510261, 0.062663, 0.0848295, 0.130097, 0.230181, 0.461965", \
                           "0.059433, 0.0665141, 0.0797189, 0.102808, 0.146123, 0.241342, 0.469123");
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
                    values("0.148004, 0.154838, 0.168094, 0.193641, 0.244779, 0.353554, 0.593185", \
                           "0.152138, 0.158967, 0.172215, 0.197763, 0.248909, 0.357673, 0.597302", \
                           "0.163946, 0.170777, 0.184035, 0.209589, 0.260729, 0.369487, 0.609108", \
                           "0.193812, 0.200656, 0.213907, 0.239462, 0.29061, 0.399354, 0.638962", \
                           "0.257186, 0.264058, 0.277352, 0.302952, 0.35412, 0.462862, 0.702456", \
                           "0.352191, 0.359081, 0.372395, 0.397987, 0.449119, 0.557631, 0.797231", \
                           "0.494258, 0.501431, 0.51504, 0.5409, 0.592333, 0.701229, 0.940559");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0315192, 0.0378156, 0.0516644, 0.0824741, 0.152228, 0.311935, 0.672117", \
                           "0.0313797, 0.0378356, 0.0517376, 0.0824698, 0.152212, 0.311946, 0.67212", \
                           "0.0314958, 0.0377967, 0.0516579, 0.0824603, 0.152218, 0.311934, 0.672117", \
                           "0.0313173, 0.0377171, 0.0516533, 0.0824183, 0.152213, 0.311941, 0.672123", \
                           "0.0315624, 0.0379138, 0.0518072, 0.0825202, 0.152271, 0.311958, 0.672123", \
                           "0.0321574, 0.0383885, 0.0521144, 0.0826808, 0.152185, 0.311754, 0.672057", \
                           "0.0343466, 0.0402495, 0.0535934, 0.0837297, 0.153058, 0.312186, 0.671604");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.119092, 0.126687, 0.140886, 0.166344, 0.212201, 0.299949, 0.48337", \
                           "0.124009, 0.131615, 0.145789, 0.171247, 0.217096, 0.304844, 0.488266", \
                           "0.135195, 0.14279, 0.156978, 0.182396, 0.228209, 0.315941, 0.499358", \
                           "0.160451, 0.167996, 0.182138, 0.207489, 0.25322, 0.340899, 0.524295", \
                           "0.201266, 0.208643, 0.222532, 0.24752, 0.293029, 0.38058, 0.563937", \
                           "0.241006, 0.248427, 0.26242, 0.287591, 0.333042, 0.420153, 0.602516", \
                           "0.272752, 0.280236, 0.294347, 0.319733, 0.365538, 0.453165, 0.636082");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0328478, 0.0384515, 0.0496634, 0.0717503, 0.117869, 0.22041, 0.45719", \
                           "0.032869, 0.0385076, 0.0496813, 0.0717989, 0.117875, 0.22043, 0.457193", \
                           "0.0327934, 0.0383954, 0.0496143, 0.0717376, 0.117877, 0.220422, 0.457193", \
                           "0.0325451, 0.0382182, 0.0493681, 0.0716826, 0.117866, 0.220433, 0.45719", \
                           "0.0315908, 0.0372523, 0.0484423, 0.0708587, 0.11737, 0.220252, 0.45715", \
                           "0.0318282, 0.0375035, 0.0487612, 0.0710675, 0.117174, 0.219217, 0.455965", \
                           "0.0324228, 0.038132, 0.0493295, 0.0717222, 0.117966, 0.220347, 0.456256");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0177229, 0.0177481, 0.0178123, 0.0179411, 0.0181277, 0.0183011, 0.0184151", \
                           "0.0175915, 0.0176201, 0.017684, 0.0178127, 0.0179991, 0.0181732, 0.0182873", \
                           "0.0174359, 0.0174631, 0.0175261, 0.0176519, 0.0178364, 0.0180126, 0.0181289", \
                           "0.0172798, 0.0173058, 0.01736, 0.0174704, 0.0176408, 0.0178203, 0.0179506", \
                           "0.0173886, 0.0173975, 0.0174186, 0.0174872, 0.0176169, 0.0177907, 0.0179431", \
                           "0.0183018, 0.0182833, 0.0182654, 0.0182673, 0.0183241, 0.0184527, 0.0186085", \
                           "0.0216538, 0.0216014, 0.021524, 0.0214333, 0.0213688, 0.0213847, 0.0214835");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0226213, 0.0226292, 0.0226961, 0.0228597, 0.0230802, 0.0232601, 0.0233649", \
                           "0.0225226, 0.0225338, 0.0225994, 0.0227605, 0.0229785, 0.0231556, 0.0232657", \
                           "0.0224219, 0.0224325, 0.0224949, 0.022651, 0.0228673, 0.0230497, 0.0231617", \
                           "0.0223566, 0.0223609, 0.0224107, 0.0225464, 0.0227561, 0.0229494, 0.0230753", \
                           "0.02268, 0.0226596, 0.0226669, 0.0227475, 0.0229209, 0.0231241, 0.0232785", \
                           "0.0241874, 0.0241184, 0.0240508, 0.0240344, 0.0241199, 0.024289, 0.0244597", \
                           "0.0285684, 0.0284177, 0.0282315, 0.0280661, 0.0279946, 0.028054, 0.0281875");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0236524, 0.0236594, 0.023677, 0.0236808, 0.0236306, 0.0235215, 0.0234088", \
                           "0.0235102, 0.0235225, 0.0235391, 0.023544, 0.0234923, 0.0233795, 0.023272", \
                           "0.0233433, 0.0233564, 0.0233729, 0.0233766, 0.0233251, 0.0232164, 0.02311", \
                           "0.0232219, 0.0232335, 0.0232494, 0.0232534, 0.0232067, 0.0231057, 0.0230019", \
                           "0.0235028, 0.0235134, 0.023526, 0.0235304, 0.0234952, 0.023413, 0.0233185", \
                           "0.024814, 0.0248199, 0.0248282, 0.0248333, 0.0248111, 0.0247483, 0.0246662", \
                           "0.0287002, 0.0286945, 0.0286946, 0.0286941, 0.0286807, 0.0286368, 0.0285711");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.019917, 0.0199319, 0.0199708, 0.0200079, 0.020003, 0.0199622, 0.0199223", \
                           "0.0197507, 0.0197678, 0.0198046, 0.0198442, 0.0198397, 0.0197986, 0.0197597", \
                           "0.019493, 0.0195088, 0.0195448, 0.0195844, 0.0195815, 0.0195423, 0.0195042", \
                           "0.0191777, 0.0191929, 0.0192244, 0.0192631, 0.0192676, 0.0192353, 0.0191991", \
                           "0.0191454, 0.0191569, 0.0191863, 0.019227, 0.0192434, 0.0192224, 0.0191906", \
                           "0.0199982, 0.0200025, 0.0200265, 0.0200672, 0.0200965, 0.0200914, 0.0200682", \
                           "0.0234592, 0.0234572, 0.0234699, 0.0235064, 0.0235487, 0.0235648, 0.0235547");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00866229, 0.00870279, 0.0087828, 0.00887836, 0.00893828, 0.00895771, 0.00896023", \
                           "0.00845226, 0.00849591, 0.00857344, 0.00867008, 0.00873595, 0.00875772, 0.00875861", \
                           "0.00820064, 0.00823947, 0.00830731, 0.00839824, 0.00847473, 0.00850748, 0.00851197", \
                           "0.00794939, 0.00797099, 0.00801153, 0.00808297, 0.00816666, 0.00822353, 0.00824368", \
                           "0.00797249, 0.00797307, 0.00798225, 0.00801742, 0.00808059, 0.00814682, 0.00818587", \
                           "0.00887254, 0.00884354, 0.0088112, 0.00879148, 0.00880425, 0.00884456, 0.0088838", \
                           "0.0120787, 0.0120148, 0.0119236, 0.01182, 0.0117368, 0.0116984, 0.0116925");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.019523, 0.0195505, 0.0196512, 0.0198161, 0.0199829, 0.0201048, 0.0201508", \
                           "0.0191358, 0.0191759, 0.0192719, 0.0194373, 0.0196024, 0.0197115, 0.0197729", \
                           "0.0187865, 0.0188253, 0.0189178, 0.0190758, 0.0192439, 0.019357, 0.019417", \
                           "0.0185804, 0.0186149, 0.0186942, 0.0188348, 0.0190022, 0.0191287, 0.0191996", \
                           "0.018736, 0.0187473, 0.0187937, 0.0189015, 0.0190618, 0.0192181, 0.019323", \
                           "0.0198224, 0.0197845, 0.0197697, 0.0198136, 0.0199318, 0.0200883, 0.0202207", \
                           "0.0230586, 0.0229383, 0.022816, 0.0227561, 0.0227908, 0.0229059, 0.0230413");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.022501, 0.0225037, 0.0225413, 0.022611, 0.0227114, 0.0228392, 0.0229259", \
                           "0.0222202, 0.0222373, 0.0222731, 0.0223438, 0.022443, 0.0225575, 0.0226577", \
                           "0.022058, 0.0220756, 0.0221125, 0.0221829, 0.0222861, 0.0223998, 0.0224957", \
                           "0.0221504, 0.0221683, 0.0222087, 0.0222828, 0.0223883, 0.022497, 0.0225874", \
                           "0.0226064, 0.0226197, 0.0226598, 0.0227367, 0.0228412, 0.0229477, 0.0230353", \
                           "0.0237526, 0.0237614, 0.0237936, 0.0238609, 0.0239617, 0.0240667, 0.0241543", \
                           "0.0265918, 0.0265916, 0.0266096, 0.0266598, 0.0267508, 0.0268553, 0.0269429");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0127586, 0.0127782, 0.0128259, 0.0129198, 0.0130351, 0.0131311, 0.0131904", \
                           "0.0126567, 0.0126764, 0.0127245, 0.0128141, 0.0129277, 0.0130223, 0.0130817", \
                           "0.0125895, 0.0126114, 0.0126603, 0.012746, 0.0128502, 0.0129379, 0.012995", \
                           "0.0125985, 0.0126222, 0.0126738, 0.012749, 0.0128329, 0.0129045, 0.0129532", \
                           "0.012835, 0.0128607, 0.0129072, 0.0129825, 0.0130547, 0.0131078, 0.0131452", \
                           "0.0138088, 0.0138328, 0.0138809, 0.0139573, 0.0140274, 0.0140653, 0.0140825", \
                           "0.0165407, 0.0165564, 0.0166, 0.0166712, 0.0167473, 0.0167867, 0.016784");
                }
            }
        }
    }
}
