Stated output network driven at the LO frequency, test case
.include scpa_sizes.spice
.include network.spice

* Differential sine of 1 V peak across the top plates
vp top_p 0 sin(0 0.5 0.9g 0 0 0)
vn top_n 0 sin(0 -0.5 0.9g 0 0 0)
xnet top_p top_n load_p load_n scpa_network

.control
set num_threads=1
save load_p load_n l.xnet.lp#branch
tran 1.111111111e-12 20.002e-9 0 5e-12
linearize load_p load_n l.xnet.lp#branch
wrdata network_wave.txt v(load_p) v(load_n) l.xnet.lp#branch
.endc
.end
