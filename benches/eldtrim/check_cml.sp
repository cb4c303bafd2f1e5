CML LO buffer against its derived tail current and swing
.include header.spice
.include scpa_sizes.spice
.include scpa_bias.spice
.include cml_buffer.spice

.param freq = 0.9e9
.param common_mode = 1.05
.param amplitude = 0.1

* Buffer on its own supply, biased like the block
vlo_source vdd_lo 0 {vdd}
ibias_source 0 ibias 100u
xbias ibias 0 scpa_bias
xdut inp inn outp outn ibias vdd_lo 0 cml_buffer

* Differential sine around the input common mode, on DC sources that the static run moves
vinp inp sp sin(0 {amplitude} {freq} 0 0 0)
vinn inn sn sin(0 {amplitude} {freq} 0 0 180)
vsp sp 0 {common_mode}
vsn sn 0 {common_mode}
vamplitude amplitude_value 0 {amplitude}
vfreq freq_value 0 {freq}

.control
set num_threads=1

* Tail current at the crossing, from the buffer's own supply
op
let tail_ua = -i(vlo_source) * 1e6
echo "tail_ua = $&tail_ua"
let period = 1 / v(freq_value)
let peak = 4.25 * period
let stop = 5 * period
let level_middle = v(sp)
let level_high = v(sp) + v(amplitude_value)
let level_low = v(sp) - v(amplitude_value)
set peak = "$&peak"
set stop = "$&stop"
set level_middle = "$&level_middle"
set level_high = "$&level_high"
set level_low = "$&level_low"

* Swing with the pair fully steered, at the input's peak
alter vsp dc = $level_high
alter vsn dc = $level_low
op
let swing_op_v = v(outp) - v(outn)
echo "swing_op_v = $&swing_op_v"

* Differential output at the input's peak in the fifth cycle of the sine
* The peak over the cycle is not used, because it holds the overshoot
* that the input's edge couples through the pair.
alter vsp dc = $level_middle
alter vsn dc = $level_middle
tran 1p $stop 0 2p
let difference = v(outp) - v(outn)
meas tran swing_peak find difference at=$peak
echo "swing_tran_v = $&swing_peak"
.endc
.end
