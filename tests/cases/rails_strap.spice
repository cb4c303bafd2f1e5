* rails test: a bottom row of T0, T1, T2 and B3 on chains of strap pieces, and T9 on a row of its own
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
* vdd_pa strap: port, then the taps of T0, T1, T2 and B3
Rw0 vdd_pa vdd_pa__label21xn0 0.02
Rw1 vdd_pa__label21xn0 vdd_pa__label21xn1 0.01
Rw2 vdd_pa__label21xn1 vdd_pa__label21xn2 0.0088
Rw3 vdd_pa__label21xn2 vdd_pa__label21xn3 0.0095
Rw4 vdd_pa__label21xn0 vdd_pa__label21xt0 1.0
Rw5 vdd_pa__label21xn1 vdd_pa__label21xt1 1.0
Rw6 vdd_pa__label21xn2 vdd_pa__label21xt2 1.0
Rw7 vdd_pa__label21xn3 vdd_pa__label21xt3 2.0
Rw8 vdd_pa vdd_pa__label21xn9 0.03
Rw9 vdd_pa__label21xn9 vdd_pa__label21xt9 1.0
* vss strap
Rw10 vss vss__label22xn0 0.03
Rw11 vss__label22xn0 vss__label22xn1 0.012
Rw12 vss__label22xn1 vss__label22xn2 0.0132
Rw13 vss__label22xn2 vss__label22xn3 0.01
Rw14 vss__label22xn0 vss__label22xt0 1.0
Rw15 vss__label22xn1 vss__label22xt1 1.0
Rw16 vss__label22xn2 vss__label22xt2 1.0
Rw17 vss__label22xn3 vss__label22xt3 2.0
Rw18 vss vss__label22xn9 0.04
Rw19 vss__label22xn9 vss__label22xt9 1.0
* switches
X0 xt0_bp xt0_xsw_x1_g vdd_pa__label21xt0 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X1 xt0_bp xt0_xsw_x1_g vss__label22xt0 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X2 xt1_bp xt1_xsw_x1_g vdd_pa__label21xt1 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X3 xt1_bp xt1_xsw_x1_g vss__label22xt1 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X4 xt2_bp xt2_xsw_x1_g vdd_pa__label21xt2 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X5 xt2_bp xt2_xsw_x1_g vss__label22xt2 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X6 xb3_bp xb3_xsw_x1_g vdd_pa__label21xt3 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X7 xb3_bp xb3_xsw_x1_g vss__label22xt3 vss__label22xt20 sg13_lv_nmos w=3.66u l=0.13u
X8 xt9_bp xt9_xsw_x1_g vdd_pa__label21xt9 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X9 xt9_bp xt9_xsw_x1_g vss__label22xt9 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
.ends scpa_array
