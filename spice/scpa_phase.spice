* SCPA phase
.include scpa_array.spice
.include cml_buffer.spice
.include cml_to_cmos.spice

* LO path and the P and N arrays of one phase
* The P array is clocked by the LO and the N array by its complement.
.subckt scpa_phase lo_p lo_n th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] top_p top_n nbias vdd vdd_pa vdd_lo vss
XCML lo_p lo_n cml_p cml_n nbias vdd_lo vss cml_buffer
XCONV cml_p cml_n lo lob nbias vdd_lo vss cml_to_cmos
XP lo th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] top_p vdd vdd_pa vss scpa_array
XN lob th[14] th[13] th[12] th[11] th[10] th[9] th[8] th[7] th[6] th[5] th[4] th[3] th[2] th[1] th[0]
+ bin[3] bin[2] bin[1] bin[0] top_n vdd vdd_pa vss scpa_array
.ends scpa_phase
