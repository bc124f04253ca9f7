* An nfet tied to VPWR: the N row holds no VPWR contact, so no width places it
.subckt jv_place_bad A VGND VNB VPB VPWR Y
XN Y A VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
.ends
