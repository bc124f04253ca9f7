[template]
height = 3.33
site = "unit"

[rules]
"difftap.2" = 0.42
"poly.1a" = "0.15"
"poly.8" = 0.13
