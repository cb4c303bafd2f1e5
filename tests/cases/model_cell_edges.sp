Bottom-plate edges of the five switch cell sizes
.include header.spice
.include scpa_switch.spice
.include model_edges.spice

* Supplies and an asserted data line
vdd_source vdd 0 {vdd}
vpa_source vdd_pa 0 {vdd}
vdata d 0 {vdd}

* LO as the converter's CMOS output, with 30 ps edges
.param edge = 30p
vla la 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / freq - edge} {1 / freq})

* Each cell drives its own units, top plates at AC ground
xk1 la d bp1 vdd vdd_pa 0 scpa_switch_chain
+ nand_wn={k1_nand_wn} nand_wp={k1_nand_wp} pre1_wn={k1_pre1_wn} pre1_wp={k1_pre1_wp}
+ pre2_wn={k1_pre2_wn} pre2_nfn={k1_pre2_nfn} pre2_wp={k1_pre2_wp} pre2_nfp={k1_pre2_nfp}
+ sw_wn={k1_sw_wn} sw_nfn={k1_sw_nfn} sw_wp={k1_sw_wp} sw_nfp={k1_sw_nfp} l={sw_l}
xu1 0 bp1 cap_cmim w={unit_side} l={unit_side} m=1
xk2 la d bp2 vdd vdd_pa 0 scpa_switch_chain
+ nand_wn={k2_nand_wn} nand_wp={k2_nand_wp} pre1_wn={k2_pre1_wn} pre1_wp={k2_pre1_wp}
+ pre2_wn={k2_pre2_wn} pre2_nfn={k2_pre2_nfn} pre2_wp={k2_pre2_wp} pre2_nfp={k2_pre2_nfp}
+ sw_wn={k2_sw_wn} sw_nfn={k2_sw_nfn} sw_wp={k2_sw_wp} sw_nfp={k2_sw_nfp} l={sw_l}
xu2 0 bp2 cap_cmim w={unit_side} l={unit_side} m=2
xk4 la d bp4 vdd vdd_pa 0 scpa_switch_chain
+ nand_wn={k4_nand_wn} nand_wp={k4_nand_wp} pre1_wn={k4_pre1_wn} pre1_wp={k4_pre1_wp}
+ pre2_wn={k4_pre2_wn} pre2_nfn={k4_pre2_nfn} pre2_wp={k4_pre2_wp} pre2_nfp={k4_pre2_nfp}
+ sw_wn={k4_sw_wn} sw_nfn={k4_sw_nfn} sw_wp={k4_sw_wp} sw_nfp={k4_sw_nfp} l={sw_l}
xu4 0 bp4 cap_cmim w={unit_side} l={unit_side} m=4
xk8 la d bp8 vdd vdd_pa 0 scpa_switch_chain
+ nand_wn={k8_nand_wn} nand_wp={k8_nand_wp} pre1_wn={k8_pre1_wn} pre1_wp={k8_pre1_wp}
+ pre2_wn={k8_pre2_wn} pre2_nfn={k8_pre2_nfn} pre2_wp={k8_pre2_wp} pre2_nfp={k8_pre2_nfp}
+ sw_wn={k8_sw_wn} sw_nfn={k8_sw_nfn} sw_wp={k8_sw_wp} sw_nfp={k8_sw_nfp} l={sw_l}
xu8 0 bp8 cap_cmim w={unit_side} l={unit_side} m=8
xk16 la d bp16 vdd vdd_pa 0 scpa_switch_chain
+ nand_wn={k16_nand_wn} nand_wp={k16_nand_wp} pre1_wn={k16_pre1_wn} pre1_wp={k16_pre1_wp}
+ pre2_wn={k16_pre2_wn} pre2_nfn={k16_pre2_nfn} pre2_wp={k16_pre2_wp} pre2_nfp={k16_pre2_nfp}
+ sw_wn={k16_sw_wn} sw_nfn={k16_sw_nfn} sw_wp={k16_sw_wp} sw_nfp={k16_sw_nfp} l={sw_l}
xu16 0 bp16 cap_cmim w={unit_side} l={unit_side} m=16

* Carry the frequency into the control section
vfreq freq_value 0 {freq}

.control
set num_threads=1
let freq = @vfreq[dc]
let period = 1 / freq
let half = @vdd_source[dc] / 2
let stop = 3 * period
let start = 1.5 * period
tran 1p $&stop $&start 1p

* Delay of each bottom-plate edge after its LO crossing, ps
meas tran lo_rise when v(la)=$&half rise=1
meas tran lo_fall when v(la)=$&half fall=1 td=$&lo_rise
foreach k 1 2 4 8 16
  meas tran bp_rise when v(bp$k)=$&half rise=1 td=$&lo_rise
  meas tran bp_fall when v(bp$k)=$&half fall=1 td=$&lo_fall
  let rise = (bp_rise - lo_rise) * 1e12
  let fall = (bp_fall - lo_fall) * 1e12
  echo "rise_k$k = $&rise"
  echo "fall_k$k = $&fall"
end
.endc
.end
