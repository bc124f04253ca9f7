library (beside_hs_ps) {
    time_unit : "1ps";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, ff);
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template (energy_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    cell (case_xor) {
        area : 5.0;
        cell_leakage_power : 25;
        leakage_power () { when : "!A&!B"; value : 10; }
        leakage_power () { when : "B&!A"; value : 20; }
        leakage_power () { when : "(A&!B)"; value : 30; }
        leakage_power () { when : "A&B"; value : 40; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("75, 85", "95, 105"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("65, 75", "85, 95"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("80, 90", "100, 110"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("70, 80", "90, 100"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("55, 65", "75, 85"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("50, 60", "70, 80"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("1.5, 2.5", "3.5, 4.5"); }
                fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("-0.5, 0.5", "1.5, 2.5"); }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("3.5, 4.5", "5.5, 6.5"); }
                fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("1.5, 2.5", "3.5, 4.5"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("0.5, 1.5", "2.5, 3.5"); }
                fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("0.5, 1.5", "2.5, 3.5"); }
            }
        }
    }
    cell (case_two_when) {
        area : 5.0;
        cell_leakage_power : 25;
        leakage_power () { when : "!A&!B"; value : 10; }
        leakage_power () { when : "B&!A"; value : 20; }
        leakage_power () { when : "(A&!B)"; value : 30; }
        leakage_power () { when : "A&B"; value : 40; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("75, 85", "95, 105"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("65, 75", "85, 95"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("80, 90", "100, 110"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("70, 80", "90, 100"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "A";
                when : "!(!B)";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("81, 91", "101, 111"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("71, 81", "91, 101"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("55, 65", "75, 85"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("50, 60", "70, 80"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("1.5, 2.5", "3.5, 4.5"); }
                fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("-0.5, 0.5", "1.5, 2.5"); }
            }
        }
    }
    cell (case_leakage_two_states) {
        area : 5.0;
        cell_leakage_power : 25;
        leakage_power () { when : "!A&!B"; value : 10; }
        leakage_power () { when : "!A&B"; value : 20; }
        leakage_power () { when : "A"; value : 35; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("75, 85", "95, 105"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("65, 75", "85, 95"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("55, 65", "75, 85"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("50, 60", "70, 80"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("1.5, 2.5", "3.5, 4.5"); }
                fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("-0.5, 0.5", "1.5, 2.5"); }
            }
        }
    }
    cell (case_sense) {
        area : 5.0;
        cell_leakage_power : 25;
        leakage_power () { when : "!A&!B"; value : 10; }
        leakage_power () { when : "B&!A"; value : 20; }
        leakage_power () { when : "(A&!B)"; value : 30; }
        leakage_power () { when : "A&B"; value : 40; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("75, 85", "95, 105"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("65, 75", "85, 95"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("80, 90", "100, 110"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("70, 80", "90, 100"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("55, 65", "75, 85"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("50, 60", "70, 80"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("60, 70", "80, 90"); }
                cell_fall (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("45, 55", "65, 75"); }
                rise_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("25, 35", "45, 55"); }
                fall_transition (delay_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("15, 25", "35, 45"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("0.5, 1.5", "2.5, 3.5"); }
                fall_power (energy_2x2) { index_1 ("50, 150"); index_2 ("5, 15"); values ("0.5, 1.5", "2.5, 3.5"); }
            }
        }
    }
}
