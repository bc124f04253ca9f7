/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 c9ead2f78b1718c4793c9cd36c01b5dc86ecc5a576ce22b83912a24a33de6937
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
        area : 14.3856;
        cell_footprint : "xor2";
        cell_leakage_power : 3.91298;
        leakage_power () {
            when : "!A&!B";
            value : 5.24101;
        }
        leakage_power () {
            when : "!A&B";
            value : 2.48;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.18746;
        }
        leakage_power () {
            when : "A&B";
            value : 4.74344;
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
            capacitance : 0.00204359;
            rise_capacitance : 0.00204359;
            fall_capacitance : 0.00204325;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00390351;
            rise_capacitance : 0.00390253;
            fall_capacitance : 0.00390351;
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
                    values("0.199528, 0.209494, 0.228451, 0.263843, 0.331976, 0.47283, 0.780713", \
                           "0.205024, 0.214991, 0.233948, 0.26934, 0.337476, 0.478332, 0.786215", \
                           "0.217578, 0.227541, 0.246492, 0.281878, 0.350026, 0.490885, 0.798772", \
                           "0.246668, 0.256638, 0.275595, 0.310975, 0.37911, 0.519987, 0.827899", \
                           "0.313135, 0.32311, 0.342053, 0.377381, 0.445468, 0.586379, 0.89437", \
                           "0.438767, 0.44954, 0.469646, 0.50629, 0.575366, 0.716526, 1.02458", \
                           "0.644797, 0.657987, 0.681874, 0.723331, 0.796865, 0.940388, 1.24908");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0469875, 0.0554409, 0.0733176, 0.112026, 0.199103, 0.399809, 0.856094", \
                           "0.0469808, 0.0554099, 0.0732932, 0.112026, 0.199106, 0.39981, 0.856094", \
                           "0.0470179, 0.0554497, 0.073333, 0.112015, 0.199098, 0.399803, 0.856091", \
                           "0.0470249, 0.0554603, 0.0733889, 0.112085, 0.199145, 0.399817, 0.856095", \
                           "0.0474784, 0.0559112, 0.0737471, 0.112348, 0.199279, 0.399854, 0.856097", \
                           "0.0529756, 0.0613351, 0.0788277, 0.116595, 0.201816, 0.40064, 0.856165", \
                           "0.0681299, 0.0768328, 0.0944038, 0.130984, 0.212538, 0.406033, 0.857762");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.255462, 0.26765, 0.290691, 0.332244, 0.407052, 0.550147, 0.849684", \
                           "0.260503, 0.272704, 0.295738, 0.337299, 0.412108, 0.555204, 0.854741", \
                           "0.272208, 0.284391, 0.307429, 0.348982, 0.423799, 0.566901, 0.866449", \
                           "0.29941, 0.311587, 0.334595, 0.37611, 0.450931, 0.594084, 0.893681", \
                           "0.35991, 0.372054, 0.394993, 0.436425, 0.511262, 0.654552, 0.954302", \
                           "0.46623, 0.478951, 0.502808, 0.545493, 0.621515, 0.765513, 1.06555", \
                           "0.608394, 0.622668, 0.649163, 0.69581, 0.777077, 0.926241, 1.22931");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0554036, 0.0645038, 0.0823531, 0.1181, 0.193274, 0.361755, 0.751006", \
                           "0.0554646, 0.0644695, 0.0823502, 0.118109, 0.193279, 0.361762, 0.751008", \
                           "0.0554528, 0.0645201, 0.0823562, 0.11811, 0.193278, 0.361761, 0.751003", \
                           "0.0554598, 0.0645483, 0.0824242, 0.118188, 0.193338, 0.36178, 0.751009", \
                           "0.0557844, 0.0648459, 0.0827252, 0.118512, 0.193568, 0.361874, 0.751024", \
                           "0.0603667, 0.0694215, 0.0874211, 0.122905, 0.196739, 0.363276, 0.75133", \
                           "0.0711865, 0.0809261, 0.0998102, 0.136184, 0.210024, 0.373788, 0.756685");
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
                    values("0.25094, 0.260671, 0.279097, 0.31338, 0.379759, 0.518976, 0.825902", \
                           "0.255932, 0.265663, 0.284094, 0.318373, 0.384755, 0.523975, 0.830902", \
                           "0.267574, 0.277303, 0.295725, 0.330006, 0.396385, 0.53561, 0.84254", \
                           "0.294989, 0.304712, 0.323133, 0.357409, 0.423801, 0.563047, 0.869988", \
                           "0.349556, 0.359285, 0.377705, 0.411993, 0.47843, 0.617745, 0.924724", \
                           "0.424683, 0.434516, 0.453099, 0.487582, 0.554216, 0.693742, 1.00079", \
                           "0.512479, 0.522532, 0.541459, 0.576387, 0.643482, 0.783235, 1.09037");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0460918, 0.0543717, 0.0719258, 0.110285, 0.197309, 0.398642, 0.855594", \
                           "0.0460692, 0.0543488, 0.0719145, 0.110271, 0.197301, 0.398647, 0.855594", \
                           "0.046079, 0.0543638, 0.071934, 0.110284, 0.197313, 0.398638, 0.855593", \
                           "0.0460966, 0.0543761, 0.071927, 0.110287, 0.197307, 0.398642, 0.855594", \
                           "0.0461763, 0.0544587, 0.0720142, 0.110342, 0.19733, 0.39864, 0.855593", \
                           "0.046827, 0.0551227, 0.0726433, 0.110839, 0.1977, 0.398814, 0.855613", \
                           "0.0483192, 0.056633, 0.0741408, 0.112093, 0.198492, 0.399107, 0.855657");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.276255, 0.287541, 0.308903, 0.347678, 0.418724, 0.55824, 0.855971", \
                           "0.281575, 0.292863, 0.314221, 0.352996, 0.424043, 0.563558, 0.86129", \
                           "0.293892, 0.30519, 0.326558, 0.365325, 0.436375, 0.575891, 0.873627", \
                           "0.323114, 0.334416, 0.355769, 0.394542, 0.465605, 0.605136, 0.90288", \
                           "0.384095, 0.395366, 0.416704, 0.45549, 0.526611, 0.666196, 0.963962", \
                           "0.482947, 0.494244, 0.515618, 0.554466, 0.625762, 0.765484, 1.0633", \
                           "0.642766, 0.654136, 0.675645, 0.714717, 0.786263, 0.926218, 1.22412");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0504329, 0.0590775, 0.0766227, 0.112065, 0.187164, 0.356689, 0.748171", \
                           "0.0504587, 0.0591082, 0.0766412, 0.112061, 0.187161, 0.356688, 0.748174", \
                           "0.0503465, 0.0591274, 0.0766176, 0.112075, 0.187152, 0.356693, 0.748177", \
                           "0.0504431, 0.0591651, 0.0766388, 0.112067, 0.18715, 0.356684, 0.748176", \
                           "0.0504815, 0.059135, 0.0766783, 0.112089, 0.187157, 0.356677, 0.74817", \
                           "0.0506421, 0.0594242, 0.0769206, 0.112312, 0.187353, 0.356755, 0.748186", \
                           "0.0515417, 0.0602051, 0.0777067, 0.113012, 0.187759, 0.356949, 0.748242");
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
                    values("0.128282, 0.13815, 0.156814, 0.191355, 0.258045, 0.397701, 0.705052", \
                           "0.133652, 0.143519, 0.162188, 0.196751, 0.263466, 0.403127, 0.71047", \
                           "0.145929, 0.155786, 0.174437, 0.209011, 0.275758, 0.415442, 0.722785", \
                           "0.17395, 0.183731, 0.202273, 0.236776, 0.303568, 0.443338, 0.750725", \
                           "0.234822, 0.244929, 0.263716, 0.298393, 0.365336, 0.505245, 0.812736", \
                           "0.329035, 0.34123, 0.362867, 0.400433, 0.469598, 0.610964, 0.918517", \
                           "0.460985, 0.477325, 0.505999, 0.552012, 0.626873, 0.769734, 1.07858");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0453011, 0.0536607, 0.0713644, 0.109739, 0.197022, 0.398555, 0.855587", \
                           "0.0453695, 0.053691, 0.0713762, 0.109729, 0.197023, 0.398556, 0.855587", \
                           "0.0454621, 0.0537431, 0.0713266, 0.109795, 0.197011, 0.398545, 0.855585", \
                           "0.0452974, 0.0536403, 0.0713258, 0.109804, 0.197005, 0.398541, 0.855585", \
                           "0.0483867, 0.0562915, 0.0733242, 0.110839, 0.197437, 0.398641, 0.855592", \
                           "0.0615912, 0.0692024, 0.0847468, 0.119563, 0.203092, 0.401204, 0.85594", \
                           "0.0842027, 0.0939027, 0.110914, 0.14248, 0.216508, 0.406515, 0.859044");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.217037, 0.229189, 0.252121, 0.293412, 0.36777, 0.510448, 0.809724", \
                           "0.22115, 0.233297, 0.256239, 0.297542, 0.371913, 0.514598, 0.813875", \
                           "0.231463, 0.243592, 0.266514, 0.307801, 0.382175, 0.524863, 0.824142", \
                           "0.257767, 0.269895, 0.292738, 0.333947, 0.408301, 0.551023, 0.850332", \
                           "0.322748, 0.334754, 0.35742, 0.398455, 0.472787, 0.615635, 0.915087", \
                           "0.451733, 0.464677, 0.488831, 0.531853, 0.60806, 0.751841, 1.05159", \
                           "0.638221, 0.653899, 0.682485, 0.731399, 0.814406, 0.964587, 1.26909");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0537353, 0.0627528, 0.0807962, 0.116998, 0.192729, 0.361593, 0.750981", \
                           "0.0536742, 0.0627623, 0.0808395, 0.117006, 0.192729, 0.361601, 0.750984", \
                           "0.0536544, 0.0627492, 0.080827, 0.116999, 0.192721, 0.361596, 0.750984", \
                           "0.0536529, 0.0626827, 0.080764, 0.117002, 0.192731, 0.361592, 0.75098", \
                           "0.0534379, 0.0625646, 0.0807959, 0.117097, 0.192799, 0.361602, 0.750977", \
                           "0.0610902, 0.0701109, 0.0880915, 0.123642, 0.197294, 0.363446, 0.751377", \
                           "0.0801471, 0.089803, 0.108062, 0.142992, 0.214909, 0.377486, 0.759454");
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
                    values("0.226663, 0.236539, 0.255301, 0.290381, 0.358205, 0.49887, 0.806681", \
                           "0.230989, 0.240862, 0.259628, 0.29471, 0.362525, 0.503188, 0.811", \
                           "0.242625, 0.252497, 0.271258, 0.306342, 0.37416, 0.514808, 0.822615", \
                           "0.272466, 0.282342, 0.301113, 0.336201, 0.40401, 0.544641, 0.852442", \
                           "0.343388, 0.353263, 0.372039, 0.40714, 0.474939, 0.615541, 0.923319", \
                           "0.467674, 0.477573, 0.496347, 0.531369, 0.599107, 0.739768, 1.04754", \
                           "0.637708, 0.647881, 0.667009, 0.702432, 0.770493, 0.911072, 1.21821");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0471851, 0.0555005, 0.0733173, 0.112074, 0.199242, 0.399889, 0.856104", \
                           "0.0471792, 0.0555052, 0.0733073, 0.112092, 0.19926, 0.399897, 0.856107", \
                           "0.0471644, 0.0554821, 0.0732987, 0.112052, 0.199234, 0.399888, 0.856105", \
                           "0.0470962, 0.0553236, 0.0732418, 0.112047, 0.199244, 0.39989, 0.856105", \
                           "0.0470914, 0.0554215, 0.0732306, 0.112031, 0.199229, 0.399891, 0.856106", \
                           "0.0474092, 0.0556256, 0.073334, 0.111968, 0.19923, 0.400005, 0.85613", \
                           "0.0495958, 0.0576372, 0.0750342, 0.11323, 0.199852, 0.399702, 0.855347");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.198475, 0.209772, 0.231152, 0.270087, 0.34159, 0.481693, 0.779934", \
                           "0.204202, 0.215497, 0.236876, 0.275802, 0.347298, 0.487402, 0.785646", \
                           "0.217314, 0.228593, 0.249964, 0.288882, 0.360354, 0.500446, 0.79869", \
                           "0.2478, 0.259107, 0.280487, 0.319374, 0.390783, 0.53083, 0.829056", \
                           "0.312959, 0.324269, 0.345626, 0.384483, 0.455821, 0.5958, 0.893991", \
                           "0.407983, 0.419196, 0.440414, 0.478991, 0.549772, 0.68939, 0.987491", \
                           "0.540313, 0.551606, 0.572973, 0.611856, 0.683179, 0.82274, 1.11958");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0501738, 0.0589242, 0.0763986, 0.111799, 0.186816, 0.356451, 0.748118", \
                           "0.0501555, 0.058916, 0.0763897, 0.111806, 0.186821, 0.356457, 0.748119", \
                           "0.050187, 0.0588443, 0.0763882, 0.11179, 0.186842, 0.356473, 0.748121", \
                           "0.0501378, 0.058868, 0.0763447, 0.111773, 0.186836, 0.35647, 0.748122", \
                           "0.050033, 0.0587219, 0.0762535, 0.111681, 0.186826, 0.356482, 0.748122", \
                           "0.0494476, 0.0581787, 0.0755827, 0.110871, 0.185808, 0.355872, 0.748024", \
                           "0.0501055, 0.0588536, 0.0763501, 0.111752, 0.186579, 0.355397, 0.745898");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0145062, 0.0145265, 0.0145708, 0.0146576, 0.0147816, 0.0148952, 0.0149664", \
                           "0.0144153, 0.0144353, 0.0144798, 0.0145668, 0.0146911, 0.0148053, 0.0148766", \
                           "0.0143003, 0.0143204, 0.0143646, 0.0144509, 0.0145757, 0.0146909, 0.0147627", \
                           "0.0141551, 0.0141743, 0.0142165, 0.0142988, 0.0144207, 0.0145383, 0.0146148", \
                           "0.0140512, 0.0140649, 0.0140965, 0.0141617, 0.0142683, 0.0143879, 0.0144786", \
                           "0.0142557, 0.0142554, 0.0142623, 0.0142907, 0.0143609, 0.014468, 0.0145724", \
                           "0.0153334, 0.0153123, 0.015282, 0.0152539, 0.015256, 0.0153116, 0.0154017");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.018243, 0.0182624, 0.0183261, 0.0184647, 0.01866, 0.0188281, 0.0189304", \
                           "0.0181922, 0.0182139, 0.0182766, 0.0184152, 0.0186084, 0.0187743, 0.0188806", \
                           "0.0181262, 0.0181473, 0.0182085, 0.0183452, 0.0185373, 0.0187061, 0.0188127", \
                           "0.018045, 0.0180645, 0.0181216, 0.0182497, 0.0184378, 0.0186103, 0.0187225", \
                           "0.0179782, 0.0179911, 0.0180336, 0.0181378, 0.0183099, 0.0184925, 0.0186247", \
                           "0.0182591, 0.0182565, 0.0182703, 0.0183312, 0.0184661, 0.018647, 0.0188055", \
                           "0.0195009, 0.0194754, 0.0194493, 0.0194513, 0.0195216, 0.0196683, 0.0198372");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0191729, 0.0191844, 0.0192102, 0.0192382, 0.019239, 0.019196, 0.0191363", \
                           "0.0191035, 0.0191182, 0.0191434, 0.0191715, 0.0191715, 0.0191263, 0.0190706", \
                           "0.018993, 0.0190074, 0.0190326, 0.01906, 0.0190599, 0.0190167, 0.0189616", \
                           "0.0188286, 0.0188433, 0.0188685, 0.0188958, 0.0188974, 0.0188571, 0.0188042", \
                           "0.0187361, 0.0187498, 0.0187728, 0.0187989, 0.0188055, 0.0187758, 0.0187277", \
                           "0.0189951, 0.0190065, 0.0190267, 0.0190517, 0.0190645, 0.0190486, 0.019011", \
                           "0.0201713, 0.0201785, 0.0201928, 0.0202143, 0.0202324, 0.0202312, 0.0202072");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0162743, 0.0162973, 0.0163424, 0.0164016, 0.0164333, 0.016425, 0.0164028", \
                           "0.0161698, 0.0161921, 0.0162368, 0.0162956, 0.0163281, 0.0163193, 0.0162972", \
                           "0.0160093, 0.0160313, 0.0160753, 0.0161343, 0.0161664, 0.0161579, 0.0161361", \
                           "0.0157604, 0.0157819, 0.0158252, 0.0158838, 0.0159176, 0.0159116, 0.0158908", \
                           "0.0155722, 0.0155926, 0.0156333, 0.015691, 0.0157309, 0.0157327, 0.0157152", \
                           "0.0157029, 0.0157203, 0.0157562, 0.0158121, 0.0158607, 0.0158753, 0.0158652", \
                           "0.0166869, 0.0166998, 0.0167291, 0.0167809, 0.0168384, 0.0168717, 0.0168759");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0072621, 0.00729734, 0.00736188, 0.00743975, 0.00749496, 0.00751852, 0.00752352", \
                           "0.00712001, 0.00715509, 0.00721867, 0.00729981, 0.00735773, 0.00738146, 0.00738581", \
                           "0.00693776, 0.0069718, 0.00703352, 0.0071146, 0.00717748, 0.00720425, 0.00720796", \
                           "0.00668832, 0.00671661, 0.00676754, 0.0068401, 0.00690986, 0.00694975, 0.00695938", \
                           "0.00647816, 0.00649306, 0.00652488, 0.00658021, 0.00664997, 0.00670794, 0.00673565", \
                           "0.00659552, 0.00659475, 0.00660177, 0.0066279, 0.00667767, 0.00673611, 0.00677903", \
                           "0.00754675, 0.00752562, 0.00749966, 0.0074812, 0.0074868, 0.00751821, 0.0075576");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0158642, 0.0158944, 0.0159787, 0.0161175, 0.0162636, 0.0163732, 0.0164186", \
                           "0.015661, 0.0156992, 0.015783, 0.0159224, 0.0160682, 0.0161673, 0.0162243", \
                           "0.0154022, 0.0154397, 0.015522, 0.0156585, 0.0158076, 0.0159091, 0.0159639", \
                           "0.0151541, 0.0151904, 0.0152688, 0.0153971, 0.0155446, 0.0156508, 0.0157083", \
                           "0.0150136, 0.0150415, 0.0151023, 0.015211, 0.0153523, 0.0154782, 0.0155576", \
                           "0.0151914, 0.0151986, 0.0152286, 0.0153017, 0.015424, 0.0155637, 0.0156734", \
                           "0.0161317, 0.0161084, 0.0160932, 0.0161118, 0.0161869, 0.0163101, 0.0164357");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0181502, 0.0181561, 0.0181855, 0.0182362, 0.018308, 0.0183976, 0.0184512", \
                           "0.0179973, 0.0180112, 0.0180408, 0.0180919, 0.0181619, 0.0182409, 0.0183054", \
                           "0.0178462, 0.0178603, 0.0178904, 0.0179408, 0.0180131, 0.0180923, 0.0181547", \
                           "0.0178008, 0.017816, 0.0178479, 0.0179006, 0.017974, 0.0180498, 0.0181108", \
                           "0.017973, 0.0179884, 0.0180212, 0.0180773, 0.0181494, 0.0182222, 0.0182802", \
                           "0.0184181, 0.0184322, 0.0184632, 0.0185164, 0.0185873, 0.018657, 0.0187148", \
                           "0.0194622, 0.019472, 0.0194963, 0.0195435, 0.0196114, 0.0196817, 0.0197393");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0102008, 0.0102247, 0.0102736, 0.0103584, 0.0104649, 0.0105572, 0.0106148", \
                           "0.0101357, 0.0101593, 0.0102076, 0.0102909, 0.0103962, 0.0104875, 0.0105456", \
                           "0.0100837, 0.010108, 0.0101579, 0.0102406, 0.0103417, 0.0104309, 0.0104885", \
                           "0.0100504, 0.0100769, 0.0101293, 0.0102107, 0.0103039, 0.0103853, 0.0104396", \
                           "0.0100953, 0.010123, 0.0101756, 0.0102531, 0.0103363, 0.0104045, 0.0104523", \
                           "0.0104164, 0.0104436, 0.0104954, 0.0105724, 0.0106519, 0.0107117, 0.0107492", \
                           "0.0113919, 0.0114159, 0.0114631, 0.0115393, 0.0116219, 0.0116817, 0.0117107");
                }
            }
        }
    }
}
