library (liberty_unterminated_string) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    cell (jv_case_1) {
        area : 1.0;
        leakage_power () {
            when : "!A;
            value : 1.0;
        }
    }
}
