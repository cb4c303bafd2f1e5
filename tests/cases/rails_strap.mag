magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -6000 -1000 8000 15500
<< via6 >>
rect 3200 3800 3900 4200
<< metal7 >>
rect -6000 -1000 8000 1000
rect -4000 2500 8000 3800
rect -4000 3800 3200 4200
rect 3900 3800 8000 4200
rect -4000 4200 8000 5500
rect 3000 6000 5000 7000
rect -4000 12500 8000 15500
rect -6000 1000 -5200 12500
rect -4000 5500 -3200 11000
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
use scpa_switch_k8  XS_B3 build/mag
timestamp 0
transform 1 0 6000 0 1 0
box 0 0 1200 3000
use scpa_switch_k16  XS_T9
timestamp 0
transform 1 0 0 0 -1 14000
box 0 0 1600 4000
<< properties >>
string FIXED_BBOX -6000 -1000 8000 15500
<< end >>
