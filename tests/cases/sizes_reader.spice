* Sizing table in the hand-written form that the reader tests take

* Unit capacitor, cap_cmim, square
.param unit_side = 1.70u

* Switch inverter a unit of capacitance
.param sw_l = 0.13u
.param sw_wn = 0.5u
.param sw_wp = 4u

* Switch cell of 1 unit
.param k1_sw_wn = 0.5u
.param k1_sw_nfn = 1
.param k1_sw_wp = 4u
.param k1_sw_nfp = 2
.param k1_pre2_wn = 0.4u
.param k1_pre2_nfn = 1
.param k1_pre2_wp = 0.8u
.param k1_pre2_nfp = 1
.param k1_pre1_wn = 0.15u
.param k1_pre1_wp = 0.3u
.param k1_nand_wn = 0.3u
.param k1_nand_wp = 0.3u

* Switch cell of 16 units
.param k16_sw_wn = 8u
.param k16_sw_nfn = 2
.param k16_sw_wp = 64u
.param k16_sw_nfp = 8
.param k16_pre2_wn = 6u
.param k16_pre2_nfn = 1
.param k16_pre2_wp = 12u
.param k16_pre2_nfp = 2
.param k16_pre1_wn = 1.5u
.param k16_pre1_wp = 3u
.param k16_nand_wn = 0.75u
.param k16_nand_wp = 0.6u
