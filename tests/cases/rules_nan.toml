[template]
height = 3.33
site = "unit"

[rules]
"difftap.2" = 0.42
"li.1" = nan
"poly.1a" = inf
