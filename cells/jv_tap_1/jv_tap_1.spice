* The tap ties the nwell to VPWR and the substrate to VGND; it has no devices.
.subckt jv_tap_1 VGND VPWR
.ends
