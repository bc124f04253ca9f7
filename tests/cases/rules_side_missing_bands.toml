[template]
height = 3.33
site = "unit"

[template.side.npc]
inset = 0.27
bottom_inset = 0.135
top_inset = 0.135

[rules]
"difftap.2" = 0.42
