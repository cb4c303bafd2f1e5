* Warm start case: a bench whose sources hold nodes through two levels of subcircuit
vsupply vdd 0 1.2
Xouter vdd mid out outer gain=2
rload out 0 100
ibias 0 mid 1m

.subckt outer a b c gain=1
esense c 0 b 0 {gain}
xinner a
+ b inner
rpull a b 1k
.ends

.subckt inner p q
vprobe p q 0
lchoke p q 1n
.ends
