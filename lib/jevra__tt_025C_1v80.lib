/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 5ae3d75461da13cc8468d34715f1fc868e5e4fa9443f713ad719df0b9aab21a6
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
        cell_leakage_power : 0.621359;
        leakage_power () {
            when : "!A&!B";
            value : 0.825426;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.391392;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.488288;
        }
        leakage_power () {
            when : "A&B";
            value : 0.780329;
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
            capacitance : 0.00222367;
            rise_capacitance : 0.00222367;
            fall_capacitance : 0.0022233;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00458281;
            rise_capacitance : 0.00458281;
            fall_capacitance : 0.00458211;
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
                    values("0.124425, 0.13134, 0.144751, 0.170532, 0.221839, 0.330633, 0.570193", \
                           "0.129088, 0.135994, 0.14941, 0.175184, 0.226496, 0.335292, 0.574826", \
                           "0.139824, 0.146731, 0.160151, 0.185932, 0.23725, 0.346061, 0.585662", \
                           "0.164104, 0.171036, 0.184488, 0.210259, 0.261567, 0.370411, 0.610031", \
                           "0.21028, 0.21749, 0.231283, 0.257336, 0.308716, 0.417553, 0.657274", \
                           "0.277796, 0.286119, 0.301581, 0.32952, 0.382264, 0.491569, 0.731287", \
                           "0.366132, 0.376931, 0.396643, 0.429954, 0.486919, 0.597471, 0.837184");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0343193, 0.0406808, 0.0544418, 0.0847886, 0.154113, 0.313772, 0.674241", \
                           "0.0343177, 0.040685, 0.0544408, 0.084797, 0.154114, 0.313811, 0.674087", \
                           "0.0343772, 0.0407427, 0.0545061, 0.0848305, 0.154127, 0.313815, 0.674477", \
                           "0.0346324, 0.0409809, 0.0547043, 0.0849883, 0.154202, 0.313811, 0.674084", \
                           "0.0368745, 0.043173, 0.0566218, 0.0863425, 0.154798, 0.313916, 0.674271", \
                           "0.044601, 0.0509819, 0.0641004, 0.0925332, 0.158704, 0.315418, 0.674431", \
                           "0.0604784, 0.0681582, 0.0822814, 0.109152, 0.16976, 0.319826, 0.675701");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.167276, 0.175552, 0.191094, 0.218658, 0.267127, 0.357388, 0.542031", \
                           "0.171808, 0.180082, 0.195623, 0.223192, 0.271678, 0.361934, 0.546588", \
                           "0.182924, 0.191191, 0.206726, 0.234283, 0.282784, 0.373059, 0.557727", \
                           "0.209432, 0.217684, 0.23318, 0.26072, 0.309256, 0.399623, 0.584346", \
                           "0.265628, 0.273924, 0.289491, 0.317162, 0.365892, 0.456472, 0.641338", \
                           "0.352761, 0.361767, 0.378603, 0.408166, 0.459196, 0.551928, 0.73766", \
                           "0.476353, 0.486716, 0.505941, 0.539278, 0.59515, 0.69257, 0.881165");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0421243, 0.0475038, 0.0583572, 0.0802114, 0.126066, 0.227565, 0.462029", \
                           "0.0421453, 0.0475096, 0.0583676, 0.0802242, 0.126039, 0.227585, 0.462224", \
                           "0.0421801, 0.0475457, 0.058399, 0.0802716, 0.126066, 0.22759, 0.462208", \
                           "0.0423951, 0.0477419, 0.0586053, 0.0804552, 0.126191, 0.227617, 0.462046", \
                           "0.0443886, 0.0495382, 0.0601359, 0.0816353, 0.126956, 0.228044, 0.46216", \
                           "0.0523398, 0.0573475, 0.067852, 0.0890438, 0.133389, 0.232343, 0.46369", \
                           "0.0688444, 0.073295, 0.0833757, 0.104235, 0.147267, 0.24315, 0.469952");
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
                    values("0.173549, 0.180265, 0.193339, 0.218498, 0.26887, 0.376772, 0.61574", \
                           "0.178063, 0.184795, 0.197864, 0.223015, 0.273393, 0.381299, 0.62027", \
                           "0.189282, 0.196002, 0.209071, 0.234229, 0.284608, 0.392512, 0.631447", \
                           "0.215415, 0.222149, 0.235217, 0.260361, 0.310745, 0.418694, 0.657649", \
                           "0.261004, 0.267762, 0.280895, 0.306108, 0.356557, 0.464556, 0.703607", \
                           "0.324886, 0.331713, 0.344958, 0.37035, 0.420988, 0.529114, 0.768046", \
                           "0.416354, 0.423439, 0.437057, 0.462889, 0.513974, 0.622389, 0.861402");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0332102, 0.0395992, 0.0534035, 0.0839191, 0.153619, 0.313819, 0.67467", \
                           "0.0332105, 0.0396039, 0.0534023, 0.0839379, 0.153619, 0.313813, 0.674672", \
                           "0.0332238, 0.0396051, 0.0534119, 0.0839194, 0.153628, 0.313814, 0.674567", \
                           "0.0332272, 0.0396094, 0.0534097, 0.0839529, 0.153616, 0.313779, 0.674452", \
                           "0.033561, 0.0399385, 0.0536959, 0.0841504, 0.153718, 0.313779, 0.674485", \
                           "0.0342064, 0.0405868, 0.054332, 0.0847103, 0.154062, 0.313728, 0.674347", \
                           "0.0360689, 0.0424163, 0.0560433, 0.0861528, 0.155097, 0.314272, 0.674572");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.182854, 0.190492, 0.204877, 0.230662, 0.276942, 0.365073, 0.548567", \
                           "0.187381, 0.195012, 0.209395, 0.235179, 0.281464, 0.369593, 0.553084", \
                           "0.19806, 0.205683, 0.220064, 0.245859, 0.292146, 0.380277, 0.563773", \
                           "0.220879, 0.2285, 0.242865, 0.268661, 0.314967, 0.403126, 0.586632", \
                           "0.255902, 0.263547, 0.277941, 0.303782, 0.350148, 0.438378, 0.621899", \
                           "0.303196, 0.310834, 0.325223, 0.351106, 0.39756, 0.485887, 0.669454", \
                           "0.365714, 0.373474, 0.38807, 0.414264, 0.461112, 0.549762, 0.73347");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0364715, 0.0420054, 0.0531529, 0.0754897, 0.121869, 0.224216, 0.460325", \
                           "0.0364541, 0.0420029, 0.0531526, 0.0754932, 0.121843, 0.224219, 0.460298", \
                           "0.0364557, 0.0420073, 0.0531667, 0.0754452, 0.121788, 0.224229, 0.460323", \
                           "0.036455, 0.0420149, 0.0531847, 0.0754673, 0.121797, 0.224204, 0.460273", \
                           "0.0366077, 0.0422109, 0.053366, 0.0756089, 0.121897, 0.224287, 0.460346", \
                           "0.0368578, 0.0424131, 0.0535717, 0.0757885, 0.12204, 0.224131, 0.460382", \
                           "0.0380771, 0.0436729, 0.0547671, 0.0768412, 0.122835, 0.224816, 0.460456");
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
                    values("0.0861896, 0.0930231, 0.106281, 0.131619, 0.182088, 0.290113, 0.529244", \
                           "0.0906501, 0.0974769, 0.110731, 0.136091, 0.1866, 0.294649, 0.533792", \
                           "0.10114, 0.107949, 0.121146, 0.146477, 0.197042, 0.305144, 0.544285", \
                           "0.12484, 0.131564, 0.144648, 0.169907, 0.220526, 0.328808, 0.56806", \
                           "0.161497, 0.168783, 0.182647, 0.208786, 0.260327, 0.368826, 0.60812", \
                           "0.203461, 0.212526, 0.228793, 0.256871, 0.309198, 0.418387, 0.65853", \
                           "0.237402, 0.248965, 0.270023, 0.304873, 0.361709, 0.471173, 0.710684");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0329368, 0.0393335, 0.0531577, 0.0837459, 0.153539, 0.313748, 0.674531", \
                           "0.0329439, 0.0393406, 0.0531723, 0.0837449, 0.15354, 0.313725, 0.674468", \
                           "0.0328828, 0.0393179, 0.0531603, 0.0837491, 0.15353, 0.313766, 0.674598", \
                           "0.0332898, 0.039635, 0.0534147, 0.0838949, 0.153568, 0.313723, 0.67465", \
                           "0.0387821, 0.044647, 0.057606, 0.087258, 0.155584, 0.314328, 0.674379", \
                           "0.0502138, 0.0562363, 0.0681317, 0.0944245, 0.159292, 0.316937, 0.675678", \
                           "0.0668721, 0.0748799, 0.0891771, 0.114486, 0.17157, 0.320055, 0.67714");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.151464, 0.159396, 0.174414, 0.201337, 0.249199, 0.339068, 0.523526", \
                           "0.15446, 0.162376, 0.177387, 0.204318, 0.252196, 0.342037, 0.526539", \
                           "0.163836, 0.171734, 0.186684, 0.213562, 0.261433, 0.351288, 0.535808", \
                           "0.189944, 0.197795, 0.212659, 0.239448, 0.287271, 0.37717, 0.561716", \
                           "0.2536, 0.261436, 0.276277, 0.303046, 0.350967, 0.441054, 0.625739", \
                           "0.35784, 0.366961, 0.383943, 0.413655, 0.464905, 0.558271, 0.744198", \
                           "0.515577, 0.526563, 0.547049, 0.582355, 0.640066, 0.738375, 0.927782");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0370116, 0.0428199, 0.0543831, 0.0772545, 0.124212, 0.226797, 0.462009", \
                           "0.0369864, 0.0427985, 0.0543671, 0.0772511, 0.124164, 0.226655, 0.461748", \
                           "0.036973, 0.042765, 0.0543241, 0.0771981, 0.124127, 0.226679, 0.461855", \
                           "0.0368427, 0.0426716, 0.0542941, 0.0771781, 0.124163, 0.226667, 0.461838", \
                           "0.0383542, 0.0439989, 0.0552769, 0.0779253, 0.124628, 0.226891, 0.46187", \
                           "0.0485659, 0.0544912, 0.0660042, 0.0882796, 0.133634, 0.233382, 0.464343", \
                           "0.0647902, 0.0715827, 0.0844805, 0.107599, 0.150917, 0.245904, 0.472968");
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
                    values("0.157982, 0.164692, 0.177793, 0.203215, 0.254272, 0.363066, 0.602747", \
                           "0.161884, 0.168589, 0.181692, 0.20711, 0.258172, 0.366973, 0.606629", \
                           "0.173464, 0.18018, 0.193286, 0.21871, 0.269749, 0.378547, 0.618202", \
                           "0.203214, 0.209928, 0.223036, 0.248475, 0.299538, 0.408288, 0.647925", \
                           "0.267799, 0.274541, 0.287691, 0.313178, 0.36427, 0.472993, 0.712609", \
                           "0.36627, 0.373037, 0.386191, 0.411611, 0.462625, 0.570968, 0.810472", \
                           "0.512531, 0.519534, 0.53298, 0.558679, 0.610013, 0.718822, 0.95788");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0335221, 0.0398368, 0.0536456, 0.0842892, 0.153999, 0.313809, 0.674134", \
                           "0.0335072, 0.0398309, 0.0536224, 0.0842889, 0.153988, 0.313797, 0.674148", \
                           "0.0334858, 0.0398147, 0.0536045, 0.0842693, 0.15398, 0.31381, 0.674116", \
                           "0.0334491, 0.0397816, 0.0535756, 0.084249, 0.153971, 0.31382, 0.674152", \
                           "0.0336634, 0.0399421, 0.0537048, 0.084334, 0.154016, 0.313851, 0.674313", \
                           "0.0341617, 0.0403671, 0.0539846, 0.0844231, 0.153807, 0.313304, 0.67401", \
                           "0.0364876, 0.042457, 0.0556462, 0.0856261, 0.154808, 0.313885, 0.673446");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.126839, 0.134402, 0.148674, 0.174462, 0.220896, 0.309305, 0.493016", \
                           "0.131731, 0.139289, 0.153553, 0.179334, 0.225766, 0.314176, 0.497893", \
                           "0.142916, 0.150467, 0.164729, 0.190469, 0.236895, 0.325264, 0.508976", \
                           "0.167904, 0.175457, 0.189686, 0.215352, 0.261668, 0.350002, 0.533705", \
                           "0.210446, 0.217778, 0.231657, 0.256798, 0.302797, 0.390977, 0.574634", \
                           "0.253385, 0.260784, 0.274814, 0.300213, 0.346106, 0.433514, 0.615627", \
                           "0.288894, 0.296369, 0.310541, 0.336201, 0.382499, 0.470609, 0.653497");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0361782, 0.0417899, 0.0530358, 0.0753427, 0.121667, 0.224104, 0.460293", \
                           "0.0361574, 0.0417876, 0.053066, 0.0753492, 0.12168, 0.224093, 0.460279", \
                           "0.0361245, 0.0417576, 0.0529969, 0.0753301, 0.121657, 0.224099, 0.460529", \
                           "0.0358967, 0.0415264, 0.052807, 0.0752247, 0.121703, 0.224118, 0.460278", \
                           "0.0346315, 0.0402298, 0.0513944, 0.0739908, 0.12094, 0.223817, 0.460277", \
                           "0.0350671, 0.0407391, 0.0520016, 0.0744238, 0.120503, 0.222078, 0.458259", \
                           "0.0357927, 0.0414585, 0.0527692, 0.0752039, 0.121549, 0.223651, 0.458578");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.018334, 0.0183529, 0.0184022, 0.018512, 0.0186804, 0.018841, 0.0189478", \
                           "0.0182224, 0.0182408, 0.0182898, 0.0183996, 0.0185686, 0.0187302, 0.0188369", \
                           "0.0180461, 0.0180648, 0.0181126, 0.0182198, 0.0183885, 0.0185537, 0.0186635", \
                           "0.0178387, 0.0178546, 0.017897, 0.0179898, 0.0181478, 0.0183208, 0.0184471", \
                           "0.017898, 0.0178984, 0.0179149, 0.0179656, 0.0180837, 0.0182511, 0.0184029", \
                           "0.0187745, 0.0187512, 0.0187224, 0.01871, 0.0187527, 0.0188744, 0.0190278", \
                           "0.0221112, 0.0220541, 0.0219672, 0.021855, 0.0217683, 0.0217817, 0.0218882");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0243164, 0.0243164, 0.0243773, 0.02452, 0.0247168, 0.0248818, 0.0249412", \
                           "0.0242108, 0.0242137, 0.0242651, 0.0244056, 0.0246084, 0.0247767, 0.0248571", \
                           "0.0240926, 0.0240899, 0.024139, 0.0242797, 0.0244817, 0.0246513, 0.024752", \
                           "0.023989, 0.0239804, 0.0240159, 0.0241339, 0.0243326, 0.024518, 0.0246375", \
                           "0.0242673, 0.0242378, 0.0242269, 0.0242911, 0.0244538, 0.0246558, 0.0248049", \
                           "0.0257492, 0.0256629, 0.025583, 0.0255434, 0.0256151, 0.0257896, 0.0259542", \
                           "0.0300708, 0.029912, 0.0297252, 0.0295588, 0.0294314, 0.0294906, 0.0296131");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0255693, 0.0255903, 0.0256313, 0.0256841, 0.0256963, 0.0256531, 0.0255741", \
                           "0.0254283, 0.0254469, 0.0254883, 0.0255438, 0.0255686, 0.025534, 0.0254552", \
                           "0.0252478, 0.0252689, 0.0253106, 0.0253687, 0.0253963, 0.0253649, 0.0252978", \
                           "0.0251107, 0.0251318, 0.0251719, 0.0252301, 0.025262, 0.0252356, 0.0251873", \
                           "0.0253723, 0.0253892, 0.0254336, 0.0254802, 0.0255233, 0.0255142, 0.0254741", \
                           "0.0266713, 0.0266785, 0.0267167, 0.0267585, 0.0268174, 0.026827, 0.026792", \
                           "0.0305418, 0.0305744, 0.0305724, 0.0306155, 0.0306645, 0.0306703, 0.030705");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0215965, 0.0216312, 0.0217081, 0.0218188, 0.0219024, 0.0219297, 0.0219295", \
                           "0.0214547, 0.0214889, 0.0215656, 0.0216762, 0.0217598, 0.0217872, 0.0217871", \
                           "0.0211898, 0.021222, 0.0212963, 0.0214067, 0.0214911, 0.0215201, 0.0215214", \
                           "0.0208613, 0.0208928, 0.0209651, 0.0210743, 0.0211651, 0.0212015, 0.0212065", \
                           "0.020801, 0.0208298, 0.0208969, 0.0210045, 0.0211037, 0.0211523, 0.0211642", \
                           "0.0216268, 0.0216491, 0.0217092, 0.0218106, 0.0219194, 0.0219849, 0.0220085", \
                           "0.0250831, 0.0250962, 0.0251397, 0.0252281, 0.0253413, 0.0254286, 0.0254701");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0101004, 0.010147, 0.0102324, 0.0103338, 0.0103873, 0.0103869, 0.0103708", \
                           "0.00990937, 0.00995522, 0.0100405, 0.010145, 0.010207, 0.0102091, 0.0101908", \
                           "0.0096188, 0.0096582, 0.00973369, 0.00983253, 0.00990826, 0.00992588, 0.00991126", \
                           "0.00926635, 0.00928915, 0.00933899, 0.00941916, 0.00951579, 0.00956799, 0.00957762", \
                           "0.00918128, 0.00919102, 0.00920085, 0.00923903, 0.00931709, 0.00939525, 0.00943989", \
                           "0.00997681, 0.00994665, 0.00991295, 0.00990815, 0.00993071, 0.00998704, 0.0100543", \
                           "0.0130702, 0.013008, 0.0129214, 0.0128366, 0.012741, 0.0127168, 0.0127384");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.021091, 0.0211251, 0.021259, 0.0214251, 0.0216337, 0.0217591, 0.0217179", \
                           "0.020691, 0.0207437, 0.0208574, 0.0210313, 0.0212233, 0.021337, 0.0213517", \
                           "0.0202709, 0.0203149, 0.0204242, 0.0205974, 0.0207943, 0.0209138, 0.0209768", \
                           "0.0199927, 0.0200338, 0.0201273, 0.0202884, 0.0204747, 0.0206104, 0.0206837", \
                           "0.0200915, 0.0201119, 0.0201643, 0.0202859, 0.0204667, 0.0206409, 0.0207502", \
                           "0.0211395, 0.0211197, 0.0211041, 0.0211653, 0.0212935, 0.0214683, 0.0216124", \
                           "0.0243786, 0.0242532, 0.0241231, 0.0240937, 0.0241613, 0.0242487, 0.0244002");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0237791, 0.0237867, 0.0238214, 0.0239028, 0.0240125, 0.0241484, 0.0242744", \
                           "0.0235164, 0.0235342, 0.0235746, 0.0236459, 0.0237651, 0.0239216, 0.0240459", \
                           "0.0233678, 0.0233826, 0.0234252, 0.0235045, 0.0236283, 0.0237774, 0.0239313", \
                           "0.0234914, 0.0235075, 0.0235537, 0.0236393, 0.0237664, 0.0239103, 0.0240437", \
                           "0.0239945, 0.0240143, 0.0240622, 0.0241506, 0.0242724, 0.024409, 0.0245369", \
                           "0.0251953, 0.0252165, 0.0252532, 0.0253506, 0.0254498, 0.0255789, 0.0256818", \
                           "0.0280763, 0.0280784, 0.0281012, 0.0281627, 0.0282911, 0.028423, 0.0285375");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0139434, 0.0139672, 0.0140243, 0.0141353, 0.0142789, 0.0144022, 0.0144797", \
                           "0.0139004, 0.0139244, 0.0139815, 0.0140893, 0.0142292, 0.0143515, 0.0144298", \
                           "0.0138707, 0.0138964, 0.013956, 0.0140581, 0.0141868, 0.014303, 0.0143802", \
                           "0.0138706, 0.0139013, 0.0139638, 0.0140585, 0.0141654, 0.0142627, 0.0143331", \
                           "0.014108, 0.0141373, 0.014197, 0.0142864, 0.0143799, 0.0144563, 0.0145148", \
                           "0.0150657, 0.0150946, 0.0151508, 0.01524, 0.0153289, 0.0153848, 0.0154197", \
                           "0.0178004, 0.0178189, 0.0178679, 0.0179534, 0.0180456, 0.0181017, 0.0181148");
                }
            }
        }
    }
}
