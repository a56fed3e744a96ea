# A row with a garbled bar
[[spec]]
name = "nf_dect"
max = four
