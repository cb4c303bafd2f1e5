Square wave through an RC low-pass, read by ngspice's fourier
v1 in 0 pulse(-1 1 100p 1p 1p 554.555p 1.111111111n)
r1 in out 100
c1 out 0 0.5p

.control
set num_threads=1

* Sample at exactly a thousandth of the period, as the benches do
tran 1.111111111p 11.11111111n 0 0.5p
fourier 0.9g v(out)
linearize v(out)
wrdata dft_fourier.txt v(out)
.endc
.end
