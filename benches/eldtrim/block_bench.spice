* SCPA sub-array with its sources and the stated output network

* Supplies on their own sources, so that each current can be read
vdd_source vdd 0 {vdd}
vpa_source vdd_pa 0 {vdd}
vlo_source vdd_lo 0 {vdd}
vbias_source bias_supply 0 {vdd}
ibias_source bias_supply ibias {ibias}

* Data lines, static from the code
vbin0 bin0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vbin1 bin1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vbin2 bin2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vbin3 bin3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vth0 th0 0 {floor(code / 16) > 0 ? vdd : 0}
vth1 th1 0 {floor(code / 16) > 1 ? vdd : 0}
vth2 th2 0 {floor(code / 16) > 2 ? vdd : 0}
vth3 th3 0 {floor(code / 16) > 3 ? vdd : 0}
vth4 th4 0 {floor(code / 16) > 4 ? vdd : 0}
vth5 th5 0 {floor(code / 16) > 5 ? vdd : 0}
vth6 th6 0 {floor(code / 16) > 6 ? vdd : 0}
vth7 th7 0 {floor(code / 16) > 7 ? vdd : 0}
vth8 th8 0 {floor(code / 16) > 8 ? vdd : 0}
vth9 th9 0 {floor(code / 16) > 9 ? vdd : 0}
vth10 th10 0 {floor(code / 16) > 10 ? vdd : 0}
vth11 th11 0 {floor(code / 16) > 11 ? vdd : 0}
vth12 th12 0 {floor(code / 16) > 12 ? vdd : 0}
vth13 th13 0 {floor(code / 16) > 13 ? vdd : 0}
vth14 th14 0 {floor(code / 16) > 14 ? vdd : 0}

* LO of phases A and B, sines at their steady phase from t = 0
* Phase B lags A by the phase code. Each side sits on its own DC source,
* which the static runs move to the sine's peak.
vla_p lo_a_p sa_p sin(0 {amplitude} {freq} 0 0 0)
vla_n lo_a_n sa_n sin(0 {amplitude} {freq} 0 0 180)
vlb_p lo_b_p sb_p sin(0 {amplitude} {freq} 0 0 {-phase * 360 / 512})
vlb_n lo_b_n sb_n sin(0 {amplitude} {freq} 0 0 {180 - phase * 360 / 512})
vsa_p sa_p 0 {common_mode}
vsa_n sa_n 0 {common_mode}
vsb_p sb_p 0 {common_mode}
vsb_n sb_n 0 {common_mode}

* Block under test
xdut lo_a_p lo_a_n lo_b_p lo_b_n th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 
+ bin3 bin2 bin1 bin0 ibias out_p out_n vdd_pa vdd vdd_lo 0 scpa

* Stated output network to the differential load
xnet out_p out_n load_p load_n scpa_network

* Bias unit replica for VDSAT, at ibias like the block's own
xreplica replica replica 0 0 sg13_lv_nmos w={replica_w} l={replica_l} ng={replica_ng} m=1
ireplica 0 replica {ibias}

* LO wiring estimate on each LO line, for the schematic, which holds none
clo_a xdut.xa.lo 0 {lo_wiring}
clob_a xdut.xa.lob 0 {lo_wiring}
clo_b xdut.xb.lo 0 {lo_wiring}
clob_b xdut.xb.lob 0 {lo_wiring}

* Carry the frequency, cycle count and LO swing into the control section
vfreq freq_value 0 {freq}
vamplitude amplitude_value 0 {swing}
vcycles cycles_value 0 {cycles}
