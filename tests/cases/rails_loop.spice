* rails test: a bottom row of T0 to T3 and T9 on a row of its own, each rail's straps fed from verticals on both sides as drawn in rails_loop.mag, every wire 1.2 times 11 mohm per square
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
* vdd_pa: left vertical with the port at its middle, 3.15 + 3.15 squares
Rw0 vdd_pa__label21xn0 vdd_pa 0.04158
Rw1 vdd_pa vdd_pa__label21xn1 0.04158
* bottom strap: left vertical, T0 (2.4 squares), T1, T2, T3 (1 square each), right vertical (2.6 squares)
Rw2 vdd_pa__label21xn0 vdd_pa__label21xn10 0.03168
Rw3 vdd_pa__label21xn10 vdd_pa__label21xn11 0.0132
Rw4 vdd_pa__label21xn11 vdd_pa__label21xn12 0.0132
Rw5 vdd_pa__label21xn12 vdd_pa__label21xn13 0.0132
Rw6 vdd_pa__label21xn13 vdd_pa__label21xn2 0.03432
* right vertical, 6.3 squares
Rw7 vdd_pa__label21xn2 vdd_pa__label21xn3 0.08316
* top strap: left vertical, T9 (2.4 squares), right vertical (5.6 squares)
Rw8 vdd_pa__label21xn1 vdd_pa__label21xn19 0.03168
Rw9 vdd_pa__label21xn19 vdd_pa__label21xn3 0.07392
* taps
Rw10 vdd_pa__label21xn10 vdd_pa__label21xt0 1.0
Rw11 vdd_pa__label21xn11 vdd_pa__label21xt1 1.0
Rw12 vdd_pa__label21xn12 vdd_pa__label21xt2 1.0
Rw13 vdd_pa__label21xn13 vdd_pa__label21xt3 1.0
Rw14 vdd_pa__label21xn19 vdd_pa__label21xt9 1.0
* vss: left vertical with the port at its middle, 10 + 10 squares
Rw20 vss__label22xn0 vss 0.132
Rw21 vss vss__label22xn1 0.132
* bottom strap: left vertical, T0 (3.65 squares), T1, T2, T3 (1 square each), right vertical (3.85 squares)
Rw22 vss__label22xn0 vss__label22xn10 0.04818
Rw23 vss__label22xn10 vss__label22xn11 0.0132
Rw24 vss__label22xn11 vss__label22xn12 0.0132
Rw25 vss__label22xn12 vss__label22xn13 0.0132
Rw26 vss__label22xn13 vss__label22xn2 0.05082
* right vertical, 20 squares
Rw27 vss__label22xn2 vss__label22xn3 0.264
* top strap: left vertical, T9 (3.65 squares), right vertical (6.85 squares)
Rw28 vss__label22xn1 vss__label22xn19 0.04818
Rw29 vss__label22xn19 vss__label22xn3 0.09042
* taps
Rw30 vss__label22xn10 vss__label22xt0 1.0
Rw31 vss__label22xn11 vss__label22xt1 1.0
Rw32 vss__label22xn12 vss__label22xt2 1.0
Rw33 vss__label22xn13 vss__label22xt3 1.0
Rw34 vss__label22xn19 vss__label22xt9 1.0
* switches
X0 xt0_bp xt0_xsw_x1_g vdd_pa__label21xt0 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X1 xt0_bp xt0_xsw_x1_g vss__label22xt0 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X2 xt1_bp xt1_xsw_x1_g vdd_pa__label21xt1 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X3 xt1_bp xt1_xsw_x1_g vss__label22xt1 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X4 xt2_bp xt2_xsw_x1_g vdd_pa__label21xt2 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X5 xt2_bp xt2_xsw_x1_g vss__label22xt2 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X6 xt3_bp xt3_xsw_x1_g vdd_pa__label21xt3 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X7 xt3_bp xt3_xsw_x1_g vss__label22xt3 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
X8 xt9_bp xt9_xsw_x1_g vdd_pa__label21xt9 vdd_pa__label21xt20 sg13_lv_pmos w=7.92u l=0.13u
X9 xt9_bp xt9_xsw_x1_g vss__label22xt9 vss__label22xt20 sg13_lv_nmos w=7.04u l=0.13u
.ends scpa_array
