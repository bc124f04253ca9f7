library (liberty_split_sense) {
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
    cell (split) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) { direction : input; capacitance : 1.0; }
        pin (B) { direction : input; capacitance : 1.0; }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("5, 6", "7, 8"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("5, 6", "7, 8"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("5, 6", "7, 8"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("5, 6", "7, 8"); }
            }
            timing () {
                related_pin : B;
                when : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 10", "11, 12"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 10", "11, 12"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 10", "11, 12"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 10", "11, 12"); }
            }
            internal_power () {
                related_pin : A;
                rise_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell (same_sense) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) { direction : input; capacitance : 1.0; }
        pin (B) { direction : input; capacitance : 1.0; }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                when : "B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
            timing () {
                related_pin : A;
                when : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
            timing () {
                related_pin : A;
                when : "B";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
            internal_power () {
                related_pin : A;
                rise_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
        }
    }
}
