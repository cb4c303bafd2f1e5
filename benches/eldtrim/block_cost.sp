Cost of one transient of the whole SCPA sub-array
.include header.spice
.include dut.spice
.include lo_run.spice
.include solver.spice
.include network.spice
.include block_bench.spice

.control
set num_threads=1
let period = 1 / @vfreq[dc]
let stop = @vcycles[dc] * period

* Save only the load, as a bench would
save out_p out_n
tran 1p $&stop 0 5p
rusage everything
.endc
.end
