[template]
height = 3.33
site = "unit"
site_width = 0.48
fet_w_max = 100.0
fet_l_max = 20.0
fet_nf_max = 64
fet_contacts_max = 8

[rules]
"poly.1a" = 0.15
"poly.1b" = 0.35
"poly.8" = 0.13
"difftap.2" = 0.42
"licon.2" = 0.17
"licon.5a" = 0.04
"licon.5c" = 0.06
"licon.11" = 0.055
"li.1" = 0.17
"li.5" = 0.08
"nsd.5a" = 0.125
"psd.5a" = 0.125
"difftap.8" = 0.18
