* A subcircuit that a whole file includes, by a path relative to that file
.subckt sky130_fd_pr__res_inner a b
r1 a b 1k
.ends sky130_fd_pr__res_inner
