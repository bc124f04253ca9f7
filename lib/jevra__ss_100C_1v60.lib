/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 49d2d96f6e4fec15c20403c75626227a18688a5ca970583e5d7dce8a85fcdac0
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
        cell_leakage_power : 3.91123;
        leakage_power () {
            when : "!A&!B";
            value : 5.23917;
        }
        leakage_power () {
            when : "!A&B";
            value : 2.47845;
        }
        leakage_power () {
            when : "A&!B";
            value : 3.18589;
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
            capacitance : 0.00220658;
            rise_capacitance : 0.00220658;
            fall_capacitance : 0.00220626;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0041191;
            rise_capacitance : 0.00411801;
            fall_capacitance : 0.0041191;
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
                    values("0.199416, 0.209137, 0.227671, 0.262437, 0.329865, 0.470214, 0.777934", \
                           "0.204728, 0.214438, 0.232959, 0.267726, 0.335159, 0.475513, 0.783217", \
                           "0.217133, 0.226836, 0.245357, 0.280139, 0.347574, 0.487934, 0.795646", \
                           "0.245939, 0.255623, 0.274199, 0.308989, 0.376444, 0.516829, 0.824615", \
                           "0.311142, 0.320925, 0.339516, 0.374294, 0.441735, 0.582174, 0.890017", \
                           "0.434034, 0.444562, 0.464243, 0.50028, 0.568588, 0.709233, 1.01713", \
                           "0.63763, 0.650389, 0.673592, 0.714067, 0.786553, 0.929114, 1.23741");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.04869, 0.0568365, 0.074363, 0.112684, 0.199649, 0.400785, 0.857676", \
                           "0.0486566, 0.0568259, 0.074365, 0.112679, 0.199648, 0.400768, 0.857781", \
                           "0.0486999, 0.0568597, 0.0743696, 0.112703, 0.199653, 0.400785, 0.85778", \
                           "0.0489389, 0.0570738, 0.0745516, 0.112834, 0.199706, 0.400755, 0.857685", \
                           "0.0496151, 0.0576487, 0.0750536, 0.113148, 0.199886, 0.400794, 0.857664", \
                           "0.0552925, 0.0632146, 0.0801781, 0.117429, 0.202346, 0.401554, 0.857778", \
                           "0.0708201, 0.0789092, 0.0956724, 0.131405, 0.212684, 0.406555, 0.858975");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.25528, 0.266957, 0.289164, 0.329543, 0.402912, 0.544587, 0.843413", \
                           "0.260074, 0.271756, 0.293952, 0.33434, 0.40771, 0.549372, 0.848202", \
                           "0.271575, 0.283254, 0.305474, 0.34584, 0.4192, 0.560912, 0.85974", \
                           "0.298755, 0.310425, 0.332591, 0.372929, 0.446345, 0.588055, 0.886903", \
                           "0.359157, 0.370789, 0.392894, 0.433152, 0.506563, 0.648476, 0.947562", \
                           "0.464239, 0.476382, 0.499311, 0.54071, 0.615216, 0.757792, 1.05713", \
                           "0.604814, 0.618292, 0.643568, 0.688582, 0.767973, 0.915308, 1.2173");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0573279, 0.065899, 0.08326, 0.118361, 0.193159, 0.362048, 0.752801", \
                           "0.0573218, 0.0659165, 0.0832213, 0.118347, 0.193151, 0.362065, 0.752801", \
                           "0.0573587, 0.0659264, 0.0832378, 0.11835, 0.193204, 0.362045, 0.752911", \
                           "0.057407, 0.0659977, 0.0833223, 0.118487, 0.193211, 0.362052, 0.753242", \
                           "0.0578089, 0.0664076, 0.0837025, 0.118811, 0.193479, 0.362233, 0.752822", \
                           "0.0623259, 0.0710095, 0.0884452, 0.123112, 0.196493, 0.363535, 0.753036", \
                           "0.0727582, 0.0820555, 0.100315, 0.13597, 0.209418, 0.373573, 0.757725");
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
                    values("0.251569, 0.261041, 0.27911, 0.313063, 0.379245, 0.518585, 0.825914", \
                           "0.256355, 0.265823, 0.2839, 0.317859, 0.384027, 0.523375, 0.830677", \
                           "0.267848, 0.277332, 0.295403, 0.329348, 0.39553, 0.534864, 0.842151", \
                           "0.295103, 0.30457, 0.322649, 0.356584, 0.422781, 0.562151, 0.869506", \
                           "0.349153, 0.358627, 0.376703, 0.410642, 0.476861, 0.616272, 0.923678", \
                           "0.42359, 0.433159, 0.451367, 0.485503, 0.551865, 0.691515, 0.998835", \
                           "0.51048, 0.520243, 0.538804, 0.573323, 0.640149, 0.779984, 1.08742");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0462907, 0.0544726, 0.0720354, 0.110488, 0.19799, 0.400133, 0.858223", \
                           "0.0462887, 0.0544651, 0.0720404, 0.110484, 0.19799, 0.40011, 0.858055", \
                           "0.0462905, 0.0544685, 0.0720468, 0.110481, 0.198002, 0.40011, 0.857973", \
                           "0.0463094, 0.0544784, 0.0720477, 0.110511, 0.197991, 0.400113, 0.858345", \
                           "0.0463843, 0.0545487, 0.0721154, 0.110545, 0.198013, 0.400115, 0.858418", \
                           "0.0471057, 0.0552726, 0.072819, 0.111114, 0.198386, 0.400305, 0.857999", \
                           "0.0486419, 0.0568143, 0.0742947, 0.112442, 0.199318, 0.40064, 0.858012");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.273333, 0.284278, 0.305093, 0.343155, 0.413377, 0.5522, 0.849807", \
                           "0.278445, 0.289372, 0.310198, 0.348266, 0.41848, 0.557311, 0.854911", \
                           "0.290661, 0.301585, 0.322409, 0.36047, 0.430694, 0.569526, 0.867122", \
                           "0.319796, 0.330725, 0.351527, 0.389587, 0.459836, 0.598665, 0.896277", \
                           "0.38037, 0.391282, 0.412073, 0.450149, 0.520426, 0.659334, 0.957011", \
                           "0.478722, 0.489657, 0.510474, 0.548541, 0.618996, 0.758068, 1.05578", \
                           "0.63829, 0.649307, 0.670242, 0.70855, 0.779241, 0.918537, 1.21641");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0511825, 0.05961, 0.0767794, 0.111867, 0.187174, 0.357816, 0.751084", \
                           "0.0511821, 0.0596096, 0.0767668, 0.111918, 0.187185, 0.35781, 0.751158", \
                           "0.0512123, 0.0596007, 0.0767586, 0.111896, 0.187308, 0.357797, 0.751233", \
                           "0.0511837, 0.0596189, 0.0767485, 0.111887, 0.187156, 0.357833, 0.751158", \
                           "0.0512324, 0.0596433, 0.0768129, 0.111946, 0.18722, 0.357784, 0.751058", \
                           "0.0514857, 0.0599127, 0.0771138, 0.112132, 0.187421, 0.357963, 0.751101", \
                           "0.0523525, 0.0608142, 0.0779188, 0.112953, 0.187904, 0.358245, 0.750629");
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
                    values("0.123977, 0.133624, 0.151986, 0.186151, 0.252388, 0.3918, 0.699172", \
                           "0.129253, 0.138901, 0.157259, 0.191433, 0.257702, 0.397123, 0.704485", \
                           "0.141539, 0.15116, 0.169458, 0.20363, 0.269947, 0.409394, 0.716722", \
                           "0.169554, 0.179067, 0.197207, 0.231293, 0.297641, 0.437192, 0.744654", \
                           "0.229438, 0.239212, 0.257594, 0.291802, 0.358287, 0.497996, 0.805668", \
                           "0.321654, 0.333208, 0.354015, 0.390667, 0.459036, 0.599965, 0.90747", \
                           "0.45098, 0.466265, 0.493458, 0.537682, 0.610994, 0.752914, 1.06147");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0458156, 0.0540782, 0.0717839, 0.11041, 0.197998, 0.40011, 0.858047", \
                           "0.0458561, 0.0541081, 0.0718389, 0.110424, 0.198015, 0.400111, 0.857795", \
                           "0.0458409, 0.0541105, 0.0718336, 0.110426, 0.198021, 0.400114, 0.857745", \
                           "0.0455587, 0.0539483, 0.0717332, 0.110411, 0.197981, 0.400105, 0.857874", \
                           "0.0487258, 0.056571, 0.0736122, 0.111419, 0.198361, 0.400194, 0.858314", \
                           "0.0613014, 0.0687314, 0.0843374, 0.119478, 0.203605, 0.40251, 0.858024", \
                           "0.0839747, 0.093205, 0.109511, 0.141163, 0.216024, 0.407298, 0.860926");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.204975, 0.216488, 0.238372, 0.278171, 0.350764, 0.491888, 0.790537", \
                           "0.208921, 0.220431, 0.242314, 0.282131, 0.35474, 0.495893, 0.794498", \
                           "0.219204, 0.230692, 0.252543, 0.292342, 0.364928, 0.506097, 0.804734", \
                           "0.245899, 0.257333, 0.279131, 0.318821, 0.391394, 0.532573, 0.831215", \
                           "0.311825, 0.32316, 0.344748, 0.384238, 0.456747, 0.598084, 0.896904", \
                           "0.437821, 0.450147, 0.473267, 0.514904, 0.589644, 0.732086, 1.03118", \
                           "0.618863, 0.633719, 0.661002, 0.708187, 0.789016, 0.937164, 1.24046");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0530072, 0.0617504, 0.0793952, 0.115317, 0.191242, 0.361321, 0.752829", \
                           "0.053003, 0.0617303, 0.0794294, 0.11532, 0.191238, 0.361296, 0.752994", \
                           "0.052989, 0.0617155, 0.0793844, 0.115279, 0.191331, 0.36133, 0.752647", \
                           "0.0529367, 0.0616446, 0.0793441, 0.115263, 0.191227, 0.361268, 0.752682", \
                           "0.0527824, 0.0615822, 0.0793853, 0.115332, 0.191312, 0.361283, 0.752602", \
                           "0.0612689, 0.0700194, 0.0874706, 0.122717, 0.196525, 0.363549, 0.753057", \
                           "0.080525, 0.0896958, 0.107387, 0.14192, 0.21363, 0.377087, 0.760362");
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
                    values("0.237554, 0.24712, 0.265424, 0.299878, 0.367063, 0.507381, 0.815197", \
                           "0.241505, 0.251073, 0.269364, 0.303818, 0.371008, 0.511333, 0.81909", \
                           "0.25265, 0.262205, 0.280513, 0.314975, 0.382159, 0.522454, 0.830213", \
                           "0.281996, 0.291553, 0.309851, 0.344329, 0.411502, 0.551798, 0.859572", \
                           "0.3533, 0.362846, 0.381134, 0.415636, 0.482763, 0.623058, 0.930845", \
                           "0.483646, 0.493218, 0.511545, 0.545897, 0.613107, 0.753443, 1.06114", \
                           "0.663727, 0.673593, 0.692244, 0.727025, 0.794473, 0.93478, 1.24182");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0476691, 0.0557905, 0.073395, 0.112096, 0.199525, 0.400812, 0.857735", \
                           "0.0476688, 0.0557801, 0.0733863, 0.112126, 0.1995, 0.400813, 0.857645", \
                           "0.0476362, 0.0557516, 0.0733707, 0.112108, 0.199482, 0.40081, 0.857637", \
                           "0.0476051, 0.0557264, 0.0733378, 0.112047, 0.199498, 0.400769, 0.857847", \
                           "0.0475228, 0.0556211, 0.0732664, 0.112007, 0.199465, 0.400762, 0.857944", \
                           "0.0478786, 0.055891, 0.0733487, 0.111917, 0.19957, 0.400962, 0.857642", \
                           "0.0500993, 0.0579224, 0.0750902, 0.113254, 0.20019, 0.400795, 0.85678");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.198449, 0.209299, 0.229952, 0.26788, 0.338189, 0.477327, 0.775232", \
                           "0.203889, 0.214733, 0.235384, 0.273299, 0.343602, 0.482738, 0.780648", \
                           "0.216751, 0.227584, 0.248231, 0.286132, 0.35641, 0.495531, 0.793434", \
                           "0.247259, 0.258105, 0.278756, 0.316634, 0.386847, 0.525919, 0.823805", \
                           "0.314088, 0.324939, 0.345567, 0.38342, 0.45359, 0.592603, 0.890484", \
                           "0.413421, 0.424197, 0.444716, 0.48234, 0.552034, 0.690857, 0.98867", \
                           "0.552898, 0.563752, 0.58443, 0.622368, 0.692608, 0.831322, 1.12807");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0508146, 0.0593155, 0.0765218, 0.111826, 0.187088, 0.357833, 0.751052", \
                           "0.0508149, 0.0592843, 0.0765212, 0.111833, 0.187078, 0.357725, 0.751216", \
                           "0.0508007, 0.0592756, 0.0765063, 0.111745, 0.18712, 0.357754, 0.751037", \
                           "0.0507671, 0.0592294, 0.0764727, 0.111748, 0.187087, 0.357748, 0.751507", \
                           "0.0506303, 0.0591364, 0.0763741, 0.111781, 0.187212, 0.357772, 0.751063", \
                           "0.0502435, 0.0587156, 0.0759265, 0.111017, 0.186188, 0.357293, 0.75125", \
                           "0.0509558, 0.0594337, 0.0766801, 0.111911, 0.18705, 0.356837, 0.748372");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0151802, 0.0151885, 0.015214, 0.0152765, 0.0153792, 0.0154791, 0.0155441", \
                           "0.0151049, 0.0151126, 0.0151371, 0.0151997, 0.015304, 0.0154031, 0.0154681", \
                           "0.014983, 0.0149905, 0.015015, 0.0150773, 0.0151803, 0.0152833, 0.0153488", \
                           "0.0148061, 0.0148141, 0.0148368, 0.0148959, 0.0149982, 0.0151038, 0.0151746", \
                           "0.0146617, 0.0146638, 0.0146778, 0.014722, 0.0148112, 0.0149205, 0.015006", \
                           "0.0148413, 0.0148313, 0.0148218, 0.0148298, 0.0148792, 0.0149738, 0.0150727", \
                           "0.0159348, 0.015904, 0.0158552, 0.0158069, 0.015784, 0.0158202, 0.0158996");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0186835, 0.0186867, 0.0187374, 0.0188526, 0.0190148, 0.0191785, 0.0192617", \
                           "0.0186286, 0.0186341, 0.0186755, 0.0187965, 0.0189688, 0.0191174, 0.0192119", \
                           "0.0185517, 0.0185599, 0.0186015, 0.0187167, 0.018888, 0.0190407, 0.0191369", \
                           "0.0184418, 0.018448, 0.0184858, 0.0185914, 0.0187592, 0.0189206, 0.0190252", \
                           "0.0183362, 0.0183357, 0.0183589, 0.0184497, 0.0186087, 0.0187731, 0.0188858", \
                           "0.0186284, 0.0186015, 0.0185949, 0.0186218, 0.0187322, 0.0188999, 0.0190514", \
                           "0.0198972, 0.0198191, 0.0197837, 0.0197433, 0.0197898, 0.0199177, 0.0201059");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0200242, 0.0200458, 0.0200846, 0.0201542, 0.0202199, 0.0202137, 0.0202112", \
                           "0.0199546, 0.0199766, 0.0200211, 0.0200833, 0.0201396, 0.0201545, 0.0201405", \
                           "0.0198379, 0.0198601, 0.0199031, 0.0199678, 0.0200294, 0.0200454, 0.020026", \
                           "0.0196624, 0.0196896, 0.0197339, 0.0197991, 0.0198553, 0.0198735, 0.0198577", \
                           "0.0195637, 0.0195836, 0.0196243, 0.019691, 0.0197499, 0.0197786, 0.0197738", \
                           "0.0198275, 0.0198459, 0.0198791, 0.0199351, 0.020008, 0.02004, 0.0200431", \
                           "0.0210203, 0.0210213, 0.021061, 0.0211119, 0.0211722, 0.0212253, 0.0212606");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0155484, 0.015583, 0.0156531, 0.0157618, 0.0158582, 0.0159036, 0.0159143", \
                           "0.0154576, 0.0154917, 0.0155627, 0.0156714, 0.0157675, 0.0158125, 0.015823", \
                           "0.0152972, 0.0153309, 0.0154005, 0.0155085, 0.0156049, 0.0156505, 0.0156617", \
                           "0.0150506, 0.0150822, 0.015152, 0.0152597, 0.0153569, 0.0154034, 0.0154174", \
                           "0.0148664, 0.0148977, 0.0149634, 0.0150661, 0.015168, 0.0152231, 0.0152406", \
                           "0.0149931, 0.0150218, 0.0150821, 0.0151808, 0.0152885, 0.0153565, 0.0153831", \
                           "0.0160022, 0.0160257, 0.0160751, 0.0161677, 0.0162782, 0.0163635, 0.0164043");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00823239, 0.00827572, 0.00835205, 0.00844224, 0.00850186, 0.00852483, 0.00852924", \
                           "0.00812246, 0.00816529, 0.00824059, 0.00833294, 0.00839604, 0.00842003, 0.00842374", \
                           "0.00793532, 0.00797779, 0.00804915, 0.00814049, 0.00820796, 0.00823614, 0.00824011", \
                           "0.00767024, 0.00770155, 0.00775734, 0.00783684, 0.00791305, 0.00795817, 0.00797126", \
                           "0.00743195, 0.00744194, 0.00747766, 0.00753839, 0.0076205, 0.00768474, 0.0077188", \
                           "0.00750749, 0.00750435, 0.00751892, 0.00755475, 0.00761291, 0.00768687, 0.00774018", \
                           "0.00842493, 0.00840811, 0.00838423, 0.00837145, 0.00838077, 0.00841936, 0.00846972");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.01585, 0.015894, 0.0160102, 0.0161555, 0.0163015, 0.0163793, 0.0164767", \
                           "0.0156657, 0.0157129, 0.0158053, 0.0159588, 0.0161114, 0.0162143, 0.0162373", \
                           "0.0153901, 0.0154342, 0.0155305, 0.0156804, 0.0158367, 0.0159415, 0.015988", \
                           "0.0151239, 0.0151724, 0.0152575, 0.015399, 0.0155564, 0.0156694, 0.0157299", \
                           "0.0149764, 0.0150078, 0.0150771, 0.0151958, 0.0153561, 0.0154865, 0.0155713", \
                           "0.0151623, 0.0151673, 0.0152153, 0.0152952, 0.0154202, 0.0155674, 0.0156777", \
                           "0.0160874, 0.0160897, 0.0160689, 0.0160876, 0.0161769, 0.01632, 0.0164421");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.019184, 0.0191906, 0.0192272, 0.0192708, 0.0193567, 0.0194338, 0.0195269", \
                           "0.0190166, 0.019029, 0.0190587, 0.0191058, 0.0191913, 0.0192764, 0.0193495", \
                           "0.0188283, 0.0188433, 0.0188742, 0.0189293, 0.0190071, 0.0190998, 0.0191705", \
                           "0.0187396, 0.0187547, 0.018787, 0.0188435, 0.0189223, 0.0190156, 0.0190892", \
                           "0.0189049, 0.0189195, 0.0189591, 0.0190128, 0.0191005, 0.0191746, 0.0192432", \
                           "0.0193748, 0.0193924, 0.0194147, 0.019474, 0.0195575, 0.0196299, 0.019696", \
                           "0.020454, 0.0204661, 0.0204876, 0.0205299, 0.0206035, 0.0206984, 0.0207592");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0103438, 0.010373, 0.0104303, 0.0105224, 0.0106328, 0.0107262, 0.0107844", \
                           "0.0102965, 0.0103261, 0.0103837, 0.0104747, 0.0105836, 0.010676, 0.0107344", \
                           "0.010235, 0.0102627, 0.0103219, 0.010413, 0.0105185, 0.0106082, 0.0106659", \
                           "0.0102058, 0.010235, 0.0102943, 0.0103839, 0.0104845, 0.0105665, 0.0106207", \
                           "0.0102451, 0.0102768, 0.0103359, 0.0104219, 0.0105116, 0.010584, 0.0106323", \
                           "0.0105547, 0.010586, 0.0106434, 0.0107278, 0.010815, 0.0108795, 0.0109192", \
                           "0.0115213, 0.0115491, 0.0116009, 0.0116846, 0.0117765, 0.0118433, 0.0118758");
                }
            }
        }
    }
}
