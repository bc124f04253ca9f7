[[instance]]
name = "jv_pc_ring_wide"
pcell = "guard_ring"
kind = "ptap"
inner_w = 1.5
inner_h = 1.0

[[instance]]
name = "jv_pc_ring_narrow"
pcell = "guard_ring"
kind = "ptap"
inner_w = 0.265
inner_h = 1.0
