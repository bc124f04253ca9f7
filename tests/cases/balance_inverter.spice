.subckt jv_case_inv VGND VNB VPB VPWR A X
XN X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP X A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
