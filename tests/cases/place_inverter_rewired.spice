* A twin whose nfet has drain and source swapped against its base
.subckt jv_place_inv_twin A VGND VNB VPB VPWR Y
XN VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
