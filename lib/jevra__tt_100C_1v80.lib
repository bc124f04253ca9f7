/* Written by char (python -m char); `make lib` writes it again. Netlists from signoff extract:
   jv_xor2_1 sha256 5ae3d75461da13cc8468d34715f1fc868e5e4fa9443f713ad719df0b9aab21a6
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
        cell_leakage_power : 27.47;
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
            value : 21.5537;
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
            capacitance : 0.00227391;
            rise_capacitance : 0.00227342;
            fall_capacitance : 0.00227391;
            max_transition : 1;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00463953;
            rise_capacitance : 0.00463953;
            fall_capacitance : 0.00463913;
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
                    values("0.127136, 0.134083, 0.14742, 0.172602, 0.221466, 0.322993, 0.545343", \
                           "0.131455, 0.138401, 0.151741, 0.17692, 0.225783, 0.327311, 0.54969", \
                           "0.141603, 0.148551, 0.161894, 0.187076, 0.235947, 0.337495, 0.559852", \
                           "0.164934, 0.171897, 0.185263, 0.210433, 0.259295, 0.360864, 0.583283", \
                           "0.210072, 0.217314, 0.231079, 0.256554, 0.305521, 0.407033, 0.629427", \
                           "0.278282, 0.286516, 0.301916, 0.329482, 0.380214, 0.482446, 0.7048", \
                           "0.376986, 0.387112, 0.406226, 0.439473, 0.495818, 0.601166, 0.824447");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0362711, 0.0425423, 0.0556976, 0.0842808, 0.149097, 0.298877, 0.639488", \
                           "0.0362771, 0.0425334, 0.0557103, 0.0842769, 0.149098, 0.298882, 0.639614", \
                           "0.0363541, 0.0426186, 0.0557637, 0.0843194, 0.149121, 0.298929, 0.639491", \
                           "0.0366728, 0.0429233, 0.0560685, 0.084542, 0.14924, 0.298969, 0.639587", \
                           "0.0392722, 0.045573, 0.0584887, 0.0863917, 0.150172, 0.299167, 0.639477", \
                           "0.0470927, 0.053785, 0.0670056, 0.0941433, 0.155607, 0.301731, 0.639976", \
                           "0.0630525, 0.0710789, 0.0862735, 0.113953, 0.171598, 0.310612, 0.643624");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.160585, 0.168741, 0.184413, 0.213065, 0.26448, 0.361451, 0.561581", \
                           "0.164485, 0.172647, 0.188322, 0.216969, 0.268383, 0.365365, 0.565493", \
                           "0.174159, 0.182307, 0.197964, 0.226614, 0.278047, 0.375048, 0.575193", \
                           "0.196972, 0.20511, 0.22073, 0.249354, 0.300828, 0.397912, 0.598136", \
                           "0.241477, 0.249752, 0.265567, 0.294394, 0.34612, 0.443415, 0.643745", \
                           "0.302047, 0.310921, 0.327813, 0.358448, 0.412655, 0.512394, 0.713829", \
                           "0.380933, 0.390871, 0.409616, 0.443147, 0.501568, 0.6056, 0.809496");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0441557, 0.0497501, 0.0614059, 0.085431, 0.135799, 0.248125, 0.507787", \
                           "0.0441874, 0.0497604, 0.0614215, 0.0854191, 0.135873, 0.248129, 0.507918", \
                           "0.0442453, 0.0498257, 0.0614903, 0.0855095, 0.135836, 0.248142, 0.507787", \
                           "0.0446756, 0.0502071, 0.0618137, 0.0857727, 0.136033, 0.24826, 0.507906", \
                           "0.0483133, 0.0535113, 0.0645845, 0.0878773, 0.137416, 0.248835, 0.508257", \
                           "0.057534, 0.0623658, 0.0731306, 0.0962569, 0.145039, 0.25422, 0.510229", \
                           "0.0755003, 0.0795047, 0.0890147, 0.111158, 0.158921, 0.265054, 0.516222");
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
                    values("0.171345, 0.178168, 0.191285, 0.215996, 0.264035, 0.364748, 0.586652", \
                           "0.175253, 0.18207, 0.195197, 0.219891, 0.26794, 0.368651, 0.590603", \
                           "0.185079, 0.191896, 0.205013, 0.229712, 0.277758, 0.378483, 0.6004", \
                           "0.206795, 0.213626, 0.226735, 0.251422, 0.299484, 0.400229, 0.622104", \
                           "0.239748, 0.246587, 0.259788, 0.284598, 0.33277, 0.433585, 0.655488", \
                           "0.281588, 0.288511, 0.301812, 0.32675, 0.375078, 0.476001, 0.697767", \
                           "0.336811, 0.343951, 0.357576, 0.382897, 0.431652, 0.532868, 0.754773");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0352399, 0.0415166, 0.0547304, 0.0834231, 0.148463, 0.298733, 0.639838", \
                           "0.0352374, 0.0415154, 0.054741, 0.0834041, 0.148473, 0.298715, 0.639937", \
                           "0.0352389, 0.0415235, 0.0547404, 0.0834104, 0.148464, 0.29873, 0.63985", \
                           "0.0352675, 0.0415575, 0.0547679, 0.0834456, 0.148474, 0.298705, 0.639745", \
                           "0.0355987, 0.0419209, 0.0551701, 0.0838172, 0.148689, 0.298802, 0.639669", \
                           "0.0363643, 0.0426895, 0.0558869, 0.0843881, 0.149098, 0.299044, 0.639569", \
                           "0.0380547, 0.0444338, 0.0576337, 0.0859499, 0.15026, 0.299538, 0.639675");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.181129, 0.188779, 0.203492, 0.230424, 0.279516, 0.374228, 0.573201", \
                           "0.185326, 0.192971, 0.207665, 0.23461, 0.283709, 0.378412, 0.57737", \
                           "0.195457, 0.203104, 0.217792, 0.244735, 0.293835, 0.388553, 0.587516", \
                           "0.217378, 0.225016, 0.239696, 0.266644, 0.315774, 0.410513, 0.609492", \
                           "0.251991, 0.259657, 0.274401, 0.301389, 0.3506, 0.445394, 0.644391", \
                           "0.30314, 0.310812, 0.325561, 0.352663, 0.402021, 0.496954, 0.695998", \
                           "0.379331, 0.387172, 0.402238, 0.429799, 0.479747, 0.575209, 0.774505");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0377531, 0.0437226, 0.0557866, 0.080197, 0.131184, 0.244572, 0.50608", \
                           "0.0377454, 0.0437051, 0.0558015, 0.0801859, 0.131185, 0.244593, 0.506175", \
                           "0.0377518, 0.0437257, 0.0558024, 0.0802016, 0.131235, 0.244569, 0.506242", \
                           "0.0377682, 0.0437251, 0.0558214, 0.0801982, 0.131195, 0.244598, 0.506182", \
                           "0.0379747, 0.0439453, 0.0560878, 0.0804515, 0.131261, 0.244627, 0.506311", \
                           "0.0384935, 0.0444537, 0.0565311, 0.0808599, 0.131547, 0.244565, 0.506385", \
                           "0.0404675, 0.0464204, 0.0585037, 0.0826759, 0.133114, 0.245864, 0.506558");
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
                    values("0.0871052, 0.0940085, 0.107274, 0.132089, 0.180193, 0.281004, 0.503049", \
                           "0.0911959, 0.0980925, 0.111349, 0.136202, 0.184319, 0.285143, 0.507186", \
                           "0.101033, 0.107895, 0.121115, 0.145926, 0.194094, 0.29496, 0.516938", \
                           "0.12342, 0.130149, 0.143213, 0.167935, 0.216132, 0.31709, 0.539167", \
                           "0.156594, 0.164041, 0.178014, 0.203747, 0.253047, 0.35435, 0.576425", \
                           "0.194216, 0.203117, 0.219612, 0.247999, 0.298687, 0.400804, 0.623812", \
                           "0.228528, 0.239066, 0.259175, 0.294354, 0.351546, 0.455853, 0.678675");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0345434, 0.0408903, 0.0541925, 0.0830446, 0.14829, 0.298693, 0.63986", \
                           "0.0345446, 0.04088, 0.0541811, 0.0830506, 0.148298, 0.29867, 0.639867", \
                           "0.0344585, 0.0408098, 0.0541645, 0.0830171, 0.148285, 0.298697, 0.639651", \
                           "0.0350479, 0.0412666, 0.0545232, 0.0832741, 0.148377, 0.29874, 0.639847", \
                           "0.0409787, 0.0471523, 0.0598136, 0.0876665, 0.151137, 0.299715, 0.63983", \
                           "0.0512144, 0.0582405, 0.0713534, 0.0970464, 0.156749, 0.303189, 0.641362", \
                           "0.0663986, 0.0751298, 0.091562, 0.119656, 0.174435, 0.310699, 0.644632");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.144558, 0.152467, 0.167757, 0.195846, 0.246655, 0.343211, 0.543168", \
                           "0.147233, 0.155131, 0.170413, 0.198508, 0.249325, 0.345877, 0.545881", \
                           "0.155584, 0.163447, 0.178683, 0.206739, 0.257536, 0.354097, 0.554116", \
                           "0.178989, 0.186804, 0.201931, 0.229867, 0.280634, 0.377247, 0.577317", \
                           "0.232888, 0.240924, 0.256273, 0.284366, 0.335377, 0.432236, 0.632458", \
                           "0.313125, 0.32189, 0.338678, 0.369223, 0.423508, 0.523892, 0.725964", \
                           "0.436324, 0.446337, 0.465363, 0.499425, 0.558262, 0.662477, 0.86702");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0382707, 0.0444308, 0.0568893, 0.0819156, 0.13362, 0.247124, 0.507605", \
                           "0.0382532, 0.0444085, 0.0568712, 0.0819153, 0.133598, 0.247128, 0.507541", \
                           "0.0382006, 0.0443802, 0.0568384, 0.0818988, 0.133632, 0.247117, 0.507539", \
                           "0.0380604, 0.0442377, 0.0568058, 0.0818845, 0.133586, 0.247076, 0.507525", \
                           "0.0412441, 0.0472567, 0.0594114, 0.0837882, 0.134706, 0.247549, 0.507927", \
                           "0.0503441, 0.0564968, 0.0689481, 0.093677, 0.144227, 0.255128, 0.511278", \
                           "0.0645065, 0.0711725, 0.0841724, 0.108983, 0.158312, 0.265427, 0.518426");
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
                    values("0.149297, 0.156059, 0.169086, 0.193852, 0.242462, 0.344004, 0.566455", \
                           "0.152751, 0.159514, 0.172538, 0.197313, 0.245919, 0.347461, 0.569918", \
                           "0.163145, 0.169904, 0.182926, 0.207719, 0.256323, 0.357842, 0.580347", \
                           "0.189959, 0.196713, 0.209757, 0.234553, 0.283161, 0.384661, 0.607104", \
                           "0.243916, 0.250633, 0.263689, 0.288527, 0.337163, 0.43864, 0.661051", \
                           "0.31949, 0.32624, 0.339266, 0.363991, 0.412463, 0.513553, 0.735532", \
                           "0.431295, 0.438265, 0.451567, 0.476556, 0.52535, 0.626895, 0.848804");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0356373, 0.0418172, 0.0550209, 0.0838254, 0.14898, 0.29893, 0.639502", \
                           "0.0356163, 0.0417936, 0.0550028, 0.0838133, 0.148974, 0.298918, 0.639497", \
                           "0.0355844, 0.0417711, 0.054975, 0.0837772, 0.148964, 0.298921, 0.639623", \
                           "0.0355321, 0.0417153, 0.0549149, 0.0837481, 0.148942, 0.298946, 0.639507", \
                           "0.0353216, 0.0415483, 0.0548548, 0.0837954, 0.149023, 0.298965, 0.639568", \
                           "0.0360272, 0.042153, 0.0552255, 0.0838725, 0.148815, 0.298482, 0.639026", \
                           "0.0379551, 0.0440066, 0.0568718, 0.0851513, 0.149894, 0.299274, 0.6386");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.126639, 0.134224, 0.148845, 0.175779, 0.225075, 0.320093, 0.519343", \
                           "0.131203, 0.138789, 0.153395, 0.180332, 0.229608, 0.324634, 0.523887", \
                           "0.141858, 0.149444, 0.164047, 0.190952, 0.240207, 0.335214, 0.534469", \
                           "0.165588, 0.173165, 0.187767, 0.214615, 0.26376, 0.358705, 0.557928", \
                           "0.204977, 0.21235, 0.226601, 0.252881, 0.301666, 0.396416, 0.59558", \
                           "0.244462, 0.25191, 0.266296, 0.292892, 0.341623, 0.43564, 0.633276", \
                           "0.27855, 0.28609, 0.300665, 0.327619, 0.376976, 0.472152, 0.671467");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0373833, 0.0434155, 0.055567, 0.079991, 0.130982, 0.24445, 0.506034", \
                           "0.0373756, 0.0433904, 0.0555788, 0.0799796, 0.131068, 0.24445, 0.506166", \
                           "0.0373413, 0.0433576, 0.0555173, 0.0800663, 0.130969, 0.244441, 0.506053", \
                           "0.0371074, 0.0431404, 0.0553325, 0.0798337, 0.131022, 0.244456, 0.506173", \
                           "0.0358602, 0.0418423, 0.0539013, 0.0785246, 0.130209, 0.244195, 0.506086", \
                           "0.0363908, 0.0424218, 0.0546808, 0.0791418, 0.129903, 0.242467, 0.504177", \
                           "0.0375814, 0.0436315, 0.055879, 0.0805121, 0.131586, 0.245303, 0.506158");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0190187, 0.0190072, 0.0190118, 0.0190689, 0.01919, 0.0193172, 0.0194029", \
                           "0.0188975, 0.0188862, 0.0188902, 0.0189474, 0.019069, 0.0191968, 0.0192826", \
                           "0.0187496, 0.0187372, 0.0187393, 0.0187932, 0.0189138, 0.019044, 0.0191326", \
                           "0.0187744, 0.0187578, 0.0187508, 0.0187856, 0.0188895, 0.0190226, 0.0191227", \
                           "0.0196318, 0.0195911, 0.0195426, 0.0195065, 0.0195347, 0.0196346, 0.0197405", \
                           "0.0227491, 0.0226683, 0.0225382, 0.022382, 0.0222618, 0.0222388, 0.0222892", \
                           "0.0320292, 0.031878, 0.0316294, 0.0312973, 0.0309321, 0.0306448, 0.0304999");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0255957, 0.0255042, 0.0254263, 0.0254334, 0.025532, 0.0256537, 0.0257078", \
                           "0.0254932, 0.0254022, 0.0253229, 0.0253331, 0.0254382, 0.0255551, 0.0256218", \
                           "0.0254151, 0.0253215, 0.0252363, 0.0252437, 0.0253464, 0.0254681, 0.0255433", \
                           "0.0255104, 0.0254114, 0.0253061, 0.0252897, 0.0253817, 0.0255091, 0.0256027", \
                           "0.0266864, 0.0265521, 0.026383, 0.0262806, 0.0262973, 0.0264053, 0.0265144", \
                           "0.0304195, 0.0302245, 0.0299391, 0.0296611, 0.0295263, 0.0295371, 0.0296229", \
                           "0.0401053, 0.03981, 0.039352, 0.0388274, 0.0384168, 0.0382176, 0.0381862");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0262805, 0.0262802, 0.0262889, 0.0263218, 0.0263387, 0.0263089, 0.0262621", \
                           "0.0261474, 0.0261429, 0.0261544, 0.0261849, 0.0262033, 0.02618, 0.0261198", \
                           "0.0260154, 0.0260129, 0.026023, 0.0260546, 0.0260766, 0.0260524, 0.0260047", \
                           "0.0261364, 0.0261304, 0.0261401, 0.0261721, 0.0261937, 0.0261783, 0.0261314", \
                           "0.0271754, 0.0271781, 0.0271723, 0.0271955, 0.0272193, 0.0272186, 0.0271754", \
                           "0.0304514, 0.0304286, 0.0304213, 0.0304284, 0.0304535, 0.03045, 0.0304168", \
                           "0.0392239, 0.0391957, 0.0391852, 0.0391577, 0.0391598, 0.0391422, 0.0391197");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0223619, 0.0223306, 0.0223227, 0.0223548, 0.0223858, 0.0223827, 0.0223619", \
                           "0.02221, 0.022178, 0.0221691, 0.0222023, 0.0222329, 0.02223, 0.0222093", \
                           "0.0219773, 0.0219451, 0.0219348, 0.0219673, 0.0219994, 0.0219981, 0.0219786", \
                           "0.0218512, 0.0218169, 0.0218037, 0.0218348, 0.0218715, 0.0218768, 0.0218609", \
                           "0.022498, 0.0224594, 0.0224408, 0.0224661, 0.0225094, 0.0225239, 0.0225147", \
                           "0.0253867, 0.0253398, 0.0253058, 0.0253203, 0.0253652, 0.0253933, 0.0253936", \
                           "0.0341058, 0.034039, 0.0339739, 0.0339605, 0.0339858, 0.0340184, 0.0340279");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0103184, 0.0103445, 0.0104035, 0.0104824, 0.0105274, 0.0105268, 0.0105087", \
                           "0.0101118, 0.0101367, 0.010194, 0.0102764, 0.0103279, 0.0103298, 0.0103103", \
                           "0.00983381, 0.00985422, 0.00990193, 0.00998013, 0.0100452, 0.0100619, 0.010047", \
                           "0.00968772, 0.00968913, 0.00969392, 0.00973307, 0.00979752, 0.00984184, 0.00984622", \
                           "0.0102842, 0.0102398, 0.0101952, 0.0101772, 0.0101755, 0.0102109, 0.0102229", \
                           "0.0129668, 0.0128764, 0.0127517, 0.012609, 0.0125034, 0.0124443, 0.0124182", \
                           "0.0210589, 0.0208871, 0.0206435, 0.0203322, 0.0200188, 0.0197409, 0.01956");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0218193, 0.0218082, 0.0218377, 0.021917, 0.0220685, 0.022156, 0.0221246", \
                           "0.021444, 0.0214227, 0.0214434, 0.0215371, 0.0216804, 0.0217668, 0.0217769", \
                           "0.0210713, 0.0210365, 0.0210546, 0.0211486, 0.0212942, 0.0213802, 0.0214196", \
                           "0.0209691, 0.0209333, 0.0209337, 0.0210134, 0.0211467, 0.0212696, 0.0213216", \
                           "0.0218126, 0.0217224, 0.0216611, 0.0216688, 0.0217686, 0.0219096, 0.0219982", \
                           "0.0248285, 0.0246621, 0.0244751, 0.0243441, 0.0243413, 0.0244417, 0.0245219", \
                           "0.0327973, 0.0325333, 0.0321574, 0.0318163, 0.0315721, 0.0315597, 0.0315922");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0246876, 0.0246618, 0.0246463, 0.0246709, 0.0247311, 0.0248565, 0.0249727", \
                           "0.024414, 0.0244027, 0.0243862, 0.0244037, 0.0244718, 0.0246032, 0.0247131", \
                           "0.0242882, 0.0242693, 0.024263, 0.0242807, 0.0243528, 0.0244757, 0.0245948", \
                           "0.0245583, 0.0245492, 0.0245436, 0.0245692, 0.0246492, 0.0247554, 0.0248654", \
                           "0.0255982, 0.0255872, 0.0255886, 0.0256147, 0.0256917, 0.0257905, 0.0258835", \
                           "0.0283068, 0.0282729, 0.0282697, 0.0282877, 0.0283438, 0.0284124, 0.0285038", \
                           "0.0349315, 0.034933, 0.0348582, 0.0348446, 0.0348789, 0.0349444, 0.0350001");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0231, 0.0533, 0.123, 0.284, 0.65, 1.5");
                    index_2("0.0005, 0.00111045, 0.00246621, 0.00547723, 0.0121644, 0.027016, 0.06");
                    values("0.0144419, 0.0144037, 0.0143842, 0.0144219, 0.0145191, 0.0146201, 0.0146855", \
                           "0.0143712, 0.0143336, 0.0143121, 0.0143484, 0.0144415, 0.0145412, 0.0146072", \
                           "0.0143505, 0.0143155, 0.0142979, 0.0143312, 0.0144152, 0.0145082, 0.0145724", \
                           "0.0144733, 0.0144427, 0.0144311, 0.0144611, 0.0145257, 0.0146, 0.0146567", \
                           "0.015127, 0.0151016, 0.0150954, 0.0151275, 0.0151802, 0.0152333, 0.0152757", \
                           "0.0173541, 0.0173204, 0.0173054, 0.0173301, 0.0173752, 0.0174057, 0.0174216", \
                           "0.0235499, 0.0234978, 0.0234546, 0.0234514, 0.0234738, 0.0235053, 0.0235141");
                }
            }
        }
    }
}
