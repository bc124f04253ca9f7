* A cell of the small kit's devices
.subckt char_method_cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y VPWR sky130_fd_pr__res_xhigh_po
D0 VNB Y sky130_fd_pr__diode_pw2nd_05v5
.ends char_method_cell
