cell (jv_case_1) {
    area : 1.0;
}
