[[instance]]
name = "jv_pc_nfet"
pcell = "fet"
model = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 0.15
nf = 2
contacts = 3

[[instance]]
name = "jv_pc_ntap"
pcell = "tap"
kind = "ntap"
w = 0.29
h = 0.85

[[instance]]
name = "jv_pc_ring"
pcell = "guard_ring"
kind = "ptap"
inner_w = 1.5
inner_h = 1.0
width = 0.29

[[instance]]
name = "jv_pc_stack"
pcell = "via_stack"
bottom = "li1"
top = "met2"
columns = 2
rows = 3
direction = "h"
