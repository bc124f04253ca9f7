[template]
height = 3.33
site = "unit"
side = 0.27

[rules]
"difftap.2" = 0.42
