Device figures for eldtrim size
.include header.spice

* One finger of each device, 2 um wide, and one npn13G2 of the CML pair
.param width = 2u
.param length = 0.13u
.param ramp = 20p

* Carry the supply and width into the control section
vsupply supply 0 {vdd}
vwidth width_um 0 {width * 1e6}

* On-resistance at full gate drive, 10 mV either side of the source
vgate_n gate_n 0 {vdd}
vdrain_n drain_n 0 0
xron_n drain_n gate_n 0 0 sg13_lv_nmos w={width} l={length} ng=1
vsource_p source_p 0 {vdd}
vdrain_p drain_p 0 {vdd}
xron_p drain_p 0 source_p source_p sg13_lv_pmos w={width} l={length} ng=1

* Gate charge of a switching inverter half, gate and drain swinging together
vgq_n gq_n 0 pulse(0 {vdd} 10p {ramp} {ramp} 200p 500p)
vdq_n dq_n 0 pulse({vdd} 0 10p {ramp} {ramp} 200p 500p)
xq_n dq_n gq_n 0 0 sg13_lv_nmos w={width} l={length} ng=1
vgq_p gq_p 0 pulse({vdd} 0 10p {ramp} {ramp} 200p 500p)
vdq_p dq_p 0 pulse(0 {vdd} 10p {ramp} {ramp} 200p 500p)
vsq_p sq_p 0 {vdd}
xq_p dq_p gq_p sq_p sq_p sg13_lv_pmos w={width} l={length} ng=1

* Drain charge with the gate held off
vdd_n dd_n 0 pulse(0 {vdd} 10p {ramp} {ramp} 200p 500p)
xd_n dd_n 0 0 0 sg13_lv_nmos w={width} l={length} ng=1
vdd_p dd_p 0 pulse(0 {vdd} 10p {ramp} {ramp} 200p 500p)
vsd_p sd_p 0 {vdd}
xd_p dd_p sd_p sd_p sd_p sg13_lv_pmos w={width} l={length} ng=1

* npn13G2 carrying the tail current, collector at the loaded level
vbase qb 0 {cml_base}
vcollector qc 0 {cml_collector}
itail qe 0 {cml_tail}
xq qc qb qe 0 npn13G2 Nx={cml_nx}

* rppd bars of two lengths, 1 um wide
.param rppd_width = 1u
vr1 r1 0 1
xr1 r1 0 0 rppd w={rppd_width} l=5u b=0 m=1
vr2 r2 0 1
xr2 r2 0 0 rppd w={rppd_width} l=10u b=0 m=1

.control
set num_threads=1

* On-resistance from the slope of two operating points
op
let supply = v(supply)
let width = v(width_um)
set supply = "$&supply"
set width = "$&width"
alter vdrain_n dc = 0.01
let level = $supply - 0.01
alter vdrain_p dc = $&level
op
let current_n = i(vdrain_n)
let current_p = i(vdrain_p)
set current_n = "$&current_n"
set current_p = "$&current_p"
let vbe = v(qb) - v(qe)
let rppd_short = 1 / abs(i(vr1))
let rppd_long = 1 / abs(i(vr2))
let rppd_ohm_um = (rppd_long - rppd_short) / 5
let rppd_ends_ohm = rppd_short - 5 * rppd_ohm_um
set vbe = "$&vbe"
set rppd_ohm_um = "$&rppd_ohm_um"
set rppd_ends_ohm = "$&rppd_ends_ohm"
alter vdrain_n dc = -0.01
let level = $supply + 0.01
alter vdrain_p dc = $&level
op
let nmos = 0.02 / (i(vdrain_n) - $current_n) * $width
let pmos = 0.02 / ($current_p - i(vdrain_p)) * $width
set nmos_ron = "$&nmos"
set pmos_ron = "$&pmos"

* Gate and drain charge over one swing
tran 0.2p 150p
meas tran gate_charge_n integ i(vgq_n) from=0 to=100p
meas tran gate_charge_p integ i(vgq_p) from=0 to=100p
meas tran drain_charge_n integ i(vdd_n) from=0 to=100p
meas tran drain_charge_p integ i(vdd_p) from=0 to=100p
let nmos_gate = abs(gate_charge_n) / $supply / $width * 1e15
let pmos_gate = abs(gate_charge_p) / $supply / $width * 1e15
let nmos_drain = abs(drain_charge_n) / $supply / $width * 1e15
let pmos_drain = abs(drain_charge_p) / $supply / $width * 1e15
set nmos_gate = "$&nmos_gate"
set pmos_gate = "$&pmos_gate"
set nmos_drain = "$&nmos_drain"
set pmos_drain = "$&pmos_drain"

* Edge of each device at full gate drive into a capacitor: the integral of
* dV / I over 10 to 90 % of the swing, which times C / W gives the edge time
let low = 0.1 * $supply
let high = 0.9 * $supply
set low = "$&low"
set high = "$&high"
dc vdrain_n $low $high 0.005
let area_n = integ(1 / abs(i(vdrain_n)))
let nmos_edge = area_n[length(area_n) - 1] * $width
set nmos_edge = "$&nmos_edge"
dc vdrain_p $low $high 0.005
let area_p = integ(1 / abs(i(vdrain_p)))
let pmos_edge = area_p[length(area_p) - 1] * $width
set pmos_edge = "$&pmos_edge"

* Print the figures
echo "nmos_ron_ohm_um = $nmos_ron"
echo "pmos_ron_ohm_um = $pmos_ron"
echo "nmos_gate_ff_um = $nmos_gate"
echo "pmos_gate_ff_um = $pmos_gate"
echo "nmos_drain_ff_um = $nmos_drain"
echo "pmos_drain_ff_um = $pmos_drain"
echo "nmos_edge_ohm_um = $nmos_edge"
echo "pmos_edge_ohm_um = $pmos_edge"
echo "npn_vbe_v = $vbe"
echo "rppd_ohm_um = $rppd_ohm_um"
echo "rppd_ends_ohm = $rppd_ends_ohm"
.endc
.end
