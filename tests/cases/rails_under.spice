* rails test: rails_chain.spice with the vdd_pa strap's second piece at 1.0935 ohm, T0's rail just under 0.15 ohm
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
* vdd_pa: port, n0, n1; T0's fingers from n0 and n1, B3 from n1
Rw0 vdd_pa vdd_pa__label21xn0 0.5
Rw1 vdd_pa__label21xn0 vdd_pa__label21xn1 1.0935
Rw2 vdd_pa__label21xn0 vdd_pa__label21xt0 2.0
Rw3 vdd_pa__label21xn1 vdd_pa__label21xt2 3.0
Rw4 vdd_pa__label21xn1 vdd_pa__label21xt1 1.0
* vss: port, n0, n1; T0 from n1, B3's fingers from n0 and n1
Rw5 vss vss__label22xn0 0.25
Rw6 vss__label22xn0 vss__label22xn1 0.5
Rw7 vss__label22xn1 vss__label22xt0 1.5
Rw8 vss__label22xn0 vss__label22xt1 0.75
Rw9 vss__label22xn1 vss__label22xt2 1.0
* T0: two PMOS fingers and one NMOS
X0 xt0_bp xt0_xsw_x1_g vdd_pa__label21xt0 vdd_pa__label21xt9 sg13_lv_pmos w=7.92u l=0.13u
X1 vdd_pa__label21xt2 xt0_xsw_x1_g xt0_bp vdd_pa__label21xt9 sg13_lv_pmos w=7.92u l=0.13u
X2 xt0_bp xt0_xsw_x1_g vss__label22xt0 vss__label22xt9 sg13_lv_nmos w=7.04u l=0.13u
* B3: one PMOS and two NMOS fingers
X3 xb3_bp xb3_xsw_x1_g vdd_pa__label21xt1 vdd_pa__label21xt9 sg13_lv_pmos w=7.92u l=0.13u
X4 xb3_bp xb3_xsw_x1_g vss__label22xt1 vss__label22xt9 sg13_lv_nmos w=3.66u l=0.13u
X5 vss__label22xt2 xb3_xsw_x1_g xb3_bp vss__label22xt9 sg13_lv_nmos w=3.66u l=0.13u
.ends scpa_array
