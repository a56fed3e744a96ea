# Two corners
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
min = 15

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 125   # the hot corner
