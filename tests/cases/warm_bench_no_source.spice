* Warm start case: a bench with no voltage source
rload out 0 100
ibias 0 out 1m
