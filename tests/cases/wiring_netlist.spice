* jv_case, capacitance only
.subckt jv_case A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 a VNB 0.5f
Cw1 a b 3e-16
Cw2 b VGND 1.2e-15
C3 b VPWR 500a
.ends jv_case
