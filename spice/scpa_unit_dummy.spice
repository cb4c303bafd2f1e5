* SCPA dummy unit capacitor
.include scpa_sizes.spice

* Both plates on vss, so that the dummy ring adds no charge to the array
.subckt scpa_unit_dummy vss
XC1 vss vss cap_cmim w={unit_side} l={unit_side}
.ends scpa_unit_dummy
