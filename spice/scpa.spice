* SCPA sub-array
.include scpa_phase.spice
.include scpa_bias.spice

* Two phases on tied top plates, one bias for both
.subckt scpa lo_a_p lo_a_n lo_b_p lo_b_n th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] ibias out_p out_n vdd_pa vdd vdd_lo vss
XBIAS ibias vss scpa_bias
XA lo_a_p lo_a_n th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] out_p out_n ibias vdd vdd_pa vdd_lo vss scpa_phase
XB lo_b_p lo_b_n th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] out_p out_n ibias vdd vdd_pa vdd_lo vss scpa_phase
.ends scpa
