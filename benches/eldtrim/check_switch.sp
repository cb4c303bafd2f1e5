On-resistance of one switch cell in both states
.include header.spice
.include scpa_switch.spice

* Take the cell and its probe current, written for each run
.include cell.spice

* Data asserted, LO held static
vvdd vdd 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}
vd d 0 {vdd}
vlo lo 0 0
iprobe 0 bp 0

* Carry the probe into the control section
vprobe probe_level 0 {probe}

.control
set num_threads=1
op
let supply = v(vdd)
let current = v(probe_level)
set supply = "$&supply"
set probe = "$&current"

* Measure the pull-down with the LO low
let level = v(bp)
set bp_down = "$&level"
alter iprobe dc = $probe
op
let level = v(bp)
set bp_high_current = "$&level"
alter iprobe dc = -$probe
op
let ron = ($bp_high_current - v(bp)) / (2 * $probe)
set ron_down = "$&ron"

* Measure the pull-up with the LO high
alter vlo dc = $supply
alter iprobe dc = 0
op
let level = v(bp)
set bp_up = "$&level"
alter iprobe dc = $probe
op
let level = v(bp)
set bp_high_current = "$&level"
alter iprobe dc = -$probe
op
let ron = ($bp_high_current - v(bp)) / (2 * $probe)
set ron_up = "$&ron"

* Print the figures
echo "ron_up_ohm = $ron_up"
echo "ron_down_ohm = $ron_down"
echo "bp_up_v = $bp_up"
echo "bp_down_v = $bp_down"
.endc
.end
