* Sizing table that sets one name twice
.param sw_wn = 0.5u
.param SW_WN = 0.6u
