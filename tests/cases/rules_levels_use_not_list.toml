[template]
height = 3.33

[template.levels]
lane1 = 0.93

[template.level_use]
wire = "lane1"

[rules]
"difftap.2" = 0.42
