[template]
height = 3.33
site = "unit"
