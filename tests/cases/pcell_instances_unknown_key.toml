rules = "rules/sky130hs.toml"

[[instance]]
name = "jv_pc_stack"
pcell = "via_stack"
bottom = "li1"
top = "met2"
columns = 1
rows = 1
