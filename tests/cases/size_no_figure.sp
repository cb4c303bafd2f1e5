Deck whose measurement finds no edge
r1 a 0 1k
c1 a 0 1p
v1 a1 0 0
r2 a1 a 1
.control
set num_threads=1
tran 1p 100p
meas tran rise_s trig v(a) val=0.1 rise=1 targ v(a) val=0.9 rise=1
let rise = rise_s * 1e12
echo "rise_ps = $&rise"
.endc
.end
