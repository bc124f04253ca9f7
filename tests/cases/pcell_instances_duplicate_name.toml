[[instance]]
name = "jv_pc_twice"
pcell = "via_stack"
bottom = "li1"
top = "met2"
columns = 1
rows = 1

[[instance]]
name = "jv_pc_twice"
pcell = "via_stack"
bottom = "met1"
top = "met2"
columns = 2
rows = 2
