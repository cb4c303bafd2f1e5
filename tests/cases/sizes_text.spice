* Sizing table with a value that is no number
.param sw_wp = 4um
