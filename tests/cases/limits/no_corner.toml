# No corner at all
kind = "analog"
[[spec]]
name = "gain"
