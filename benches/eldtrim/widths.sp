On-resistance of one finger of each switch device
.include header.spice

* One finger of each device at full gate drive, 10 mV either side of the source
vsupply supply 0 {vdd}
vwidth width_um 0 {finger * 1e6}
vgate_n gate_n 0 {vdd}
vdrain_n drain_n 0 0
xron_n drain_n gate_n 0 0 sg13_lv_nmos w={finger} l=0.13u ng=1
vsource_p source_p 0 {vdd}
vdrain_p drain_p 0 {vdd}
xron_p drain_p 0 source_p source_p sg13_lv_pmos w={finger} l=0.13u ng=1

.control
set num_threads=1
op
let supply = v(supply)
let width = v(width_um)
set supply = "$&supply"
set width = "$&width"

* Slope of two operating points
alter vdrain_n dc = 0.01
let level = $supply - 0.01
alter vdrain_p dc = $&level
op
let current_n = i(vdrain_n)
let current_p = i(vdrain_p)
set current_n = "$&current_n"
set current_p = "$&current_p"
alter vdrain_n dc = -0.01
let level = $supply + 0.01
alter vdrain_p dc = $&level
op
let nmos = 0.02 / (i(vdrain_n) - $current_n) * $width
let pmos = 0.02 / ($current_p - i(vdrain_p)) * $width
echo "nmos_ron_ohm_um = $&nmos"
echo "pmos_ron_ohm_um = $&pmos"
.endc
.end
