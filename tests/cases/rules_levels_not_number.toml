[template]
height = 3.33

[template.levels]
lane1 = "high"

[rules]
"difftap.2" = 0.42
