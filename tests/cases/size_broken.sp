Deck that ngspice cannot run
.lib cornerMOSlv.lib mos_tt
x1 d g 0 0 nokit_nmos w=1u l=0.13u
vg g 0 1.2
vd d 0 0.1
.control
op
echo "current = $&i(vd)"
.endc
.end
