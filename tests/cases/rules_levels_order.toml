[template]
height = 3.33

[template.levels]
n_contact = 0.5
lane1 = 0.93
lane2 = 1.27

[template.level_use]
wire = ["n_contact", "lane2", "lane1"]
poly = ["lane1", "lane2"]
pad = ["lane1"]
stair = ["lane1"]
pin = ["lane1"]
contact = ["n_contact", "lane2"]

[rules]
"difftap.2" = 0.42
