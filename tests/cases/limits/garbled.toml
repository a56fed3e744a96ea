# A corner with a garbled value
[[corner]]
name = "tt"
process = "tt"
temp = twenty
