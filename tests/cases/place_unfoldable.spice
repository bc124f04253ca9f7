* 3.0 um of nfet folds into no count of fingers up to the row's 0.65 um
.subckt jv_place_wide A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=3.0 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
.ends
