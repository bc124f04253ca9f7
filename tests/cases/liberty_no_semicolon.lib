library (liberty_no_semicolon) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    cell (jv_case_1) {
        area : 1.0
        cell_leakage_power : 1.0;
    }
}
