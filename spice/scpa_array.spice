* SCPA array, one side of one phase
.include scpa_switch.spice
.include scpa_unit.spice
.include scpa_unit_dummy.spice

* Switch cell of 1 unit and its own unit capacitors
.subckt scpa_cell_k1 lo d top vdd vdd_pa vss
XSW lo d bp vdd vdd_pa vss scpa_switch_k1
XU1 top bp scpa_unit
.ends scpa_cell_k1

* Switch cell of 2 units and its own unit capacitors
.subckt scpa_cell_k2 lo d top vdd vdd_pa vss
XSW lo d bp vdd vdd_pa vss scpa_switch_k2
XU1 top bp scpa_unit
XU2 top bp scpa_unit
.ends scpa_cell_k2

* Switch cell of 4 units and its own unit capacitors
.subckt scpa_cell_k4 lo d top vdd vdd_pa vss
XSW lo d bp vdd vdd_pa vss scpa_switch_k4
XU1 top bp scpa_unit
XU2 top bp scpa_unit
XU3 top bp scpa_unit
XU4 top bp scpa_unit
.ends scpa_cell_k4

* Switch cell of 8 units and its own unit capacitors
.subckt scpa_cell_k8 lo d top vdd vdd_pa vss
XSW lo d bp vdd vdd_pa vss scpa_switch_k8
XU1 top bp scpa_unit
XU2 top bp scpa_unit
XU3 top bp scpa_unit
XU4 top bp scpa_unit
XU5 top bp scpa_unit
XU6 top bp scpa_unit
XU7 top bp scpa_unit
XU8 top bp scpa_unit
.ends scpa_cell_k8

* Switch cell of 16 units and its own unit capacitors
.subckt scpa_cell_k16 lo d top vdd vdd_pa vss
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
.ends scpa_cell_k16

* 15 thermometer cells of 16 units, binary cells of 1, 2, 4 and 8 units
* The dummies stand for the layout's ring of 68 around the 16 x 16 grid. The
* one place of the grid that no cell takes holds a unit with its bottom plate
* on vss, an always-off unit, so that its row of the top plate runs on unbroken.
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
XB0 lo bin[0] top vdd vdd_pa vss scpa_cell_k1
XB1 lo bin[1] top vdd vdd_pa vss scpa_cell_k2
XB2 lo bin[2] top vdd vdd_pa vss scpa_cell_k4
XB3 lo bin[3] top vdd vdd_pa vss scpa_cell_k8
XT0 lo th[0] top vdd vdd_pa vss scpa_cell_k16
XT1 lo th[1] top vdd vdd_pa vss scpa_cell_k16
XT2 lo th[2] top vdd vdd_pa vss scpa_cell_k16
XT3 lo th[3] top vdd vdd_pa vss scpa_cell_k16
XT4 lo th[4] top vdd vdd_pa vss scpa_cell_k16
XT5 lo th[5] top vdd vdd_pa vss scpa_cell_k16
XT6 lo th[6] top vdd vdd_pa vss scpa_cell_k16
XT7 lo th[7] top vdd vdd_pa vss scpa_cell_k16
XT8 lo th[8] top vdd vdd_pa vss scpa_cell_k16
XT9 lo th[9] top vdd vdd_pa vss scpa_cell_k16
XT10 lo th[10] top vdd vdd_pa vss scpa_cell_k16
XT11 lo th[11] top vdd vdd_pa vss scpa_cell_k16
XT12 lo th[12] top vdd vdd_pa vss scpa_cell_k16
XT13 lo th[13] top vdd vdd_pa vss scpa_cell_k16
XT14 lo th[14] top vdd vdd_pa vss scpa_cell_k16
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
XD13 vss scpa_unit_dummy
XD14 vss scpa_unit_dummy
XD15 vss scpa_unit_dummy
XD16 vss scpa_unit_dummy
XD17 vss scpa_unit_dummy
XD18 vss scpa_unit_dummy
XD19 vss scpa_unit_dummy
XD20 vss scpa_unit_dummy
XD21 vss scpa_unit_dummy
XD22 vss scpa_unit_dummy
XD23 vss scpa_unit_dummy
XD24 vss scpa_unit_dummy
XD25 vss scpa_unit_dummy
XD26 vss scpa_unit_dummy
XD27 vss scpa_unit_dummy
XD28 vss scpa_unit_dummy
XD29 vss scpa_unit_dummy
XD30 vss scpa_unit_dummy
XD31 vss scpa_unit_dummy
XD32 vss scpa_unit_dummy
XD33 vss scpa_unit_dummy
XD34 vss scpa_unit_dummy
XD35 vss scpa_unit_dummy
XD36 vss scpa_unit_dummy
XD37 vss scpa_unit_dummy
XD38 vss scpa_unit_dummy
XD39 vss scpa_unit_dummy
XD40 vss scpa_unit_dummy
XD41 vss scpa_unit_dummy
XD42 vss scpa_unit_dummy
XD43 vss scpa_unit_dummy
XD44 vss scpa_unit_dummy
XD45 vss scpa_unit_dummy
XD46 vss scpa_unit_dummy
XD47 vss scpa_unit_dummy
XD48 vss scpa_unit_dummy
XD49 vss scpa_unit_dummy
XD50 vss scpa_unit_dummy
XD51 vss scpa_unit_dummy
XD52 vss scpa_unit_dummy
XD53 vss scpa_unit_dummy
XD54 vss scpa_unit_dummy
XD55 vss scpa_unit_dummy
XD56 vss scpa_unit_dummy
XD57 vss scpa_unit_dummy
XD58 vss scpa_unit_dummy
XD59 vss scpa_unit_dummy
XD60 vss scpa_unit_dummy
XD61 vss scpa_unit_dummy
XD62 vss scpa_unit_dummy
XD63 vss scpa_unit_dummy
XD64 vss scpa_unit_dummy
XD65 vss scpa_unit_dummy
XD66 vss scpa_unit_dummy
XD67 vss scpa_unit_dummy
XD68 vss scpa_unit_dummy
XF top vss scpa_unit
.ends scpa_array
