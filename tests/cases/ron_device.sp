* Switch finger on-resistance at full gate drive

.lib cornerMOSlv.lib mos_tt
.include scpa_sizes.spice
.temp 27

* One finger of each switch device, gate at full drive
vgate_n gate_n 0 1.2
vdrain_n drain_n 0 0
xn drain_n gate_n 0 0 sg13_lv_nmos w={k16_sw_wn/k16_sw_nfn} l={sw_l} ng=1
vsource_p source_p 0 1.2
vdrain_p drain_p 0 1.2
xp drain_p 0 source_p source_p sg13_lv_pmos w={k16_sw_wp/k16_sw_nfp} l={sw_l} ng=1

.control
set num_threads=1

* Drain 10 mV either side of the source
alter vdrain_n dc = 0.01
alter vdrain_p dc = 1.19
op
let current_n = i(vdrain_n)
let current_p = i(vdrain_p)
set current_n = "$&current_n"
set current_p = "$&current_p"
alter vdrain_n dc = -0.01
alter vdrain_p dc = 1.21
op

* Slope of the drain voltage over the drain current
let nmos = 0.02 / (i(vdrain_n) - $current_n)
let pmos = 0.02 / ($current_p - i(vdrain_p))
echo "nmos_ohm = $&nmos"
echo "pmos_ohm = $&pmos"
.endc
.end
