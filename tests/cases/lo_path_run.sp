LO path of one phase into capacitor loads, measured twice
.include header.spice
.include scpa_sizes.spice
.include scpa_bias.spice
.include cml_buffer.spice
.include cml_to_cmos.spice

.param freq = 0.9e9

* One phase's LO path on its own supply, biased like the block
vlo_source vdd_lo 0 {vdd}
ibias_source 0 ibias 100u
xbias ibias 0 scpa_bias
vp inp 0 sin(1.05 0.1 {freq} 0 0 0)
vn inn 0 sin(1.05 0.1 {freq} 0 0 180)
xcml inp inn cml_p cml_n ibias vdd_lo 0 cml_buffer
xconv cml_p cml_n lo lob ibias vdd_lo 0 cml_to_cmos
cload lo 0 170f
cloadb lob 0 170f

.control
set num_threads=1
tran 1p 5.5556n 0 5p
linearize lo lob vlo_source#branch
wrdata lo_path.txt v(lo) v(lob) vlo_source#branch

* Duty cycle and supply current of the last cycle by ngspice's own measures
meas tran rise_first when v(lo)=0.6 rise=4
meas tran fall_first when v(lo)=0.6 fall=4
meas tran rise_next when v(lo)=0.6 rise=5
let duty_meas = 100 * (fall_first - rise_first) / (rise_next - rise_first)
echo "duty_meas = $&duty_meas"
meas tran supply_meas avg vlo_source#branch from=4.4444n to=5.5556n
echo "current_meas = $&supply_meas"
.endc
.end
