library (liberty_unterminated_comment) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    /* The platform's figures
    cell (jv_case_1) {
        area : 1.0;
    }
}
