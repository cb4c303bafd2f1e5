review case: supply rail resistance against INL
* One phase, one side: 255 units split into an on group and an off group,
* ideal switches of equal on-resistance, Q = 1 series network into R_opt.

.param f0 = 0.9g
.param ropt = 100
.param vsupply = 1.2
.param rswitch = 2
.param w0 = {2*3.14159265359*f0}
.param tper = {1/f0}
.param ctot = {1/(w0*ropt)}
.param lser = {ropt/w0}

Vlo lo 0 pulse(0 1 0 1p 1p {tper/2-1p} {tper})

.subckt array lo out code=127 rrail=1
Vpa pa 0 {vsupply}
Rpa pa parail {rrail}
Rss ssrail 0 {rrail}
S1 bon parail lo 0 swup
S2 bon ssrail 0 lo swdown
Roff boff ssrail {rswitch*255/(255-code+1e-9)}
Con bon top {ctot*code/255}
Coff boff top {ctot*(255-code)/255+1e-21}
L1 top out {lser}
R1 out 0 {ropt}
.model swup sw vt=0.5 vh=0 ron={rswitch*255/code} roff=1g
.model swdown sw vt=-0.5 vh=0 ron={rswitch*255/code} roff=1g
.ends array

* No rail resistance (1 uohm) and 1 ohm a rail, at codes 127, 128 and 255
X0a lo o0a array code=127 rrail=1u
X0b lo o0b array code=128 rrail=1u
X0c lo o0c array code=255 rrail=1u
X1a lo o1a array code=127 rrail=1
X1b lo o1b array code=128 rrail=1
X1c lo o1c array code=255 rrail=1

.control
set num_threads=1
tran 0.2p 8.8889n 0 0.2p
linearize
fourier 0.9g v(o0a) v(o0b) v(o0c) v(o1a) v(o1b) v(o1c)
.endc
.end
