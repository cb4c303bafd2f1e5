* rails test: rails_pair.spice without its switch transistors
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
* vdd_pa: a shared strap piece, then each cell's own branch
Rw0 vdd_pa vdd_pa__label21xn0 0.5
Rw1 vdd_pa__label21xn0 vdd_pa__label21xt0 2.0
Rw2 vdd_pa__label21xn0 vdd_pa__label21xt1 1.0
Rw3 vdd_pa__label21xn0 vdd_pa__label21xt2 3.0
* vss
Rw4 vss vss__label22xn0 0.25
Rw5 vss__label22xn0 vss__label22xt0 1.5
Rw6 vss__label22xn0 vss__label22xt1 0.75
* predriver on vdd, a MIM unit and a wire capacitor, none of them on the rails' current
X5 xt0_xsw_x1_g xt0_xsw_x1_p1 vdd__label23xt0 vdd__label23xt1 sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=0.8u l=0.13u pre_layout=0
X6 top__label20xt0 xt0_bp__a_n3092_n5852t0 cap_cmim l=1.7u w=1.7u
Cw0 vdd_pa__label21xn0 vss 2.5e-14
.ends scpa_array
