* Switch cells with the one-unit cell given twice
.subckt scpa_switch_chain lo d bp vdd vdd_pa vss
.ends scpa_switch_chain
.subckt scpa_switch_k1 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
.ends scpa_switch_k1
.SUBCKT scpa_switch_k1 lo d bp vdd vdd_pa vss
X1 lo d bp vdd vdd_pa vss scpa_switch_chain
.ends scpa_switch_k1
