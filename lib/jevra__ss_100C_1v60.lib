/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 5ae3d75461da13cc8468d34715f1fc868e5e4fa9443f713ad719df0b9aab21a6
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
            value : 5.23915;
        }
        leakage_power () {
            when : "!A&B";
            value : 2.47846;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.18594;
        }
        leakage_power () {
            when : "A&B";
            value : 4.74141;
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
            capacitance : 0.00219101;
            rise_capacitance : 0.00219101;
            fall_capacitance : 0.00219076;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0045079;
            rise_capacitance : 0.00450708;
            fall_capacitance : 0.0045079;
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
                    values("0.203499, 0.213276, 0.231995, 0.267095, 0.334871, 0.475386, 0.783106", \
                           "0.208856, 0.218634, 0.237343, 0.272442, 0.340223, 0.480739, 0.788429", \
                           "0.221288, 0.231053, 0.249778, 0.284878, 0.35267, 0.493197, 0.800897", \
                           "0.25006, 0.259856, 0.278603, 0.313722, 0.381529, 0.522084, 0.829831", \
                           "0.315539, 0.325344, 0.344097, 0.379204, 0.446989, 0.587607, 0.895471", \
                           "0.439145, 0.449706, 0.469543, 0.50591, 0.574587, 0.715414, 1.02328", \
                           "0.643408, 0.656196, 0.679588, 0.720536, 0.79359, 0.936515, 1.24484");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0513155, 0.0594664, 0.0769723, 0.115157, 0.201809, 0.402454, 0.859247", \
                           "0.0512982, 0.0594572, 0.0769503, 0.115157, 0.201816, 0.402473, 0.859226", \
                           "0.0513246, 0.0594759, 0.0770093, 0.115173, 0.201813, 0.402456, 0.859027", \
                           "0.0515213, 0.0596644, 0.0771215, 0.115281, 0.201873, 0.402465, 0.859162", \
                           "0.0521137, 0.0601946, 0.0775802, 0.115656, 0.202045, 0.402516, 0.859346", \
                           "0.0580077, 0.0659413, 0.0829099, 0.120072, 0.204594, 0.40324, 0.859054", \
                           "0.0742918, 0.0824189, 0.099184, 0.134788, 0.215663, 0.408595, 0.860141");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.261509, 0.273463, 0.296267, 0.337698, 0.4125, 0.555604, 0.855035", \
                           "0.266292, 0.278253, 0.301044, 0.342487, 0.417295, 0.56041, 0.859859", \
                           "0.277727, 0.28968, 0.31248, 0.353922, 0.428741, 0.57187, 0.87133", \
                           "0.304667, 0.316638, 0.339405, 0.380809, 0.45566, 0.598838, 0.898365", \
                           "0.364769, 0.376702, 0.399421, 0.440764, 0.515679, 0.659008, 0.958708", \
                           "0.469786, 0.482218, 0.505777, 0.548244, 0.62424, 0.768275, 1.06823", \
                           "0.610184, 0.623966, 0.649875, 0.696007, 0.776965, 0.926027, 1.22899");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0614943, 0.0702059, 0.0876991, 0.123093, 0.19796, 0.36613, 0.755564", \
                           "0.0615082, 0.0702138, 0.0877006, 0.123095, 0.19796, 0.366138, 0.755262", \
                           "0.0615289, 0.0702529, 0.0877979, 0.123106, 0.197979, 0.36626, 0.755401", \
                           "0.0616244, 0.0703321, 0.08784, 0.123323, 0.198057, 0.366278, 0.755338", \
                           "0.0621113, 0.0708063, 0.0883005, 0.123666, 0.198301, 0.366244, 0.755375", \
                           "0.067017, 0.0757564, 0.0932954, 0.128062, 0.201455, 0.367675, 0.755575", \
                           "0.0782483, 0.0875265, 0.105809, 0.141582, 0.214857, 0.378384, 0.760751");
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
                    values("0.266531, 0.276216, 0.294759, 0.329446, 0.396438, 0.536147, 0.843377", \
                           "0.271349, 0.281015, 0.299565, 0.33425, 0.401239, 0.540951, 0.84816", \
                           "0.282849, 0.292527, 0.311052, 0.345755, 0.412743, 0.552455, 0.859701", \
                           "0.310143, 0.319811, 0.33835, 0.373031, 0.440031, 0.579761, 0.887086", \
                           "0.36464, 0.374306, 0.392839, 0.427527, 0.494545, 0.634336, 0.941674", \
                           "0.440187, 0.449947, 0.468593, 0.503423, 0.570569, 0.710595, 1.01808", \
                           "0.528911, 0.538855, 0.557808, 0.593056, 0.660667, 0.800909, 1.10833");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0495817, 0.0578895, 0.0755649, 0.113978, 0.201002, 0.402346, 0.85938", \
                           "0.0495811, 0.0578815, 0.0755934, 0.113983, 0.201005, 0.402276, 0.859504", \
                           "0.0495877, 0.0578841, 0.0755586, 0.113974, 0.201009, 0.402276, 0.859402", \
                           "0.0495904, 0.0578925, 0.0755926, 0.11398, 0.201002, 0.402346, 0.859851", \
                           "0.0496465, 0.0579688, 0.0756386, 0.114061, 0.201029, 0.402321, 0.859629", \
                           "0.050365, 0.0586367, 0.0762826, 0.114569, 0.201373, 0.402462, 0.859975", \
                           "0.0518666, 0.0601595, 0.0778028, 0.115915, 0.202315, 0.402788, 0.859527");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.292242, 0.303531, 0.325079, 0.364434, 0.436382, 0.576783, 0.874987", \
                           "0.297389, 0.308683, 0.330231, 0.369557, 0.441552, 0.581928, 0.880137", \
                           "0.309635, 0.320925, 0.342476, 0.381802, 0.453775, 0.594162, 0.892362", \
                           "0.338718, 0.35001, 0.37155, 0.410886, 0.482851, 0.623275, 0.921463", \
                           "0.399659, 0.410934, 0.432451, 0.471775, 0.543817, 0.684275, 0.98253", \
                           "0.498882, 0.510163, 0.531715, 0.571011, 0.643253, 0.783818, 1.08213", \
                           "0.660119, 0.671459, 0.693112, 0.732653, 0.805013, 0.945869, 1.24423");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0551385, 0.0637649, 0.0812534, 0.116786, 0.192336, 0.362053, 0.753317", \
                           "0.0551668, 0.0637603, 0.0813147, 0.116829, 0.192258, 0.362059, 0.753327", \
                           "0.0551571, 0.0638071, 0.0812538, 0.116811, 0.192279, 0.362039, 0.753471", \
                           "0.0551685, 0.06377, 0.0812558, 0.116851, 0.19226, 0.362175, 0.75346", \
                           "0.055177, 0.0638108, 0.0812652, 0.116828, 0.192322, 0.362076, 0.753279", \
                           "0.0553958, 0.0640538, 0.0815097, 0.11703, 0.192566, 0.362085, 0.753265", \
                           "0.0562122, 0.0648349, 0.0823121, 0.117818, 0.193006, 0.362278, 0.753355");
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
                    values("0.141807, 0.1516, 0.170309, 0.205068, 0.27194, 0.411552, 0.718829", \
                           "0.146736, 0.156545, 0.175258, 0.210043, 0.276946, 0.41657, 0.723846", \
                           "0.1585, 0.168309, 0.187012, 0.221818, 0.288765, 0.428419, 0.735743", \
                           "0.185824, 0.195561, 0.214154, 0.248886, 0.315926, 0.455703, 0.763054", \
                           "0.24692, 0.25673, 0.275407, 0.310283, 0.377467, 0.517455, 0.824879", \
                           "0.343831, 0.35555, 0.376765, 0.414171, 0.483597, 0.625127, 0.932594", \
                           "0.480527, 0.49621, 0.524048, 0.569428, 0.643991, 0.786794, 1.09586");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0493667, 0.0576381, 0.0753451, 0.11387, 0.200986, 0.40231, 0.85954", \
                           "0.0493557, 0.0576525, 0.0753473, 0.113849, 0.200982, 0.402314, 0.859436", \
                           "0.049357, 0.0576633, 0.0753645, 0.113884, 0.200982, 0.402284, 0.859957", \
                           "0.0492618, 0.0575923, 0.0753843, 0.113914, 0.200977, 0.402315, 0.859806", \
                           "0.0519281, 0.0598699, 0.0770106, 0.114814, 0.201338, 0.402361, 0.859368", \
                           "0.0655958, 0.0729913, 0.0885712, 0.123695, 0.207501, 0.405121, 0.859693", \
                           "0.0903769, 0.0995166, 0.115989, 0.147297, 0.221302, 0.410992, 0.863376");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.233423, 0.245333, 0.268038, 0.309167, 0.383549, 0.526204, 0.825478", \
                           "0.236956, 0.248862, 0.271579, 0.312755, 0.387127, 0.529813, 0.829046", \
                           "0.246494, 0.258383, 0.28105, 0.322216, 0.396596, 0.539307, 0.838537", \
                           "0.272068, 0.283926, 0.306528, 0.347585, 0.421936, 0.564688, 0.863931", \
                           "0.336777, 0.348561, 0.370977, 0.411831, 0.486165, 0.629067, 0.928505", \
                           "0.468123, 0.480793, 0.504645, 0.547572, 0.623616, 0.767494, 1.06727", \
                           "0.659599, 0.674774, 0.702817, 0.751433, 0.834456, 0.985065, 1.29028");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0576382, 0.066527, 0.0843992, 0.120583, 0.196489, 0.365525, 0.755273", \
                           "0.0576459, 0.0665288, 0.0844296, 0.120615, 0.196446, 0.365691, 0.755077", \
                           "0.0576392, 0.0664818, 0.0843758, 0.120523, 0.196473, 0.365707, 0.755083", \
                           "0.0575245, 0.0664222, 0.0843438, 0.120622, 0.196503, 0.365595, 0.755324", \
                           "0.0574363, 0.0664235, 0.0844353, 0.12068, 0.196582, 0.365498, 0.755099", \
                           "0.065592, 0.0744769, 0.0923977, 0.127586, 0.20116, 0.367491, 0.755663", \
                           "0.0862084, 0.095531, 0.113533, 0.148497, 0.220625, 0.383329, 0.76445");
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
                    values("0.240847, 0.250483, 0.26895, 0.3037, 0.371272, 0.51189, 0.819777", \
                           "0.244805, 0.254431, 0.272904, 0.307657, 0.375228, 0.515832, 0.82372", \
                           "0.256144, 0.265781, 0.284221, 0.318995, 0.386548, 0.527135, 0.835044", \
                           "0.285742, 0.295371, 0.313844, 0.348598, 0.416172, 0.556676, 0.864566", \
                           "0.356844, 0.366457, 0.384956, 0.419742, 0.487301, 0.62778, 0.935669", \
                           "0.485109, 0.494731, 0.513164, 0.547739, 0.615246, 0.755747, 1.06357", \
                           "0.662091, 0.671994, 0.690789, 0.725854, 0.793566, 0.933868, 1.24054");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0501758, 0.0583178, 0.0759119, 0.114499, 0.201586, 0.402433, 0.859085", \
                           "0.0501283, 0.0582837, 0.0759015, 0.114491, 0.201582, 0.40241, 0.859082", \
                           "0.0501021, 0.0582925, 0.0758846, 0.114458, 0.201574, 0.402409, 0.859017", \
                           "0.0500528, 0.0582158, 0.0758363, 0.114447, 0.201556, 0.402406, 0.859015", \
                           "0.0500037, 0.058158, 0.075781, 0.114378, 0.201524, 0.402422, 0.859548", \
                           "0.0502549, 0.0583126, 0.0756998, 0.11411, 0.201464, 0.402546, 0.859315", \
                           "0.0526108, 0.0604815, 0.0776231, 0.115573, 0.202065, 0.401893, 0.857159");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.209807, 0.221032, 0.242446, 0.281677, 0.353794, 0.494567, 0.793112", \
                           "0.215414, 0.226637, 0.248039, 0.287263, 0.359368, 0.500164, 0.798717", \
                           "0.228434, 0.239635, 0.261028, 0.300234, 0.372326, 0.513086, 0.811627", \
                           "0.258717, 0.269924, 0.291325, 0.33049, 0.402508, 0.543226, 0.841761", \
                           "0.32417, 0.335407, 0.356794, 0.395962, 0.467871, 0.608507, 0.90704", \
                           "0.422871, 0.433953, 0.455073, 0.493718, 0.564649, 0.704761, 1.00319", \
                           "0.56065, 0.571822, 0.593155, 0.632217, 0.703953, 0.843774, 1.14014");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0549853, 0.063684, 0.0812428, 0.116916, 0.192229, 0.362002, 0.753322", \
                           "0.0549888, 0.0636558, 0.0812694, 0.11685, 0.192288, 0.362163, 0.753307", \
                           "0.0550025, 0.0637035, 0.0812307, 0.116835, 0.192317, 0.361972, 0.753667", \
                           "0.0549704, 0.0636622, 0.0811674, 0.116807, 0.192304, 0.361958, 0.753485", \
                           "0.0547914, 0.0634826, 0.0810472, 0.116749, 0.192325, 0.362029, 0.753311", \
                           "0.0540278, 0.0625944, 0.0799845, 0.115309, 0.190453, 0.361028, 0.753071", \
                           "0.0548683, 0.0635099, 0.0810371, 0.116573, 0.191547, 0.360153, 0.749179");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0149411, 0.0149515, 0.0149806, 0.0150487, 0.0151552, 0.0152565, 0.0153216", \
                           "0.0148623, 0.0148727, 0.0149016, 0.0149697, 0.0150768, 0.0151785, 0.0152433", \
                           "0.0147382, 0.0147485, 0.014777, 0.0148449, 0.0149525, 0.0150564, 0.0151212", \
                           "0.0145634, 0.0145728, 0.0145997, 0.0146649, 0.0147716, 0.0148791, 0.0149501", \
                           "0.0144179, 0.0144229, 0.0144404, 0.0144895, 0.0145833, 0.0146967, 0.0147845", \
                           "0.0146031, 0.0145949, 0.0145884, 0.0146012, 0.0146559, 0.0147561, 0.0148589", \
                           "0.0156746, 0.015647, 0.0156033, 0.0155556, 0.015534, 0.0155803, 0.0156672");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0195233, 0.0195324, 0.0195797, 0.0197015, 0.0198723, 0.0200235, 0.0201041", \
                           "0.0194653, 0.0194765, 0.019523, 0.0196414, 0.0198164, 0.0199732, 0.0200659", \
                           "0.0193856, 0.0193957, 0.0194404, 0.0195571, 0.0197314, 0.0198898, 0.0199892", \
                           "0.0192775, 0.0192842, 0.0193243, 0.0194328, 0.019605, 0.0197677, 0.0198732", \
                           "0.0191727, 0.0191711, 0.0191959, 0.0192817, 0.0194372, 0.0196143, 0.0197435", \
                           "0.01944, 0.0194262, 0.0194177, 0.019457, 0.0195768, 0.0197492, 0.019905", \
                           "0.020692, 0.0206398, 0.0205925, 0.020568, 0.0206148, 0.0207669, 0.0209177");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0206393, 0.0206636, 0.0207112, 0.0207883, 0.0208513, 0.0208789, 0.0208647", \
                           "0.020566, 0.0205924, 0.0206391, 0.0207144, 0.0207853, 0.0208108, 0.0207986", \
                           "0.0204494, 0.0204744, 0.0205224, 0.0205978, 0.0206691, 0.0206943, 0.0206848", \
                           "0.0202727, 0.020299, 0.020346, 0.020422, 0.0204931, 0.0205231, 0.0205144", \
                           "0.0201602, 0.0201893, 0.0202323, 0.0203021, 0.0203776, 0.0204157, 0.0204146", \
                           "0.0204098, 0.0204222, 0.0204639, 0.0205435, 0.0206209, 0.0206691, 0.0206739", \
                           "0.0215685, 0.021585, 0.0216205, 0.0216865, 0.0217547, 0.0218292, 0.0218572");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0174495, 0.0174854, 0.0175633, 0.0176815, 0.0177928, 0.0178517, 0.0178708", \
                           "0.0173587, 0.0173949, 0.0174705, 0.0175893, 0.0177014, 0.0177603, 0.0177794", \
                           "0.0171964, 0.0172321, 0.0173071, 0.0174257, 0.0175376, 0.0175968, 0.0176166", \
                           "0.0169467, 0.0169815, 0.0170554, 0.0171731, 0.0172865, 0.0173481, 0.0173691", \
                           "0.0167322, 0.0167659, 0.0168369, 0.0169521, 0.0170701, 0.0171398, 0.0171656", \
                           "0.01685, 0.0168809, 0.016947, 0.0170566, 0.0171793, 0.0172729, 0.017308", \
                           "0.0178382, 0.0178628, 0.0179071, 0.018008, 0.0181335, 0.0182333, 0.0182847");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00835291, 0.0083923, 0.00846261, 0.00854675, 0.00859693, 0.00860555, 0.0085976", \
                           "0.00822451, 0.00826293, 0.00833436, 0.00842185, 0.00847642, 0.0084857, 0.00847487", \
                           "0.00801059, 0.00804811, 0.00811531, 0.00820439, 0.00826699, 0.00828121, 0.00827034", \
                           "0.00770752, 0.00773761, 0.00779338, 0.00787258, 0.00794558, 0.00797907, 0.00797702", \
                           "0.00740655, 0.00742648, 0.00746827, 0.00752794, 0.00760518, 0.00767065, 0.00769821", \
                           "0.00744632, 0.00744764, 0.00745909, 0.00749364, 0.00756165, 0.00763249, 0.00767656", \
                           "0.00833736, 0.00832002, 0.00829458, 0.00827904, 0.00829789, 0.00833734, 0.00838991");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0170243, 0.017072, 0.0171762, 0.0173209, 0.0174961, 0.0175824, 0.0176613", \
                           "0.0168088, 0.0168515, 0.0169511, 0.0171164, 0.0172797, 0.0173716, 0.0174297", \
                           "0.0165134, 0.016555, 0.0166476, 0.0168084, 0.0169759, 0.0170864, 0.0171282", \
                           "0.0162063, 0.0162514, 0.0163414, 0.0164894, 0.0166531, 0.0167711, 0.0168219", \
                           "0.0160317, 0.0160557, 0.0161259, 0.0162533, 0.0164096, 0.016547, 0.0166273", \
                           "0.0161635, 0.016168, 0.016206, 0.0162913, 0.0164354, 0.0165937, 0.0167123", \
                           "0.0170807, 0.0170846, 0.0170424, 0.017088, 0.0171691, 0.0173053, 0.0174568");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0191534, 0.0191674, 0.0192028, 0.0192504, 0.0193404, 0.019467, 0.0195565", \
                           "0.0189989, 0.0190139, 0.0190487, 0.0191011, 0.0191955, 0.0193059, 0.0194046", \
                           "0.0188526, 0.0188702, 0.0189019, 0.0189615, 0.0190494, 0.0191629, 0.0192632", \
                           "0.0188255, 0.018843, 0.0188782, 0.0189418, 0.0190267, 0.0191387, 0.0192333", \
                           "0.0190328, 0.0190567, 0.0190862, 0.0191603, 0.0192357, 0.0193355, 0.0194247", \
                           "0.0195189, 0.0195265, 0.0195686, 0.0196457, 0.0197212, 0.0198113, 0.0198794", \
                           "0.0205969, 0.0206014, 0.020636, 0.0206927, 0.0207774, 0.0208724, 0.0209375");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0109655, 0.0109941, 0.011052, 0.0111533, 0.0112846, 0.0114034, 0.01148", \
                           "0.0109406, 0.0109709, 0.0110277, 0.0111262, 0.0112567, 0.0113753, 0.0114527", \
                           "0.0109091, 0.0109384, 0.0109968, 0.011094, 0.0112192, 0.0113341, 0.0114118", \
                           "0.0108977, 0.0109289, 0.0109902, 0.0110863, 0.0112015, 0.0113075, 0.0113828", \
                           "0.0109577, 0.0109871, 0.0110473, 0.0111397, 0.0112415, 0.0113312, 0.011399", \
                           "0.0112712, 0.0113029, 0.0113624, 0.0114506, 0.0115467, 0.0116232, 0.0116794", \
                           "0.0122471, 0.012273, 0.0123278, 0.012414, 0.0125123, 0.0125876, 0.0126309");
                }
            }
        }
    }
}
