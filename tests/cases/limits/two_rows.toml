# Two rows and a corner
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "nf_dect"
figure = "noise_dect.nf_max_db"
max = 4
unit = "dB"

[[spec]]
name = "idd_bt"
figure = "supply_bt.idd_ma"
max = 2
at = {vdd = 1.8}
stretch = false
