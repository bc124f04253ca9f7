* A cell with the kit's ESD diode, whose subcircuit instances the kit's diode
.subckt char_method_esd_cell A VGND VNB VPB VPWR
X0 VNB A sky130_fd_pr__diode_pw2nd_05v5_esd area=0.5 perim=3
.ends char_method_esd_cell
