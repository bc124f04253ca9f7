* jv_xor2_1 ports only, the list continued on a second line
.subckt jv_xor2_1 A B VGND VNB
+ VPB VPWR Y
.ends jv_xor2_1
