library (liberty_no_time_unit) {
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
}
