* Stated output network, test case: wrong l
* The kit has no inductor model, so this network is a stated model, not a
* drawn one. A series inductor on each side resonates that side's array
* capacitance at a loaded Q of network_q, and an ideal frequency-independent
* transformer shows network_load to the array as 2 x R_opt. The network holds
* no other reactive element. eldtrim size reads network_q and network_load
* from this file, and sets ropt, l_series and turns in spice/scpa_sizes.spice.

.param network_q = 1
.param network_load = 100

.subckt scpa_network top_p top_n load_p load_n

* Series inductors
lp top_p tap_p {l_series}
ln top_n tap_n {2 * l_series}

* Ideal transformer with a grounded centre tap on the load side
* The primary draws turns times the load current, taken from the load
* voltage. A current-controlled source on a zero-volt sense source left KLU
* without an operating point of the block.
esec_p load_p 0 tap_p tap_n {turns / 2}
esec_n 0 load_n tap_p tap_n {turns / 2}
rload load_p load_n {network_load}
gprimary tap_p tap_n load_p load_n {turns / network_load}

* Hold the floating top plates at DC
rdc_p top_p 0 1g
rdc_n top_n 0 1g
.ends
