* SCPA switch cells
.include scpa_sizes.spice

* Gated switch chain
* The predriver is two inverters, so a cell whose data line is low holds its
* bottom plate at vss and stays in the capacitive divider.
.subckt scpa_switch_chain lo d bp vdd vdd_pa vss
+ nand_wn=0.3u nand_wp=0.3u pre1_wn=0.15u pre1_wp=0.3u
+ pre2_wn=0.4u pre2_nfn=1 pre2_wp=0.8u pre2_nfp=1
+ sw_wn=0.5u sw_nfn=1 sw_wp=4u sw_nfp=1 l=0.13u

* LO gating
XNAND_P1 nb lo vdd vdd sg13_lv_pmos w={nand_wp} l={l} ng=1
XNAND_P2 nb d vdd vdd sg13_lv_pmos w={nand_wp} l={l} ng=1
XNAND_N1 nb lo ns vss sg13_lv_nmos w={nand_wn} l={l} ng=1
XNAND_N2 ns d vss vss sg13_lv_nmos w={nand_wn} l={l} ng=1

* Predriver
XPRE1_P p1 nb vdd vdd sg13_lv_pmos w={pre1_wp} l={l} ng=1
XPRE1_N p1 nb vss vss sg13_lv_nmos w={pre1_wn} l={l} ng=1
XPRE2_P g p1 vdd vdd sg13_lv_pmos w={pre2_wp} l={l} ng={pre2_nfp}
XPRE2_N g p1 vss vss sg13_lv_nmos w={pre2_wn} l={l} ng={pre2_nfn}

* Switch inverter on vdd_pa
XSW_P bp g vdd_pa vdd_pa sg13_lv_pmos w={sw_wp} l={l} ng={sw_nfp}
XSW_N bp g vss vss sg13_lv_nmos w={sw_wn} l={l} ng={sw_nfn}
.ends scpa_switch_chain

.subckt scpa_switch_k1 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
+ nand_wn={k1_nand_wn} nand_wp={k1_nand_wp} pre1_wn={k1_pre1_wn} pre1_wp={k1_pre1_wp}
+ pre2_wn={k1_pre2_wn} pre2_nfn={k1_pre2_nfn} pre2_wp={k1_pre2_wp} pre2_nfp={k1_pre2_nfp}
+ sw_wn={k1_sw_wn} sw_nfn={k1_sw_nfn} sw_wp={k1_sw_wp} sw_nfp={k1_sw_nfp} l={sw_l}
.ends scpa_switch_k1

.subckt scpa_switch_k2 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
+ nand_wn={k2_nand_wn} nand_wp={k2_nand_wp} pre1_wn={k2_pre1_wn} pre1_wp={k2_pre1_wp}
+ pre2_wn={k2_pre2_wn} pre2_nfn={k2_pre2_nfn} pre2_wp={k2_pre2_wp} pre2_nfp={k2_pre2_nfp}
+ sw_wn={k2_sw_wn} sw_nfn={k2_sw_nfn} sw_wp={k2_sw_wp} sw_nfp={k2_sw_nfp} l={sw_l}
.ends scpa_switch_k2

.subckt scpa_switch_k4 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
+ nand_wn={k4_nand_wn} nand_wp={k4_nand_wp} pre1_wn={k4_pre1_wn} pre1_wp={k4_pre1_wp}
+ pre2_wn={k4_pre2_wn} pre2_nfn={k4_pre2_nfn} pre2_wp={k4_pre2_wp} pre2_nfp={k4_pre2_nfp}
+ sw_wn={k4_sw_wn} sw_nfn={k4_sw_nfn} sw_wp={k4_sw_wp} sw_nfp={k4_sw_nfp} l={sw_l}
.ends scpa_switch_k4

.subckt scpa_switch_k8 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
+ nand_wn={k8_nand_wn} nand_wp={k8_nand_wp} pre1_wn={k8_pre1_wn} pre1_wp={k8_pre1_wp}
+ pre2_wn={k8_pre2_wn} pre2_nfn={k8_pre2_nfn} pre2_wp={k8_pre2_wp} pre2_nfp={k8_pre2_nfp}
+ sw_wn={k8_sw_wn} sw_nfn={k8_sw_nfn} sw_wp={k8_sw_wp} sw_nfp={k8_sw_nfp} l={sw_l}
.ends scpa_switch_k8

.subckt scpa_switch_k16 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
+ nand_wn={k16_nand_wn} nand_wp={k16_nand_wp} pre1_wn={k16_pre1_wn} pre1_wp={k16_pre1_wp}
+ pre2_wn={k16_pre2_wn} pre2_nfn={k16_pre2_nfn} pre2_wp={k16_pre2_wp} pre2_nfp={k16_pre2_nfp}
+ sw_wn={k16_sw_wn} sw_nfn={k16_sw_nfn} sw_wp={k16_sw_wp} sw_nfp={k16_sw_nfp} l={sw_l}
.ends scpa_switch_k16
