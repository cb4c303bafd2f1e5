* MIM model without a perimeter coefficient
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea)
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param sf=1E-6
C1 PLUS MINUS cmim_core l=l/sf w=w/sf scale=1
.ends cap_cmim
