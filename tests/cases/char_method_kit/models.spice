* A diode model and a resistor
.model sky130_fd_pr__diode_pw2nd_05v5 d is=1e-15
.subckt sky130_fd_pr__res_xhigh_po r0 r1 mult=1
r0 r0 r1 r=1000
.ends sky130_fd_pr__res_xhigh_po
