LO path transient of the SCPA sub-array
.include header.spice
.include dut.spice
.include lo_run.spice
.include network.spice
.include block_bench.spice

.control
set num_threads=1
let period = 1 / @vfreq[dc]
let stop = @vcycles[dc] * period
let step = 1p

* Save the LO path nodes and the supplies, then resample at 1 ps
save lo_a_p lo_a_n lo_b_p lo_b_n xdut.xa.lo xdut.xa.lob xdut.xb.lo xdut.xb.lob
+ xdut.xa.cml_p xdut.xa.cml_n xdut.xb.cml_p xdut.xb.cml_n xdut.xa.xcml.tail xdut.xb.xcml.tail
+ xdut.xa.xconv.xcp.tail xdut.xa.xconv.xcn.tail xdut.xb.xconv.xcp.tail xdut.xb.xconv.xcn.tail
+ vdd_source#branch vpa_source#branch vlo_source#branch vbias_source#branch
tran 1p $&stop 0 5p
linearize
wrdata lo_wave.txt v(xdut.xa.lo) v(xdut.xa.lob) v(xdut.xb.lo) v(xdut.xb.lob)
+ v(lo_a_p) v(lo_a_n) v(lo_b_p) v(lo_b_n)
+ v(xdut.xa.cml_p) v(xdut.xa.cml_n) v(xdut.xb.cml_p) v(xdut.xb.cml_n) v(xdut.xa.xcml.tail) v(xdut.xb.xcml.tail)
+ v(xdut.xa.xconv.xcp.tail) v(xdut.xa.xconv.xcn.tail) v(xdut.xb.xconv.xcp.tail) v(xdut.xb.xconv.xcn.tail)
+ vdd_source#branch vpa_source#branch vlo_source#branch vbias_source#branch
rusage time
.endc
.end
