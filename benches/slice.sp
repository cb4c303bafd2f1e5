* scpa_slice16 bottom-plate switching bench

* Operating conditions, with vdd from the corner
.param freq = 0.9e9
.param edge = 30p

* Slice under test, data line asserted
xdut lo d bp top vdd vdd_pa 0 scpa_slice16
vvdd vdd 0 {vdd}
vvdd_pa vdd_pa 0 {vdd}
vd d 0 {vdd}

* Top plate held at AC ground, so that its current is the charge the units take
vtop top 0 0

* LO in its steady phase from t = 0, over a static level for the operating points
vlo lo lo_static pulse(0 {vdd} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
vlo_static lo_static 0 0

* Probe current into the bottom plate
iprobe 0 bp 0

.control
set num_threads=1
set probe = 100e-6

* Pull-down state, LO low
op
let supply = v(vdd)
let level = v(bp)
set supply = "$&supply"
set bp_down = "$&level"
alter @iprobe[dc] = $probe
op
let level = v(bp)
set bp_high_current = "$&level"
alter @iprobe[dc] = -$probe
op
let ron = ($bp_high_current - v(bp)) / (2 * $probe)
set ron_down = "$&ron"

* Pull-up state, LO held high
alter @vlo_static[dc] = $supply
alter @iprobe[dc] = 0
op
let level = v(bp)
set bp_up = "$&level"
alter @iprobe[dc] = $probe
op
let level = v(bp)
set bp_high_current = "$&level"
alter @iprobe[dc] = -$probe
op
let ron = ($bp_high_current - v(bp)) / (2 * $probe)
set ron_up = "$&ron"

* Take the LO period from its source
alter @vlo_static[dc] = 0
alter @iprobe[dc] = 0
let lo_wave = @vlo[pulse]
let period = lo_wave[6]
let start = 2 * period
let middle = 2.5 * period
let stop = 3 * period
let low_threshold = 0.1 * $supply
let high_threshold = 0.9 * $supply
set start = "$&start"
set middle = "$&middle"
set stop = "$&stop"
set low_threshold = "$&low_threshold"
set high_threshold = "$&high_threshold"

* Run three LO cycles with a fixed step limit
tran 1p $stop 0 1p
rusage trantime

* Measure the edges and charge of the last cycle
meas tran rise_s trig v(bp) val=$low_threshold rise=1 td=$start targ v(bp) val=$high_threshold rise=1 td=$start
meas tran fall_s trig v(bp) val=$high_threshold fall=1 td=$middle targ v(bp) val=$low_threshold fall=1 td=$middle
meas tran bp_low_v find v(bp) at=$start
meas tran bp_high_v find v(bp) at=$middle
meas tran q_rise_c integ i(vtop) from=$start to=$middle

* Print the figures
let points = length(time)
let rise = rise_s * 1e12
let fall = fall_s * 1e12
let c_bp = q_rise_c / (bp_high_v - bp_low_v)
let c_bp_ff = c_bp * 1e15
let tau_up = $ron_up * c_bp * 1e12
let tau_down = $ron_down * c_bp * 1e12
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
echo "ron_up_ohm = $ron_up"
echo "ron_down_ohm = $ron_down"
echo "bp_up_v = $bp_up"
echo "bp_down_v = $bp_down"
echo "c_bp_ff = $&c_bp_ff"
echo "tau_up_ps = $&tau_up"
echo "tau_down_ps = $&tau_down"
echo "tran_points = $&points"
.endc
