Transistor-level SCPA array, drawn and extracted
.include header.spice
.include scpa_sizes.spice
.include array_run.spice

* Drawn array behind a wrapper in the bench's port order
.include array_drawn.spice

* The run keeps the default solver. With KLU the extracted array took over
* 30 Newton iterations a timepoint, against 3 with the default solver.

* Supplies, with vdd_pa and vss through the block straps' share of the rail allowance
vdd_source vdd 0 {vdd}
vpa_source vdd_pa_source 0 {vdd}
rpa vdd_pa_source vdd_pa {max(rail, 1u)}
rss vss 0 {max(rail, 1u)}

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

* LO of phases A and B and their complements, at their steady phase from t = 0
* The LO stands for the converter's CMOS output, with 30 ps edges. A sine
* into the NAND2 would move the duty cycle with the gate's threshold.
.param edge = 30p
.param delay = {phase / 512 / freq}
vla la 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / freq - edge} {1 / freq})
vlan lan 0 pulse({vdd} 0 0 {edge} {edge} {0.5 / freq - edge} {1 / freq})
vlb lb 0 pulse(0 {vdd} {delay} {edge} {edge} {0.5 / freq - edge} {1 / freq})
vlbn lbn 0 pulse({vdd} 0 {delay} {edge} {edge} {0.5 / freq - edge} {1 / freq})

* Phases A and B on both sides, top plates tied a side
xap la top_p vdd vdd_pa vss bin0 bin1 bin2 bin3 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 array
xan lan top_n vdd vdd_pa vss bin0 bin1 bin2 bin3 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 array
xbp lb top_p vdd vdd_pa vss bin0 bin1 bin2 bin3 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 array
xbn lbn top_n vdd vdd_pa vss bin0 bin1 bin2 bin3 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 array

* Series inductors, and the transformer as 2 x R_opt across the inductor ends
lp top_p out_p {l_series}
ln top_n out_n {l_series}
rload out_p out_n {2 * ropt}

* Hold the floating top plates at DC
rtop_p top_p 0 1g
rtop_n top_n 0 1g

* Carry the frequency and load into the control section
vfreq freq_value 0 {freq}
vload load_value 0 {load}

.control
set num_threads=1
let cycles = 6
let freq = @vfreq[dc]
let period = 1 / freq
let omega = 2 * pi * freq
let turns = sqrt(@vload[dc] / @rload[resistance])
let start = (cycles - 1) * period
let stop = cycles * period

* Hold the step to 5 ps and resample at 1 ps over the last cycle
* A 1 ps step moves the full-code fundamental by under 0.02 %, at about three times the run time.
save out_p out_n vpa_source#branch vdd_source#branch
tran 1p $&stop $&start 5p
linearize out_p out_n vpa_source#branch vdd_source#branch

* Fundamental of the load voltage and mean supply currents over the last cycle
let load = (v(out_p) - v(out_n)) * turns
let points = length(load)
let step = period / (points - 1)
let in_phase = load * cos(omega * time)
let quadrature = load * sin(omega * time)
let pa = -vpa_source#branch
let core = -vdd_source#branch
let h1_re = 2 / period * step * (mean(in_phase) * points - 0.5 * (in_phase[0] + in_phase[points - 1]))
let h1_im = -2 / period * step * (mean(quadrature) * points - 0.5 * (quadrature[0] + quadrature[points - 1]))
let idd_pa = step / period * (mean(pa) * points - 0.5 * (pa[0] + pa[points - 1]))
let idd = step / period * (mean(core) * points - 0.5 * (core[0] + core[points - 1]))
echo "h1_re = $&h1_re"
echo "h1_im = $&h1_im"
echo "idd_pa = $&idd_pa"
echo "idd = $&idd"
rusage time
.endc
.end
