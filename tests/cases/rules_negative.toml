[template]
height = 3.33
site = "unit"

[rules]
"difftap.2" = 0.42
"li.1" = -0.17
"poly.1a" = 0.15
