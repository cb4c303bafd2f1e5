* SCPA unit capacitor
.include scpa_sizes.spice

.subckt scpa_unit top bp
XC1 top bp cap_cmim w={unit_side} l={unit_side}
.ends scpa_unit
