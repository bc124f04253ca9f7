[template]
height = 3.33
site = "unit"

[rules]
"li.3" = 0.17

[capacitance.li1]
area = 0.001
perimeter = 40.70
sidewall = 25.5
offset = 0.14
spacing = "li.3"
