* SCPA bias
.include scpa_sizes.spice

* Diode-connected bias unit that sinks ibias; its gate is the tails' nbias
* The MOS capacitor holds the line against the tails' gate-drain coupling at
* twice the LO frequency.
.subckt scpa_bias ibias vss
XUNIT ibias ibias vss vss sg13_lv_nmos w={bias_w} l={bias_l} ng={bias_ng} m=1
XCAP vss ibias vss vss sg13_lv_nmos w={bias_cap_w} l={bias_cap_l} ng=1 m=1
.ends scpa_bias
