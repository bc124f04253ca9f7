[template]
height = 3.33
site = "unit"

[template.side."met1.pin"]
inset = 0
bottom_inset = 0.135
top_inset = 0.135
bands = []

[rules]
"difftap.2" = 0.42
