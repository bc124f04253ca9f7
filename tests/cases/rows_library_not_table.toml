library = "jv_xor2_1"
