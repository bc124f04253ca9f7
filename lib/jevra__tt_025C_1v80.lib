/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 df942bbef65a4fa3cf0a4853ce88d98638ae4995b4eb4375e12612074b806d33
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
            capacitance : 0.00210228;
            rise_capacitance : 0.00210214;
            fall_capacitance : 0.00210228;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00398588;
            rise_capacitance : 0.00398534;
            fall_capacitance : 0.00398588;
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
                    values("0.121477, 0.128458, 0.141952, 0.167818, 0.21926, 0.328242, 0.568113", \
                           "0.126129, 0.133107, 0.1466, 0.172462, 0.223907, 0.332897, 0.572752", \
                           "0.13693, 0.143916, 0.157405, 0.183267, 0.234705, 0.343701, 0.583596", \
                           "0.161675, 0.168672, 0.182161, 0.207991, 0.259392, 0.368401, 0.60831", \
                           "0.208874, 0.216156, 0.230026, 0.25615, 0.307661, 0.416677, 0.65672", \
                           "0.277335, 0.285841, 0.301497, 0.329637, 0.38257, 0.492102, 0.732117", \
                           "0.365946, 0.377002, 0.397007, 0.430684, 0.488029, 0.598964, 0.839013");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0312437, 0.0377729, 0.0517865, 0.0824636, 0.1521, 0.311981, 0.672601", \
                           "0.0312439, 0.0377755, 0.0517789, 0.0824675, 0.152107, 0.312015, 0.672708", \
                           "0.0312828, 0.0378228, 0.0518121, 0.0824892, 0.152116, 0.312, 0.672701", \
                           "0.0314715, 0.0379885, 0.0519591, 0.0826027, 0.152168, 0.31203, 0.672612", \
                           "0.0336998, 0.040134, 0.0538507, 0.0839393, 0.152788, 0.312114, 0.672873", \
                           "0.0413055, 0.0478397, 0.0612549, 0.0901086, 0.156654, 0.313616, 0.672889", \
                           "0.0560933, 0.0640015, 0.0785972, 0.106238, 0.167539, 0.31799, 0.674243");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.163536, 0.171855, 0.187367, 0.214792, 0.263022, 0.353018, 0.537617", \
                           "0.168165, 0.176485, 0.192001, 0.21942, 0.26765, 0.357651, 0.54226", \
                           "0.179401, 0.187712, 0.203219, 0.230626, 0.278867, 0.368881, 0.553496", \
                           "0.206008, 0.214298, 0.229768, 0.257142, 0.305406, 0.395491, 0.580164", \
                           "0.262584, 0.270939, 0.286498, 0.314009, 0.36246, 0.452753, 0.637555", \
                           "0.350328, 0.359492, 0.376467, 0.406037, 0.456929, 0.549443, 0.735127", \
                           "0.473467, 0.484243, 0.503998, 0.5378, 0.593915, 0.69137, 0.880001");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0370076, 0.042825, 0.05423, 0.0765252, 0.122796, 0.224916, 0.460292", \
                           "0.0370015, 0.042832, 0.0541916, 0.076553, 0.122916, 0.224863, 0.460269", \
                           "0.037013, 0.0428451, 0.0542106, 0.0765751, 0.122898, 0.224894, 0.46021", \
                           "0.0371204, 0.0429435, 0.0543485, 0.076689, 0.122952, 0.224919, 0.460354", \
                           "0.0387102, 0.0444617, 0.0557246, 0.0778051, 0.12368, 0.225236, 0.460431", \
                           "0.0458516, 0.0517532, 0.0631787, 0.0851339, 0.130049, 0.229618, 0.462109", \
                           "0.0610109, 0.066983, 0.0785214, 0.100444, 0.1441, 0.24055, 0.468046");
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
                    values("0.162876, 0.169603, 0.182573, 0.207392, 0.257306, 0.364889, 0.603867", \
                           "0.167432, 0.174158, 0.18712, 0.211946, 0.26186, 0.369445, 0.608425", \
                           "0.178694, 0.185415, 0.198383, 0.223204, 0.273125, 0.380719, 0.619684", \
                           "0.20492, 0.211648, 0.224603, 0.249427, 0.299378, 0.407008, 0.645967", \
                           "0.250362, 0.257149, 0.270179, 0.295108, 0.345147, 0.452851, 0.691867", \
                           "0.31397, 0.320824, 0.333982, 0.35911, 0.409358, 0.517219, 0.756138", \
                           "0.404462, 0.411615, 0.425186, 0.450776, 0.501491, 0.609616, 0.848648");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0304842, 0.0368963, 0.0507238, 0.0812646, 0.15107, 0.311444, 0.672597", \
                           "0.0304793, 0.0369009, 0.0507254, 0.081263, 0.15107, 0.311448, 0.672388", \
                           "0.0304841, 0.0369063, 0.0507261, 0.081266, 0.151069, 0.311423, 0.672394", \
                           "0.0304996, 0.0369117, 0.0507387, 0.0812671, 0.151067, 0.311424, 0.67242", \
                           "0.0307878, 0.0372346, 0.051044, 0.0814928, 0.151158, 0.31146, 0.672402", \
                           "0.0314852, 0.0378921, 0.0516428, 0.0820073, 0.151488, 0.311432, 0.672386", \
                           "0.0332952, 0.0396577, 0.0532763, 0.0833526, 0.152387, 0.311864, 0.672308");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.171001, 0.178612, 0.192796, 0.2181, 0.263653, 0.351054, 0.534166", \
                           "0.175528, 0.183139, 0.197318, 0.222627, 0.26818, 0.355581, 0.538694", \
                           "0.186252, 0.193859, 0.20804, 0.233345, 0.278915, 0.366318, 0.549433", \
                           "0.209194, 0.21679, 0.230961, 0.256287, 0.301878, 0.389305, 0.572435", \
                           "0.244152, 0.251756, 0.265987, 0.291392, 0.337071, 0.42455, 0.607678", \
                           "0.291085, 0.29871, 0.312945, 0.33841, 0.384211, 0.471785, 0.654965", \
                           "0.35196, 0.359763, 0.37428, 0.400137, 0.446348, 0.534251, 0.717541");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0330276, 0.0386808, 0.0499057, 0.0722195, 0.118459, 0.221065, 0.457922", \
                           "0.0330282, 0.0386796, 0.0498892, 0.0722266, 0.118457, 0.221061, 0.457928", \
                           "0.0330275, 0.0386804, 0.0498924, 0.0722033, 0.118488, 0.220962, 0.457867", \
                           "0.0330378, 0.0386912, 0.0499135, 0.0721993, 0.118493, 0.220963, 0.457921", \
                           "0.0331583, 0.038833, 0.0500947, 0.0723365, 0.118561, 0.221003, 0.457912", \
                           "0.0334824, 0.0391408, 0.0503439, 0.0725313, 0.118668, 0.220956, 0.45816", \
                           "0.034815, 0.0404688, 0.0515876, 0.0736074, 0.119462, 0.221518, 0.458068");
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
                    values("0.0774314, 0.0842743, 0.0974476, 0.122585, 0.172935, 0.28106, 0.520569", \
                           "0.0820489, 0.0888848, 0.102057, 0.127208, 0.177582, 0.285716, 0.525124", \
                           "0.092845, 0.0996334, 0.112761, 0.13787, 0.188288, 0.296476, 0.535938", \
                           "0.116674, 0.123406, 0.136443, 0.161516, 0.211955, 0.320218, 0.559726", \
                           "0.151869, 0.159322, 0.173209, 0.199191, 0.250506, 0.358954, 0.598493", \
                           "0.191244, 0.200602, 0.21718, 0.245408, 0.297658, 0.406699, 0.646912", \
                           "0.221648, 0.233565, 0.255052, 0.290296, 0.347291, 0.456974, 0.696692");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0299526, 0.036399, 0.0502557, 0.0808764, 0.150848, 0.311406, 0.672723", \
                           "0.0299549, 0.0364084, 0.0502541, 0.080881, 0.150857, 0.311401, 0.672454", \
                           "0.0298635, 0.0363401, 0.0502491, 0.0808772, 0.150856, 0.311376, 0.672401", \
                           "0.0305913, 0.0368498, 0.0505618, 0.0810517, 0.15089, 0.311378, 0.672571", \
                           "0.0360114, 0.0418852, 0.0547459, 0.0842698, 0.152773, 0.311988, 0.672411", \
                           "0.046584, 0.0528532, 0.0649731, 0.0913543, 0.15629, 0.314109, 0.673339", \
                           "0.0614883, 0.0699281, 0.0847414, 0.110479, 0.168072, 0.317123, 0.67472");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.13868, 0.14674, 0.161847, 0.188736, 0.23642, 0.326082, 0.510569", \
                           "0.142155, 0.150197, 0.165288, 0.192165, 0.239884, 0.329555, 0.514014", \
                           "0.152167, 0.160191, 0.175231, 0.20208, 0.249781, 0.339452, 0.523912", \
                           "0.178801, 0.186773, 0.201726, 0.228487, 0.276157, 0.365862, 0.55036", \
                           "0.241965, 0.249993, 0.264967, 0.291735, 0.339502, 0.429374, 0.613993", \
                           "0.343449, 0.35281, 0.370009, 0.399778, 0.450748, 0.543631, 0.729507", \
                           "0.497147, 0.50847, 0.529306, 0.564782, 0.62226, 0.720061, 0.908971");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0341226, 0.0400563, 0.0517581, 0.074717, 0.121767, 0.224447, 0.460215", \
                           "0.0341114, 0.0400451, 0.0517585, 0.0747457, 0.12176, 0.224442, 0.460215", \
                           "0.0340612, 0.040004, 0.0517053, 0.0747274, 0.12181, 0.224431, 0.46011", \
                           "0.0339248, 0.0399168, 0.0516668, 0.0746689, 0.12175, 0.224412, 0.460147", \
                           "0.0356179, 0.0413907, 0.0527892, 0.0753834, 0.12219, 0.224661, 0.460157", \
                           "0.044925, 0.0510422, 0.0627308, 0.0850179, 0.130364, 0.230534, 0.462579", \
                           "0.0594346, 0.0665514, 0.0798041, 0.103074, 0.146634, 0.241933, 0.469884");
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
                    values("0.148169, 0.155011, 0.168258, 0.193811, 0.244956, 0.35373, 0.593509", \
                           "0.15223, 0.159071, 0.172326, 0.197881, 0.249026, 0.357805, 0.597612", \
                           "0.163978, 0.170817, 0.184072, 0.209624, 0.260778, 0.36955, 0.609316", \
                           "0.19382, 0.200664, 0.213921, 0.239487, 0.290637, 0.399384, 0.639194", \
                           "0.257197, 0.264069, 0.27737, 0.302979, 0.354155, 0.462905, 0.702633", \
                           "0.352208, 0.359117, 0.372429, 0.398025, 0.449158, 0.557658, 0.79735", \
                           "0.494355, 0.501511, 0.515133, 0.540999, 0.592439, 0.701338, 0.940721");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0312071, 0.0376511, 0.0516527, 0.0824754, 0.152239, 0.312078, 0.672598", \
                           "0.0311976, 0.0376421, 0.0516456, 0.0824697, 0.152246, 0.312059, 0.672858", \
                           "0.0311823, 0.0376288, 0.0516293, 0.0824604, 0.152238, 0.312096, 0.672596", \
                           "0.0311533, 0.0376018, 0.0516077, 0.082438, 0.152232, 0.312066, 0.672879", \
                           "0.0313433, 0.037794, 0.0517501, 0.0825416, 0.152289, 0.312091, 0.672677", \
                           "0.03191, 0.0382414, 0.0520507, 0.0826765, 0.152201, 0.311741, 0.672511", \
                           "0.0341609, 0.0402211, 0.0536105, 0.0837786, 0.153082, 0.312228, 0.672268");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.119208, 0.126789, 0.140984, 0.166461, 0.212356, 0.300103, 0.483499", \
                           "0.124033, 0.13161, 0.145806, 0.171277, 0.217162, 0.304907, 0.488306", \
                           "0.135235, 0.14282, 0.157001, 0.182438, 0.22829, 0.316025, 0.499411", \
                           "0.160435, 0.167993, 0.18214, 0.207492, 0.25326, 0.340938, 0.524308", \
                           "0.201262, 0.20866, 0.22254, 0.247517, 0.29305, 0.380625, 0.56396", \
                           "0.240988, 0.248439, 0.262426, 0.28761, 0.333105, 0.420201, 0.602521", \
                           "0.272705, 0.280219, 0.294322, 0.319727, 0.365573, 0.453195, 0.636097");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.032686, 0.0383658, 0.0495856, 0.0718195, 0.11809, 0.22081, 0.457819", \
                           "0.0326767, 0.0383527, 0.0495524, 0.0718124, 0.11807, 0.220789, 0.457802", \
                           "0.0326386, 0.0382892, 0.0495535, 0.0717917, 0.11812, 0.220721, 0.4578", \
                           "0.0324037, 0.0380952, 0.0493609, 0.0717176, 0.118064, 0.220831, 0.457846", \
                           "0.0314959, 0.0371639, 0.0483873, 0.0708288, 0.117554, 0.220581, 0.457817", \
                           "0.0317206, 0.0374321, 0.0487446, 0.0711132, 0.117405, 0.219482, 0.456494", \
                           "0.0323019, 0.0380175, 0.0493482, 0.0717991, 0.118189, 0.220665, 0.456927");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0176755, 0.0177027, 0.0177664, 0.0178955, 0.0180819, 0.0182554, 0.0183691", \
                           "0.0175682, 0.0175953, 0.0176587, 0.0177877, 0.0179751, 0.0181493, 0.0182629", \
                           "0.0174129, 0.0174397, 0.0175015, 0.0176279, 0.0178132, 0.0179893, 0.0181057", \
                           "0.0172623, 0.0172861, 0.0173414, 0.0174513, 0.0176218, 0.017801, 0.0179307", \
                           "0.0173767, 0.0173842, 0.0174092, 0.0174755, 0.0176053, 0.0177788, 0.0179316", \
                           "0.0183066, 0.0182881, 0.0182701, 0.0182705, 0.0183365, 0.0184555, 0.0186105", \
                           "0.0216906, 0.0216372, 0.0215595, 0.0214643, 0.0213918, 0.0214051, 0.0215112");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0226576, 0.0226704, 0.022736, 0.0228905, 0.0230984, 0.0232904, 0.0233532", \
                           "0.0225611, 0.0225725, 0.0226396, 0.0228007, 0.0230131, 0.0231937, 0.0233084", \
                           "0.0224626, 0.0224728, 0.022536, 0.0226922, 0.0229088, 0.0230894, 0.0232025", \
                           "0.0223984, 0.0224031, 0.0224529, 0.0225888, 0.0227971, 0.0229882, 0.0231178", \
                           "0.0227301, 0.022711, 0.0227167, 0.0227981, 0.022971, 0.0231786, 0.0233269", \
                           "0.0242678, 0.0241894, 0.0241219, 0.0241076, 0.0241995, 0.0243618, 0.0245405", \
                           "0.0286816, 0.0285152, 0.0283279, 0.0281645, 0.0280894, 0.0281522, 0.0283162");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0236863, 0.023694, 0.0237126, 0.0237179, 0.0236397, 0.0235125, 0.0234337", \
                           "0.0235466, 0.0235554, 0.0235722, 0.0235771, 0.0235163, 0.0233996, 0.0232997", \
                           "0.023376, 0.0233873, 0.0234034, 0.0234074, 0.0233534, 0.0232434, 0.0231408", \
                           "0.0232635, 0.0232713, 0.0232875, 0.0232907, 0.0232413, 0.0231442, 0.0230397", \
                           "0.023552, 0.0235633, 0.0235787, 0.0235808, 0.0235456, 0.0234586, 0.0233651", \
                           "0.0248892, 0.0248919, 0.0248921, 0.0248944, 0.0248754, 0.0248107, 0.0247302", \
                           "0.0287948, 0.028809, 0.0287842, 0.0287851, 0.0287748, 0.0287309, 0.0286643");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0198754, 0.0198913, 0.0199276, 0.0199652, 0.0199603, 0.0199195, 0.0198797", \
                           "0.0197325, 0.0197483, 0.0197848, 0.0198224, 0.0198176, 0.0197769, 0.0197372", \
                           "0.0194758, 0.0194907, 0.019526, 0.0195632, 0.0195601, 0.0195213, 0.0194825", \
                           "0.0191767, 0.0191905, 0.0192237, 0.0192621, 0.019266, 0.0192331, 0.0191908", \
                           "0.0191509, 0.0191615, 0.0191913, 0.0192317, 0.0192473, 0.0192258, 0.0191937", \
                           "0.0200072, 0.0200133, 0.0200352, 0.0200762, 0.0201058, 0.0201, 0.0200774", \
                           "0.0234999, 0.0234977, 0.02351, 0.0235451, 0.0235873, 0.0236028, 0.0235917");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.00864571, 0.00868906, 0.00876829, 0.00886339, 0.00892405, 0.00894395, 0.00894659", \
                           "0.00847729, 0.00852027, 0.0085973, 0.00869491, 0.00876274, 0.00878474, 0.0087861", \
                           "0.00823181, 0.00827109, 0.00833833, 0.00842856, 0.00850434, 0.00853705, 0.0085406", \
                           "0.00798262, 0.00800272, 0.00803967, 0.0081094, 0.00819311, 0.00825363, 0.00827556", \
                           "0.00800727, 0.00800649, 0.0080256, 0.00805869, 0.00811252, 0.00818893, 0.00821813", \
                           "0.00892168, 0.00888907, 0.00884917, 0.00882897, 0.00884136, 0.00888484, 0.00892059", \
                           "0.0121383, 0.0120737, 0.0119791, 0.0118735, 0.0117903, 0.0117564, 0.0117554");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0194587, 0.0195089, 0.0196348, 0.0197828, 0.019912, 0.0200173, 0.0201267", \
                           "0.0191189, 0.019163, 0.0192683, 0.0194207, 0.019594, 0.0197126, 0.0197706", \
                           "0.0187782, 0.0188189, 0.0189082, 0.0190705, 0.0192332, 0.0193455, 0.0193893", \
                           "0.0185731, 0.0186072, 0.0186866, 0.0188298, 0.0189951, 0.0191253, 0.019194", \
                           "0.0187424, 0.0187547, 0.0188043, 0.0189031, 0.0190639, 0.0192192, 0.0193227", \
                           "0.0198467, 0.0198112, 0.01981, 0.0198455, 0.0199596, 0.0201168, 0.0202438", \
                           "0.0231473, 0.0230317, 0.0229047, 0.0228241, 0.0228566, 0.0230196, 0.0231404");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0224681, 0.0224776, 0.0225113, 0.0225613, 0.0226599, 0.0227259, 0.0228234", \
                           "0.0222179, 0.0222344, 0.0222692, 0.0223281, 0.0224414, 0.0225582, 0.022588", \
                           "0.0220626, 0.0220747, 0.0221128, 0.0221838, 0.022289, 0.0223883, 0.022497", \
                           "0.0221601, 0.0221694, 0.0222064, 0.0222827, 0.0223861, 0.0225012, 0.0225851", \
                           "0.0226197, 0.022639, 0.0226664, 0.022751, 0.0228579, 0.0229491, 0.0230538", \
                           "0.0237847, 0.0238067, 0.0238278, 0.0238892, 0.0239927, 0.0240955, 0.0241767", \
                           "0.0266834, 0.0266824, 0.0266961, 0.0267432, 0.0268259, 0.0269218, 0.0270535");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0127338, 0.0127521, 0.0128011, 0.0128934, 0.0130099, 0.0131062, 0.0131654", \
                           "0.012673, 0.0126916, 0.0127416, 0.0128319, 0.012945, 0.0130385, 0.0130977", \
                           "0.0126258, 0.0126474, 0.012698, 0.0127844, 0.0128875, 0.0129759, 0.0130328", \
                           "0.0126226, 0.0126463, 0.0126984, 0.0127721, 0.0128561, 0.0129286, 0.0129774", \
                           "0.0128665, 0.0128912, 0.0129401, 0.0130137, 0.0130842, 0.0131383, 0.0131741", \
                           "0.0138464, 0.0138699, 0.0139187, 0.0139933, 0.0140648, 0.0141029, 0.0141189", \
                           "0.0165979, 0.0166136, 0.0166555, 0.0167292, 0.0168042, 0.0168426, 0.0168414");
                }
            }
        }
    }
}
