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
                    values("0.199855, 0.209829, 0.228815, 0.264238, 0.332362, 0.473207, 0.781238", \
                           "0.205194, 0.215171, 0.234152, 0.269582, 0.337707, 0.478555, 0.786581", \
                           "0.217642, 0.22762, 0.246605, 0.282033, 0.350163, 0.491025, 0.799055", \
                           "0.246697, 0.256673, 0.275657, 0.311072, 0.379198, 0.520065, 0.828133", \
                           "0.313147, 0.32314, 0.342098, 0.377463, 0.445537, 0.586438, 0.894573", \
                           "0.438716, 0.449496, 0.46964, 0.506355, 0.575379, 0.716547, 1.02474", \
                           "0.64467, 0.657881, 0.681812, 0.723392, 0.797053, 0.940523, 1.24921");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0469175, 0.0553997, 0.0733751, 0.112148, 0.199173, 0.399957, 0.856726", \
                           "0.0469147, 0.0554014, 0.0733723, 0.11215, 0.199172, 0.39997, 0.856801", \
                           "0.0469328, 0.0554094, 0.0733872, 0.112158, 0.199177, 0.399971, 0.856848", \
                           "0.047051, 0.0554979, 0.0734641, 0.112222, 0.199213, 0.399973, 0.856767", \
                           "0.0474137, 0.055887, 0.0738009, 0.112487, 0.199361, 0.400019, 0.85675", \
                           "0.0529802, 0.0613531, 0.0789651, 0.116854, 0.201918, 0.400785, 0.857157", \
                           "0.068263, 0.0770373, 0.0946943, 0.131371, 0.212917, 0.406128, 0.857794");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.255791, 0.268, 0.291056, 0.33265, 0.40749, 0.550576, 0.850089", \
                           "0.260677, 0.272886, 0.295945, 0.337554, 0.412393, 0.55547, 0.854981", \
                           "0.27227, 0.284478, 0.307529, 0.349128, 0.423965, 0.567073, 0.866572", \
                           "0.299445, 0.311627, 0.334646, 0.376189, 0.451061, 0.594203, 0.893773", \
                           "0.35993, 0.372075, 0.395033, 0.436515, 0.511388, 0.654663, 0.954397", \
                           "0.466247, 0.478989, 0.502877, 0.545581, 0.621642, 0.765632, 1.06562", \
                           "0.60845, 0.622754, 0.649283, 0.696012, 0.777345, 0.926561, 1.22957");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0554442, 0.0645303, 0.0824348, 0.118307, 0.193654, 0.362332, 0.752146", \
                           "0.0554469, 0.0644948, 0.0824731, 0.118327, 0.193687, 0.362271, 0.752156", \
                           "0.0554525, 0.0645293, 0.0824617, 0.118356, 0.193658, 0.362284, 0.752282", \
                           "0.0555175, 0.0645388, 0.0825215, 0.118422, 0.193717, 0.362284, 0.75244", \
                           "0.0557753, 0.0648348, 0.082868, 0.118843, 0.193947, 0.362414, 0.752436", \
                           "0.0603288, 0.0695307, 0.0877006, 0.123074, 0.19712, 0.363934, 0.752398", \
                           "0.0712337, 0.0810234, 0.0999946, 0.136568, 0.21054, 0.374409, 0.757613");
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
                    values("0.251237, 0.260992, 0.279459, 0.313795, 0.380165, 0.519374, 0.826498", \
                           "0.256082, 0.265821, 0.284288, 0.318623, 0.384994, 0.5242, 0.831331", \
                           "0.267626, 0.277376, 0.295832, 0.330171, 0.396539, 0.535757, 0.842873", \
                           "0.295037, 0.304774, 0.323237, 0.357577, 0.423942, 0.56318, 0.870327", \
                           "0.349586, 0.359345, 0.37779, 0.412134, 0.478562, 0.617864, 0.925052", \
                           "0.424753, 0.434595, 0.453199, 0.487745, 0.554351, 0.693875, 1.00112", \
                           "0.512609, 0.52268, 0.541642, 0.576618, 0.643697, 0.78346, 1.09078");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0459661, 0.0542932, 0.0719969, 0.110411, 0.197368, 0.398827, 0.85635", \
                           "0.0459406, 0.0543001, 0.0719913, 0.110413, 0.197371, 0.398827, 0.856324", \
                           "0.0459432, 0.0542934, 0.0720153, 0.110414, 0.197365, 0.398845, 0.856369", \
                           "0.0459402, 0.054305, 0.0719964, 0.110414, 0.197372, 0.398826, 0.856293", \
                           "0.0460315, 0.0543983, 0.07207, 0.110465, 0.197379, 0.398828, 0.856296", \
                           "0.0467387, 0.0551047, 0.0727393, 0.11101, 0.197718, 0.398977, 0.856333", \
                           "0.048259, 0.0566271, 0.0741938, 0.112273, 0.198553, 0.399274, 0.85616");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.276542, 0.287838, 0.309208, 0.347987, 0.419088, 0.558583, 0.856284", \
                           "0.281695, 0.292999, 0.314377, 0.353172, 0.42426, 0.563737, 0.861427", \
                           "0.293942, 0.305244, 0.326621, 0.365404, 0.436505, 0.575987, 0.873666", \
                           "0.323104, 0.334402, 0.355769, 0.394581, 0.46566, 0.605177, 0.902894", \
                           "0.384068, 0.395357, 0.416705, 0.455516, 0.526687, 0.666231, 0.963944", \
                           "0.482901, 0.494202, 0.515575, 0.554408, 0.625735, 0.765472, 1.06327", \
                           "0.642695, 0.654085, 0.675611, 0.71471, 0.786283, 0.926231, 1.2241");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0503816, 0.0591152, 0.0767115, 0.11233, 0.187506, 0.357212, 0.749257", \
                           "0.0503839, 0.0591213, 0.0767284, 0.112317, 0.187584, 0.357193, 0.749679", \
                           "0.0503873, 0.0591331, 0.0767561, 0.112252, 0.18749, 0.357302, 0.749796", \
                           "0.0503787, 0.0591163, 0.0766917, 0.112263, 0.187506, 0.357329, 0.749239", \
                           "0.0504037, 0.0591545, 0.0767706, 0.112397, 0.187545, 0.357215, 0.750065", \
                           "0.0506581, 0.0594111, 0.0770138, 0.112498, 0.187791, 0.357287, 0.749385", \
                           "0.0515125, 0.0602791, 0.0778297, 0.113215, 0.188135, 0.357432, 0.749045");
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
                    values("0.128556, 0.138438, 0.157129, 0.191729, 0.258398, 0.398048, 0.705604", \
                           "0.133752, 0.143646, 0.162339, 0.19696, 0.26365, 0.403307, 0.710857", \
                           "0.145932, 0.155824, 0.1745, 0.209109, 0.275857, 0.415531, 0.72308", \
                           "0.173938, 0.183734, 0.202286, 0.236843, 0.303608, 0.443364, 0.751023", \
                           "0.234822, 0.244912, 0.263707, 0.29845, 0.365386, 0.505293, 0.813013", \
                           "0.328969, 0.341149, 0.362859, 0.400491, 0.469701, 0.611014, 0.918738", \
                           "0.460864, 0.477152, 0.505837, 0.551948, 0.626962, 0.769802, 1.07875");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0453433, 0.0536921, 0.0714288, 0.109892, 0.197074, 0.398737, 0.856321", \
                           "0.0453554, 0.0537008, 0.0714159, 0.109915, 0.197077, 0.398697, 0.856293", \
                           "0.045339, 0.0536991, 0.0714247, 0.109911, 0.19707, 0.398735, 0.856278", \
                           "0.0451729, 0.053606, 0.0714095, 0.10992, 0.19707, 0.398721, 0.856742", \
                           "0.0483053, 0.0562519, 0.0733044, 0.11101, 0.197508, 0.398827, 0.856612", \
                           "0.0616838, 0.0693476, 0.0848477, 0.11981, 0.203278, 0.401265, 0.85664", \
                           "0.0842626, 0.0940631, 0.111133, 0.142827, 0.216954, 0.406702, 0.859492");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.217234, 0.229397, 0.252349, 0.293679, 0.368058, 0.510728, 0.809945", \
                           "0.221248, 0.233407, 0.256364, 0.297697, 0.372119, 0.514767, 0.81402", \
                           "0.23148, 0.243622, 0.266563, 0.307883, 0.382277, 0.524961, 0.824223", \
                           "0.25776, 0.269881, 0.292754, 0.33399, 0.408375, 0.551093, 0.850365", \
                           "0.322705, 0.334754, 0.357454, 0.398461, 0.472838, 0.615715, 0.915108", \
                           "0.451671, 0.464633, 0.488818, 0.531879, 0.608071, 0.751882, 1.05165", \
                           "0.638149, 0.65384, 0.682455, 0.731454, 0.814546, 0.964829, 1.26923");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0537055, 0.0627985, 0.0808924, 0.117206, 0.193231, 0.362126, 0.752047", \
                           "0.0536809, 0.0627919, 0.0808933, 0.117205, 0.193263, 0.362168, 0.752076", \
                           "0.0536614, 0.0627769, 0.0809082, 0.117199, 0.19311, 0.362211, 0.752069", \
                           "0.0536281, 0.0627079, 0.0808958, 0.117241, 0.193127, 0.362192, 0.752094", \
                           "0.053423, 0.0625911, 0.0809022, 0.117361, 0.193206, 0.362166, 0.752172", \
                           "0.0611211, 0.0702288, 0.0882495, 0.12387, 0.197656, 0.363983, 0.752524", \
                           "0.0802597, 0.0899582, 0.108356, 0.14349, 0.215628, 0.378231, 0.760282");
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
                    values("0.226966, 0.236856, 0.255647, 0.290757, 0.35858, 0.499241, 0.807224", \
                           "0.231123, 0.241005, 0.259798, 0.294894, 0.362713, 0.503357, 0.81136", \
                           "0.242647, 0.252558, 0.271338, 0.306465, 0.374271, 0.514913, 0.82289", \
                           "0.272483, 0.282375, 0.301161, 0.336248, 0.404085, 0.544717, 0.85268", \
                           "0.343432, 0.353331, 0.372119, 0.407229, 0.475047, 0.615641, 0.923603", \
                           "0.467702, 0.477612, 0.496408, 0.531472, 0.599164, 0.739855, 1.04777", \
                           "0.637659, 0.647854, 0.667019, 0.702469, 0.770525, 0.911099, 1.21834");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0471194, 0.0554924, 0.0733778, 0.112206, 0.199346, 0.400061, 0.857154", \
                           "0.0471253, 0.0554783, 0.0733672, 0.112195, 0.199345, 0.400048, 0.85704", \
                           "0.0470946, 0.0554363, 0.0733585, 0.112196, 0.199339, 0.400041, 0.857014", \
                           "0.0470743, 0.055443, 0.0733505, 0.112168, 0.199327, 0.400033, 0.857136", \
                           "0.0470498, 0.0553962, 0.0733, 0.112154, 0.199315, 0.400044, 0.857061", \
                           "0.0474392, 0.0556807, 0.0734277, 0.112011, 0.199314, 0.400185, 0.857167", \
                           "0.0496517, 0.0577066, 0.0751025, 0.113377, 0.199961, 0.399865, 0.855375");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.198702, 0.210002, 0.231395, 0.270363, 0.341904, 0.481981, 0.78018", \
                           "0.204275, 0.215574, 0.236954, 0.275914, 0.347448, 0.487527, 0.785746", \
                           "0.217286, 0.228585, 0.24997, 0.28892, 0.360419, 0.500499, 0.7987", \
                           "0.247776, 0.259091, 0.280472, 0.319396, 0.390836, 0.530868, 0.829065", \
                           "0.312985, 0.324293, 0.345675, 0.384549, 0.455927, 0.595882, 0.894032", \
                           "0.408051, 0.419267, 0.440473, 0.479074, 0.549868, 0.689466, 0.987549", \
                           "0.540236, 0.551532, 0.572905, 0.611808, 0.683195, 0.822725, 1.11954");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.050134, 0.0588868, 0.0764894, 0.112028, 0.187231, 0.357029, 0.74931", \
                           "0.050155, 0.0588835, 0.0765202, 0.111975, 0.187205, 0.356975, 0.749223", \
                           "0.0501455, 0.0588782, 0.0764872, 0.112111, 0.187195, 0.357012, 0.749309", \
                           "0.0501, 0.0588327, 0.0764879, 0.112054, 0.187219, 0.357046, 0.749239", \
                           "0.0499446, 0.0587299, 0.0763555, 0.111956, 0.187182, 0.357005, 0.749442", \
                           "0.0494601, 0.0581987, 0.0757276, 0.111122, 0.186104, 0.356397, 0.749155", \
                           "0.0500572, 0.0588508, 0.0764194, 0.111974, 0.18698, 0.355972, 0.746465");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0144758, 0.0144958, 0.0145401, 0.0146265, 0.0147503, 0.0148643, 0.0149366", \
                           "0.0143989, 0.0144191, 0.0144632, 0.0145502, 0.0146745, 0.0147887, 0.0148608", \
                           "0.0142839, 0.0143036, 0.0143482, 0.0144348, 0.0145593, 0.0146742, 0.0147469", \
                           "0.0141385, 0.014157, 0.014199, 0.014281, 0.0144026, 0.0145199, 0.0145968", \
                           "0.0140409, 0.0140547, 0.0140861, 0.0141511, 0.0142572, 0.0143768, 0.0144675", \
                           "0.0142589, 0.0142581, 0.0142646, 0.0142935, 0.0143636, 0.0144693, 0.0145743", \
                           "0.0153475, 0.015327, 0.015296, 0.0152663, 0.0152716, 0.0153211, 0.0154089");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0182775, 0.0183018, 0.0183621, 0.0185016, 0.0186882, 0.018863, 0.0189631", \
                           "0.0182256, 0.0182466, 0.01831, 0.018447, 0.0186422, 0.0188072, 0.0189103", \
                           "0.0181577, 0.0181786, 0.0182397, 0.0183756, 0.0185697, 0.0187373, 0.0188414", \
                           "0.0180754, 0.018095, 0.0181532, 0.0182818, 0.0184676, 0.0186397, 0.0187522", \
                           "0.0180094, 0.0180255, 0.0180689, 0.0181691, 0.0183427, 0.0185233, 0.0186529", \
                           "0.0183015, 0.018298, 0.0183157, 0.0183719, 0.01851, 0.0186965, 0.0188572", \
                           "0.0195768, 0.0195422, 0.0195094, 0.0195205, 0.0195862, 0.0197298, 0.0198999");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0192034, 0.0192187, 0.0192438, 0.0192676, 0.0192634, 0.0192274, 0.0191652", \
                           "0.0191331, 0.0191486, 0.019173, 0.0191993, 0.0191974, 0.0191552, 0.0190985", \
                           "0.0190203, 0.0190351, 0.0190596, 0.0190869, 0.0190864, 0.0190429, 0.0189879", \
                           "0.0188589, 0.0188735, 0.0188971, 0.0189246, 0.0189266, 0.0188884, 0.0188326", \
                           "0.0187724, 0.0187826, 0.0188071, 0.018833, 0.0188397, 0.0188108, 0.0187626", \
                           "0.0190455, 0.0190498, 0.0190802, 0.0190965, 0.0191124, 0.0190963, 0.0190525", \
                           "0.0202499, 0.0202387, 0.0202547, 0.0202718, 0.0202951, 0.0203025, 0.0202666");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0162492, 0.0162718, 0.0163166, 0.0163749, 0.0164065, 0.0163966, 0.0163756", \
                           "0.0161568, 0.0161792, 0.0162238, 0.016282, 0.0163135, 0.0163046, 0.0162823", \
                           "0.0159952, 0.0160173, 0.016061, 0.0161188, 0.0161503, 0.0161415, 0.01612", \
                           "0.015753, 0.0157742, 0.0158171, 0.0158746, 0.0159085, 0.0159022, 0.0158812", \
                           "0.0155716, 0.0155915, 0.0156319, 0.015689, 0.0157285, 0.0157298, 0.0157121", \
                           "0.0157105, 0.0157279, 0.0157636, 0.0158189, 0.0158665, 0.0158811, 0.0158712", \
                           "0.0167197, 0.0167324, 0.0167606, 0.0168126, 0.0168701, 0.0169027, 0.016905");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00725349, 0.00728857, 0.00735223, 0.0074304, 0.00748623, 0.00750976, 0.0075151", \
                           "0.00713978, 0.00717518, 0.00723883, 0.0073194, 0.00737774, 0.00740182, 0.00740616", \
                           "0.00695655, 0.00698909, 0.00705173, 0.0071316, 0.00719527, 0.00722239, 0.00722665", \
                           "0.00670672, 0.00673577, 0.00678823, 0.00686077, 0.00693061, 0.00697099, 0.00698233", \
                           "0.00650363, 0.0065184, 0.00654964, 0.0066058, 0.00667439, 0.00673047, 0.00675928", \
                           "0.00663185, 0.00662901, 0.0066295, 0.00665444, 0.00670372, 0.00676093, 0.00680787", \
                           "0.00758585, 0.00756332, 0.00753631, 0.00752249, 0.00752363, 0.0075525, 0.00758864");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0158436, 0.0158916, 0.0159753, 0.0161117, 0.0162311, 0.0163532, 0.0163658", \
                           "0.0156543, 0.0156927, 0.0157784, 0.0159073, 0.0160604, 0.0161487, 0.0162004", \
                           "0.0153954, 0.0154353, 0.0155176, 0.0156531, 0.0158059, 0.0158989, 0.0159508", \
                           "0.0151514, 0.0151884, 0.0152671, 0.0153926, 0.0155398, 0.0156441, 0.0157016", \
                           "0.0150267, 0.0150446, 0.0151061, 0.0152224, 0.0153648, 0.0154802, 0.0155664", \
                           "0.0152062, 0.0152122, 0.0152378, 0.0153208, 0.0154348, 0.01558, 0.0156876", \
                           "0.0161711, 0.016139, 0.0161238, 0.0161624, 0.0162203, 0.0163457, 0.0164586");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0181405, 0.0181555, 0.0181859, 0.0182326, 0.0183085, 0.0183902, 0.0184481", \
                           "0.0179902, 0.018005, 0.0180349, 0.0180822, 0.0181513, 0.0182282, 0.018296", \
                           "0.0178429, 0.0178575, 0.0178856, 0.0179373, 0.0180078, 0.0180876, 0.0181512", \
                           "0.0177997, 0.017814, 0.0178466, 0.0179001, 0.017974, 0.0180472, 0.0181079", \
                           "0.0179747, 0.0179892, 0.0180243, 0.0180838, 0.0181472, 0.018217, 0.0182747", \
                           "0.018425, 0.0184482, 0.0184712, 0.0185252, 0.0185937, 0.01866, 0.0187427", \
                           "0.0194899, 0.0194983, 0.0195411, 0.0195763, 0.0196645, 0.0197227, 0.0197887");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0101942, 0.0102177, 0.0102663, 0.0103501, 0.0104564, 0.0105483, 0.0106059", \
                           "0.0101544, 0.010178, 0.0102266, 0.0103095, 0.0104144, 0.0105056, 0.0105637", \
                           "0.0101011, 0.0101254, 0.0101752, 0.0102571, 0.0103582, 0.010447, 0.0105047", \
                           "0.0100691, 0.0100955, 0.0101464, 0.0102271, 0.0103202, 0.0104012, 0.0104565", \
                           "0.0101192, 0.0101466, 0.0101999, 0.010277, 0.0103592, 0.0104275, 0.0104749", \
                           "0.0104545, 0.0104825, 0.0105337, 0.0106098, 0.0106878, 0.0107485, 0.0107857", \
                           "0.0114265, 0.0114498, 0.0114967, 0.0115709, 0.011655, 0.0117143, 0.0117418");
                }
            }
        }
    }
}
