library (liberty_capacitive_load_unit_one_argument) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit ("1pf");
}
