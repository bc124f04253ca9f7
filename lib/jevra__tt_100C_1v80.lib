/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 49d2d96f6e4fec15c20403c75626227a18688a5ca970583e5d7dce8a85fcdac0
*/
library ("jevra__tt_100C_1v80") {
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
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_100C_1v80") {
        process : 1.0;
        voltage : 1.8;
        temperature : 100;
    }
    default_operating_conditions : "tt_100C_1v80";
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
        cell_leakage_power : 27.4699;
        leakage_power () {
            when : "!A&!B";
            value : 35.82;
        }
        leakage_power () {
            when : "!A&B";
            value : 18.1449;
        }
        leakage_power () {
            when : "A&!B";
            value : 21.5536;
        }
        leakage_power () {
            when : "A&B";
            value : 34.3613;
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
            capacitance : 0.00228937;
            rise_capacitance : 0.00228937;
            fall_capacitance : 0.00228931;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00425077;
            rise_capacitance : 0.00425077;
            fall_capacitance : 0.00425014;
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
                    values("0.12444, 0.131411, 0.14471, 0.169728, 0.218417, 0.319886, 0.542241", \
                           "0.128745, 0.13572, 0.149013, 0.174036, 0.222724, 0.32419, 0.546548", \
                           "0.138872, 0.145848, 0.159156, 0.184168, 0.232869, 0.334346, 0.556747", \
                           "0.162077, 0.169089, 0.18243, 0.207444, 0.256117, 0.357615, 0.580036", \
                           "0.20675, 0.214038, 0.227801, 0.253154, 0.301936, 0.403376, 0.62576", \
                           "0.274445, 0.282783, 0.298195, 0.325601, 0.376057, 0.478127, 0.700495", \
                           "0.372767, 0.382992, 0.402168, 0.435227, 0.491087, 0.596129, 0.819395");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0348387, 0.0410718, 0.0541788, 0.0827341, 0.147781, 0.298019, 0.6389", \
                           "0.0348447, 0.0410798, 0.0541802, 0.0827361, 0.147783, 0.298012, 0.638902", \
                           "0.0349424, 0.0411888, 0.0542767, 0.0827861, 0.14781, 0.298023, 0.638939", \
                           "0.0353596, 0.0415633, 0.0546003, 0.083037, 0.147929, 0.298057, 0.638906", \
                           "0.0380061, 0.0442439, 0.0570982, 0.0848845, 0.148871, 0.298295, 0.638908", \
                           "0.0457784, 0.0524171, 0.0654865, 0.092446, 0.154045, 0.300662, 0.63944", \
                           "0.0615955, 0.0695911, 0.0845337, 0.111854, 0.1694, 0.309157, 0.642904");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.157305, 0.165306, 0.180622, 0.208606, 0.259044, 0.354888, 0.554441", \
                           "0.161232, 0.169232, 0.184554, 0.212527, 0.262966, 0.358821, 0.558382", \
                           "0.170992, 0.178986, 0.194294, 0.222252, 0.272716, 0.368578, 0.568155", \
                           "0.19396, 0.20194, 0.217204, 0.245127, 0.295625, 0.391576, 0.591204", \
                           "0.238563, 0.246684, 0.262103, 0.290238, 0.340972, 0.437114, 0.636832", \
                           "0.299462, 0.30815, 0.324618, 0.354491, 0.407658, 0.50614, 0.706835", \
                           "0.378972, 0.388672, 0.406971, 0.439733, 0.496985, 0.599631, 0.802455");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0419204, 0.0473158, 0.0586958, 0.0824087, 0.132692, 0.245207, 0.505878", \
                           "0.0419581, 0.0473351, 0.058725, 0.0824356, 0.1327, 0.245215, 0.505887", \
                           "0.0420071, 0.0473854, 0.0587631, 0.0824638, 0.1328, 0.24523, 0.50587", \
                           "0.0424613, 0.0477727, 0.0590901, 0.0827453, 0.132933, 0.245299, 0.505895", \
                           "0.0459971, 0.0509495, 0.0617836, 0.0848152, 0.134248, 0.245863, 0.505992", \
                           "0.0550199, 0.0595198, 0.0699963, 0.0929039, 0.141607, 0.251052, 0.508062", \
                           "0.0730211, 0.0764127, 0.0854031, 0.107364, 0.155113, 0.261385, 0.513488");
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
                    values("0.161921, 0.168662, 0.181543, 0.205823, 0.253392, 0.35391, 0.575697", \
                           "0.165821, 0.172564, 0.185448, 0.209725, 0.257293, 0.357805, 0.579599", \
                           "0.175653, 0.182398, 0.195276, 0.219554, 0.267133, 0.367648, 0.589541", \
                           "0.19723, 0.203978, 0.21685, 0.241124, 0.28871, 0.389274, 0.611112", \
                           "0.229693, 0.236474, 0.249375, 0.273787, 0.321499, 0.422141, 0.644083", \
                           "0.270788, 0.27766, 0.290743, 0.315277, 0.363146, 0.463885, 0.685717", \
                           "0.324929, 0.332015, 0.34543, 0.370372, 0.41865, 0.519676, 0.741612");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.033101, 0.0392831, 0.0523803, 0.0810726, 0.14653, 0.297494, 0.638861", \
                           "0.0330774, 0.0392832, 0.0523769, 0.0810723, 0.146534, 0.297485, 0.63885", \
                           "0.0330723, 0.0392718, 0.0523839, 0.0810755, 0.146536, 0.297489, 0.638944", \
                           "0.0331031, 0.0393041, 0.0524117, 0.0810998, 0.146542, 0.297496, 0.638883", \
                           "0.0334629, 0.0396685, 0.0527917, 0.0814682, 0.146791, 0.297555, 0.638954", \
                           "0.0342225, 0.0404737, 0.053568, 0.0820857, 0.147183, 0.297753, 0.638843", \
                           "0.0359618, 0.0422309, 0.0553142, 0.0836118, 0.148281, 0.298297, 0.639006");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.169554, 0.177031, 0.191333, 0.217468, 0.26535, 0.358824, 0.557281", \
                           "0.17374, 0.181211, 0.195506, 0.221645, 0.269542, 0.363006, 0.561464", \
                           "0.183876, 0.191353, 0.205636, 0.23178, 0.279668, 0.37315, 0.57161", \
                           "0.205742, 0.213204, 0.227478, 0.25361, 0.301541, 0.395031, 0.593511", \
                           "0.239988, 0.247456, 0.261769, 0.287999, 0.336034, 0.429584, 0.628085", \
                           "0.290453, 0.297961, 0.312325, 0.338637, 0.386828, 0.480548, 0.679119", \
                           "0.365257, 0.372961, 0.387673, 0.414528, 0.463344, 0.557555, 0.756345");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0352496, 0.0410474, 0.0528775, 0.0769179, 0.127643, 0.24146, 0.504154", \
                           "0.0352463, 0.041057, 0.0528714, 0.0769225, 0.127643, 0.241464, 0.504168", \
                           "0.0352366, 0.0410539, 0.0528717, 0.0769161, 0.127698, 0.241465, 0.504195", \
                           "0.0352689, 0.0410664, 0.0529178, 0.0769369, 0.127645, 0.241456, 0.504177", \
                           "0.0354477, 0.0412682, 0.0531375, 0.0771529, 0.127795, 0.241501, 0.504164", \
                           "0.0360495, 0.041858, 0.0536954, 0.0776134, 0.128135, 0.241622, 0.504196", \
                           "0.0381542, 0.0439662, 0.0557476, 0.0795419, 0.129686, 0.242682, 0.504636");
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
                    values("0.0766686, 0.0834706, 0.0965106, 0.120994, 0.168763, 0.269498, 0.491551", \
                           "0.0810021, 0.0877857, 0.100819, 0.125309, 0.173088, 0.273833, 0.495904", \
                           "0.0912284, 0.0979524, 0.110909, 0.135348, 0.18315, 0.283936, 0.506035", \
                           "0.113492, 0.120122, 0.132895, 0.157188, 0.204981, 0.305838, 0.527982", \
                           "0.144596, 0.151915, 0.165572, 0.190757, 0.239414, 0.340574, 0.562665", \
                           "0.179175, 0.187896, 0.203963, 0.231672, 0.281591, 0.383264, 0.606095", \
                           "0.208745, 0.21904, 0.238641, 0.272833, 0.32885, 0.432687, 0.655644");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0318723, 0.0381786, 0.0515413, 0.0805994, 0.146362, 0.297445, 0.638894", \
                           "0.0318781, 0.0381931, 0.0515621, 0.0806121, 0.146362, 0.297443, 0.638908", \
                           "0.0317278, 0.0380866, 0.0515048, 0.0806022, 0.146341, 0.297437, 0.638915", \
                           "0.0327413, 0.0389081, 0.051957, 0.0808317, 0.146426, 0.297453, 0.63891", \
                           "0.03821, 0.0442878, 0.0568809, 0.0845993, 0.1488, 0.298364, 0.638933", \
                           "0.0475763, 0.054549, 0.0675494, 0.0933915, 0.153712, 0.301053, 0.640359", \
                           "0.0620453, 0.0705163, 0.0866117, 0.114289, 0.169944, 0.308274, 0.643469");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.127315, 0.134974, 0.149762, 0.176965, 0.226488, 0.321793, 0.521259", \
                           "0.130438, 0.138091, 0.152875, 0.180053, 0.229601, 0.324939, 0.524399", \
                           "0.139451, 0.147086, 0.161823, 0.18895, 0.238477, 0.33381, 0.533281", \
                           "0.163683, 0.171252, 0.185872, 0.212876, 0.262375, 0.35778, 0.557316", \
                           "0.215977, 0.223768, 0.238789, 0.266229, 0.316081, 0.411726, 0.611377", \
                           "0.292646, 0.301228, 0.31752, 0.347143, 0.399963, 0.498636, 0.69991", \
                           "0.41106, 0.420853, 0.439398, 0.472477, 0.529607, 0.631807, 0.83481");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0350857, 0.0411375, 0.0534502, 0.078289, 0.129936, 0.243992, 0.50556", \
                           "0.0350664, 0.0411253, 0.0534336, 0.0783001, 0.129956, 0.243939, 0.505567", \
                           "0.0350155, 0.0410764, 0.0533988, 0.0782718, 0.129895, 0.243926, 0.505624", \
                           "0.0348574, 0.0409485, 0.0533192, 0.0782172, 0.129912, 0.243897, 0.50566", \
                           "0.0382345, 0.0443218, 0.0564034, 0.080624, 0.131223, 0.244485, 0.505696", \
                           "0.0466947, 0.0527894, 0.0650116, 0.0893548, 0.139696, 0.25114, 0.508777", \
                           "0.0597976, 0.0663818, 0.0791091, 0.103633, 0.152508, 0.26008, 0.51442");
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
                    values("0.147237, 0.153989, 0.166954, 0.191586, 0.239982, 0.341376, 0.563714", \
                           "0.150597, 0.157344, 0.17031, 0.194954, 0.243347, 0.344744, 0.567084", \
                           "0.160763, 0.167505, 0.180484, 0.205133, 0.253539, 0.354915, 0.577263", \
                           "0.187457, 0.194201, 0.207178, 0.231814, 0.280238, 0.381615, 0.603955", \
                           "0.242195, 0.248934, 0.261925, 0.286596, 0.335067, 0.436435, 0.658779", \
                           "0.318379, 0.325105, 0.338043, 0.36264, 0.411026, 0.51221, 0.73434", \
                           "0.430518, 0.4375, 0.4507, 0.475529, 0.524172, 0.625774, 0.84789");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0340008, 0.0401437, 0.0533299, 0.0822377, 0.147702, 0.298076, 0.638894", \
                           "0.0339903, 0.0401359, 0.0533212, 0.082255, 0.147694, 0.298074, 0.638889", \
                           "0.0339488, 0.0401092, 0.0532791, 0.0822329, 0.147685, 0.298068, 0.638898", \
                           "0.0338831, 0.0400438, 0.0532458, 0.0821552, 0.147657, 0.29806, 0.638889", \
                           "0.0337826, 0.039988, 0.0532227, 0.082256, 0.147758, 0.298116, 0.63892", \
                           "0.0343593, 0.0404467, 0.0535224, 0.0823309, 0.147706, 0.297898, 0.638688", \
                           "0.0362265, 0.0422547, 0.0550531, 0.0834919, 0.148651, 0.298628, 0.638558");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.120468, 0.12785, 0.142016, 0.168083, 0.216095, 0.309813, 0.50851", \
                           "0.124926, 0.132304, 0.14646, 0.172524, 0.220525, 0.314241, 0.512937", \
                           "0.135624, 0.143005, 0.157162, 0.183199, 0.231171, 0.324857, 0.523552", \
                           "0.15995, 0.167324, 0.181447, 0.207435, 0.255321, 0.348961, 0.547627", \
                           "0.199447, 0.206667, 0.220569, 0.246184, 0.293873, 0.387461, 0.586104", \
                           "0.238892, 0.246156, 0.260146, 0.285995, 0.333698, 0.426874, 0.624646", \
                           "0.273561, 0.280919, 0.295095, 0.321299, 0.36956, 0.463782, 0.663073");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0345648, 0.0404554, 0.0524022, 0.0765486, 0.12736, 0.24129, 0.504116", \
                           "0.0345638, 0.0404438, 0.052418, 0.0765438, 0.127377, 0.241304, 0.504161", \
                           "0.0345166, 0.0404011, 0.0523556, 0.0765182, 0.127353, 0.24131, 0.504102", \
                           "0.0343007, 0.0401906, 0.0521969, 0.0763997, 0.127309, 0.241301, 0.504135", \
                           "0.0334354, 0.0393236, 0.0512354, 0.0755789, 0.126809, 0.241172, 0.504137", \
                           "0.0337575, 0.0396824, 0.0517156, 0.0760225, 0.126816, 0.240273, 0.503067", \
                           "0.0349989, 0.0409251, 0.0529739, 0.0773137, 0.128334, 0.242711, 0.504931");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0192956, 0.0192807, 0.0192797, 0.0193322, 0.0194508, 0.0195773, 0.0196627", \
                           "0.0191787, 0.0191634, 0.0191612, 0.0192136, 0.019333, 0.0194604, 0.019546", \
                           "0.019035, 0.0190186, 0.0190171, 0.0190633, 0.0191789, 0.0193086, 0.0193975", \
                           "0.0190577, 0.0190373, 0.0190256, 0.019058, 0.0191568, 0.0192873, 0.0193843", \
                           "0.0199265, 0.0198895, 0.0198268, 0.0197809, 0.019803, 0.0198972, 0.0199968", \
                           "0.0230854, 0.0229979, 0.0228637, 0.0226988, 0.0225669, 0.0225325, 0.0225726", \
                           "0.0324784, 0.0323193, 0.0320709, 0.0317215, 0.031335, 0.0310208, 0.0308557");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0245398, 0.024473, 0.0243518, 0.0243416, 0.0244874, 0.0245407, 0.0245858", \
                           "0.0244728, 0.0243749, 0.0242856, 0.0242849, 0.0243908, 0.024475, 0.0244992", \
                           "0.0244025, 0.0243069, 0.0242111, 0.0242128, 0.0243042, 0.0244138, 0.0244835", \
                           "0.0245084, 0.0244042, 0.0243003, 0.0242708, 0.0243453, 0.0244581, 0.0245567", \
                           "0.0257075, 0.0255665, 0.0253942, 0.0252845, 0.0252852, 0.0253722, 0.0254701", \
                           "0.0294823, 0.0292837, 0.0289966, 0.0287269, 0.0285512, 0.0285375, 0.0285996", \
                           "0.0392884, 0.038981, 0.0385529, 0.0379956, 0.0376012, 0.037307, 0.0372545");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0254837, 0.0254791, 0.0254814, 0.0255173, 0.0255134, 0.0254379, 0.0253851", \
                           "0.0253538, 0.0253511, 0.0253552, 0.0253892, 0.0253923, 0.025352, 0.0252859", \
                           "0.025229, 0.025226, 0.0252364, 0.0252659, 0.0252835, 0.0252446, 0.0251803", \
                           "0.025361, 0.0253606, 0.0253714, 0.0253977, 0.0254057, 0.025401, 0.0253422", \
                           "0.0264307, 0.0264189, 0.0264245, 0.0264447, 0.0264669, 0.0264546, 0.0264223", \
                           "0.0297251, 0.0297132, 0.0297033, 0.029707, 0.0297292, 0.0297197, 0.0296868", \
                           "0.0385937, 0.0385508, 0.0385366, 0.0384973, 0.0384851, 0.0384831, 0.0384489");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0199003, 0.0198719, 0.0198679, 0.019899, 0.0199214, 0.0199103, 0.0198853", \
                           "0.0197524, 0.0197236, 0.0197184, 0.0197496, 0.0197717, 0.0197606, 0.0197358", \
                           "0.0195325, 0.0195025, 0.0194951, 0.0195275, 0.0195496, 0.0195398, 0.0195166", \
                           "0.0194296, 0.0193979, 0.0193881, 0.0194158, 0.0194441, 0.0194409, 0.0194208", \
                           "0.0201082, 0.0200719, 0.0200549, 0.0200762, 0.0201107, 0.0201188, 0.0201052", \
                           "0.0230572, 0.0230124, 0.0229813, 0.0229915, 0.0230279, 0.0230456, 0.0230404", \
                           "0.0318602, 0.0317908, 0.0317282, 0.031704, 0.0317191, 0.0317411, 0.0317408");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0101568, 0.0101941, 0.0102711, 0.0103718, 0.0104401, 0.0104648, 0.0104659", \
                           "0.00997817, 0.010013, 0.0100886, 0.0101888, 0.0102633, 0.010291, 0.0102919", \
                           "0.00974151, 0.00977078, 0.00982981, 0.00992107, 0.0100044, 0.010043, 0.0100491", \
                           "0.00965375, 0.0096487, 0.00966425, 0.00971619, 0.00979353, 0.0098508, 0.00987148", \
                           "0.0102838, 0.0102422, 0.010209, 0.0101841, 0.0102023, 0.0102434, 0.0102746", \
                           "0.0129832, 0.0129028, 0.0127725, 0.0126375, 0.012535, 0.0124893, 0.0124756", \
                           "0.0210773, 0.0209139, 0.020688, 0.0203907, 0.0200734, 0.0198214, 0.0196564");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0203337, 0.020275, 0.020305, 0.020463, 0.02057, 0.0206058, 0.0206547", \
                           "0.0199612, 0.0199372, 0.0199797, 0.0201013, 0.0202417, 0.0203217, 0.0203343", \
                           "0.0196193, 0.019604, 0.0196255, 0.0197413, 0.0198825, 0.0199774, 0.0200171", \
                           "0.0195696, 0.0195401, 0.0195543, 0.0196413, 0.0197846, 0.019905, 0.0199615", \
                           "0.020453, 0.0203888, 0.0203271, 0.0203475, 0.0204689, 0.0206006, 0.0206832", \
                           "0.0234301, 0.0233106, 0.0231238, 0.0230375, 0.0230264, 0.0231235, 0.0232161", \
                           "0.0312826, 0.0310442, 0.0307065, 0.030389, 0.0302644, 0.030178, 0.0302159");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0247501, 0.0247263, 0.0247257, 0.0247341, 0.0247868, 0.0248475, 0.0249221", \
                           "0.024455, 0.0244383, 0.0244168, 0.0244357, 0.0245003, 0.0245833, 0.0246645", \
                           "0.0242593, 0.0242432, 0.0242299, 0.0242449, 0.0243127, 0.0243969, 0.0244769", \
                           "0.0244599, 0.0244419, 0.0244361, 0.024462, 0.0245319, 0.0246282, 0.0247032", \
                           "0.0254633, 0.0254389, 0.0254353, 0.0254616, 0.0255198, 0.0256077, 0.0256922", \
                           "0.0280965, 0.0280808, 0.0280505, 0.0280702, 0.0281176, 0.0281941, 0.028259", \
                           "0.0347446, 0.0346662, 0.0346319, 0.0346161, 0.0346634, 0.0346988, 0.0347639");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0136413, 0.013611, 0.0135992, 0.0136344, 0.0137119, 0.0137864, 0.013832", \
                           "0.0135448, 0.0135144, 0.013503, 0.0135377, 0.0136113, 0.0136843, 0.0137302", \
                           "0.0134988, 0.0134703, 0.0134626, 0.0134948, 0.0135606, 0.013627, 0.01367", \
                           "0.013611, 0.0135861, 0.0135799, 0.0136079, 0.0136609, 0.0137129, 0.0137481", \
                           "0.0142448, 0.0142215, 0.0142177, 0.0142484, 0.0142954, 0.0143318, 0.0143556", \
                           "0.0164337, 0.0164055, 0.016399, 0.0164252, 0.0164669, 0.0164879, 0.0164902", \
                           "0.0226549, 0.0226103, 0.0225762, 0.0225771, 0.0225956, 0.02262, 0.0226153");
                }
            }
        }
    }
}
