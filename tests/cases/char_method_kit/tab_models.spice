* A parameter and an indented resistor
.param rsh_xhigh=2000
 .subckt	sky130_fd_pr__res_xhigh_po r0 r1 mult=1
 r0 r0 r1 r={rsh_xhigh}
 .ends sky130_fd_pr__res_xhigh_po
