/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 dbd226906c0c717a85d6ac14be8b53978e7cf497fd497857c77a1d12af68a386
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
        cell_leakage_power : 3.91124;
        leakage_power () {
            when : "!A&!B";
            value : 5.23912;
        }
        leakage_power () {
            when : "!A&B";
            value : 2.47851;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.1859;
        }
        leakage_power () {
            when : "A&B";
            value : 4.74142;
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
            capacitance : 0.00221628;
            rise_capacitance : 0.00221628;
            fall_capacitance : 0.00221596;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00393947;
            rise_capacitance : 0.00393825;
            fall_capacitance : 0.00393947;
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
                    values("0.199828, 0.209523, 0.228044, 0.262812, 0.330235, 0.470586, 0.77827", \
                           "0.205149, 0.21485, 0.233363, 0.268129, 0.335556, 0.475913, 0.783678", \
                           "0.217596, 0.22729, 0.245794, 0.280559, 0.348003, 0.48837, 0.796108", \
                           "0.246412, 0.256138, 0.274642, 0.309433, 0.376883, 0.517283, 0.825032", \
                           "0.311498, 0.321245, 0.339822, 0.374588, 0.442028, 0.582481, 0.890347", \
                           "0.43443, 0.444928, 0.464575, 0.500592, 0.568921, 0.709574, 1.0175", \
                           "0.638256, 0.650964, 0.674122, 0.714558, 0.787019, 0.929594, 1.23793");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0488105, 0.0569731, 0.0745358, 0.112881, 0.199854, 0.400954, 0.857898", \
                           "0.0487977, 0.0569565, 0.074519, 0.112888, 0.199854, 0.40095, 0.858038", \
                           "0.0488209, 0.0569865, 0.0745409, 0.112872, 0.19986, 0.400966, 0.857949", \
                           "0.049059, 0.0571889, 0.0747045, 0.112988, 0.199924, 0.401022, 0.857903", \
                           "0.0497005, 0.0577664, 0.0751976, 0.113333, 0.200088, 0.401013, 0.857885", \
                           "0.0553511, 0.0632967, 0.0803083, 0.117578, 0.202547, 0.401748, 0.858199", \
                           "0.0708675, 0.0789525, 0.0957777, 0.131621, 0.212913, 0.406791, 0.859233");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.256831, 0.268525, 0.290727, 0.331148, 0.404575, 0.546347, 0.845214", \
                           "0.261583, 0.273241, 0.295464, 0.335892, 0.409315, 0.5511, 0.849979", \
                           "0.273028, 0.284667, 0.306883, 0.34733, 0.420729, 0.562546, 0.861467", \
                           "0.300155, 0.311812, 0.333963, 0.374374, 0.447832, 0.589679, 0.888611", \
                           "0.360525, 0.372133, 0.394263, 0.434556, 0.508048, 0.650064, 0.949212", \
                           "0.465462, 0.477592, 0.500525, 0.541955, 0.6165, 0.759197, 1.05856", \
                           "0.605917, 0.619371, 0.644657, 0.689691, 0.769111, 0.916572, 1.21866");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0576567, 0.0663093, 0.0836417, 0.118868, 0.193725, 0.362645, 0.753777", \
                           "0.0576754, 0.0662949, 0.0836439, 0.118839, 0.193759, 0.362634, 0.753709", \
                           "0.0576953, 0.0663521, 0.0836653, 0.118853, 0.193777, 0.362648, 0.753355", \
                           "0.0577718, 0.0663894, 0.0837526, 0.118995, 0.193804, 0.362648, 0.753844", \
                           "0.058136, 0.0667678, 0.0841356, 0.119383, 0.194041, 0.362732, 0.753367", \
                           "0.0626745, 0.0714097, 0.088913, 0.123632, 0.197107, 0.364192, 0.753729", \
                           "0.0731327, 0.0824778, 0.100782, 0.136567, 0.209995, 0.374141, 0.75823");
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
                    values("0.250174, 0.259634, 0.27769, 0.311632, 0.377845, 0.517235, 0.824599", \
                           "0.254945, 0.264389, 0.28247, 0.316405, 0.3826, 0.521992, 0.829377", \
                           "0.26642, 0.275885, 0.293935, 0.327874, 0.394078, 0.533494, 0.840864", \
                           "0.293667, 0.303124, 0.32117, 0.355115, 0.421326, 0.560737, 0.868138", \
                           "0.347357, 0.356799, 0.374859, 0.408811, 0.475043, 0.614509, 0.92196", \
                           "0.420774, 0.430307, 0.448503, 0.482613, 0.549003, 0.688683, 0.996164", \
                           "0.50605, 0.515808, 0.534284, 0.568805, 0.635595, 0.775455, 1.08296");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0464042, 0.0545819, 0.0721427, 0.110619, 0.198153, 0.400377, 0.858339", \
                           "0.0463972, 0.0545953, 0.0721476, 0.110619, 0.198153, 0.400352, 0.858388", \
                           "0.046398, 0.054572, 0.0721426, 0.110597, 0.198154, 0.400357, 0.858339", \
                           "0.0464159, 0.0546072, 0.0721557, 0.110617, 0.198162, 0.400349, 0.858379", \
                           "0.0465011, 0.0546636, 0.0722285, 0.110647, 0.198189, 0.400359, 0.858538", \
                           "0.0472088, 0.0553789, 0.0729051, 0.111214, 0.198524, 0.400547, 0.85844", \
                           "0.048685, 0.0568659, 0.0743251, 0.112504, 0.199402, 0.400867, 0.858312");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.271965, 0.282893, 0.303739, 0.341826, 0.412109, 0.551001, 0.84871", \
                           "0.27705, 0.28798, 0.308814, 0.346908, 0.417202, 0.556096, 0.853775", \
                           "0.289251, 0.300187, 0.321014, 0.359109, 0.429375, 0.56828, 0.86596", \
                           "0.318401, 0.329326, 0.350141, 0.388232, 0.458522, 0.597458, 0.895167", \
                           "0.378669, 0.38959, 0.410389, 0.448456, 0.518795, 0.657773, 0.955529", \
                           "0.47616, 0.487093, 0.507919, 0.54604, 0.616514, 0.755654, 1.05346", \
                           "0.634321, 0.645332, 0.666262, 0.704577, 0.775291, 0.91465, 1.21259");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0514918, 0.0599184, 0.0770539, 0.11223, 0.187553, 0.358288, 0.751379", \
                           "0.0514901, 0.0599074, 0.0770359, 0.112172, 0.18753, 0.358196, 0.751667", \
                           "0.0515015, 0.0599184, 0.0770761, 0.112202, 0.187558, 0.358191, 0.751546", \
                           "0.0515179, 0.0599016, 0.0770361, 0.112175, 0.187558, 0.358204, 0.751477", \
                           "0.0515272, 0.0599496, 0.0770696, 0.112208, 0.187655, 0.358246, 0.751533", \
                           "0.0517993, 0.0602303, 0.0774064, 0.112441, 0.187892, 0.358403, 0.751567", \
                           "0.0526138, 0.0610669, 0.0781541, 0.113187, 0.188281, 0.358521, 0.751181");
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
                    values("0.125252, 0.134898, 0.15325, 0.187403, 0.25366, 0.393107, 0.700439", \
                           "0.130516, 0.140149, 0.158498, 0.192676, 0.258945, 0.398397, 0.70579", \
                           "0.142766, 0.15237, 0.170659, 0.204824, 0.271152, 0.410632, 0.718065", \
                           "0.17071, 0.180202, 0.198356, 0.232434, 0.298785, 0.438378, 0.745871", \
                           "0.23073, 0.240471, 0.25883, 0.293024, 0.359509, 0.499245, 0.806773", \
                           "0.323237, 0.334799, 0.355579, 0.392192, 0.460558, 0.601524, 0.90907", \
                           "0.453129, 0.468425, 0.495599, 0.539801, 0.613058, 0.75493, 1.06352");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0459973, 0.05424, 0.0719022, 0.110517, 0.198151, 0.400384, 0.858025", \
                           "0.0460236, 0.0542653, 0.0719309, 0.110534, 0.198166, 0.400357, 0.858064", \
                           "0.0459958, 0.0542585, 0.0719283, 0.110554, 0.198157, 0.400333, 0.858145", \
                           "0.0457677, 0.0541072, 0.0718582, 0.110532, 0.198139, 0.400345, 0.858152", \
                           "0.0489056, 0.0567403, 0.0737658, 0.111577, 0.198532, 0.400399, 0.857999", \
                           "0.0616727, 0.0690739, 0.0846137, 0.119682, 0.203855, 0.402758, 0.858348", \
                           "0.0846718, 0.0937438, 0.110115, 0.141651, 0.216359, 0.407615, 0.861288");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.20645, 0.218003, 0.239958, 0.279891, 0.352624, 0.493909, 0.792607", \
                           "0.210437, 0.221988, 0.243941, 0.283887, 0.356643, 0.49795, 0.796663", \
                           "0.220746, 0.232274, 0.254197, 0.294112, 0.366857, 0.50817, 0.80689", \
                           "0.247425, 0.258911, 0.280763, 0.320546, 0.393259, 0.534614, 0.833383", \
                           "0.313273, 0.324634, 0.346268, 0.385901, 0.45857, 0.600083, 0.899003", \
                           "0.439698, 0.452025, 0.475198, 0.51692, 0.591724, 0.734277, 1.03349", \
                           "0.621558, 0.636417, 0.663706, 0.710908, 0.791858, 0.940143, 1.24355");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0535541, 0.0622825, 0.0799582, 0.115881, 0.191892, 0.361865, 0.753171", \
                           "0.0535419, 0.0623112, 0.079939, 0.115888, 0.191855, 0.361866, 0.753274", \
                           "0.053518, 0.0622713, 0.0799765, 0.115853, 0.191972, 0.361871, 0.753319", \
                           "0.0534347, 0.0621949, 0.0799264, 0.115855, 0.191823, 0.361917, 0.753328", \
                           "0.0533012, 0.0621145, 0.0799128, 0.115926, 0.191909, 0.36197, 0.753194", \
                           "0.061817, 0.070532, 0.0880298, 0.123295, 0.197067, 0.364042, 0.753616", \
                           "0.0814095, 0.090557, 0.108236, 0.142662, 0.214425, 0.377712, 0.761029");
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
                    values("0.236181, 0.245754, 0.264054, 0.298524, 0.365781, 0.506137, 0.813973", \
                           "0.240389, 0.249958, 0.268253, 0.302738, 0.369971, 0.510332, 0.818164", \
                           "0.251826, 0.261391, 0.279691, 0.314177, 0.381416, 0.521756, 0.829545", \
                           "0.281412, 0.290976, 0.309283, 0.34377, 0.411003, 0.551321, 0.859147", \
                           "0.352791, 0.362357, 0.380667, 0.415197, 0.482414, 0.622695, 0.930472", \
                           "0.48317, 0.492753, 0.511048, 0.545431, 0.612674, 0.753073, 1.06083", \
                           "0.663675, 0.673519, 0.692179, 0.726989, 0.79446, 0.934813, 1.24185");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0479591, 0.0560593, 0.0736583, 0.112319, 0.199734, 0.401007, 0.858158", \
                           "0.0479509, 0.0560496, 0.0736584, 0.112313, 0.199749, 0.401001, 0.858187", \
                           "0.0479289, 0.0560442, 0.0736418, 0.1123, 0.199746, 0.401006, 0.857889", \
                           "0.0478796, 0.0559904, 0.0736069, 0.112267, 0.199711, 0.400996, 0.858163", \
                           "0.0477751, 0.055899, 0.0735159, 0.112219, 0.199702, 0.400999, 0.857859", \
                           "0.0481073, 0.0561261, 0.0735763, 0.112145, 0.199782, 0.401179, 0.858093", \
                           "0.0503979, 0.0581828, 0.0753304, 0.113453, 0.200442, 0.400975, 0.856973");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.198337, 0.209195, 0.229854, 0.267794, 0.33813, 0.477294, 0.77523", \
                           "0.203843, 0.214693, 0.235354, 0.273274, 0.343597, 0.482763, 0.7807", \
                           "0.216797, 0.227648, 0.248299, 0.286223, 0.356512, 0.49566, 0.79361", \
                           "0.247484, 0.25834, 0.278988, 0.316895, 0.387135, 0.526232, 0.824148", \
                           "0.314382, 0.325229, 0.345871, 0.38375, 0.453953, 0.593019, 0.890928", \
                           "0.413899, 0.424675, 0.445199, 0.482826, 0.552531, 0.691347, 0.989201", \
                           "0.553748, 0.564606, 0.585292, 0.623239, 0.693508, 0.832229, 1.12899");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0511384, 0.059612, 0.0768327, 0.112095, 0.187437, 0.358134, 0.751599", \
                           "0.0511282, 0.0595916, 0.0768739, 0.112102, 0.187481, 0.358202, 0.751539", \
                           "0.0511395, 0.0596114, 0.0768231, 0.11214, 0.187485, 0.358164, 0.751806", \
                           "0.0510815, 0.0595561, 0.0767865, 0.112111, 0.187606, 0.358147, 0.751534", \
                           "0.0509536, 0.0594305, 0.0766956, 0.11201, 0.187477, 0.358171, 0.751544", \
                           "0.050536, 0.0589911, 0.0762021, 0.111339, 0.186456, 0.357678, 0.751695", \
                           "0.0512823, 0.0597519, 0.077036, 0.112218, 0.187366, 0.357221, 0.748877");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0151479, 0.0151568, 0.0151822, 0.0152458, 0.0153483, 0.0154477, 0.0155118", \
                           "0.015071, 0.0150795, 0.0151056, 0.0151688, 0.0152718, 0.0153714, 0.0154356", \
                           "0.0149486, 0.0149569, 0.0149818, 0.0150447, 0.0151483, 0.0152495, 0.0153148", \
                           "0.0147707, 0.0147778, 0.0148025, 0.0148623, 0.0149649, 0.01507, 0.0151401", \
                           "0.0146249, 0.014628, 0.0146418, 0.014686, 0.0147752, 0.014885, 0.0149703", \
                           "0.0148054, 0.0147957, 0.0147865, 0.0147935, 0.0148405, 0.0149363, 0.0150373", \
                           "0.0158908, 0.0158605, 0.0158151, 0.0157651, 0.0157444, 0.0157813, 0.0158619");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0188161, 0.0188255, 0.0188629, 0.0189796, 0.0191445, 0.019274, 0.019353", \
                           "0.0187514, 0.0187633, 0.0188037, 0.0189242, 0.0190927, 0.0192432, 0.0193103", \
                           "0.018675, 0.0186864, 0.0187268, 0.01884, 0.0190125, 0.0191639, 0.0192644", \
                           "0.0185631, 0.0185685, 0.0186092, 0.0187101, 0.0188782, 0.0190396, 0.0191398", \
                           "0.0184625, 0.0184685, 0.0184767, 0.0185653, 0.0187208, 0.0188882, 0.0190055", \
                           "0.0187328, 0.0187181, 0.0187143, 0.0187355, 0.0188505, 0.0190184, 0.0191795", \
                           "0.0200026, 0.0199542, 0.0199181, 0.019897, 0.0199211, 0.0200347, 0.0202041");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0197903, 0.0198133, 0.0198584, 0.0199153, 0.0200022, 0.0200023, 0.0199643", \
                           "0.0197163, 0.0197385, 0.0197865, 0.0198554, 0.0199249, 0.0199418, 0.0199407", \
                           "0.0195948, 0.0196187, 0.0196667, 0.0197397, 0.0198068, 0.0198269, 0.0198224", \
                           "0.0194195, 0.0194467, 0.0194965, 0.0195658, 0.0196335, 0.0196648, 0.0196569", \
                           "0.0193226, 0.0193568, 0.0194013, 0.0194596, 0.01953, 0.0195691, 0.0195718", \
                           "0.0195883, 0.0196103, 0.0196646, 0.0197208, 0.0197938, 0.0198361, 0.0198498", \
                           "0.0207949, 0.0208113, 0.0208453, 0.0209025, 0.0209663, 0.0210427, 0.0210492");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0155564, 0.0155915, 0.0156654, 0.0157796, 0.0158863, 0.015942, 0.0159606", \
                           "0.0154638, 0.0154991, 0.0155728, 0.0156872, 0.0157929, 0.0158486, 0.0158673", \
                           "0.0153012, 0.0153355, 0.0154084, 0.0155222, 0.0156288, 0.015685, 0.015704", \
                           "0.0150553, 0.0150891, 0.0151616, 0.0152739, 0.0153816, 0.0154396, 0.0154596", \
                           "0.0148781, 0.0149108, 0.0149791, 0.0150894, 0.0152006, 0.0152663, 0.0152915", \
                           "0.0150154, 0.0150451, 0.0151083, 0.0152132, 0.0153285, 0.0154056, 0.0154409", \
                           "0.0160314, 0.0160563, 0.0161087, 0.0162051, 0.0163243, 0.0164183, 0.0164666");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00824804, 0.00829289, 0.00837281, 0.00846903, 0.0085353, 0.0085629, 0.00856945", \
                           "0.00814951, 0.0081936, 0.00827292, 0.00837053, 0.0084406, 0.00846928, 0.00847527", \
                           "0.00797733, 0.00802156, 0.00809642, 0.00819304, 0.00826786, 0.00830087, 0.00830759", \
                           "0.00773012, 0.00776437, 0.00782381, 0.00790735, 0.00799025, 0.00803902, 0.00805583", \
                           "0.00750469, 0.00752235, 0.0075619, 0.00762591, 0.00770734, 0.00777816, 0.00781663", \
                           "0.00759895, 0.00759345, 0.00760631, 0.00764546, 0.00770623, 0.00778775, 0.00783821", \
                           "0.00851563, 0.00849588, 0.00847689, 0.00846506, 0.00847652, 0.00852212, 0.00857595");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0158376, 0.015881, 0.0159754, 0.0161442, 0.0162942, 0.0163775, 0.0164005", \
                           "0.0156608, 0.0157099, 0.0158039, 0.0159678, 0.0161233, 0.0162352, 0.0163001", \
                           "0.0154082, 0.0154527, 0.0155503, 0.0157094, 0.0158708, 0.0159882, 0.0160447", \
                           "0.0151546, 0.0151997, 0.0152912, 0.0154408, 0.0156066, 0.0157208, 0.0157828", \
                           "0.0150122, 0.0150524, 0.0151229, 0.015246, 0.0154067, 0.0155403, 0.0156279", \
                           "0.0151943, 0.0152119, 0.0152554, 0.0153342, 0.015472, 0.015625, 0.0157477", \
                           "0.0161318, 0.0161209, 0.0161047, 0.0161405, 0.0162318, 0.0163922, 0.0165081");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0190821, 0.0190947, 0.0191259, 0.0191637, 0.0192638, 0.0193538, 0.0194309", \
                           "0.0189394, 0.0189554, 0.0189843, 0.0190387, 0.0191234, 0.0192127, 0.0192957", \
                           "0.018788, 0.0188013, 0.0188348, 0.0188919, 0.0189741, 0.0190701, 0.01914", \
                           "0.01873, 0.0187459, 0.0187782, 0.0188362, 0.018921, 0.0190159, 0.019085", \
                           "0.0189215, 0.0189397, 0.0189779, 0.0190329, 0.0191168, 0.0192001, 0.0192708", \
                           "0.0194037, 0.019427, 0.019456, 0.0195102, 0.0195996, 0.0196794, 0.0197501", \
                           "0.0205026, 0.0204993, 0.0205483, 0.0205907, 0.0206768, 0.0207434, 0.0208305");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.01029, 0.0103205, 0.0103802, 0.010476, 0.0105904, 0.0106863, 0.0107458", \
                           "0.0102568, 0.0102873, 0.0103469, 0.0104417, 0.0105546, 0.0106496, 0.0107093", \
                           "0.0102153, 0.0102475, 0.0103081, 0.0104016, 0.0105119, 0.0106043, 0.0106631", \
                           "0.0102168, 0.01025, 0.0103118, 0.0104076, 0.0105085, 0.0105934, 0.0106487", \
                           "0.0102915, 0.0103243, 0.010385, 0.0104726, 0.0105683, 0.010644, 0.0106933", \
                           "0.0106233, 0.0106545, 0.0107139, 0.0108014, 0.0108921, 0.0109601, 0.0110009", \
                           "0.0116016, 0.0116291, 0.0116833, 0.0117708, 0.0118665, 0.0119381, 0.0119737");
                }
            }
        }
    }
}
