* Switch cells without the one-unit cell
.subckt scpa_switch_chain lo d bp vdd vdd_pa vss
.ends scpa_switch_chain
.subckt scpa_switch_k16 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
.ends scpa_switch_k16
