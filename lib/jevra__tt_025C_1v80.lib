/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 dbd226906c0c717a85d6ac14be8b53978e7cf497fd497857c77a1d12af68a386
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
        cell_leakage_power : 0.621373;
        leakage_power () {
            when : "!A&!B";
            value : 0.825455;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.391388;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.488326;
        }
        leakage_power () {
            when : "A&B";
            value : 0.780323;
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
            capacitance : 0.00224909;
            rise_capacitance : 0.00224909;
            fall_capacitance : 0.00224866;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00401448;
            rise_capacitance : 0.00401448;
            fall_capacitance : 0.00401344;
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
                    values("0.121824, 0.128754, 0.142152, 0.167829, 0.219033, 0.327824, 0.56737", \
                           "0.126477, 0.133412, 0.146804, 0.172479, 0.223687, 0.332484, 0.572041", \
                           "0.137172, 0.144119, 0.157526, 0.183215, 0.234424, 0.343228, 0.582787", \
                           "0.16123, 0.168215, 0.18168, 0.207374, 0.258572, 0.36741, 0.607094", \
                           "0.206874, 0.21414, 0.227966, 0.253955, 0.305228, 0.414053, 0.653763", \
                           "0.273696, 0.282117, 0.297626, 0.325446, 0.378009, 0.487262, 0.727016", \
                           "0.361402, 0.372347, 0.392114, 0.425263, 0.481842, 0.592257, 0.832022");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0330669, 0.0394318, 0.0531701, 0.0835388, 0.153038, 0.312911, 0.673387", \
                           "0.0330606, 0.0394281, 0.0531689, 0.0835383, 0.153035, 0.312913, 0.673379", \
                           "0.0331501, 0.0395105, 0.0532515, 0.0835694, 0.153053, 0.31291, 0.673384", \
                           "0.0334555, 0.0398008, 0.0535059, 0.0837509, 0.153136, 0.312925, 0.673459", \
                           "0.0357304, 0.0420023, 0.0554411, 0.0851063, 0.153723, 0.313035, 0.673409", \
                           "0.0434853, 0.0497929, 0.0628103, 0.0911337, 0.157433, 0.314539, 0.673698", \
                           "0.0591786, 0.0667914, 0.0807218, 0.107305, 0.167944, 0.318657, 0.67491");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.165189, 0.173232, 0.188323, 0.215131, 0.262555, 0.35169, 0.535747", \
                           "0.169686, 0.177731, 0.192813, 0.219628, 0.267062, 0.356208, 0.540261", \
                           "0.180816, 0.188857, 0.203929, 0.230731, 0.278174, 0.367337, 0.55141", \
                           "0.207504, 0.215507, 0.230544, 0.257327, 0.304804, 0.394053, 0.578165", \
                           "0.263879, 0.271927, 0.287003, 0.313868, 0.361515, 0.450947, 0.635195", \
                           "0.351321, 0.360036, 0.376321, 0.405, 0.454894, 0.546391, 0.731422", \
                           "0.475697, 0.485714, 0.504302, 0.536618, 0.591147, 0.687154, 0.874743");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0394689, 0.0447808, 0.0555431, 0.0772883, 0.123013, 0.224786, 0.460243", \
                           "0.0394999, 0.0448081, 0.0555895, 0.0773068, 0.123034, 0.224789, 0.460235", \
                           "0.0395359, 0.044846, 0.0556001, 0.0773467, 0.123062, 0.224795, 0.460234", \
                           "0.039695, 0.0450024, 0.0557673, 0.0774848, 0.123138, 0.224827, 0.46025", \
                           "0.0414101, 0.0465677, 0.0571721, 0.0785647, 0.123814, 0.22512, 0.46031", \
                           "0.0485075, 0.0536953, 0.0643382, 0.0855975, 0.130015, 0.229323, 0.461862", \
                           "0.0630083, 0.0681036, 0.0787661, 0.0999416, 0.143258, 0.239561, 0.467487");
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
                    values("0.163148, 0.169757, 0.182586, 0.207364, 0.257445, 0.365294, 0.604314", \
                           "0.167638, 0.174247, 0.187083, 0.211856, 0.261937, 0.369801, 0.60876", \
                           "0.178848, 0.185459, 0.198294, 0.223066, 0.273151, 0.38102, 0.620027", \
                           "0.204846, 0.211452, 0.224283, 0.249053, 0.299152, 0.407044, 0.646051", \
                           "0.249426, 0.256091, 0.268992, 0.293851, 0.344012, 0.451968, 0.691012", \
                           "0.311725, 0.318466, 0.331487, 0.356499, 0.406842, 0.514927, 0.753925", \
                           "0.400774, 0.407743, 0.421119, 0.446569, 0.497328, 0.605659, 0.84476");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0311593, 0.0375007, 0.0512711, 0.0818887, 0.152029, 0.312645, 0.673622", \
                           "0.0311614, 0.0374938, 0.0512713, 0.0818907, 0.152028, 0.312655, 0.673509", \
                           "0.0311559, 0.0374879, 0.0512684, 0.0818868, 0.152027, 0.312666, 0.67353", \
                           "0.0311651, 0.0375184, 0.0512805, 0.0819051, 0.152029, 0.312646, 0.673509", \
                           "0.0314666, 0.0378406, 0.0516212, 0.0821365, 0.152137, 0.312661, 0.6735", \
                           "0.0321569, 0.0384753, 0.0522021, 0.0826558, 0.152486, 0.312782, 0.673389", \
                           "0.0339818, 0.0402585, 0.0538332, 0.0840306, 0.153423, 0.313192, 0.673524");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.169859, 0.177279, 0.191194, 0.216127, 0.261145, 0.348003, 0.530917", \
                           "0.174354, 0.181774, 0.195683, 0.220615, 0.265626, 0.352484, 0.535402", \
                           "0.185031, 0.192449, 0.206347, 0.231277, 0.276307, 0.363169, 0.546101", \
                           "0.207706, 0.215115, 0.229, 0.25393, 0.298964, 0.385848, 0.56879", \
                           "0.241904, 0.249325, 0.263249, 0.288212, 0.33336, 0.420314, 0.603266", \
                           "0.287839, 0.295258, 0.309185, 0.334215, 0.379446, 0.46649, 0.649513", \
                           "0.348003, 0.355571, 0.369725, 0.395095, 0.440706, 0.528066, 0.711204");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0341701, 0.0395525, 0.0503885, 0.0723172, 0.118431, 0.221166, 0.458445", \
                           "0.0341787, 0.0395477, 0.0503902, 0.072312, 0.118437, 0.221158, 0.458447", \
                           "0.0341713, 0.0395489, 0.0503732, 0.0723167, 0.118415, 0.221169, 0.458481", \
                           "0.0341719, 0.0395604, 0.0503904, 0.0723212, 0.118426, 0.221146, 0.458454", \
                           "0.0343163, 0.0397148, 0.0505837, 0.0724874, 0.118501, 0.22118, 0.45853", \
                           "0.0345998, 0.0399937, 0.0508102, 0.0726886, 0.118634, 0.221202, 0.458523", \
                           "0.0359278, 0.041307, 0.0520757, 0.0737964, 0.119487, 0.221773, 0.458767");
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
                    values("0.0766135, 0.0833862, 0.0965034, 0.121592, 0.171908, 0.280003, 0.519236", \
                           "0.0812738, 0.0880444, 0.101142, 0.126235, 0.176578, 0.28469, 0.524032", \
                           "0.0920892, 0.0987939, 0.111812, 0.136845, 0.18722, 0.295398, 0.534782", \
                           "0.115621, 0.122217, 0.135108, 0.160039, 0.210449, 0.318728, 0.558073", \
                           "0.149997, 0.157202, 0.170812, 0.196461, 0.247592, 0.356072, 0.595435", \
                           "0.188532, 0.19743, 0.213364, 0.240929, 0.29268, 0.401562, 0.641601", \
                           "0.217547, 0.228811, 0.249289, 0.283266, 0.339144, 0.448274, 0.687758");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0307406, 0.0371362, 0.051001, 0.0817495, 0.151982, 0.312636, 0.673524", \
                           "0.0307518, 0.0371512, 0.0510163, 0.0817681, 0.151993, 0.312622, 0.673672", \
                           "0.0306325, 0.0370687, 0.051002, 0.0817556, 0.151976, 0.312619, 0.673702", \
                           "0.0313659, 0.0376018, 0.0512533, 0.0818739, 0.152001, 0.312629, 0.673568", \
                           "0.0364749, 0.0422975, 0.055174, 0.0848493, 0.153744, 0.313226, 0.673499", \
                           "0.0470075, 0.0530558, 0.0650027, 0.0914857, 0.156916, 0.315162, 0.674629", \
                           "0.0626342, 0.0704918, 0.0845969, 0.109987, 0.167991, 0.318017, 0.675887");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.1338, 0.141474, 0.155954, 0.181948, 0.22854, 0.317184, 0.501143", \
                           "0.137375, 0.145028, 0.159487, 0.185472, 0.232076, 0.320736, 0.504673", \
                           "0.147564, 0.155197, 0.169605, 0.195546, 0.242126, 0.330773, 0.514704", \
                           "0.174574, 0.182149, 0.196463, 0.222299, 0.268881, 0.357568, 0.541557", \
                           "0.237509, 0.245249, 0.259657, 0.285583, 0.332274, 0.421162, 0.605267", \
                           "0.337586, 0.346484, 0.362976, 0.391719, 0.441488, 0.533221, 0.718515", \
                           "0.489549, 0.50024, 0.520148, 0.554266, 0.610102, 0.706248, 0.894028");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0342291, 0.039922, 0.0512527, 0.0738959, 0.120796, 0.223773, 0.459985", \
                           "0.0342117, 0.0399039, 0.0512549, 0.0738751, 0.120771, 0.223777, 0.460021", \
                           "0.0341688, 0.039849, 0.0512008, 0.0738612, 0.120739, 0.223724, 0.460043", \
                           "0.0340568, 0.0397649, 0.0511469, 0.0738272, 0.120708, 0.223735, 0.459939", \
                           "0.0361999, 0.0417088, 0.0527265, 0.0748546, 0.121301, 0.223945, 0.459986", \
                           "0.0457624, 0.0515414, 0.062755, 0.0845014, 0.129609, 0.22992, 0.462478", \
                           "0.0609097, 0.0675189, 0.0800767, 0.102564, 0.145508, 0.240918, 0.469268");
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
                    values("0.155136, 0.161832, 0.174895, 0.200201, 0.251156, 0.359893, 0.599483", \
                           "0.15916, 0.165856, 0.17891, 0.204227, 0.255192, 0.363909, 0.603564", \
                           "0.1707, 0.1774, 0.190461, 0.215777, 0.266743, 0.375455, 0.615097", \
                           "0.200378, 0.20708, 0.220135, 0.24547, 0.296445, 0.405148, 0.644697", \
                           "0.265721, 0.272462, 0.285542, 0.31091, 0.361885, 0.470576, 0.710118", \
                           "0.365641, 0.372399, 0.385501, 0.410863, 0.46184, 0.570334, 0.809869", \
                           "0.513709, 0.520699, 0.534083, 0.55969, 0.610966, 0.719871, 0.959158");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0320857, 0.0383831, 0.0522224, 0.0830198, 0.152958, 0.312955, 0.673368", \
                           "0.0320769, 0.0383721, 0.0522166, 0.0830127, 0.152958, 0.312951, 0.673583", \
                           "0.0320699, 0.0383595, 0.0522051, 0.0829998, 0.152947, 0.312952, 0.673532", \
                           "0.0320015, 0.0383222, 0.0521727, 0.0829768, 0.152928, 0.312959, 0.6734", \
                           "0.032187, 0.0384783, 0.0522643, 0.0830182, 0.152973, 0.312964, 0.673417", \
                           "0.0327127, 0.0389174, 0.0525708, 0.083178, 0.152938, 0.312823, 0.673277", \
                           "0.0350477, 0.0409438, 0.0541454, 0.0842754, 0.153851, 0.313338, 0.672971");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.120055, 0.127377, 0.141132, 0.165967, 0.211072, 0.298108, 0.481188", \
                           "0.124878, 0.132194, 0.145944, 0.170758, 0.215864, 0.302894, 0.485974", \
                           "0.136204, 0.143515, 0.157253, 0.182043, 0.227117, 0.314133, 0.497212", \
                           "0.162036, 0.169327, 0.183028, 0.207757, 0.252748, 0.339716, 0.522779", \
                           "0.204767, 0.211911, 0.225386, 0.249786, 0.2946, 0.38153, 0.564578", \
                           "0.247978, 0.25516, 0.268729, 0.29331, 0.338084, 0.424586, 0.606732", \
                           "0.284919, 0.292181, 0.305879, 0.330689, 0.375826, 0.462811, 0.645436");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0335994, 0.0390596, 0.0500158, 0.0720829, 0.118176, 0.221047, 0.458417", \
                           "0.0335943, 0.0390676, 0.0500104, 0.0720557, 0.118213, 0.221049, 0.458418", \
                           "0.03355, 0.0390127, 0.0499738, 0.0720229, 0.11818, 0.221106, 0.458443", \
                           "0.0333251, 0.0388014, 0.0498322, 0.0719518, 0.118181, 0.221096, 0.458495", \
                           "0.0324369, 0.0379149, 0.0488744, 0.0711368, 0.117708, 0.220917, 0.458408", \
                           "0.0326602, 0.0381736, 0.0492343, 0.0714061, 0.117557, 0.21994, 0.457358", \
                           "0.0334263, 0.0389427, 0.049962, 0.0721, 0.118333, 0.220996, 0.457567");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.018574, 0.0185905, 0.0186355, 0.0187406, 0.0189061, 0.0190656, 0.0191718", \
                           "0.0184651, 0.0184815, 0.0185265, 0.0186311, 0.0187976, 0.018958, 0.0190645", \
                           "0.0182872, 0.0183032, 0.0183459, 0.018449, 0.0186149, 0.018778, 0.0188878", \
                           "0.0180768, 0.0180904, 0.0181272, 0.0182171, 0.0183705, 0.0185419, 0.0186661", \
                           "0.0181292, 0.0181287, 0.0181396, 0.0181873, 0.0183004, 0.0184635, 0.0186123", \
                           "0.0190211, 0.0189946, 0.018965, 0.0189497, 0.0189852, 0.0191053, 0.0192554", \
                           "0.0224125, 0.0223499, 0.0222612, 0.0221463, 0.0220493, 0.0220393, 0.0221351");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0234234, 0.023416, 0.023483, 0.0236204, 0.0237711, 0.0239139, 0.024012", \
                           "0.0233333, 0.0233253, 0.0233806, 0.023511, 0.0236912, 0.0238701, 0.0239592", \
                           "0.0232268, 0.0232187, 0.0232579, 0.023388, 0.0235775, 0.0237433, 0.0238355", \
                           "0.0231309, 0.0231213, 0.0231436, 0.0232425, 0.0234358, 0.0236043, 0.0237268", \
                           "0.023428, 0.0233945, 0.0233669, 0.0234177, 0.0235706, 0.0237604, 0.0239043", \
                           "0.0249374, 0.0248503, 0.024757, 0.0247047, 0.0247557, 0.0249144, 0.0250699", \
                           "0.0293345, 0.0291927, 0.0289509, 0.0287644, 0.0286293, 0.0286924, 0.0287963");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0244937, 0.0245122, 0.0245527, 0.0245916, 0.0245852, 0.0245613, 0.0245124", \
                           "0.0243522, 0.024371, 0.0244157, 0.0244668, 0.024495, 0.0244829, 0.0243914", \
                           "0.024175, 0.0241946, 0.0242339, 0.0242921, 0.0243283, 0.0243016, 0.024237", \
                           "0.0240464, 0.0240742, 0.0241141, 0.0241709, 0.0242025, 0.0241904, 0.024138", \
                           "0.0243396, 0.0243552, 0.0244007, 0.0244418, 0.0244825, 0.0244871, 0.0244525", \
                           "0.0256696, 0.0256894, 0.0257164, 0.0257635, 0.025818, 0.0258216, 0.0258231", \
                           "0.0296252, 0.0296153, 0.029662, 0.0296854, 0.0297542, 0.0297827, 0.0297407");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0191715, 0.0192053, 0.0192832, 0.0193941, 0.019476, 0.0195046, 0.0195069", \
                           "0.0190337, 0.019067, 0.0191432, 0.0192532, 0.0193352, 0.019364, 0.0193664", \
                           "0.0187773, 0.0188098, 0.0188847, 0.0189918, 0.019075, 0.0191055, 0.0191091", \
                           "0.0184718, 0.0185026, 0.0185738, 0.018681, 0.0187722, 0.0188095, 0.0188177", \
                           "0.0184577, 0.0184855, 0.018551, 0.018658, 0.0187536, 0.0188001, 0.0188138", \
                           "0.0193477, 0.019369, 0.0194281, 0.0195255, 0.0196295, 0.0196932, 0.0197195", \
                           "0.0229078, 0.022919, 0.0229575, 0.0230433, 0.0231507, 0.0232332, 0.0232744");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00998411, 0.0100414, 0.0101451, 0.0102715, 0.0103533, 0.0103833, 0.0103898", \
                           "0.00983366, 0.0098891, 0.00998925, 0.0101149, 0.0102034, 0.0102369, 0.0102429", \
                           "0.00959934, 0.00964975, 0.00973343, 0.00984785, 0.00994597, 0.00999432, 0.0100063", \
                           "0.00932453, 0.00935086, 0.00940184, 0.00949392, 0.00960062, 0.009681, 0.00971325", \
                           "0.00930751, 0.00931337, 0.0093244, 0.00937941, 0.00946869, 0.00955829, 0.00961347", \
                           "0.0101424, 0.0101157, 0.0100879, 0.0100824, 0.0101087, 0.0101761, 0.0102516", \
                           "0.0132669, 0.0132002, 0.013112, 0.013008, 0.0129493, 0.0129252, 0.0129484");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0196192, 0.0196804, 0.0198261, 0.0199922, 0.0201698, 0.0202569, 0.0203601", \
                           "0.0193002, 0.0193603, 0.0194775, 0.0196604, 0.0198573, 0.0199636, 0.0200229", \
                           "0.0189475, 0.0189899, 0.019101, 0.0192851, 0.0194744, 0.0196006, 0.0196671", \
                           "0.0187275, 0.0187682, 0.0188648, 0.0190309, 0.0192158, 0.0193645, 0.0194408", \
                           "0.0188933, 0.0189102, 0.0189615, 0.019089, 0.019278, 0.0194468, 0.0195654", \
                           "0.0199582, 0.0199256, 0.0199469, 0.0199877, 0.0201192, 0.0203047, 0.0204619", \
                           "0.02318, 0.0230739, 0.0229378, 0.0229169, 0.0229537, 0.0230942, 0.0232403");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0237545, 0.0237587, 0.0238027, 0.0238657, 0.0239466, 0.0241162, 0.0241686", \
                           "0.0235009, 0.0235145, 0.0235527, 0.023622, 0.0237484, 0.0238692, 0.0239568", \
                           "0.0233125, 0.0233265, 0.023368, 0.023444, 0.0235667, 0.023694, 0.0237886", \
                           "0.0233898, 0.0234043, 0.0234487, 0.0235342, 0.0236494, 0.0237738, 0.0238805", \
                           "0.0238717, 0.0238975, 0.023932, 0.0240172, 0.0241347, 0.024261, 0.0243624", \
                           "0.0250489, 0.0250723, 0.0251022, 0.0251747, 0.0252976, 0.0254267, 0.0255236", \
                           "0.0279447, 0.0279247, 0.0279577, 0.028005, 0.0281101, 0.0282344, 0.0283511");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0130763, 0.0131046, 0.0131649, 0.0132677, 0.0133876, 0.0134843, 0.0135434", \
                           "0.0130229, 0.0130513, 0.0131118, 0.0132124, 0.0133297, 0.0134249, 0.0134837", \
                           "0.0130056, 0.0130367, 0.0131002, 0.0131956, 0.0133042, 0.0133933, 0.0134493", \
                           "0.0130453, 0.0130765, 0.0131386, 0.0132284, 0.0133213, 0.0133953, 0.0134442", \
                           "0.0132998, 0.0133293, 0.0133906, 0.013478, 0.0135609, 0.013622, 0.0136602", \
                           "0.0142703, 0.0142967, 0.0143554, 0.014446, 0.0145294, 0.0145768, 0.0145968", \
                           "0.0170066, 0.0170288, 0.0170767, 0.0171609, 0.0172514, 0.017303, 0.0173087");
                }
            }
        }
    }
}
