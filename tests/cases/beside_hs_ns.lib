library (beside_hs_ns) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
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
        cell_leakage_power : 0.025;
        leakage_power () { when : "!A&!B"; value : 0.01; }
        leakage_power () { when : "B&!A"; value : 0.02; }
        leakage_power () { when : "(A&!B)"; value : 0.03; }
        leakage_power () { when : "A&B"; value : 0.04; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.075, 0.085", "0.095, 0.105"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.065, 0.075", "0.085, 0.095"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.08, 0.09", "0.1, 0.11"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.07, 0.08", "0.09, 0.1"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.055, 0.065", "0.075, 0.085"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.05, 0.06", "0.07, 0.08"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0015, 0.0025", "0.0035, 0.0045"); }
                fall_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("-0.0005, 0.0005", "0.0015, 0.0025"); }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0035, 0.0045", "0.0055, 0.0065"); }
                fall_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0015, 0.0025", "0.0035, 0.0045"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0005, 0.0015", "0.0025, 0.0035"); }
                fall_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0005, 0.0015", "0.0025, 0.0035"); }
            }
        }
    }
    cell (case_two_when) {
        area : 5.0;
        cell_leakage_power : 0.025;
        leakage_power () { when : "!A&!B"; value : 0.01; }
        leakage_power () { when : "B&!A"; value : 0.02; }
        leakage_power () { when : "(A&!B)"; value : 0.03; }
        leakage_power () { when : "A&B"; value : 0.04; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.075, 0.085", "0.095, 0.105"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.065, 0.075", "0.085, 0.095"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.08, 0.09", "0.1, 0.11"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.07, 0.08", "0.09, 0.1"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "A";
                when : "!(!B)";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.081, 0.091", "0.101, 0.111"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.071, 0.081", "0.091, 0.101"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.055, 0.065", "0.075, 0.085"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.05, 0.06", "0.07, 0.08"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0015, 0.0025", "0.0035, 0.0045"); }
                fall_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("-0.0005, 0.0005", "0.0015, 0.0025"); }
            }
        }
    }
    cell (case_leakage_two_states) {
        area : 5.0;
        cell_leakage_power : 0.025;
        leakage_power () { when : "!A&!B"; value : 0.01; }
        leakage_power () { when : "!A&B"; value : 0.02; }
        leakage_power () { when : "A"; value : 0.035; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.075, 0.085", "0.095, 0.105"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.065, 0.075", "0.085, 0.095"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.055, 0.065", "0.075, 0.085"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.05, 0.06", "0.07, 0.08"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0015, 0.0025", "0.0035, 0.0045"); }
                fall_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("-0.0005, 0.0005", "0.0015, 0.0025"); }
            }
        }
    }
    cell (case_sense) {
        area : 5.0;
        cell_leakage_power : 0.025;
        leakage_power () { when : "!A&!B"; value : 0.01; }
        leakage_power () { when : "B&!A"; value : 0.02; }
        leakage_power () { when : "(A&!B)"; value : 0.03; }
        leakage_power () { when : "A&B"; value : 0.04; }
        pin (A) { direction : input; capacitance : 0.002; }
        pin (B) { direction : input; capacitance : 0.002; }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.075, 0.085", "0.095, 0.105"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.065, 0.075", "0.085, 0.095"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.08, 0.09", "0.1, 0.11"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.07, 0.08", "0.09, 0.1"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.055, 0.065", "0.075, 0.085"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.05, 0.06", "0.07, 0.08"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.06, 0.07", "0.08, 0.09"); }
                cell_fall (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.045, 0.055", "0.065, 0.075"); }
                rise_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.025, 0.035", "0.045, 0.055"); }
                fall_transition (delay_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.015, 0.025", "0.035, 0.045"); }
            }
            internal_power () {
                related_pin : "B";
                rise_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0005, 0.0015", "0.0025, 0.0035"); }
                fall_power (energy_2x2) { index_1 ("0.05, 0.15"); index_2 ("0.005, 0.015"); values ("0.0005, 0.0015", "0.0025, 0.0035"); }
            }
        }
    }
}
