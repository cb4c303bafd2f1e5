magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -7000 -1000 17600 21000
<< metal7 >>
rect -7000 -1000 15000 1000
rect -7000 1000 -6000 19000
rect 14000 1000 15000 19000
rect -7000 19000 15000 21000
rect -5000 3000 13000 5000
rect -5000 5000 -3000 15600
rect 11000 5000 13000 15600
rect -5000 15600 13000 17600
rect 17000 9000 17600 11000
use scpa_switch_k16  XS_T0 build/mag
timestamp 0
transform 1 0 0 0 1 0
box 0 0 1600 4000
use scpa_switch_k16  XS_T1
timestamp 0
transform 1 0 2000 0 1 0
box 0 0 1600 4000
use scpa_switch_k16  XS_T2
timestamp 0
transform 1 0 4000 0 1 0
box 0 0 1600 4000
use scpa_switch_k16  XS_T3
timestamp 0
transform 1 0 6000 0 1 0
box 0 0 1600 4000
use scpa_switch_k16  XS_T9
timestamp 0
transform 1 0 0 0 -1 20000
box 0 0 1600 4000
<< properties >>
string FIXED_BBOX -7000 -1000 17600 21000
<< end >>
