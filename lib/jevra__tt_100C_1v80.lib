/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 dbd226906c0c717a85d6ac14be8b53978e7cf497fd497857c77a1d12af68a386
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
            capacitance : 0.00229908;
            rise_capacitance : 0.00229873;
            fall_capacitance : 0.00229908;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00407054;
            rise_capacitance : 0.00407054;
            fall_capacitance : 0.00407026;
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
                    values("0.124617, 0.13156, 0.144828, 0.169818, 0.218489, 0.319948, 0.542326", \
                           "0.128945, 0.135884, 0.149154, 0.174143, 0.22282, 0.324282, 0.546647", \
                           "0.139092, 0.146034, 0.159313, 0.184303, 0.232968, 0.334455, 0.556825", \
                           "0.162275, 0.169252, 0.182559, 0.207553, 0.256211, 0.357716, 0.58011", \
                           "0.206997, 0.214268, 0.227982, 0.253294, 0.30204, 0.403478, 0.625874", \
                           "0.274878, 0.28316, 0.298513, 0.325863, 0.376272, 0.478343, 0.700712", \
                           "0.373513, 0.383665, 0.402727, 0.435679, 0.491453, 0.596469, 0.819727");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0348657, 0.0411083, 0.0542235, 0.0828021, 0.147877, 0.298129, 0.639037", \
                           "0.0348761, 0.0410999, 0.0542281, 0.0828165, 0.147881, 0.298133, 0.639022", \
                           "0.0349611, 0.0411935, 0.0543082, 0.0828587, 0.1479, 0.298143, 0.639024", \
                           "0.0353701, 0.0415758, 0.0546343, 0.0831138, 0.148023, 0.298172, 0.639008", \
                           "0.0379883, 0.0442069, 0.0571009, 0.0849223, 0.148936, 0.298396, 0.639029", \
                           "0.0457504, 0.0523764, 0.0654669, 0.0924528, 0.154111, 0.300791, 0.639553", \
                           "0.0616012, 0.0695459, 0.0844607, 0.111814, 0.169415, 0.309255, 0.643122");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.158403, 0.166371, 0.181652, 0.20961, 0.260065, 0.355951, 0.555553", \
                           "0.162274, 0.170245, 0.185538, 0.213495, 0.263945, 0.359848, 0.55945", \
                           "0.171996, 0.179959, 0.195227, 0.223177, 0.273647, 0.369548, 0.569179", \
                           "0.19498, 0.202936, 0.218156, 0.246065, 0.296569, 0.392564, 0.592256", \
                           "0.23959, 0.247646, 0.263021, 0.291117, 0.341847, 0.438037, 0.637801", \
                           "0.300382, 0.309012, 0.325438, 0.355254, 0.408415, 0.506964, 0.707695", \
                           "0.379951, 0.389586, 0.407788, 0.440461, 0.497686, 0.600359, 0.803241");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0419153, 0.0473812, 0.0588398, 0.0826425, 0.133024, 0.245545, 0.506169", \
                           "0.0419486, 0.0474084, 0.0588898, 0.0826826, 0.13301, 0.245583, 0.506212", \
                           "0.0420117, 0.0474596, 0.0589183, 0.0827026, 0.133046, 0.245567, 0.506162", \
                           "0.0424184, 0.0478084, 0.0592361, 0.0829523, 0.133223, 0.245601, 0.506174", \
                           "0.0458786, 0.0509232, 0.0618881, 0.0850056, 0.134541, 0.246209, 0.506319", \
                           "0.0547612, 0.0594178, 0.0700763, 0.0930927, 0.141931, 0.251415, 0.508457", \
                           "0.0724717, 0.0759779, 0.0853025, 0.107522, 0.155392, 0.261764, 0.513853");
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
                    values("0.161013, 0.167733, 0.180588, 0.204841, 0.252414, 0.352968, 0.57479", \
                           "0.164901, 0.171616, 0.184472, 0.208726, 0.256298, 0.35684, 0.578693", \
                           "0.174729, 0.181442, 0.194298, 0.218548, 0.266125, 0.366679, 0.588528", \
                           "0.196218, 0.202928, 0.215786, 0.240027, 0.287617, 0.388202, 0.610062", \
                           "0.228233, 0.234985, 0.247855, 0.272245, 0.319947, 0.420624, 0.642587", \
                           "0.268761, 0.275584, 0.288642, 0.313135, 0.360973, 0.46174, 0.683609", \
                           "0.322115, 0.329151, 0.342527, 0.367402, 0.415636, 0.516647, 0.738601");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0331057, 0.0392883, 0.0523941, 0.081091, 0.146592, 0.29761, 0.639", \
                           "0.0331211, 0.0392961, 0.052397, 0.0810977, 0.146591, 0.297601, 0.639015", \
                           "0.0331074, 0.0392911, 0.0523937, 0.0810935, 0.146588, 0.297601, 0.639", \
                           "0.033155, 0.0393308, 0.0524243, 0.0811186, 0.146603, 0.297605, 0.638999", \
                           "0.0335055, 0.0396785, 0.0527937, 0.0814796, 0.146848, 0.297675, 0.639082", \
                           "0.0342526, 0.0404467, 0.0535536, 0.0820801, 0.14721, 0.297864, 0.638992", \
                           "0.0359241, 0.0421772, 0.0552578, 0.0835679, 0.148275, 0.298365, 0.639122");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.168591, 0.176046, 0.190338, 0.216479, 0.264397, 0.357885, 0.556382", \
                           "0.172769, 0.180232, 0.194514, 0.220653, 0.268565, 0.362061, 0.560559", \
                           "0.182916, 0.190366, 0.204646, 0.230792, 0.278706, 0.372209, 0.570706", \
                           "0.204674, 0.212123, 0.226385, 0.252524, 0.300456, 0.393996, 0.592511", \
                           "0.238581, 0.246031, 0.260338, 0.286566, 0.334614, 0.4282, 0.626735", \
                           "0.288502, 0.295992, 0.310344, 0.336644, 0.384853, 0.478582, 0.677191", \
                           "0.362502, 0.370179, 0.384858, 0.411672, 0.460475, 0.554666, 0.753482");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0354245, 0.041215, 0.053025, 0.0770675, 0.127812, 0.241666, 0.504484", \
                           "0.0354121, 0.0412134, 0.0530438, 0.0770905, 0.127867, 0.241672, 0.504488", \
                           "0.035413, 0.0412329, 0.053036, 0.0770563, 0.127864, 0.241664, 0.504463", \
                           "0.0354351, 0.0412338, 0.0530481, 0.0770779, 0.127861, 0.241663, 0.504459", \
                           "0.0356357, 0.0414324, 0.053282, 0.0773125, 0.127949, 0.241709, 0.50447", \
                           "0.0362024, 0.0420005, 0.0538029, 0.0777416, 0.128308, 0.24181, 0.504534", \
                           "0.0382445, 0.0440527, 0.0558222, 0.0796091, 0.129814, 0.242864, 0.504918");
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
                    values("0.0774826, 0.0842729, 0.0973021, 0.121782, 0.169539, 0.270279, 0.492312", \
                           "0.0818076, 0.0885818, 0.101598, 0.126073, 0.173853, 0.27461, 0.496629", \
                           "0.0919987, 0.0987198, 0.111658, 0.136088, 0.183882, 0.284686, 0.506727", \
                           "0.114304, 0.120914, 0.133673, 0.157937, 0.205732, 0.306603, 0.528749", \
                           "0.14561, 0.152908, 0.166548, 0.191717, 0.240357, 0.341519, 0.563615", \
                           "0.180481, 0.189186, 0.205224, 0.232908, 0.282804, 0.384431, 0.607301", \
                           "0.210534, 0.220795, 0.240371, 0.274525, 0.330478, 0.434189, 0.657073");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0320252, 0.0383219, 0.0516353, 0.0806669, 0.14643, 0.297566, 0.639006", \
                           "0.0320333, 0.0383115, 0.0516496, 0.0806657, 0.146425, 0.297565, 0.639001", \
                           "0.0318802, 0.0382055, 0.0515903, 0.0806526, 0.146411, 0.297566, 0.638995", \
                           "0.0328568, 0.0390102, 0.0520397, 0.0808956, 0.146505, 0.297586, 0.639049", \
                           "0.0384127, 0.0444843, 0.0570479, 0.084742, 0.148906, 0.298485, 0.639073", \
                           "0.0479034, 0.0548605, 0.0678392, 0.0935997, 0.153861, 0.301208, 0.64056", \
                           "0.0625488, 0.0709979, 0.0870971, 0.114704, 0.170187, 0.308364, 0.643576");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.128179, 0.135871, 0.15069, 0.177923, 0.227594, 0.322995, 0.522544", \
                           "0.131342, 0.139006, 0.153822, 0.181069, 0.230711, 0.326142, 0.525669", \
                           "0.140376, 0.148013, 0.162771, 0.189956, 0.239589, 0.335011, 0.534546", \
                           "0.164584, 0.172169, 0.186818, 0.213888, 0.263486, 0.358971, 0.55857", \
                           "0.217078, 0.224868, 0.239893, 0.267347, 0.317265, 0.413015, 0.612721", \
                           "0.294201, 0.302732, 0.319064, 0.348666, 0.401552, 0.50026, 0.701572", \
                           "0.413182, 0.422967, 0.441496, 0.474563, 0.531717, 0.633961, 0.837009");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0354278, 0.041481, 0.0537965, 0.078651, 0.130331, 0.244354, 0.505876", \
                           "0.0354147, 0.0414702, 0.0537735, 0.0786465, 0.130291, 0.244293, 0.505944", \
                           "0.0353524, 0.0414142, 0.0537389, 0.0785973, 0.130263, 0.244318, 0.50587", \
                           "0.0351858, 0.0412784, 0.0536583, 0.0785689, 0.130221, 0.244249, 0.505858", \
                           "0.0385803, 0.044633, 0.0566897, 0.0809714, 0.131579, 0.244833, 0.506004", \
                           "0.0471738, 0.0532421, 0.0654478, 0.0897622, 0.140105, 0.251525, 0.509116", \
                           "0.060525, 0.0670312, 0.0797501, 0.104245, 0.153048, 0.260578, 0.514895");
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
                    values("0.14644, 0.153185, 0.166129, 0.190754, 0.239184, 0.340593, 0.562932", \
                           "0.150003, 0.156744, 0.169702, 0.194317, 0.242747, 0.344165, 0.566534", \
                           "0.160359, 0.167092, 0.18006, 0.204691, 0.253124, 0.354527, 0.576875", \
                           "0.18715, 0.193895, 0.206856, 0.231489, 0.279938, 0.381324, 0.603672", \
                           "0.241979, 0.248684, 0.261662, 0.286336, 0.334805, 0.43619, 0.658536", \
                           "0.31849, 0.325223, 0.338161, 0.362756, 0.41115, 0.512334, 0.734466", \
                           "0.431169, 0.43814, 0.451327, 0.476166, 0.524817, 0.626425, 0.848552");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0341592, 0.0402965, 0.0534819, 0.082371, 0.147833, 0.298206, 0.639009", \
                           "0.0341346, 0.0402787, 0.0534599, 0.0823555, 0.147824, 0.298203, 0.639028", \
                           "0.0341003, 0.04024, 0.0534408, 0.0823328, 0.14781, 0.298193, 0.639008", \
                           "0.034039, 0.0401843, 0.0533646, 0.0822819, 0.147786, 0.298188, 0.639009", \
                           "0.0338836, 0.0400684, 0.0533144, 0.0823739, 0.147868, 0.298237, 0.639026", \
                           "0.0345016, 0.0405823, 0.0536535, 0.0824576, 0.147823, 0.298007, 0.638791", \
                           "0.0364174, 0.0424168, 0.0552323, 0.0836209, 0.148785, 0.298746, 0.638659");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.120458, 0.127841, 0.141996, 0.168052, 0.216054, 0.309772, 0.508482", \
                           "0.124971, 0.132339, 0.146494, 0.172541, 0.220536, 0.314245, 0.512961", \
                           "0.13575, 0.143122, 0.157264, 0.18329, 0.23126, 0.324947, 0.523654", \
                           "0.160235, 0.167597, 0.18171, 0.207686, 0.255567, 0.349206, 0.547879", \
                           "0.199811, 0.207022, 0.22091, 0.246513, 0.294187, 0.387766, 0.586425", \
                           "0.239508, 0.246761, 0.260745, 0.286583, 0.334293, 0.427441, 0.6252", \
                           "0.274489, 0.281835, 0.296011, 0.322217, 0.370484, 0.464681, 0.663969");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0347686, 0.0406344, 0.0525661, 0.0767092, 0.12756, 0.241512, 0.504425", \
                           "0.034747, 0.0406232, 0.0525603, 0.0767055, 0.127541, 0.241518, 0.504392", \
                           "0.0347209, 0.0405841, 0.0525169, 0.0766924, 0.127555, 0.241517, 0.504467", \
                           "0.0344839, 0.040369, 0.0523411, 0.0765675, 0.127512, 0.241507, 0.504433", \
                           "0.0335984, 0.0394844, 0.0513871, 0.0757188, 0.126962, 0.241381, 0.504413", \
                           "0.0339568, 0.0398674, 0.0518881, 0.0761609, 0.127008, 0.240481, 0.503353", \
                           "0.0352178, 0.0411399, 0.0531604, 0.0774694, 0.128552, 0.24293, 0.505162");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.019255, 0.0192401, 0.0192393, 0.0192918, 0.0194103, 0.0195365, 0.0196216", \
                           "0.0191372, 0.0191219, 0.0191202, 0.0191724, 0.0192914, 0.019419, 0.0195045", \
                           "0.0189936, 0.0189774, 0.0189746, 0.0190216, 0.0191375, 0.0192678, 0.0193561", \
                           "0.0190166, 0.0189962, 0.0189835, 0.019014, 0.019114, 0.0192442, 0.0193426", \
                           "0.0198938, 0.0198481, 0.0197862, 0.0197401, 0.0197627, 0.019858, 0.0199592", \
                           "0.0230437, 0.0229542, 0.0228212, 0.0226554, 0.0225255, 0.0224931, 0.022534", \
                           "0.0324486, 0.0322904, 0.0320276, 0.0316778, 0.031289, 0.0309781, 0.0308153");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0246998, 0.0246286, 0.0245091, 0.0244766, 0.0246437, 0.0247025, 0.0247455", \
                           "0.0246262, 0.0245277, 0.0244313, 0.0244263, 0.0245186, 0.0246321, 0.0246597", \
                           "0.0245528, 0.0244474, 0.0243577, 0.0243544, 0.0244471, 0.0245478, 0.0246117", \
                           "0.0246595, 0.024544, 0.024435, 0.0244057, 0.0244791, 0.024604, 0.0246915", \
                           "0.0258554, 0.0257066, 0.0255358, 0.0254158, 0.0254143, 0.025508, 0.0256055", \
                           "0.0296247, 0.0294292, 0.0291493, 0.0288468, 0.02868, 0.0286755, 0.0287411", \
                           "0.0394173, 0.0391223, 0.0386672, 0.0381189, 0.0376826, 0.0374311, 0.0373831");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.025183, 0.0251795, 0.0251791, 0.0252256, 0.02522, 0.0251725, 0.0251313", \
                           "0.0250462, 0.0250487, 0.0250516, 0.0250958, 0.0251135, 0.0250789, 0.0250366", \
                           "0.02492, 0.0249186, 0.0249349, 0.0249658, 0.0249894, 0.0249707, 0.0249176", \
                           "0.0250562, 0.0250573, 0.0250655, 0.0251025, 0.02513, 0.0251165, 0.0250848", \
                           "0.0261281, 0.0261263, 0.0261321, 0.026163, 0.0261849, 0.0261864, 0.0261593", \
                           "0.0294379, 0.0294284, 0.0294172, 0.0294284, 0.0294596, 0.0294577, 0.0294447", \
                           "0.0383099, 0.0383021, 0.0382996, 0.0382251, 0.0382283, 0.0382408, 0.0382229");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.019919, 0.0198898, 0.0198876, 0.0199259, 0.0199599, 0.0199616, 0.0199457", \
                           "0.0197695, 0.0197402, 0.0197371, 0.019774, 0.0198083, 0.0198102, 0.0197945", \
                           "0.0195497, 0.0195193, 0.019515, 0.0195521, 0.019586, 0.0195897, 0.0195746", \
                           "0.0194573, 0.0194251, 0.0194165, 0.019449, 0.0194882, 0.0194978, 0.0194868", \
                           "0.0201483, 0.0201146, 0.0200968, 0.0201273, 0.0201728, 0.0201921, 0.0201876", \
                           "0.023124, 0.0230793, 0.0230485, 0.0230647, 0.023111, 0.0231401, 0.023144", \
                           "0.0319517, 0.0318819, 0.03182, 0.0318017, 0.0318254, 0.0318575, 0.0318685");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0101915, 0.0102288, 0.0103085, 0.0104145, 0.010491, 0.0105227, 0.0105264", \
                           "0.0100274, 0.0100634, 0.0101411, 0.0102487, 0.0103295, 0.0103628, 0.0103671", \
                           "0.0098115, 0.00984012, 0.00990015, 0.00999803, 0.0100899, 0.0101362, 0.0101461", \
                           "0.00974211, 0.00973866, 0.00975665, 0.00981673, 0.009899, 0.00996112, 0.00998617", \
                           "0.0103924, 0.0103541, 0.0103195, 0.0102933, 0.010318, 0.0103655, 0.0104008", \
                           "0.0131013, 0.0130168, 0.0128937, 0.0127569, 0.0126578, 0.0126213, 0.0126085", \
                           "0.0212093, 0.0210411, 0.0208119, 0.0205118, 0.0201958, 0.0199754, 0.0197797");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.020311, 0.0203265, 0.0203442, 0.0204248, 0.02063, 0.0206899, 0.02079", \
                           "0.0200037, 0.0199802, 0.0200078, 0.0201352, 0.0202927, 0.0203779, 0.0204429", \
                           "0.019685, 0.0196664, 0.0196879, 0.0197968, 0.0199517, 0.0200676, 0.0200982", \
                           "0.0196403, 0.0196144, 0.0196274, 0.0197212, 0.0198613, 0.0199965, 0.0200736", \
                           "0.0205543, 0.0204662, 0.0204089, 0.0204424, 0.0205642, 0.0206893, 0.0207808", \
                           "0.0235418, 0.0234255, 0.0232375, 0.023124, 0.0231092, 0.023226, 0.023315", \
                           "0.0314072, 0.0311977, 0.0308426, 0.0305258, 0.0302991, 0.0302697, 0.0303215");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0246556, 0.0246396, 0.0246008, 0.0246347, 0.0246974, 0.0247558, 0.0247983", \
                           "0.0244041, 0.0243871, 0.0243666, 0.0243865, 0.024436, 0.0245326, 0.0246161", \
                           "0.0242513, 0.0242339, 0.0242227, 0.02424, 0.0243089, 0.0243969, 0.02448", \
                           "0.024491, 0.0244696, 0.0244617, 0.0244929, 0.0245596, 0.0246621, 0.0247493", \
                           "0.0255212, 0.0255001, 0.0254917, 0.0255167, 0.0255794, 0.0256716, 0.0257615", \
                           "0.0281887, 0.0281484, 0.0281296, 0.0281545, 0.0282015, 0.0282887, 0.028353", \
                           "0.0348079, 0.0347588, 0.0347312, 0.0347015, 0.034745, 0.0347973, 0.0348621");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0135895, 0.0135597, 0.0135488, 0.0135873, 0.0136672, 0.0137447, 0.0137925", \
                           "0.0135138, 0.0134833, 0.0134734, 0.0135105, 0.0135879, 0.0136636, 0.013711", \
                           "0.0135002, 0.0134715, 0.0134626, 0.0134979, 0.0135677, 0.0136368, 0.0136813", \
                           "0.0136517, 0.0136264, 0.0136203, 0.0136537, 0.0137105, 0.0137653, 0.0138021", \
                           "0.0143191, 0.0142951, 0.0142919, 0.0143249, 0.0143764, 0.0144151, 0.0144404", \
                           "0.0165304, 0.0165026, 0.0164923, 0.0165227, 0.0165674, 0.0165932, 0.0165971", \
                           "0.022756, 0.0227109, 0.0226767, 0.0226778, 0.0227034, 0.0227322, 0.0227311");
                }
            }
        }
    }
}
