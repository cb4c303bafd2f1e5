kind = "analog"
[[corner]]
process = "tt"
vdd = 1.2
temp = 27
