* SCPA slice of 16 units
.include scpa_switch.spice
.include scpa_unit.spice
.include scpa_unit_dummy.spice

* One 16-unit switch cell, its 4 x 4 units and a ring of 12 dummies
.subckt scpa_slice16 lo d bp top vdd vdd_pa vss
XSW lo d bp vdd vdd_pa vss scpa_switch_k16
XU1 top bp scpa_unit
XU2 top bp scpa_unit
XU3 top bp scpa_unit
XU4 top bp scpa_unit
XU5 top bp scpa_unit
XU6 top bp scpa_unit
XU7 top bp scpa_unit
XU8 top bp scpa_unit
XU9 top bp scpa_unit
XU10 top bp scpa_unit
XU11 top bp scpa_unit
XU12 top bp scpa_unit
XU13 top bp scpa_unit
XU14 top bp scpa_unit
XU15 top bp scpa_unit
XU16 top bp scpa_unit
XD1 vss scpa_unit_dummy
XD2 vss scpa_unit_dummy
XD3 vss scpa_unit_dummy
XD4 vss scpa_unit_dummy
XD5 vss scpa_unit_dummy
XD6 vss scpa_unit_dummy
XD7 vss scpa_unit_dummy
XD8 vss scpa_unit_dummy
XD9 vss scpa_unit_dummy
XD10 vss scpa_unit_dummy
XD11 vss scpa_unit_dummy
XD12 vss scpa_unit_dummy
.ends scpa_slice16
