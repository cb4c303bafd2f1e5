* scpa_array, extracted by Magic
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
X1 xt0_bp__a_1_2t0 xt0_xsw_x1_g vdd_pa__label21xt1 vdd_pa__label21xt2 sg13_lv_pmos ad=1.5p pd=8.3u as=1.5p ps=8.3u w=7.92u l=0.13u pre_layout=0
X2 vdd_pa__label21xt3 xt0_xsw_x1_g xt0_bp__a_1_2t1 vdd_pa__label21xt2 sg13_lv_pmos ad=1.5p pd=8.3u as=1.5p ps=8.3u w=7.92u l=0.13u pre_layout=0
X3 xt1_bp xt1_xsw_x1_g vdd_pa vdd_pa sg13_lv_pmos w=15.84u l=0.13u
X4 xt0_bp__a_1_2t1 xt0_xsw_x1_g vss__label22xt1 vss__label22xt1 sg13_lv_nmos w=3.52u l=0.13u pre_layout=0
X5 vss__label22xt4 xt1_xsw_x1_g xt1_bp__a_7_2t0 vss sg13_lv_nmos w=1.76u l=0.13u m=2
* Devices that are not thermometer switches: a predriver and a binary cell
X6 xt0_xsw_x1_g xt0_xsw_x1_p1 vdd__label23xt1 vdd__label23xt1 sg13_lv_pmos w=3.3u l=0.13u
X7 xb0_bp__a_9_2t0 xb0_xsw_x1_g vdd_pa__label21xt9 vdd_pa__label21xt9 sg13_lv_pmos w=1.915u l=0.13u
X8 xt0_bp__a_1_2t0 xt0_bp__a_1_2t1 cap_cmim l=1.7u w=1.7u
.ends scpa_array
