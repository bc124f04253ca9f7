* A cell that uses a subcircuit from a nested include
.subckt char_method_nested A Y
X0 A Y sky130_fd_pr__res_inner
.ends char_method_nested
