# Finger order, flips and tracks of jv_xor2_1. Columns count half sites from
# the left edge; gates sit on odd columns, contacts on even ones.
sites = 9

# The mux node is stretched over columns 8 to 10 so that b_inv can cross
# under the transmission gates in poly, as a staircase through column 9.

# GATES
[[gate]]
column = 3
n = "XNY"
p = "XPY"
pad = { y = "lane3", li1 = "h", poly = "v" }

[[gate]]
column = 5
n = "XNA2"
p = "XPA2"
pad = { y = "lane2", li1 = "h", poly = "v" }

[[gate]]
column = 7
n = "XNT2"
p = "XPT2"
split = true
n_top = "lane1"
p_bottom = 1.305
n_pad = { y = "lane1", li1 = "v", poly = "v" }

[[gate]]
column = 11
n = "XNT1"
p = "XPT1"
split = true
n_top = 0.88
p_bottom = "lane2"
p_pad = { y = "lane2", li1 = "h", poly = "v" }

[[gate]]
column = 13
n = "XNA"
p = "XPA"
pad = { y = "lane3", li1 = "h", poly = "v" }

[[gate]]
column = 15
n = "XNB"
p = "XPB"
pad = { y = "lane2", li1 = "h", poly = "v" }

# CONTACTS
[[contact]]
column = 2
n = "Y"
p = "Y"

[[contact]]
column = 4
n = "VGND"
p = "VPWR"

[[contact]]
column = 6
n = "a_buf"
p = "a_buf"

[[contact]]
column = 9
n = "mux"
p = "mux"

[[contact]]
column = 12
n = "a_inv"
p = "a_inv"

[[contact]]
column = 14
n = "VGND"
p = "VPWR"

[[contact]]
column = 16
n = "b_inv"
p = "b_inv"

# B_INV STAIRCASE
[[poly]]
net = "b_inv"
path = [[7, 1.38], [9, 1.38], [9, 0.805], [11, 0.805]]

[[pad]]
column = 9
y = "lane1"
net = "b_inv"
li1 = "h"
poly = "v"

# A poly contact on the output in the first column, whose npc would come 0.055 um from the
# left side, inside the 0.27 um that the side bands keep npc from it
[[pad]]
column = 1
y = "lane1"
net = "Y"
li1 = "v"
poly = "v"

# ROUTES
[[wire]]
net = "Y"
layer = "li1"
path = [[2, 0.525], [1, 0.525], [1, 2.5], [2, 2.5]]

[[wire]]
net = "b_inv"
layer = "li1"
path = [[9, "lane1"], [17, "lane1"], [17, 2.5], [16, 2.5]]

[[wire]]
net = "b_inv"
layer = "li1"
path = [[17, "lane1"], [17, 0.525], [16, 0.525]]

[[wire]]
net = "B"
layer = "li1"
path = [[15, "lane2"], [7, "lane2"], [7, "lane1"]]

[[wire]]
net = "mux"
layer = "met1"
path = [[9, "n_contact"], [9, "lane3"]]

[[wire]]
net = "mux"
layer = "met1"
path = [[9, "lane3"], [9, "p_contact"]]

[[mcon]]
net = "mux"
at = [9, "n_contact"]

[[mcon]]
net = "mux"
at = [9, "lane3"]

[[mcon]]
net = "mux"
at = [9, "p_contact"]

[[wire]]
net = "mux"
layer = "li1"
path = [[9, "lane3"], [3, "lane3"]]

[[wire]]
net = "a_buf"
layer = "met1"
path = [[6, "n_contact"], [6, "p_contact"]]

[[mcon]]
net = "a_buf"
at = [6, "n_contact"]

[[mcon]]
net = "a_buf"
at = [6, "p_contact"]

[[wire]]
net = "a_inv"
layer = "met1"
path = [[12, "n_contact"], [12, "met1_top"], [3, "met1_top"], [3, "lane2"]]

[[mcon]]
net = "a_inv"
at = [12, "n_contact"]

[[mcon]]
net = "a_inv"
at = [12, "p_contact"]

[[mcon]]
net = "a_inv"
at = [3, "lane2"]

[[wire]]
net = "a_inv"
layer = "li1"
path = [[3, "lane2"], [5, "lane2"]]

# PINS
[[pin]]
net = "A"
at = [13, "lane3"]
direction = "input"

[[pin]]
net = "B"
at = [15, "lane2"]
direction = "input"

[[pin]]
net = "Y"
at = [1, "lane2"]
direction = "output"
