review case: output network filtering against HD3
* Ideal square bottom-plate drive of both phases at -25 and +25 degrees
* (a 50 degree phase setting), R_opt = 100 ohm a side, Q = 1.

.param f0 = 0.9g
.param ropt = 100
.param vsupply = 1.2
.param w0 = {2*3.14159265359*f0}
.param tper = {1/f0}
.param cser = {1/(w0*ropt)}
.param lser = {ropt/w0}

Va a 0 pulse(0 {vsupply} {(0.5-25/360)*tper} 1p 1p {tper/2-1p} {tper})
Vb b 0 pulse(0 {vsupply} {(0.5+25/360)*tper} 1p 1p {tper/2-1p} {tper})

* Series resonance into R_opt
Ca1 a x1 {cser/2}
Cb1 b x1 {cser/2}
L1 x1 o1 {lser}
R1 o1 0 {ropt}

* The same, then an L match to 50 ohm (shunt C of 100 ohm, series L of 50 ohm)
Ca2 a x2 {cser/2}
Cb2 b x2 {cser/2}
L2 x2 o2 {lser}
Cshunt o2 0 {1/(w0*100)}
Lmatch o2 o3 {50/w0}
R2 o3 0 50

.control
set num_threads=1
tran 0.5p 22.2222n 0 0.5p
linearize
fourier 0.9g v(o1) v(o3)
.endc
.end
