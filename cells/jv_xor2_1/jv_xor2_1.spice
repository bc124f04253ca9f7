.subckt jv_xor2_1 A B VGND VNB VPB VPWR Y
XNA a_inv A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA a_inv A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNA2 a_buf a_inv VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA2 a_buf a_inv VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XNB b_inv B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB b_inv B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT1 a_inv b_inv mux VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 a_inv B mux VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNT2 a_buf B mux VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 a_buf b_inv mux VPB sky130_fd_pr__pfet_01v8 w=0.69 l=0.15
XNY Y mux VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPY Y mux VPWR VPB sky130_fd_pr__pfet_01v8 w=0.92 l=0.15
.ends
