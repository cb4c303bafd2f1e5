Ideal-switch SCPA array
.include model_ideal.spice

.param period = {1 / freq}
.param delay = {phase * period / 512}
.param edge = 0.1p
.param code = 255

* Supply rails shared by the four arrays, shorted when their resistance is zero
vpa_source pa_source 0 {vdd}
.if (rail_vdd > 0)
rpa pa_source pa {rail_vdd}
.else
vpa_short pa_source pa 0
.endif
.if (rail_vss > 0)
rss ss 0 {rail_vss}
.else
vss_short ss 0 0
.endif

* LO of phases A and B and their complements
vla la 0 pulse(0 1 0 {edge} {edge} {period / 2 - edge} {period})
vlan lan 0 pulse(1 0 0 {edge} {edge} {period / 2 - edge} {period})
vlb lb 0 pulse(0 1 {delay} {edge} {edge} {period / 2 - edge} {period})
vlbn lbn 0 pulse(1 0 {delay} {edge} {edge} {period / 2 - edge} {period})

.model switch sw vt=0.5 vh=0 ron=1m roff=1t

* Cell of k units: an asserted cell follows its LO, an off cell holds vss
.subckt cell lo lob top pa ss k=1 asserted=1
bup up 0 v = {asserted} * v(lo)
bdown down 0 v = {asserted} * v(lob) + 1 - {asserted}
sup pa up_mid up 0 switch
rup up_mid bp {unit_rp / k}
sdown ss down_mid down 0 switch
rdown down_mid bp {unit_rn / k}
cunit bp top {k * unit_c}
.ends cell

* Array of binary cells bin0 to bin3 and thermometer cells th0 to th14
.subckt array lo lob top pa ss
xbin0 lo lob top pa ss cell k=1 asserted={floor(code / 1) - 2 * floor(code / 2)}
xbin1 lo lob top pa ss cell k=2 asserted={floor(code / 2) - 2 * floor(code / 4)}
xbin2 lo lob top pa ss cell k=4 asserted={floor(code / 4) - 2 * floor(code / 8)}
xbin3 lo lob top pa ss cell k=8 asserted={floor(code / 8) - 2 * floor(code / 16)}
xth0 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 0 ? 1 : 0}
xth1 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 1 ? 1 : 0}
xth2 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 2 ? 1 : 0}
xth3 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 3 ? 1 : 0}
xth4 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 4 ? 1 : 0}
xth5 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 5 ? 1 : 0}
xth6 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 6 ? 1 : 0}
xth7 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 7 ? 1 : 0}
xth8 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 8 ? 1 : 0}
xth9 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 9 ? 1 : 0}
xth10 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 10 ? 1 : 0}
xth11 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 11 ? 1 : 0}
xth12 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 12 ? 1 : 0}
xth13 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 13 ? 1 : 0}
xth14 lo lob top pa ss cell k=16 asserted={floor(code / 16) > 14 ? 1 : 0}
.ends array

* Phases A and B on both sides, top plates tied a side
xap la lan top_p pa ss array
xan lan la top_n pa ss array
xbp lb lbn top_p pa ss array
xbn lbn lb top_n pa ss array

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
let cycles = 8
let freq = @vfreq[dc]
let period = 1 / freq
let omega = 2 * pi * freq
let turns = sqrt(@vload[dc] / @rload[resistance])
let start = (cycles - 1) * period
let stop = cycles * period
foreach code 127 128 255
  alterparam code = $code
  reset
  tran 0.25p $&stop $&start 0.25p
  linearize v(out_p) v(out_n) i(vpa_source)

  * Fundamental of the load voltage and mean vdd_pa current over the last cycle
  let load = (v(out_p) - v(out_n)) * turns
  let points = length(load)
  let step = period / (points - 1)
  let in_phase = load * cos(omega * time)
  let quadrature = load * sin(omega * time)
  let current = -i(vpa_source)
  let h1_re = 2 / period * step * (mean(in_phase) * points - 0.5 * (in_phase[0] + in_phase[points - 1]))
  let h1_im = -2 / period * step * (mean(quadrature) * points - 0.5 * (quadrature[0] + quadrature[points - 1]))
  let idd_pa = step / period * (mean(current) * points - 0.5 * (current[0] + current[points - 1]))
  echo "h1_re_$code = $&h1_re"
  echo "h1_im_$code = $&h1_im"
  echo "idd_pa_$code = $&idd_pa"
  destroy all
end
.endc
.end
