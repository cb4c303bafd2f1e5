* CML LO buffer
.include scpa_sizes.spice

* npn13G2 pair on rppd loads, tail mirrored from the bias unit
.subckt cml_buffer inp inn outp outn nbias vdd_lo vss
XQ1 outn inp tail vss npn13G2 Nx={cml_nx}
XQ2 outp inn tail vss npn13G2 Nx={cml_nx}
XR1 vdd_lo outn vss rppd w={cml_rppd_w} l={cml_rppd_l} b=0 m=1
XR2 vdd_lo outp vss rppd w={cml_rppd_w} l={cml_rppd_l} b=0 m=1
XTAIL tail nbias vss vss sg13_lv_nmos w={bias_w} l={bias_l} ng={bias_ng} m={cml_mirror}
.ends cml_buffer
