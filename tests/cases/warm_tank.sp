Warm start case: two sine drives into the stated network at Q = 1
.param freq = 0.9e9
.param l_series = 11.1686n
.param turns = 0.889765
.include network.spice
.include code.spice

* Each side driven through a resistor and a coupling capacitor onto 2.8 pF
vsp src_p 0 sin(0 0.6 {freq} 0 0 0)
vsn src_n 0 sin(0 0.6 {freq} 0 0 180)
rsp src_p mid_p 20
rsn src_n mid_n 20
ccp mid_p out_p 10p
ccn mid_n out_n 10p
cp out_p 0 2.8p
cn out_n 0 2.8p
xnet out_p out_n load_p load_n scpa_network

.control
set num_threads=1
save v(load_p) v(load_n) v(out_p) v(out_n) l.xnet.lp#branch l.xnet.ln#branch
tran 1.111111111e-12 8.891111111e-09 0 5e-12
linearize v(load_p) v(load_n) v(out_p) v(out_n) l.xnet.lp#branch l.xnet.ln#branch
wrdata block_wave.txt v(load_p) v(load_n) v(out_p) v(out_n) l.xnet.lp#branch l.xnet.ln#branch
rusage everything
.endc
.end
