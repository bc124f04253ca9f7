library (liberty_time_unit_unknown) {
    time_unit : "1fs";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
}
