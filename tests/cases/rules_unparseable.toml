[template]
height = 3.33
[rules
"difftap.2" = 0.42
