/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 df942bbef65a4fa3cf0a4853ce88d98638ae4995b4eb4375e12612074b806d33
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
            capacitance : 0.00206968;
            rise_capacitance : 0.00206968;
            fall_capacitance : 0.00206936;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00391205;
            rise_capacitance : 0.00391106;
            fall_capacitance : 0.00391205;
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
                    values("0.199565, 0.209531, 0.228489, 0.26388, 0.332014, 0.472868, 0.780751", \
                           "0.205061, 0.215027, 0.233985, 0.269377, 0.337513, 0.47837, 0.786252", \
                           "0.217613, 0.227576, 0.246528, 0.281914, 0.350063, 0.490922, 0.798809", \
                           "0.246701, 0.256672, 0.27563, 0.311009, 0.379145, 0.520022, 0.827934", \
                           "0.313168, 0.323143, 0.342086, 0.377415, 0.445502, 0.586413, 0.894404", \
                           "0.438808, 0.449581, 0.469687, 0.506332, 0.575408, 0.716568, 1.02462", \
                           "0.644848, 0.658037, 0.681925, 0.723382, 0.796917, 0.940442, 1.24913");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0469908, 0.0554436, 0.07332, 0.112027, 0.199103, 0.399809, 0.856094", \
                           "0.0469809, 0.0554133, 0.0732962, 0.112027, 0.199107, 0.39981, 0.856094", \
                           "0.0470167, 0.0554485, 0.0733326, 0.112017, 0.1991, 0.399803, 0.856091", \
                           "0.0470222, 0.0554574, 0.0733896, 0.112085, 0.199146, 0.399818, 0.856095", \
                           "0.0474808, 0.0559131, 0.0737489, 0.112348, 0.199279, 0.399854, 0.856097", \
                           "0.0529777, 0.0613341, 0.0788258, 0.116596, 0.201817, 0.40064, 0.856165", \
                           "0.0681307, 0.0768337, 0.0944039, 0.130986, 0.212539, 0.406036, 0.857764");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.255513, 0.267701, 0.290743, 0.332295, 0.407104, 0.550199, 0.849736", \
                           "0.260551, 0.272752, 0.295787, 0.337348, 0.412158, 0.555254, 0.854792", \
                           "0.272254, 0.284437, 0.307475, 0.349029, 0.423846, 0.566949, 0.866497", \
                           "0.299455, 0.311632, 0.334641, 0.376155, 0.450977, 0.594131, 0.893728", \
                           "0.359956, 0.372101, 0.39504, 0.436472, 0.511309, 0.654601, 0.954351", \
                           "0.466283, 0.479006, 0.502863, 0.545548, 0.62157, 0.765569, 1.06561", \
                           "0.608458, 0.622733, 0.649228, 0.695876, 0.777144, 0.92631, 1.22938");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.055406, 0.0645054, 0.0823534, 0.1181, 0.193274, 0.361755, 0.751006", \
                           "0.055462, 0.0644729, 0.0823517, 0.118108, 0.19328, 0.361763, 0.751008", \
                           "0.0554571, 0.0645204, 0.0823557, 0.11811, 0.193279, 0.361762, 0.751004", \
                           "0.0554567, 0.0645503, 0.0824249, 0.118189, 0.193339, 0.36178, 0.751009", \
                           "0.0557875, 0.0648453, 0.0827243, 0.118512, 0.193568, 0.361875, 0.751024", \
                           "0.0603671, 0.0694221, 0.0874218, 0.122906, 0.196742, 0.363277, 0.75133", \
                           "0.0711881, 0.0809288, 0.0998133, 0.136187, 0.210027, 0.373793, 0.75669");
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
                    values("0.250985, 0.260716, 0.279141, 0.313425, 0.379804, 0.519021, 0.825947", \
                           "0.255975, 0.265706, 0.284137, 0.318417, 0.384798, 0.524018, 0.830946", \
                           "0.267615, 0.277345, 0.295767, 0.330048, 0.396427, 0.535651, 0.842582", \
                           "0.29503, 0.304752, 0.323173, 0.35745, 0.423841, 0.563088, 0.870029", \
                           "0.349603, 0.359333, 0.377752, 0.412041, 0.478478, 0.617793, 0.924772", \
                           "0.424742, 0.434575, 0.453158, 0.487641, 0.554276, 0.693801, 1.00084", \
                           "0.512553, 0.522607, 0.541533, 0.576462, 0.643557, 0.78331, 1.09044");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0460918, 0.0543717, 0.071927, 0.110285, 0.19731, 0.398642, 0.855594", \
                           "0.0460716, 0.054351, 0.0719121, 0.110272, 0.197301, 0.398647, 0.855594", \
                           "0.0460773, 0.0543626, 0.0719342, 0.110284, 0.197313, 0.398638, 0.855593", \
                           "0.0460968, 0.0543764, 0.0719283, 0.110288, 0.197308, 0.398642, 0.855594", \
                           "0.0461751, 0.054458, 0.072015, 0.110342, 0.19733, 0.398639, 0.855593", \
                           "0.0468317, 0.0551267, 0.0726406, 0.11084, 0.197701, 0.398815, 0.855613", \
                           "0.0483195, 0.0566304, 0.0741429, 0.112091, 0.198491, 0.399107, 0.855657");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.276296, 0.287582, 0.308945, 0.34772, 0.418766, 0.558282, 0.856013", \
                           "0.281616, 0.292903, 0.314262, 0.353037, 0.424084, 0.563598, 0.86133", \
                           "0.29393, 0.305228, 0.326596, 0.365363, 0.436413, 0.575929, 0.873665", \
                           "0.32315, 0.334453, 0.355805, 0.394578, 0.465641, 0.605172, 0.902917", \
                           "0.384137, 0.395406, 0.416745, 0.455531, 0.526652, 0.666237, 0.964003", \
                           "0.482997, 0.494295, 0.515669, 0.554516, 0.625813, 0.765535, 1.06336", \
                           "0.642828, 0.654199, 0.675708, 0.71478, 0.786326, 0.926281, 1.22419");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0504307, 0.0590771, 0.0766211, 0.112065, 0.187164, 0.356689, 0.748171", \
                           "0.0504571, 0.0591055, 0.0766403, 0.112061, 0.187161, 0.356688, 0.748174", \
                           "0.0503477, 0.0591297, 0.0766181, 0.112075, 0.187151, 0.356693, 0.748177", \
                           "0.0504451, 0.0591652, 0.0766399, 0.112066, 0.187151, 0.356683, 0.748176", \
                           "0.0504801, 0.0591322, 0.0766774, 0.112089, 0.187157, 0.356677, 0.74817", \
                           "0.0506434, 0.0594271, 0.0769194, 0.112314, 0.187354, 0.356756, 0.748186", \
                           "0.0515394, 0.0602005, 0.0777046, 0.113012, 0.187758, 0.35695, 0.748243");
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
                    values("0.128284, 0.138152, 0.156815, 0.191357, 0.258046, 0.397703, 0.705053", \
                           "0.133653, 0.14352, 0.162189, 0.196752, 0.263467, 0.403128, 0.710472", \
                           "0.14593, 0.155787, 0.174437, 0.209012, 0.275758, 0.415443, 0.722786", \
                           "0.173951, 0.183732, 0.202274, 0.236777, 0.303568, 0.443339, 0.750725", \
                           "0.234822, 0.24493, 0.263716, 0.298394, 0.365336, 0.505245, 0.812736", \
                           "0.329036, 0.341231, 0.362868, 0.400434, 0.469599, 0.610965, 0.918517", \
                           "0.460989, 0.477328, 0.506002, 0.552013, 0.626875, 0.769737, 1.07858");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0453009, 0.0536604, 0.0713643, 0.109739, 0.197022, 0.398555, 0.855587", \
                           "0.045369, 0.0536908, 0.0713761, 0.109729, 0.197023, 0.398556, 0.855587", \
                           "0.0454618, 0.0537429, 0.0713265, 0.109795, 0.197011, 0.398545, 0.855585", \
                           "0.0452972, 0.0536401, 0.0713256, 0.109804, 0.197005, 0.398541, 0.855585", \
                           "0.0483859, 0.0562911, 0.073324, 0.110839, 0.197437, 0.398641, 0.855592", \
                           "0.0615893, 0.0692009, 0.0847458, 0.119563, 0.203092, 0.401204, 0.85594", \
                           "0.0841994, 0.0938994, 0.110911, 0.142478, 0.216507, 0.406515, 0.859043");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.217034, 0.229186, 0.252118, 0.29341, 0.367768, 0.510446, 0.809723", \
                           "0.221148, 0.233296, 0.256238, 0.297541, 0.371912, 0.514598, 0.813874", \
                           "0.231463, 0.243592, 0.266513, 0.307801, 0.382175, 0.524864, 0.824142", \
                           "0.257767, 0.269895, 0.292737, 0.333947, 0.408301, 0.551023, 0.850333", \
                           "0.322748, 0.334754, 0.35742, 0.398455, 0.472787, 0.615635, 0.915088", \
                           "0.451734, 0.464678, 0.488832, 0.531854, 0.60806, 0.751842, 1.05159", \
                           "0.638226, 0.653904, 0.682487, 0.731403, 0.81441, 0.964591, 1.26909");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0537351, 0.0627528, 0.0807964, 0.116998, 0.19273, 0.361594, 0.750982", \
                           "0.0536741, 0.0627622, 0.0808396, 0.117006, 0.19273, 0.361601, 0.750985", \
                           "0.0536543, 0.0627492, 0.0808271, 0.117, 0.192721, 0.361597, 0.750984", \
                           "0.0536527, 0.0626826, 0.0807641, 0.117003, 0.192732, 0.361593, 0.75098", \
                           "0.0534377, 0.0625643, 0.0807958, 0.117097, 0.1928, 0.361603, 0.750978", \
                           "0.0610893, 0.0701101, 0.0880907, 0.123642, 0.197294, 0.363447, 0.751377", \
                           "0.0801454, 0.0898013, 0.10806, 0.14299, 0.214908, 0.377485, 0.759454");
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
                    values("0.226684, 0.23656, 0.255322, 0.290403, 0.358227, 0.498892, 0.806703", \
                           "0.231011, 0.240884, 0.259649, 0.294732, 0.362547, 0.503211, 0.811022", \
                           "0.242646, 0.252518, 0.27128, 0.306364, 0.374182, 0.51483, 0.822638", \
                           "0.272487, 0.282363, 0.301134, 0.336223, 0.404032, 0.544663, 0.852464", \
                           "0.34341, 0.353285, 0.372061, 0.407163, 0.474962, 0.615564, 0.923343", \
                           "0.467709, 0.47761, 0.496383, 0.531406, 0.599144, 0.739806, 1.04758", \
                           "0.637771, 0.647945, 0.667072, 0.702495, 0.770556, 0.911136, 1.21827");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.047185, 0.0555004, 0.0733177, 0.112076, 0.199242, 0.399889, 0.856104", \
                           "0.0471813, 0.0555069, 0.073309, 0.112092, 0.19926, 0.399897, 0.856107", \
                           "0.0471645, 0.0554821, 0.0732991, 0.112054, 0.199235, 0.399888, 0.856105", \
                           "0.0470983, 0.0553251, 0.0732424, 0.112048, 0.199245, 0.39989, 0.856105", \
                           "0.0470934, 0.0554232, 0.0732323, 0.112031, 0.19923, 0.399891, 0.856106", \
                           "0.0474138, 0.0556226, 0.0733351, 0.111969, 0.199231, 0.400006, 0.85613", \
                           "0.0495891, 0.057635, 0.0750351, 0.113232, 0.199854, 0.399702, 0.855347");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.198484, 0.209781, 0.23116, 0.270096, 0.341598, 0.481702, 0.779942", \
                           "0.20421, 0.215505, 0.236885, 0.275811, 0.347306, 0.48741, 0.785655", \
                           "0.217323, 0.228602, 0.249973, 0.28889, 0.360362, 0.500455, 0.798698", \
                           "0.247809, 0.259117, 0.280496, 0.319383, 0.390792, 0.530839, 0.829065", \
                           "0.312973, 0.324283, 0.34564, 0.384496, 0.455835, 0.595814, 0.894005", \
                           "0.408009, 0.419222, 0.44044, 0.479017, 0.549798, 0.689416, 0.987516", \
                           "0.540355, 0.551649, 0.573015, 0.611898, 0.683221, 0.822782, 1.11962");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0501745, 0.0589244, 0.0763991, 0.111799, 0.186816, 0.356451, 0.748118", \
                           "0.0501564, 0.0589164, 0.0763898, 0.111806, 0.186821, 0.356457, 0.748119", \
                           "0.0501865, 0.0588442, 0.0763879, 0.11179, 0.186842, 0.356473, 0.748121", \
                           "0.0501385, 0.0588682, 0.0763451, 0.111773, 0.186836, 0.35647, 0.748122", \
                           "0.0500333, 0.0587215, 0.0762537, 0.111681, 0.186826, 0.356482, 0.748122", \
                           "0.0494508, 0.0581803, 0.0755832, 0.110871, 0.185809, 0.355872, 0.748024", \
                           "0.0501087, 0.0588545, 0.0763519, 0.111752, 0.186579, 0.355397, 0.745898");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.014485, 0.0145054, 0.0145495, 0.0146363, 0.0147603, 0.014874, 0.0149456", \
                           "0.0143938, 0.0144139, 0.0144584, 0.0145453, 0.0146696, 0.0147838, 0.0148558", \
                           "0.0142787, 0.0142988, 0.014343, 0.0144293, 0.0145541, 0.0146693, 0.0147403", \
                           "0.0141332, 0.0141523, 0.0141946, 0.0142769, 0.0143988, 0.0145164, 0.0145924", \
                           "0.014029, 0.0140426, 0.0140741, 0.0141393, 0.0142459, 0.0143657, 0.0144562", \
                           "0.0142332, 0.0142328, 0.0142397, 0.0142681, 0.0143383, 0.0144455, 0.0145484", \
                           "0.0153107, 0.0152896, 0.0152593, 0.0152311, 0.0152333, 0.0152888, 0.0153793");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0182695, 0.0182888, 0.0183525, 0.0184911, 0.0186864, 0.0188545, 0.0189568", \
                           "0.0182184, 0.0182403, 0.0183028, 0.0184414, 0.0186346, 0.0188005, 0.018907", \
                           "0.0181523, 0.0181733, 0.0182346, 0.0183713, 0.0185634, 0.0187322, 0.0188386", \
                           "0.0180709, 0.0180904, 0.0181475, 0.0182756, 0.0184636, 0.0186361, 0.0187484", \
                           "0.0180039, 0.0180167, 0.0180592, 0.0181634, 0.0183355, 0.0185181, 0.0186504", \
                           "0.0182846, 0.018282, 0.0182957, 0.0183568, 0.0184915, 0.0186725, 0.0188309", \
                           "0.0195264, 0.0195007, 0.0194748, 0.0194766, 0.0195469, 0.0196936, 0.0198625");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0191966, 0.0192079, 0.0192336, 0.0192617, 0.0192625, 0.0192196, 0.0191603", \
                           "0.0191269, 0.0191416, 0.0191668, 0.0191948, 0.0191948, 0.0191496, 0.0190946", \
                           "0.019016, 0.0190305, 0.0190558, 0.0190832, 0.0190829, 0.0190399, 0.018984", \
                           "0.0188515, 0.0188662, 0.0188914, 0.0189187, 0.0189203, 0.01888, 0.0188266", \
                           "0.0187586, 0.0187726, 0.0187953, 0.0188216, 0.0188281, 0.0187983, 0.0187517", \
                           "0.0190175, 0.0190289, 0.019049, 0.0190741, 0.0190869, 0.019071, 0.0190334", \
                           "0.0201935, 0.0202008, 0.0202151, 0.0202366, 0.0202546, 0.0202534, 0.0202296");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0162562, 0.0162792, 0.0163242, 0.0163835, 0.0164152, 0.0164069, 0.0163848", \
                           "0.0161514, 0.0161737, 0.0162184, 0.0162772, 0.0163099, 0.0163009, 0.0162788", \
                           "0.0159906, 0.0160126, 0.0160566, 0.0161156, 0.0161476, 0.0161392, 0.0161174", \
                           "0.0157413, 0.0157629, 0.0158061, 0.0158648, 0.0158985, 0.0158926, 0.0158717", \
                           "0.0155528, 0.0155731, 0.0156138, 0.0156715, 0.0157115, 0.0157133, 0.0156957", \
                           "0.0156832, 0.0157006, 0.0157365, 0.0157924, 0.015841, 0.0158557, 0.0158455", \
                           "0.016667, 0.01668, 0.0167093, 0.0167611, 0.0168185, 0.0168518, 0.0168561");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00727525, 0.00731051, 0.00737503, 0.00745287, 0.00750808, 0.00753164, 0.00753632", \
                           "0.00713323, 0.00716829, 0.00723188, 0.00731309, 0.00737101, 0.00739474, 0.00739861", \
                           "0.00695099, 0.00698503, 0.00704675, 0.00712772, 0.00719076, 0.00721753, 0.00722076", \
                           "0.00670155, 0.00672986, 0.00678079, 0.00685338, 0.00692314, 0.00696287, 0.00697378", \
                           "0.00649139, 0.00650629, 0.00653811, 0.00659333, 0.00666309, 0.00672106, 0.00674845", \
                           "0.00660872, 0.00660794, 0.00661497, 0.00664102, 0.00669095, 0.00674939, 0.00679183", \
                           "0.00755987, 0.00753875, 0.00751278, 0.00749416, 0.00749992, 0.00753133, 0.0075704");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.015853, 0.0158833, 0.0159676, 0.0161063, 0.0162526, 0.016362, 0.0164075", \
                           "0.0156498, 0.015688, 0.0157719, 0.0159112, 0.0160572, 0.0161561, 0.0162131", \
                           "0.0153911, 0.0154285, 0.0155108, 0.0156473, 0.0157964, 0.015898, 0.0159528", \
                           "0.0151429, 0.0151792, 0.0152576, 0.0153859, 0.0155334, 0.0156395, 0.0156971", \
                           "0.0150024, 0.0150302, 0.0150911, 0.0151997, 0.015341, 0.015467, 0.0155463", \
                           "0.0151801, 0.0151874, 0.0152173, 0.0152904, 0.0154127, 0.0155524, 0.0156621", \
                           "0.0161205, 0.0160972, 0.0160818, 0.0161004, 0.0161757, 0.0162987, 0.0164244");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0181392, 0.0181451, 0.0181745, 0.0182251, 0.018297, 0.0183865, 0.01844", \
                           "0.0179862, 0.0180001, 0.0180297, 0.0180808, 0.0181509, 0.0182301, 0.0182958", \
                           "0.0178352, 0.0178492, 0.0178793, 0.0179298, 0.0180023, 0.0180813, 0.0181435", \
                           "0.01779, 0.017805, 0.0178368, 0.0178895, 0.017963, 0.0180388, 0.0180996", \
                           "0.017962, 0.0179774, 0.0180101, 0.0180664, 0.0181384, 0.0182111, 0.018269", \
                           "0.0184072, 0.0184213, 0.0184522, 0.0185055, 0.0185762, 0.0186461, 0.0187036", \
                           "0.0194515, 0.0194611, 0.0194854, 0.0195327, 0.0196005, 0.0196708, 0.0197281");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0102142, 0.010238, 0.010287, 0.0103717, 0.0104782, 0.0105705, 0.0106281", \
                           "0.0101491, 0.0101727, 0.010221, 0.0103043, 0.0104096, 0.0105009, 0.010559", \
                           "0.0100971, 0.0101214, 0.0101713, 0.010254, 0.0103551, 0.0104444, 0.0105019", \
                           "0.0100639, 0.0100904, 0.0101428, 0.0102242, 0.0103173, 0.0103988, 0.010453", \
                           "0.0101088, 0.0101365, 0.0101891, 0.0102666, 0.0103499, 0.0104181, 0.0104659", \
                           "0.01043, 0.0104571, 0.010509, 0.0105859, 0.0106654, 0.0107252, 0.0107627", \
                           "0.0114055, 0.0114294, 0.0114766, 0.0115528, 0.0116355, 0.0116952, 0.0117243");
                }
            }
        }
    }
}
