LO path operating points of the SCPA sub-array
.include header.spice
.include dut.spice
.include lo_run.spice
.include network.spice
.include block_bench.spice

.control
set num_threads=1

* Stop the sines, so that every operating point sees only the DC sources
* A sine source's operating point is its value at t = 0, which for phase B
* is not its crossing.
alterparam amplitude = 0
reset

* LO at its crossing: the pair's operating point and the replica's VDSAT
op
let crossing_a = v(lo_a_p) - v(lo_a_n)
echo "crossing_a = $&crossing_a"
let crossing_b = v(lo_b_p) - v(lo_b_n)
echo "crossing_b = $&crossing_b"
let op_qa1_c = v(xdut.xa.cml_n)
echo "op_qa1_c = $&op_qa1_c"
let op_qa2_c = v(xdut.xa.cml_p)
echo "op_qa2_c = $&op_qa2_c"
let op_qb1_c = v(xdut.xb.cml_n)
echo "op_qb1_c = $&op_qb1_c"
let op_qb2_c = v(xdut.xb.cml_p)
echo "op_qb2_c = $&op_qb2_c"
let op_a_tail = v(xdut.xa.xcml.tail)
echo "op_a_tail = $&op_a_tail"
let op_b_tail = v(xdut.xb.xcml.tail)
echo "op_b_tail = $&op_b_tail"
let op_a_cp_tail = v(xdut.xa.xconv.xcp.tail)
echo "op_a_cp_tail = $&op_a_cp_tail"
let op_a_cn_tail = v(xdut.xa.xconv.xcn.tail)
echo "op_a_cn_tail = $&op_a_cn_tail"
let op_b_cp_tail = v(xdut.xb.xconv.xcp.tail)
echo "op_b_cp_tail = $&op_b_cp_tail"
let op_b_cn_tail = v(xdut.xb.xconv.xcn.tail)
echo "op_b_cn_tail = $&op_b_cn_tail"
let op_lo_a_p = v(lo_a_p)
echo "op_lo_a_p = $&op_lo_a_p"
let op_lo_a_n = v(lo_a_n)
echo "op_lo_a_n = $&op_lo_a_n"
let op_lo_b_p = v(lo_b_p)
echo "op_lo_b_p = $&op_lo_b_p"
let op_lo_b_n = v(lo_b_n)
echo "op_lo_b_n = $&op_lo_b_n"
let vdsat = @n.xreplica.nsg13_lv_nmos[vdss]
echo "vdsat = $&vdsat"
let vdd_lo = v(vdd_lo)
echo "vdd_lo = $&vdd_lo"

* Phase A held high and B low, at the sine's peaks
let level_high = v(sa_p) + v(amplitude_value)
let level_low = v(sa_p) - v(amplitude_value)
set level_high = "$&level_high"
set level_low = "$&level_low"
alter vsa_p dc = $level_high
alter vsa_n dc = $level_low
alter vsb_p dc = $level_low
alter vsb_n dc = $level_high
op
let high_a_in = v(lo_a_p) - v(lo_a_n)
echo "high_a_in = $&high_a_in"
let low_b_in = v(lo_b_p) - v(lo_b_n)
echo "low_b_in = $&low_b_in"
let high_a_lo = v(xdut.xa.lo)
echo "high_a_lo = $&high_a_lo"
let high_a_lob = v(xdut.xa.lob)
echo "high_a_lob = $&high_a_lob"
let low_b_lo = v(xdut.xb.lo)
echo "low_b_lo = $&low_b_lo"
let low_b_lob = v(xdut.xb.lob)
echo "low_b_lob = $&low_b_lob"

* Phase A held low and B high
alter vsa_p dc = $level_low
alter vsa_n dc = $level_high
alter vsb_p dc = $level_high
alter vsb_n dc = $level_low
op
let low_a_in = v(lo_a_p) - v(lo_a_n)
echo "low_a_in = $&low_a_in"
let high_b_in = v(lo_b_p) - v(lo_b_n)
echo "high_b_in = $&high_b_in"
let low_a_lo = v(xdut.xa.lo)
echo "low_a_lo = $&low_a_lo"
let low_a_lob = v(xdut.xa.lob)
echo "low_a_lob = $&low_a_lob"
let high_b_lo = v(xdut.xb.lo)
echo "high_b_lo = $&high_b_lo"
let high_b_lob = v(xdut.xb.lob)
echo "high_b_lob = $&high_b_lob"
rusage everything
.endc
.end
