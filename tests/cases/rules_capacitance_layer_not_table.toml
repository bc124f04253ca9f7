[template]
height = 3.33
site = "unit"

[rules]
"li.3" = 0.17

[capacitance]
li1 = 36.99
