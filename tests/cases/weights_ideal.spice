* Ideal array for the weights bench, hand-made test case
* Each cell is one ideal capacitor from the top plate to its bottom plate,
* which follows lo AND d at 1.2 V through a product source. T3 is 81 fF,
* T9 79.2 fF, every other thermometer cell 80 fF, and the binary cells
* 5, 10, 20.4 and 40 fF, so the weights sum to 1275.6 fF.
.subckt scpa_array lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0] bin[3] bin[2] bin[1] bin[0] top vdd vdd_pa vss
Et0 xt0_bp vss poly(2) lo vss th[0] vss 0 0 0 0 0.8333333333333333
Et1 xt1_bp vss poly(2) lo vss th[1] vss 0 0 0 0 0.8333333333333333
Et2 xt2_bp vss poly(2) lo vss th[2] vss 0 0 0 0 0.8333333333333333
Et3 xt3_bp vss poly(2) lo vss th[3] vss 0 0 0 0 0.8333333333333333
Et4 xt4_bp vss poly(2) lo vss th[4] vss 0 0 0 0 0.8333333333333333
Et5 xt5_bp vss poly(2) lo vss th[5] vss 0 0 0 0 0.8333333333333333
Et6 xt6_bp vss poly(2) lo vss th[6] vss 0 0 0 0 0.8333333333333333
Et7 xt7_bp vss poly(2) lo vss th[7] vss 0 0 0 0 0.8333333333333333
Et8 xt8_bp vss poly(2) lo vss th[8] vss 0 0 0 0 0.8333333333333333
Et9 xt9_bp vss poly(2) lo vss th[9] vss 0 0 0 0 0.8333333333333333
Et10 xt10_bp vss poly(2) lo vss th[10] vss 0 0 0 0 0.8333333333333333
Et11 xt11_bp vss poly(2) lo vss th[11] vss 0 0 0 0 0.8333333333333333
Et12 xt12_bp vss poly(2) lo vss th[12] vss 0 0 0 0 0.8333333333333333
Et13 xt13_bp vss poly(2) lo vss th[13] vss 0 0 0 0 0.8333333333333333
Et14 xt14_bp vss poly(2) lo vss th[14] vss 0 0 0 0 0.8333333333333333
Eb0 xb0_bp vss poly(2) lo vss bin[0] vss 0 0 0 0 0.8333333333333333
Eb1 xb1_bp vss poly(2) lo vss bin[1] vss 0 0 0 0 0.8333333333333333
Eb2 xb2_bp vss poly(2) lo vss bin[2] vss 0 0 0 0 0.8333333333333333
Eb3 xb3_bp vss poly(2) lo vss bin[3] vss 0 0 0 0 0.8333333333333333
Ct0 top xt0_bp 80f
Ct1 top xt1_bp 80f
Ct2 top xt2_bp 80f
Rt3 top top__label1xt3 2.5
Rp3 xt3_bp xt3_bp__a_100_200t0 1.5
Ct3 top__label1xt3 xt3_bp__a_100_200t0 81f
Ct4 top xt4_bp 80f
Ct5 top xt5_bp 80f
Ct6 top xt6_bp 80f
Ct7 top xt7_bp 80f
Ct8 top xt8_bp 80f
Ct9 top xt9_bp 79.2f
Ct10 top xt10_bp 80f
Ct11 top xt11_bp 80f
Ct12 top xt12_bp 80f
Ct13 top xt13_bp 80f
Ct14 top xt14_bp 80f
Cb0 top xb0_bp 5f
Cb1 top xb1_bp 10f
Cb2 top xb2_bp 20.4f
Cb3 top xb3_bp 40f
* Plate and data-line loads that give the top plate no charge
Cl3 xt3_bp vss 30f
Cd0 bin[0] vss 12f
Cf top vss 25f
.ends scpa_array
