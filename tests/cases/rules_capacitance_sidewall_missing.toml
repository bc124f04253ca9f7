[template]
height = 3.33
site = "unit"

[rules]
"li.3" = 0.17

[capacitance.li1]
area = 36.99
perimeter = 40.70
offset = 0.14
spacing = "li.3"
