/* Units other than the platform's, so that a reader which assumes them shows */
library ("liberty_good") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : 1pW;
    capacitive_load_unit (1, ff);
    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    power_lut_template (energy_2x3) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("energy_2") {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    cell ("jv_case_other") {
        area : 9.0;
    }
    cell ("jv_case_1") {
        leakage_power () {
            when : "!A";
            value : 2.0;
        }
        leakage_power () {
            value : 3.0;
            when : "A";
        }
        area : 3.5;
        cell_leakage_power : 2.5;
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
            internal_power () {
                rise_power ("energy_2") {
                    index_1 ("10, 100");
                    values ("0.5, 0.75");
                }
                fall_power ("energy_2") {
                    index_1 ("10, 100");
                    values ("0.25, 0.125");
                }
            }
        }
        pin (B) {
            direction : input;
            capacitance : 2.25;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x3") {
                    index_1 ("10, 100");
                    index_2 ("1, 5, 20");
                    values ("11, 15, 30", \
                            "21, 25, 40");
                }
                cell_fall ("delay_2x3") {
                    index_1 ("10, 100");
                    index_2 ("1, 5, 20");
                    values ("12, 16, 31", "22, 26, 41");
                }
                /* Tables in any order */
                fall_transition ("delay_2x3") {
                    index_1 ("10, 100");
                    index_2 ("1, 5, 20");
                    values ("14, 18, 33", "24, 28, 43");
                }
                rise_transition ("delay_2x3") {
                    index_1 ("10, \
                              100");
                    index_2 ("1, 5, 20");
                    values ("13, 17, 32", "23, 27, 42");
                }
            }
            timing () {
                when : "!A";
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("51, 55, 70", "61, 65, 80"); }
                cell_fall ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("52, 56, 71", "62, 66, 81"); }
                rise_transition ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("53, 57, 72", "63, 67, 82"); }
                fall_transition ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("54, 58, 73", "64, 68, 83"); }
            }
            timing () {
                related_pin : "B";
                when : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("-1.5, 5, 70", "61, 65, 80"); }
                cell_fall ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("52, 56, 71", "62, 66, 81"); }
                rise_transition ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("53, 57, 72", "63, 67, 82"); }
                fall_transition ("delay_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("54, 58, 73", "64, 68, 83"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("1, 2, 3", "4, 5, 6"); }
                fall_power ("energy_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("-1, -2, -3", "-4, -5, -6"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("7, 8, 9", "10, 11, 12"); }
                fall_power ("energy_2x3") { index_1 ("10, 100"); index_2 ("1, 5, 20"); values ("13, 14, 15", "16, 17, 18"); }
            }
        }
    }
}
