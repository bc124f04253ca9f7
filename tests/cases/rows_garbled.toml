[library]
cells = ["jv_xor2_1", "jv_tap_1"
layout = "build/gds/{cell}.gds"
