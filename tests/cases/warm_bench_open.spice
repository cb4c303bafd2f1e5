* Warm start case: a subcircuit left open
vsupply vdd 0 1.2
.subckt outer a b
rpull a b 1k
