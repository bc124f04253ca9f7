library (liberty_bad_cells) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    lu_table_template (load_first) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
    }
    power_lut_template (energy_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }
    power_lut_template (energy_2) {
        variable_1 : input_transition_time;
    }
    cell (control) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (no_area) {
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (area_text) {
        area : big;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (same_leakage) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        leakage_power () { when : "A"; value : 2.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (no_direction) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (no_capacitance) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (two_outputs) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Z) { direction : output; }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (no_output) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : internal;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (no_related_pin) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                timing_sense : negative_unate;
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
    cell (no_timing_sense) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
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
    cell (no_cell_fall) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (two_cell_fall) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (no_fall_power) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
            internal_power () {
                related_pin : A;
                rise_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell (no_hidden_fall_power) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (rows_short) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2"); }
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
    cell (rows_long) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4", "5, 6"); }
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
    cell (row_short) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); }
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
    cell (row_long) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4, 5"); }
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
    cell (hidden_short) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (hidden_long) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2, 3"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (index_empty) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 (); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (index_flat) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 1"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (index_reversed) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("2, 1"); values ("1, 2", "3, 4"); }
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
    cell (value_text) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, x"); }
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
    cell (value_empty) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, "); }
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
    cell (value_nan) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, nan"); }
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
    cell (no_index_1) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (no_values) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); }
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
    cell (same_arc) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                cell_fall (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                rise_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_transition (delay_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (same_arc_when) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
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
                timing_sense : negative_unate;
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
    cell (same_power) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
            internal_power () {
                related_pin : A;
                rise_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
                fall_power (energy_2x2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
            }
        }
    }
    cell (load_first) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (load_first) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (no_template) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_9x9) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (one_variable) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (energy_2) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3, 4"); }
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
    cell (twice) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
    cell (twice) {
        area : 1.0;
        cell_leakage_power : 1.0;
        leakage_power () { when : "A"; value : 1.0; }
        pin (A) {
            direction : input;
            capacitance : 1.0;
            internal_power () {
                rise_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
                fall_power (energy_2) { index_1 ("1, 2"); values ("1, 2"); }
            }
        }
        pin (Y) {
            direction : output;
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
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
