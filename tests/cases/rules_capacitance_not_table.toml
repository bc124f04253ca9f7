capacitance = 1.0

[template]
height = 3.33
site = "unit"

[rules]
"li.3" = 0.17
