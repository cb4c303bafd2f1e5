* Cap corner section that never ends
.LIB cap_typ
.param cap_carea = 1.5E-15
