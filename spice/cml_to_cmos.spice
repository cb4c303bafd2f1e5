* CML-to-CMOS converter
.include scpa_sizes.spice

* NMOS pair on a PMOS mirror, DC-coupled; out follows inp
.subckt lo_converter inp inn out nbias vdd_lo vss
XN1 mirror inp tail vss sg13_lv_nmos w={conv_wn} l={conv_l} ng=1
XN2 out inn tail vss sg13_lv_nmos w={conv_wn} l={conv_l} ng=1
XP1 mirror mirror vdd_lo vdd_lo sg13_lv_pmos w={conv_wp} l={conv_l} ng=1
XP2 out mirror vdd_lo vdd_lo sg13_lv_pmos w={conv_wp} l={conv_l} ng=1
XTAIL tail nbias vss vss sg13_lv_nmos w={bias_w} l={bias_l} ng={bias_ng} m={conv_mirror}
.ends lo_converter

* A converter a polarity, then two inverters each
* The keeper couples the first inverters of the two polarities, so that a
* slow converter edge on one side is pulled in by the fast one on the other.
.subckt cml_to_cmos inp inn lo lob nbias vdd_lo vss
XCP inp inn cp nbias vdd_lo vss lo_converter
XCN inn inp cn nbias vdd_lo vss lo_converter

* First inverters
XI1P bp cp vdd_lo vdd_lo sg13_lv_pmos w={lo1_wp} l={conv_l} ng=1
XI1N bp cp vss vss sg13_lv_nmos w={lo1_wn} l={conv_l} ng=1
XI2P bn cn vdd_lo vdd_lo sg13_lv_pmos w={lo1_wp} l={conv_l} ng=1
XI2N bn cn vss vss sg13_lv_nmos w={lo1_wn} l={conv_l} ng=1

* Keeper
XK1P bn bp vdd_lo vdd_lo sg13_lv_pmos w={keep_wp} l={conv_l} ng=1
XK1N bn bp vss vss sg13_lv_nmos w={keep_wn} l={conv_l} ng=1
XK2P bp bn vdd_lo vdd_lo sg13_lv_pmos w={keep_wp} l={conv_l} ng=1
XK2N bp bn vss vss sg13_lv_nmos w={keep_wn} l={conv_l} ng=1

* LO drivers
XD1P lo bp vdd_lo vdd_lo sg13_lv_pmos w={lo2_wp} l={conv_l} ng={lo2_nfp}
XD1N lo bp vss vss sg13_lv_nmos w={lo2_wn} l={conv_l} ng={lo2_nfn}
XD2P lob bn vdd_lo vdd_lo sg13_lv_pmos w={lo2_wp} l={conv_l} ng={lo2_nfp}
XD2N lob bn vss vss sg13_lv_nmos w={lo2_wn} l={conv_l} ng={lo2_nfn}
.ends cml_to_cmos
