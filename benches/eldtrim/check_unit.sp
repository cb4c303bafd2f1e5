Unit capacitor of the sizing table by AC
.include header.spice
.include scpa_unit.spice

* Top plate driven, bottom plate on ground
xunit top 0 scpa_unit
vtop top 0 dc 0 ac 1

.control
set num_threads=1

* Take the capacitance from the susceptance at the LO frequency
ac lin 1 0.9e9 0.9e9
let omega = 2 * pi * real(frequency)
let unit = -imag(i(vtop)) / omega * 1e15
echo "unit_c_ff = $&unit"
.endc
.end
