Bottom-plate edges of the k1 switch cell into one unit
.include header.spice
.include scpa_switch.spice
.include scpa_unit.spice

.param freq = 0.9e9
.param edge = 20p

* k1 cell with its data asserted, one unit on its bottom plate
xdut lo d bp vdd vdd_pa 0 scpa_switch_k1
xunit top bp scpa_unit
vvdd vdd 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}
vd d 0 {vdd}

* Top plate held at AC ground
vtop top 0 0

* LO from t = 0, with 20 ps edges
vlo lo 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/freq-edge} {1/freq})

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* Take the thresholds and the second rise from the sources
let lo_wave = @vlo[pulse]
let period = lo_wave[6]
let start = period
let middle = 1.5 * period
let stop = 2 * period
let low_threshold = 0.1 * $supply
let high_threshold = 0.9 * $supply
set start = "$&start"
set middle = "$&middle"
set stop = "$&stop"
set low_threshold = "$&low_threshold"
set high_threshold = "$&high_threshold"

* Run two LO periods, through the second rise and fall
tran 0.2p $stop 0 0.2p

* Measure the bottom plate on the second rise and fall, and the switch gate
meas tran rise_s trig v(bp) val=$low_threshold rise=1 td=$start targ v(bp) val=$high_threshold rise=1 td=$start
meas tran fall_s trig v(bp) val=$high_threshold fall=1 td=$middle targ v(bp) val=$low_threshold fall=1 td=$middle
meas tran gate_fall_s trig v(xdut.x1.g) val=$high_threshold fall=1 td=$start targ v(xdut.x1.g) val=$low_threshold fall=1 td=$start

* Print the figures
let rise = rise_s * 1e12
let fall = fall_s * 1e12
let gate_fall = gate_fall_s * 1e12
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "gate_fall_ps = $&gate_fall"
.endc
.end
