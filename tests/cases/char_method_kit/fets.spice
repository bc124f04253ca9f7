* Transistors, each on a shared core
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
+ l=0.15 w=1
* + deltox = 0.3
+ nf=1
xcore d g s b sky130_fd_pr__fet_core l={l} w={w}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__fet_core d g s b l=0.15 w=1
mcore d g s b core_model l={l} w={w}
.model core_model nmos level=1
.ends sky130_fd_pr__fet_core

.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1
mcore d g s b pcore_model l={l} w={w}
.model pcore_model pmos level=1
.ends sky130_fd_pr__pfet_01v8
