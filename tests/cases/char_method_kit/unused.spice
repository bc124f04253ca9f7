* Passives that no cell here uses
.subckt sky130_fd_pr__res_generic_po r0 r1 mult=1
r0 r0 r1 r=100
.ends sky130_fd_pr__res_generic_po

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 mult=1
c0 c0 c1 1f
.ends sky130_fd_pr__cap_mim_m3_1
