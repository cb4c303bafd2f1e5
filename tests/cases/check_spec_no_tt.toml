# Limits with no typical corner
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.2
temp = 125
