kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "pout"
figure = "rf.pout_dbm"
min = 5
