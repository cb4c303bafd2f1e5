* scpa_array, extracted by Magic
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
X0 top__label20xt1 xt0_bp__a_1_2t0 cap_cmim l=1.7u w=1.7u
X1 xt0_bp__a_1_2t1 xt0_xsw_x1_g vdd_pa__label21xt1 vdd_pa__label21xt1 sg13_lv_pmos ad=1.5p pd=8.3u as=1.5p ps=8.3u w=7.92u l=0.13u pre_layout=0
X2 xt0_bp__a_1_2t1 xt0_xsw_x1_g vss__label22xt1 vss__label22xt1 sg13_lv_nmos ad=0.5p pd=4.1u as=0.5p ps=4.1u w=1.76u l=0.13u pre_layout=0
X3 xt0_xsw_x1_g lo__label0xt1 vss__label22xt2 vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Rw0 vss vss__label22xt1 0.05
Rw1 vss__label22xt1 vss__label22xt2 0.1
Rw2 vdd_pa vdd_pa__label21xt1 0.07
Rw3 top top__label20xt1 2.2
Rw4 xt0_bp__a_1_2t0 xt0_bp__a_1_2t1 5.5
Rw5 lo lo__label0xt1 20
Rw6 th[0] th[0]__label1xt1
Cw0 top__label20xt1 xt0_bp__a_1_2t1 1e-16
Cw1 vss xt0_bp__a_1_2t0 2e-15
Cw2 lo__label0xt1 th[0]__label1xt1 3e-17
.ends scpa_array
