# A row given twice
[[spec]]
name = "nf_dect"
max = 4

[[spec]]
name = "nf_dect"
max = 5
