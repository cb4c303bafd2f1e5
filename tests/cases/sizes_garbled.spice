* Sizing table with a broken line
.param unit_side = 1.70u
.param sw_l 0.13u
