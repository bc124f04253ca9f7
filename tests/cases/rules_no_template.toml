[rules]
"difftap.2" = 0.42
"poly.1a" = 0.15
