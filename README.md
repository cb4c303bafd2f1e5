# eldtrim

eldtrim sizes, simulates and calibrates switched-capacitor RF power DACs on IHP SG13G2. It is proved on one block, the harmonic-rejecting SCPA sub-array of the I/Q RF power DAC in "A 65nm CMOS I/Q RF Power DAC with 24 - 42dB 3rd Harmonic Cancellation and up to 18dB Mixed-Signal Filtering" (Circuit Implementation), redrawn at 1.2 V. Two SCPA arrays take the same 8-bit amplitude code with LO phases 60 degrees apart and share their top plates, so the third harmonic cancels at the output while the fundamental loses 1.25 dB.

This release holds the sizing of the block, the netlists of the whole sub-array with its LO path, the rf bench with its phase calibration and the carry bench on the whole block at schematic level, and, in layout, the central cells and the array of one side of one phase. `eldtrim size` derives every size from equations, the kit's device figures and a behavioural model of the array, and writes the one sizing table that the netlists and layout generators read. Each drawn cell is extracted with wire resistance and capacitance and simulated by its bench on the extracted netlist. The LO path, the output power, HD3 after the phase calibration, summing loss, supply current and carry linearity are simulated on the whole block at schematic level. The linearity bench, the LO path's layout and the layout of the whole sub-array are not built yet, and `signoff/pending` lists each missing part.

## Set-up

You need the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), Magic, KLayout, ngspice, tclsh 8.6 with tcltest, make, and the sign-off command `signoff`, which judges the project and is not part of it.

```
make build  # sizes the block, loads every netlist, builds every layout into build/ and prints a summary
make test   # builds, then runs the tests
make        # builds, then runs the code sweep for the datasheet (outside CI)
```

The code sweep and the tests draw their plots with gnuplot (Debian package `gnuplot-nox`), which `.ci/run` installs when it is missing.

`signoff run signoff/scpa.toml` then runs the kit's DRC, LVS and extraction on every cell and every bench at every corner. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`, and `.ci/run` prints that list on every run.

## Sizing

`tclsh eldtrim/eldtrim.tcl size` runs first in `make`. It simulates the kit's device figures at the three corners of the specification (on-resistance a um of one finger at seven finger widths, switching gate and drain charge, the 10 to 90 % edge of each device at full gate drive, the npn13G2 VBE and the rppd sheet), and then sizes the block with equations:

| quantity | equation |
|---|---|
| capacitance a side | C = 1 / (2 pi f Q R_opt), 510 units, the MIM side from CJ s^2 + 4 CJSW s, rounded to 0.01 um, with R_opt following the drawn C |
| series inductance, transformer | L = 1 / ((2 pi f)^2 C), turns sqrt(100 ohm / (2 R_opt)) |
| switch NMOS a unit | on-resistance times unit capacitance at a stated fraction of the LO period |
| driver chain | the 16-unit cell is sixteen unit chains at a fan-out of 4 in gate charge, predriver PMOS/NMOS for equal edges; every smaller cell is matched to it stage by stage at its own finger widths |
| CML buffer | load for a pole at 2 f into 50 fF, tail for a 0.35 V swing, mirror from the 100 uA ibias, VCE and reverse VBE at the input's peak and zero crossing |
| LO inverters | the last for a 120 ps LO edge into one array's 19 NAND2 inputs (170 fF) and 100 fF of wiring, the first at a fan-out of 4, a keeper of 0.45 of the first between the two polarities |
| converter and bias | one 100 uA bias unit (40 um x 0.5 um) a converter tail, an 8 um NMOS pair and a 1.5 um PMOS mirror, and a MOS capacitor on the bias line |

The behavioural model (`eldtrim/model.tcl`) replaces each side of the array with its Thevenin equivalent and solves the loop of the stated network exactly between the bottom-plate edges, which it ramps over the chain's derived edges. It gives the complex H1 and H3 of the load voltage for any amplitude and phase code, 256 codes in about 0.2 s. `size` searches R_opt, switch width and PMOS/NMOS ratio with it, and keeps the design of highest efficiency that reaches 6.5 dBm and 27 mA at tt with a switch edge within 4 % of the period. The model's first-order bow does not hold at 60 degrees, so the PMOS/NMOS ratio comes from `tclsh eldtrim/eldtrim.tcl study-ratio`, which runs the transistor-level array (`benches/eldtrim/array.sp`) at codes 127, 128 and 255 at every corner and writes `doc/ratio_study.md`. `size` fails when the study was run at another design point or misses 0.6 LSB. The study runs outside CI.

The chosen design, from `make` and the study in `doc/ratio_study.md`, which runs the array with 0.226 ohm in each of vdd_pa and vss (the rails' allowance of 0.3 % of the fundamental) and 0.83 fF of wiring a unit on the bottom plates (as in the extracted scpa_slice16):

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| R_opt a side (ohm) | 75.26 | | |
| unit, MIM side (um) | 1.70 (4.61 fF) | | |
| capacitance and inductance a side | 2.350 pF, 13.31 nH | | |
| switch a unit, NMOS / PMOS (um) | 0.44 / 1.98 | | |
| Pout, model (dBm) | 7.31 | 7.15 | 7.33 |
| Pout, transistor-level array (dBm) | 7.25 | 7.08 | 7.29 |
| INL at 127 / 128, transistor-level (LSB) | +0.39 / +0.42 | +0.49 / +0.53 | +0.20 / +0.22 |
| DNL at 128, transistor-level (LSB) | +0.04 | +0.05 | +0.02 |
| switches and predrivers, model (mA) | 19.2 | 19.2 | 19.2 |
| switches and predrivers, transistor-level (mA) | 19.4 | 19.0 | 19.6 |
| total with the LO path budget, model (mA) | 22.9 | 22.9 | 22.9 |
| CML tail node, peak / zero crossing, hand (V) | 0.38 / 0.30 | 0.48 / 0.40 | 0.32 / 0.23 |

The paper's two figures are recomputed as well: the 60 degree summing loss 20 log10(cos 30) = -1.249 dB, and the two-tap notches fs / (2N) = 31.25 MHz and 41.67 MHz at 500 MS/s. Bad input (a supply or frequency at or below zero, a value that is not a number, an unknown option, bits that do not split 4 + 4, a network file that cannot be read or holds more than the stated network) stops `size` with a message and exit code 1 before anything is written.

`tclsh eldtrim/eldtrim.tcl check-sizes` runs the project's own netlists at tt and compares the derived figures with simulation: the unit capacitance by an AC run within 0.5 %, each switch cell's on-resistance in both states by operating points within 3 %, the k1 cell's bottom-plate rise and fall into one unit within 20 %, and the CML buffer's tail current and static swing within 10 %. The swing at the input's peak in a 0.9 GHz transient is held within 15 %, because the tail carries about 7 % more in the transient than at DC (its drain moves at twice the LO frequency and couples into the bias line).

`make test` holds the model against two simulations of the sized array at tt (`tests/model.test`). Against an ideal-switch array in ngspice with the same unit resistances it agrees within 0.02 % in amplitude and 0.014 LSB in INL at code 127 (-0.408 against -0.394 LSB). With 0.5 ohm on each rail it reads +0.170 LSB against +0.120 LSB, because its first-order rail term leaves out the rail's share of the edges. Against the transistor-level array it reads 0.32 % more amplitude at codes 127 and 128 and 0.67 % more at 255, and 1.1 % less current, but INL at 127 of -0.05 LSB where the array reads +0.39 LSB. `tests/known_misses` lists the cases that miss their limits.

## Netlists

Every netlist in `spice/` is written by hand and takes its sizes from `spice/scpa_sizes.spice`. `make build` loads each of them in ngspice at tt with the table just written (`tclsh eldtrim/eldtrim.tcl netlists`), so a missing subcircuit, parameter or model fails the build.

| subcircuit | file | contents | ports |
|---|---|---|---|
| scpa_switch_k1 to scpa_switch_k16 | scpa_switch.spice | one parameterised chain (NAND2, two-inverter predriver, switch inverter on vdd_pa) for 1, 2, 4, 8 and 16 units | lo, d, bp, vdd, vdd_pa, vss |
| scpa_array | scpa_array.spice | one side of one phase: 15 thermometer cells of 16 units, binary cells of 1, 2, 4 and 8 units, each unit its own cap_cmim, 68 dummies (the layout's ring around the 16 x 16 grid) and an always-off unit for the grid's free place (XF, bottom plate on vss) | lo, th[14:0], bin[3:0], top, vdd, vdd_pa, vss |
| cml_buffer | cml_buffer.spice | npn13G2 pair (Nx 4) on 1750 ohm rppd loads, tail of 2 bias units | inp, inn, outp, outn, nbias, vdd_lo, vss |
| cml_to_cmos | cml_to_cmos.spice | a DC-coupled NMOS pair on a PMOS mirror for each polarity, on one bias unit each, then two inverters a polarity with a keeper between the first inverters | inp, inn, lo, lob, nbias, vdd_lo, vss |
| scpa_bias | scpa_bias.spice | the diode-connected bias unit that sinks ibias, and a MOS capacitor on its gate line | ibias, vss |
| scpa_phase | scpa_phase.spice | one phase: buffer, converter, the P array on the LO and the N array on its complement | lo_p, lo_n, th[14:0], bin[3:0], top_p, top_n, nbias, vdd, vdd_pa, vdd_lo, vss |
| scpa | scpa.spice | the sub-array: the bias and phases A and B (the same subcircuit) on tied top plates | lo_a_p, lo_a_n, lo_b_p, lo_b_n, th[14:0], bin[3:0], ibias, out_p, out_n, vdd_pa, vdd, vdd_lo, vss |

The LO path runs on vdd_lo, so that its current can be read on the extracted block. Phase B's LO lags phase A's by the phase code times 360/512 degrees.

## Output network

The output network is not part of the block, and the kit has no inductor model, so every bench uses one stated model of it, `benches/eldtrim/network.spice` (subcircuit scpa_network). On each side a series inductor of `l_series` resonates that side's array capacitance at a loaded Q of 1, and an ideal frequency-independent transformer of turns sqrt(100 ohm / (2 R_opt)) shows the 100 ohm differential load to the array as 2 x R_opt. The transformer is two voltage-controlled voltage sources on a grounded centre tap and a voltage-controlled current source on the primary that draws turns times the load current, because a current-controlled source on a zero-volt sense source left KLU without an operating point of the block. The network holds no other reactive element. `eldtrim size` reads the network's Q and load from this file, and the behavioural model takes them through the sizing. `eldtrim/network.tcl` refuses a file that holds a capacitor, a third inductor, a coupling or an inductor other than `l_series`.

## RF bench and calibration

`tclsh eldtrim/eldtrim.tcl calibrate` is the bench `rf` of `signoff/scpa.toml`, on the scpa cell at each corner. Every run is a transient of the block at full code into the stated network, with both LO inputs sines of 400 mVppd at 1.05 V common mode and a phase argument from t = 0, in the settings of `eldtrim/transient.tcl`, and is an error unless it passes the settling check and shows a live block. The sizing table's LO wiring estimate (100 fF a line) sits on each of the four LO lines of a schematic, which holds none.

The bench calibrates phase B's code from the third-harmonic phasor instead of sweeping all 512 codes:

1. Phase B runs at the nominal code 85 (59.77 degrees) and aligned with phase A (code 0), side by side, with the LO path's operating points. The nominal run gives the uncalibrated HD3 and the LO path figures, and the aligned run the uncancelled fundamental.
2. H1 and H3 at the load are fitted as A + B e^(-jk phi(c)), where phi(c) = c x 360/512 degrees is phase B's lag and k the harmonic, so that phase B's part turns by k phi. Two runs give A and B exactly, more runs by least squares (`eldtrim/calibrate.tcl`). The bench refuses a nominal code that turns H3 by less than 60 degrees from the aligned run, too little for two runs to fit (of codes 1 to 170, codes 29 to 142 pass).
3. The fit predicts |H3| / |H1| at codes 1 to 170, phase B after phase A and less than 120 degrees away, and the least of them is taken, a tie going to the lower code. The fit repeats every 120 degrees and the real null has a mirror near -60 degrees, so codes past 170 are never searched.
4. That code is run and the fit redone with every run, the third harmonic of each weighted by 1 / |H3|^2 so that the run nearest the null sets the prediction there. If the refit moves the least, the new code is run as well, once. The last code run is the chosen one.

The chosen run gives Pout, HD3, the supply current and the efficiency, and the summing loss is its fundamental against the aligned run's. The bench prints the calibration table (each run's code, |H3| / |H1| from the last fit and simulated) into its log, which sign-off keeps, and prints `phase_code`, which the stretch row `phase_code` records for the datasheet.

| figure | definition |
|---|---|
| pout_dbm | \|H1\|^2 / (2 x 100 ohm) of the differential load voltage in the last cycle of the chosen run |
| hd1_v, hd3_dbc | peak fundamental at the load, and \|H3\| / \|H1\| |
| loss_db | 20 log10 of the aligned run's \|H1\| over the chosen run's |
| idd_ma | vdd, vdd_pa, vdd_lo and the bias source, each averaged over the last cycle |
| eff_pct | Pout over the supply voltage times idd |
| phase_code, fitted_code, nominal_hd3_dbc | the chosen code, the first fit's code, and HD3 at code 85 before calibration |
| duty_min_pct to delay_ps | the LO path figures below, from the nominal transient and the operating points |
| transients, core_minutes | the bench's transient count, and the CPU time of all its runs |

The LO path figures come from node voltages and source currents. The operating points stop the sines and hold the LO at its zero crossing and at the sine's peak, each phase high and then low, and the bench fails unless each static state is driven within 1 mV of its level. Tail headroom is each tail node's least voltage less the VDSAT of a replica bias unit at the same corner. `tclsh eldtrim/eldtrim.tcl lo` still runs the same LO figures with its own 1 ps transient, for design work, but sign-off reads them from the rf bench.

The table gives the schematic at each corner, from the `signoff run signoff/scpa.toml` of 2026-12-20 at 08:25, on the committed calibration. The LO path targets are goals of `signoff/scpa.toml`, held to the worst corner.

| figure | limit or target | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| chosen phase code (first fit's code) | | 85 (85) | 84 (84) | 85 (85) |
| HD3 at code 85, before calibration (dBc) | | -59.3 | -48.7 | -58.3 |
| HD3 after calibration (dBc) | at most -40 (-50 stretch) | -59.3 | -59.1 | -58.3 |
| Pout (dBm) | at least 5 | 7.31 | 7.20 | 7.34 |
| summing loss (dB) | 1.0 to 1.5 | 1.279 | 1.289 | 1.245 |
| supply current, vdd + vdd_pa + vdd_lo + bias (mA) | at most 30 | 20.90 | 20.63 | 21.23 |
| efficiency (%) | at least 15 (stretch) | 21.5 | 21.2 | 21.3 |
| transients, core-minutes | | 2, 1.52 | 3, 2.18 | 2, 1.56 |
| duty cycle of the four converter outputs (%) | 48 to 52 | 50.70 to 50.78 | 49.31 to 49.38 | 51.52 to 51.59 |
| LO and complement from their rails, static LO (mV) | at most 50 | 0.0001 | 0.0008 | 0.0002 |
| largest npn13G2 VCE (V) | at most 1.2 | 0.89 | 0.78 | 0.96 |
| least npn13G2 VBE (V) | at least -0.4 | 0.57 | 0.48 | 0.63 |
| tail headroom over VDSAT, transient / operating point (mV) | at least 50 | 163 / 163 | 83 / 214 | 121 / 121 |
| vdd_lo current a phase (mA) | at most 1.25 | 1.195 | 1.178 | 1.227 |
| phase B's LO less its lag (ps) | | -2.5 | -2.2 | -2.9 |

At tt and fast_cold the fit of the first two runs already lands on code 85, so the bench runs no third transient there. The duty cycle holds at the corners but not under device mismatch: a review read 46.9 to 54.6 % at tt over 8 mismatch seeds, and `signoff/pending` holds the mismatch runs of the LO path. The CML tail's headroom falls one for one with the LO's common mode, so the LO source must hold 1.05 V within about 50 mV.

The calibration is checked against a brute-force sweep (`tclsh eldtrim/eldtrim.tcl sweep`, or `make phase-sweep`, outside CI). At tt and slow_hot it runs the rf bench's calibration and then the 41 codes from 20 below to 20 above the chosen code, and takes the code of least HD3 among them. Its run of 2026-12-20 (84 transients, 57.0 core-minutes, `doc/phase_sweep.rst`) landed on the fitted code at both corners: code 85 at -59.27 dBc at tt and code 84 at -59.14 dBc at slow_hot. The null is sharp, so one code either side costs 2.5 to 10 dB and the fit must land on the swept code itself. The sweep ran before the refit was weighted toward the run nearest the null. Replays of the weighted calibration on the sweep's own runs (`tests/calibrate.test`) choose the same codes from the nominal code and from 20 codes either side. `tests/phase_sweep.test` holds the committed table to that on every CI run.

![HD3 against phase code at tt and slow_hot, fitted codes marked](doc/phase_sweep.svg)

## Driving the block from your own bench

The rf and carry benches place the block (subcircuit scpa of `spice/scpa.spice`) as instance `xdut` in `benches/eldtrim/block_bench.spice`, with its load in the stated network. To run the block in a bench of your own, drive it the same way.

Each corner is one section of each of the kit's four corner libraries, with the temperature and the supply as `.param vdd`, as `eldtrim/kit.tcl` writes them:

| corner | cornerMOSlv.lib | cornerRES.lib | cornerCAP.lib | cornerHBT.lib | .temp | vdd (V) |
|---|---|---|---|---|---|---|
| tt | mos_tt | res_typ | cap_typ | hbt_typ | 27 | 1.2 |
| slow_hot | mos_ss | res_wcs | cap_wcs | hbt_wcs | 125 | 1.2 |
| fast_cold | mos_ff | res_bcs | cap_bcs | hbt_bcs | -40 | 1.2 |

The libraries are named without a path. Copy the kit's `libs.tech/ngspice/.spiceinit` beside your deck and set `PDK_ROOT` and `PDK` (`ihp-sg13g2`) in the environment of ngspice, because the file finds the model folder and the OSDI models through them.

The benches drive the ports as follows:

| port | drive |
|---|---|
| vdd, vdd_pa, vdd_lo | each its own voltage source at vdd, so that each current can be read |
| vss | ground |
| ibias | 100 uA from a current source whose other end sits on a source of its own at vdd (vbias_source), not on the vdd pin |
| lo_a_p, lo_a_n | 0.9 GHz sines of 100 mV amplitude a pin (400 mVppd differential) on 1.05 V, lo_a_p at 0 degrees and lo_a_n at 180 degrees |
| lo_b_p, lo_b_n | the same sines at sine phases -c x 360/512 and 180 - c x 360/512 degrees for phase code c, so phase B lags phase A |
| bin[3:0] | bits 0 to 3 of the amplitude code, at vdd for a one |
| th[14:0] | the upper four bits as a thermometer code, th[i] at vdd when floor(code / 16) is greater than i |
| out_p, out_n | the top plates, into scpa_network of `benches/eldtrim/network.spice` |

The supply current idd_ma and the efficiency count the bias source beside vdd, vdd_pa and vdd_lo, each averaged over the last cycle, and the bench prints its share as ibias_ma.

A schematic holds no LO wiring, so the benches place the sizing table's estimate (`lo_wiring`, 100 fF) from each of the four internal LO nets to ground. These are the converter outputs of both phases, `xdut.xa.lo`, `xdut.xa.lob`, `xdut.xb.lo` and `xdut.xb.lob`. An extracted netlist (one with Magic's ext2spice header) holds its own wiring and gets none.

The top plates end on capacitors inside the block, and the transformer's primary in the stated network is a controlled current source. Their only DC path is 1 Gohm from each top plate to ground in the network (rdc_p and rdc_n), so a load of your own must give them one as well.

To run one bench at one corner on the schematic block:

```
signoff sim signoff/scpa.toml rf --corner tt --schematic
```

Once the block is drawn, the same command without `--schematic` runs the bench on the extracted block.

## Design faults

Each fault entry of `signoff/scpa.toml` plants a patch from `tests/faults/` in a copy of the project, and sign-off runs the named row alone there. The figures are from the sign-off run of 2026-12-20 at 08:25.

| fault | planted | must fail | HD3 at tt, slow_hot, fast_cold (dBc) |
|---|---|---|---|
| msb_cap_scale | phase A's thermometer unit capacitors scaled by exactly 1.2 in the schematic (the unit's side solved for 1.2 times its area and fringe capacitance) | hd3 | -38.8, -38.9, -39.1 after calibration (codes 86, 85, 86) |
| phase_50_no_recal | the nominal phase code set to 71 (49.9 degrees), the rf bench held there without calibrating | hd3 | -29.8, -30.2, -29.2 |

Both are caught. With one phase's thermometer weight at 1.2 the phases can no longer cancel by phase alone, so HD3 sits near -39 dBc whatever the code. The design review had expected -41.2 dBc at tt from a bare prototype array, a miss; on the block it fails the row. The layout half of msb_cap_scale and the same patch against the dnl row follow with the whole block and the linearity bench.

Two more entries plant a patch in the array's generator, and their build (`make -B build/gds/scpa_array.gds`) draws the array again in the copy:

| fault | planted | must fail |
|---|---|---|
| cap_short | one active unit (T0's at column 0, row 8) with its bottom plate tied up to its top plate by a Metal5 tab and a TopVia1 under its arm | lvs of scpa_array |
| metal_spacing | T10's bottom-plate track in column 5 moved 0.16 um toward the vss track beside it, 0.14 um of Metal4 against the 0.21 um rule | drc of scpa_array |

Both are caught in the `.ci/run` of 2026-12-20 at 12:57 on a clean clone (faults 4 of 4). A dummy has both plates on vss, so cap_short shorts an active unit.

## Carry bench

`tclsh eldtrim/eldtrim.tcl carry` is the bench `carry`. It runs codes 0, 127, 128 and 255 at phase code 85, each a transient like the rf bench's. INL and DNL are taken from the fundamental amplitude A(c) at the load against the end-point line through the measured codes 0 and 255:

```
LSB = (A(255) - A(0)) / 255
INL(c) = (A(c) - A(0)) / LSB - c
DNL = INL(128) - INL(127)
```

Code 0 (every cell off) is simulated, not taken as zero. The bench prints `inl_lsb`, the larger of INL(127) and INL(128) in size, and `dnl_lsb`, the size of DNL, so that a large negative error cannot pass the rows' upper bounds, and the signed figures beside them. Code 0's fundamental is 4 to 16 nV, so its settling check is taken against one LSB of full code instead of its own fundamental, which holds its H1 to 0.001 LSB between the last two cycles.

The bench also builds the behavioural model at its corner (the kit's device figures simulated there, rails at zero as in the schematic) and prints the model's INL at 127 and 128 and its largest gap to the block's, which the stretch row `carry_model_gap` records. From the same sign-off run:

| figure | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| INL at 127 / 128, block (LSB) | at most 1 in size | +0.116 / +0.160 | +0.238 / +0.293 | -0.100 / -0.067 |
| DNL of 127 to 128, block (LSB) | at most 0.5 in size | +0.043 | +0.055 | +0.033 |
| INL at 127 / 128, model (LSB) | | -0.287 / -0.286 | -0.361 / -0.361 | -0.382 / -0.381 |
| model's gap to the block (LSB) | at most 0.2 | 0.446 | 0.654 | 0.314 |

The model misses the 0.2 LSB agreement at every corner. It carries each switch's on-resistance to first order and leaves out the large-signal switching of one phase's edges while the other phase holds its plates, which bends the block the other way at 60 degrees. `tests/rf_block.test` runs the carry codes at the three corners on every CI and lists the three misses in `tests/known_misses`.

## Code sweep

`tclsh eldtrim/eldtrim.tcl sweep-code`, which `make` runs and CI does not, runs the block at tt and phase code 85 at 17 amplitude codes (0, 16 to 240 in steps of 16, and 255) with the rf bench's runs, and writes `doc/code_sweep.rst` (the table, naming its run) and `doc/code_sweep.svg`. Pout rises from -16.7 dBm at code 16 to 7.31 dBm at 255, and the supply current from 2.2 mA at code 0 to 20.9 mA. HD3 at the fixed phase code lies between -49.8 and -79 dBc, with its deepest point near code 192, because the code moves the cancellation's null.

![Pout, HD3 and supply current against amplitude code at tt](doc/code_sweep.svg)

## Transient settings

Every transient bench reads its maximum step, solver, cycle count and start from one place, the variable `chosen` in `eldtrim/transient.tcl`, and samples the load at exactly a thousandth of the LO period so that `eldtrim/dft.tcl` takes H1, H2 and H3 over whole periods. A run is an error unless its last two cycles agree: H1 within 0.1 % and the H3 phasors within -50 dBc of H1. The DFT is checked against a hand calculation on square waves (H3/H1 = 1/3, a delay turning H3 three times as far as H1) and against ngspice's `fourier` on one run (`tests/dft.test`).

The settings were chosen on an RC stand-in of the block. `make standin` (outside CI) tiles the signed-off scpa_slice16 76 times in four groups of 19 with real rails and top-plate straps (`layout/scpa_standin.tcl`, schematic `spice/scpa_standin.spice`) and extracts it with `signoff extract signoff/standin.toml`. Its netlist holds 988 transistors, 2128 cap_cmim (1216 units and 912 dummies), 25,265 wire resistors (20.8 a unit, 14,350 of them on vss) and 9,432 wire capacitors. A DC solve of the extracted rails with 1 A drawn evenly from the switches (its deck was not kept in the project) read 78 mohm on vdd_pa and 81 mohm on vss from the port, a third of the 0.226 ohm that the ratio study allows, and 241 mohm on vdd. `tclsh eldtrim/eldtrim.tcl transient-study` runs it at tt and writes `doc/transient_cost.rst`.

The reference is a 1 ps maximum step with KLU. A finer run at reltol 1e-4 moved INL and DNL at the half-scale step by at most 0.0002 LSB, H1 by 0.0004 % and H3 by -123 dBc of H1, so the reference is converged. Every setting tried held the study's bounds (0.02 LSB, 0.05 %, -70 dBc):

| setting | timepoints | core-minutes a 5-cycle transient | H1 change | H3 change |
|---|---|---|---|---|
| 1 ps, KLU (reference) | 5680 | 21.3 | | |
| 1 ps, KLU, reltol 1e-4 | 5680 | 21.8 | 0.0004 % | -123 dBc |
| 2 ps, KLU | 2910 | 10.8 | 0.0065 % | -114 dBc |
| no step limit, KLU, reltol 1e-4 | 5130 | 23.4 | 0.0006 % | -140 dBc |
| 5 ps, KLU | 1241 | 8.3 | 0.0434 % | -91 dBc |

The times are of eight runs side by side on eight cores, and include the operating point. The default solver at a 5 ps step did not finish either of two full-code runs in 38 minutes (stopped on 2026-12-20), so it is not in the table. The chosen settings are a 5 ps maximum step with KLU and 5 cycles from rest. Its H1 change sits close to the 0.05 % bound, and 2 ps is the fallback.

From rest, 4 cycles were the fewest whose last two passed the settling check at tt, slow_hot and fast_cold, and from the near-steady start (top plates by `.ic`, each inductor's current by a current source that lets go after 1 ps) 3 cycles were, the least that eldtrim allows at Q = 1. The benches keep 5 cycles from rest, one over the fewest. On the schematic block, whose LO path has its own operating point, slow_hot needs all 5 (4 leave H1 0.45 % unsettled), and the near-steady start does not carry over: 3 cycles from it left H1 10 % unsettled at tt (rf_block-1.4 in `tests/known_misses`), because the operating point at t = 0 holds the LO path at its sine's zero crossing, not where the running block's bottom plates sit. With three runs side by side, a 6-cycle run at the chosen step took 5.3 to 5.6 core-minutes, so a 3-cycle run from the near-steady start would cost about 3 core-minutes. At 8.3 core-minutes a transient the 42 to 48 transients of a signed-off run would cost 350 to 400 core-minutes, against 2 core-minutes a transient in the CI budget. The lever left is the array's layout: the stand-in holds 20.8 wire resistors a unit, against the plan's aim of 4 or fewer, and `signoff/pending` holds it under the array.

## Cells

| cell | contents | ports |
|---|---|---|
| scpa_unit | one cap_cmim unit capacitor, TopMetal1 top plate and Metal5 bottom plate, on a 4.92 um pitch | top, bp |
| scpa_unit_dummy | the same unit with both plates on vss, for the dummy ring | vss |
| scpa_switch_k1 to scpa_switch_k16 | NAND2 gating of the LO with the data line, a two-inverter predriver and the switch inverter on vdd_pa, for 1, 2, 4, 8 and 16 units | lo, d, bp, vdd, vdd_pa, vss |
| scpa_slice16 | scpa_switch_k16 driving 4 x 4 units, with 12 dummies on three sides | lo, d, bp, top, vdd, vdd_pa, vss |
| scpa_array_unit | the array's unit: the same capacitor with its bottom plate left for a track below and a TopMetal1 arm across the place | top, bp |
| scpa_array | one side of one phase, `spice/scpa_array.spice` | lo, th[14:0], bin[3:0], top, vdd, vdd_pa, vss |

The predriver has two inverters, so a cell whose data line is low holds its bottom plate at vss and stays in the capacitive divider. Every size is in `spice/scpa_sizes.spice`, which `eldtrim size` writes and the netlists and layout generators read (through `eldtrim/sizes.tcl`).

## Array layout

`layout/scpa_array.tcl` draws scpa_array from the placement map `layout/scpa_array.plan`, which names the owner of each of the 18 x 18 places, the four bottom-plate tracks under each column and the place of each switch cell. `doc/array_floorplan.md` gives the floorplan and its reasons, with the picture `doc/array_floorplan.svg`, which `make floorplan` draws from the map. The inner 16 x 16 places hold the 255 units and a free place, in a ring of 68 dummies, on the unit's 4.92 um pitch. Every cell but the 1-unit cell is point-symmetric about the centre, and the 1-unit cell takes a place next to it. The free place holds a unit whose bottom plate sits on vss, an always-off unit, so the schematic (`spice/scpa_array.spice`, instance XF) adds 4.61 fF to each array's top plate as well.

Each unit's top plate runs on a TopMetal1 line through its row, and two TopMetal2 straps join the 16 lines. Its bottom plate reaches its cell's Metal4 track under the plate through a tab and one Via4 clear of the MIM, and every unit has the same four tracks under it. A vss shield on Metal5 lies in every gap between two rows of plates. The tracks leave the grid under the ring into a channel of Metal5 buses, one a cell, that ends on the cell's switch. The 19 switch cells stand in one row below the grid (T0 to T8) and one above it (T9 to T14 and the binary cells), on places of three pitches. The unit cell is a parameter of the generator (`UNIT=name`), so that phase A's arrays can be drawn from a cell of their own.

| net | drawn as |
|---|---|
| vdd_pa | each switch's Metal1 rail, widened outside the cell, joined by one via array to a TopMetal2 strap about 20 um wide along the row's inner edge, and both rows joined by a TopMetal2 strap 20 um wide at each end, so that each row is fed from both ends; the left one holds the port |
| vss | as vdd_pa along the row's outer edge, the straps 5 um further out, and the ring's rail tied to the left one through a TopMetal1 stub |
| vdd | each switch's Metal2 rail joined to a Metal3 strap, both rows joined by a Metal4 line on the left |
| lo | a Metal3 bus a row, 1 um from the nearest data track, both joined by a Metal2 line on the left |
| th[i], bin[i] | from each switch's gap a Metal3 track of its own to the left edge |
| top | the right-hand TopMetal2 strap, taken out over a row gap and on TopMetal1 under the right-hand rail straps to the array's right edge |

`make build` runs the placement check (`tclsh eldtrim/eldtrim.tcl placement`) before it draws the array. The check fails unless every cell's centroid lies within a quarter pitch of the grid's centre, the 1-unit cell takes one of the four places around it and the free place's column has a vss track, and it prints the INL and DNL that a linear capacitance gradient of 1 % from edge to edge (corner to corner along a diagonal) gives from the weights alone. On the committed map every cell's centroid lies on the centre and the 1-unit cell 0.71 pitch from it, and the gradient gives at most 0.00031 LSB of INL and DNL, from the 1-unit cell alone (0 along the diagonal that it sits on). `tests/placement.test` holds the check to a map just past the bound, maps with the worse cell first and last, a hand calculation of the gradient figure and missing, short and garbled maps.

scpa_array is 246.1 x 175.4 um (43,165 um2). It passes drc, lvs and pex (parasitics rc) in `signoff run`, and `.ci/run` prints its extracted elements next to the slice's. `signoff extract signoff/scpa.toml scpa_array` of 2026-12-20 at 13:13 writes 236 transistors, 324 cap_cmim, 3,450 wire resistors and 3,640 wire capacitors (repeated extractions differ by a few resistors), or 13.5 wire resistors a unit against the aim of 4 (at most 5), so the aim is not met. By net:

| part | wire resistors | a unit |
|---|---|---|
| vss (switch rails, ring dummies, shields, vss tracks, straps) | 1,363 | 5.35 |
| bottom plates (tabs, tracks, buses, switch outputs) | 697 | 2.73 |
| switch cells' inner nets | 374 | 1.47 |
| top plate | 355 | 1.39 |
| vdd | 338 | 1.33 |
| vdd_pa | 183 | 0.72 |
| lo and data | 140 | 0.55 |

The 19 switch cells alone extract to 1,359 wire resistors when each is extracted on its own (74 for scpa_switch_k16, 60 to 66 for the binary ones), 5.3 a unit, because every finger's contacts are nodes of their rails, so the aim cannot be met with these switch cells. Joining each switch's rails only through its own via arrays, rather than also through Metal1 and Metal2 bridges to the next switch, took 490 resistors off. `signoff/pending` keeps the figure under the array until an extracted transient of the array is timed, which decides whether the switch cells must be redrawn.

## Extracted array

The commands below measure the array on the netlist that `make extract-array` writes (`signoff extract signoff/scpa.toml scpa_array`, into `build/extracted/`), outside CI. Each has its own tests in `tests/`, which run in CI on small hand-made inputs.

### Rails

`tclsh eldtrim/eldtrim.tcl rails` (`make rails`) solves the DC drop on the extracted array's vdd_pa and vss wires, with each switch drawing its share of the full-code current (2.335 mA, a quarter of the schematic block's vdd_pa) out of vdd_pa and into vss at its switch-stage terminals, and the ports held. It prints three figures a cell and rail:

| figure | definition |
|---|---|
| rail | the drop where the cell meets the shared rail, over the array's current: the other cells' currents through their transfer resistances to this cell, plus the cell's own current through the largest of them |
| own | the cell's own wiring from that point to its transistors (Metal1 source strips and contacts inside the switch cell), in ohm |
| full | the drop at the switch terminal itself, over the array's current |

The rail figure is gated at 0.15 ohm, the array's share of the 0.226 ohm a rail that the ratio study put in series with the whole array. The own wiring carries only the cell's current and is part of its on-resistance, which the ratio study on the extracted array carries. A strap check compares the drop along the bottom row's TopMetal2 strap (1 A in at T0 and out at T8, read between T1 and T7) with the kit's 11 mohm/sq over the drawn widths and lengths, with the current's way round through the verticals and the top row by hand. The run of 2026-12-20 at 13:22 on the extraction of 13:13:

| rail | worst cell | rail (ohm) | slow_hot estimate (ohm) | full, T0 to T14 (ohm) | own, a thermometer cell (ohm) | strap check, solved over hand |
|---|---|---|---|---|---|---|
| vdd_pa | T7 | 0.039 | 0.054 | 0.174 to 0.197 | 2.51 | 1.33 |
| vss | T7 | 0.060 | 0.082 | 0.194 to 0.222 | 2.58 | 1.61 |

The extraction has no temperature coefficient, so slow_hot scales the tt figure by TopMetal2's 3800 ppm/K (the kit's process specification, section 2.13). Magic gives each stretch of the row straps 1.4 to 1.7 times its sheet resistance, for a reason not found, so the strap check accepts 0.9 to 1.7 times the hand figure, which still fails a solve that halves or doubles the drop. An ngspice operating point of the same wires agreed with the solve within 1.5e-6 at T7 (one run, not kept). The rails passed only after each row was fed from both ends; fed from the left alone they read 0.21 and 0.24 ohm by the full figure at the farthest switch.

### Cell weights

`tclsh eldtrim/eldtrim.tcl weights` (`make weights`) holds the top plate at 0 V, holds lo high (the P array with its LO at the high static level) and steps each data line in turn from low to high and back, every other line low, so the stepped cell moves its bottom plate from vss to vdd_pa while every other cell holds its plate at vss. A cell's weight is the charge on the rising step over its bottom plate's swing. The weights in units (scaled to sum to 255) give INL and DNL over all 255 transitions, gated at 0.4 LSB and 0.3 LSB at every corner, and their sum is held within 0.5 % of 255 units of the kit's cap_cmim at the corner plus the extracted wiring from the top plate to the bottom plates. The run of 2026-12-20 at 13:23 (3 transients, 385 s of CPU):

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| T0 to T14 (units) | 15.951 to 16.116 | 15.955 to 16.113 | 15.946 to 16.135 |
| B0, B1, B2, B3 (units) | 1.022, 2.044, 4.016, 7.961 | 1.020, 2.041, 4.015, 7.964 | 1.024, 2.048, 4.018, 7.957 |
| INL from the weights (LSB) | +0.340 at code 71 | +0.313 at code 71 | +0.373 at code 71 |
| DNL from the weights (LSB) | -0.121 at code 8 | -0.112 at code 8 | -0.133 at code 8 |
| sum of the weights against the hand sum (fF) | 1269.245 / 1269.245 | 1380.264 / 1380.265 | 1158.455 / 1158.455 |

Every thermometer cell carries 5.68 fF of wiring to the top plate but T1, T2, T3 and T13, which carry 6.27 to 6.54 fF, and B0 and B1 carry 0.48 fF a unit against 0.36. Magic's wiring capacitance is the same at every corner while the MIM unit shrinks at fast_cold, which is why fast_cold reads the most INL, 0.027 LSB inside the gate. `tests/weights.test` holds the review's ramp (thermometer cells from 16.2 down to 15.8 units), which must fail at +0.80 LSB.

### Ratio study on the drawn wiring

`tclsh eldtrim/eldtrim.tcl study-ratio --array build/extracted/scpa_array.spice` (`make array-study`) runs the ratio study's four-array bench with the extracted array in place of each behavioural array, at the committed PMOS/NMOS ratio of 4.5, with 0.076 ohm in each of vdd_pa and vss for the block's straps, which are not drawn yet, and no added plate wiring, and writes `doc/array_study.md`. The run of 2026-12-20 (9 transients, 175 core-minutes in 45 minutes, five at a time) on the extraction of 13:13:

| corner | INL 127 / 128 (LSB) | DNL 128 (LSB) | schematic study, INL 127 / 128 (LSB) |
|---|---|---|---|
| tt | +0.131 / +0.196 | +0.065 | +0.388 / +0.423 |
| slow_hot | -0.289 / +0.147 | +0.436 | +0.486 / +0.532 |
| fast_cold | +0.213 / +0.083 | -0.129 | +0.197 / +0.219 |

At codes 127 and 128, INL stays within the sizing target of 0.6 LSB at every corner, so the ratio stands. DNL at slow_hot is 0.436 LSB, against 0.05 in the schematic study and the dnl_carry row's 0.5. The drawn array fails the dnl row at slow_hot at steps that the study does not run (into codes 17, 20, 32 and 48) and at 127 to 128 with the LO path, and the inl row there near code 19. Each cell's bottom plate carries the capacitance of its tracks and bus, 57 to 113 fF a cell whatever its size (extraction of 13:13, capacitors from the cell's bottom-plate net to anything but the top plate), so a thermometer cell carries 5.3 fF a unit and the binary cells 11.6 (B3) to 57 fF a unit (B0), against the 0.83 fF a unit that the chains were sized for. The likely cause, which no run has isolated yet, is that the binary cells' edges then lag the thermometer cells', most at slow_hot where the switches are weakest, so that code 127 loses amplitude against code 128. `signoff/pending` holds it under the array until the binary chains are sized for their drawn load or their tracks are shortened. Pout in the study's bench falls from 7.25 dBm (schematic study, tt) to 6.34 dBm, because the drawn top plate carries 83 fF to vss a array (extraction of 13:13), mostly to the shields and the ring, besides the free place's unit, which the sizing does not count in the array's capacitance.

The study's run was made in a copy of the tree whose command ran five transients at a time instead of two, and `doc/array_study.md` was written from its runs with `--reuse 1`.

### Cost of an extracted transient

`tclsh eldtrim/eldtrim.tcl array-cost` (`make array-cost`) times 5-cycle transients at tt and full code at the chosen settings (5 ps maximum step, one thread) into the stated network with an ideal LO of 30 ps edges, on the extracted array and on its schematic, one array and four (both phases and sides), alone and four side by side, projects the cost of a block transient and of the signed-off run's 48 full and 6 short transients, and writes `doc/array_cost.rst`. It fails when a block transient projects above 1.5 core-minutes, and then shorts the wires of one class of nets at a time to show where the factorisation goes. Its run of 2026-12-20 was made on the extraction of 12:59, before the rail straps were widened (3,310 wire resistors against 3,450 now):

| run | equations | timepoints | core-minutes |
|---|---|---|---|
| one extracted array, alone / four side by side | 2,829 | 1,181 | 1.52 / 1.85 to 1.91 each |
| one schematic array | 1,045 | 1,181 | 0.13 |
| four extracted arrays | 11,153 | 1,241 | 9.70 |
| four schematic arrays, default solver / KLU | 4,017 | 1,241 | 0.68 / 0.77 |
| schematic block, KLU | 4,266 | 1,122 | 0.78 |

A transient of the extracted block projects to 9.7 core-minutes against the budget's 1.5, and the signed-off run to 524 core-minutes against 120, so the block as drawn cannot be signed off within the CI budget. Factorisation takes 61 to 64 % of an extracted run. With one class of nets shorted in one array (1.61 core-minutes with none), the run costs 0.65 with the rails shorted, 0.83 with the bottom plates, 1.17 with the top plate, 1.19 with the data and LO lines and 1.37 with the switch chains' inner nets, so the rails, and above all vss, must come down first. KLU, the benches' solver, stopped 0.32 ns into the first cycle of the extracted array with a timestep too small after 19 core-minutes (93 Newton iterations a timepoint, against 2.8 with the default solver), so the extracted benches will need the default solver or a KLU setting that runs the extracted netlist. The study's transients of the four extracted arrays (6 cycles, five side by side) took 19.5 core-minutes each on a busy machine.

### Warm start

`tclsh eldtrim/eldtrim.tcl warm-start` (`make warm-start`) studies the first lever of the CI budget on the schematic block: a later run starts from every node voltage of an earlier run at a whole LO period, set by `.ic` without `uic`, with each inductor's current from a source that lets go after 1 ps. `doc/warm_start.rst` holds its table (40 transients, 31.7 core-minutes, 2026-12-20). A neighbouring phase code, the same run again and code 128 from code 127 pass at 3 cycles at every corner within the study's bounds, but larger steps need 4 or 5 cycles, and at slow_hot every warm operating point fell back to gmin stepping at about 0.5 core-minutes, so a 3-cycle later run there cost 0.90 core-minutes against 0.71 for 5 cycles from rest. The benches keep 5 cycles from rest.

## Slice bench

`benches/slice.sp` holds the top plate at an ideal 0 V and runs scpa_slice16 at 0.9 GHz with the data line high. It measures the bottom-plate edges in the last of 3 LO cycles, the switch's on-resistance in both states from operating points, and the capacitance that the bottom plate drives, from the charge that the top-plate source takes. These figures are for the datasheet and claim no row of the specification. The table gives the extracted slice at each corner, from `signoff run signoff/scpa.toml`.

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| rise time, 10 to 90 % (ps) | 43.5 | 57.9 | 33.8 |
| fall time, 90 to 10 % (ps) | 60.4 | 82.6 | 46.8 |
| pull-up on-resistance (ohm) | 67.4 | 84.8 | 50.8 |
| pull-down on-resistance (ohm) | 93.6 | 117.3 | 84.6 |
| bottom-plate capacitance (fF) | 82.2 | 89.1 | 75.2 |

At PMOS/NMOS 4.5 the pull-up is 1.35 times stronger than the pull-down at small drain voltage. `make test` compares the two products of on-resistance and capacitance at tt with a hand calculation from the kit's models (16 units at 1.5 fF/um2 and 0.04 fF/um, and the on-resistance of one finger at the cell's own finger widths from the kit's finger table), within 30 %.

## CI cost

`.ci/run` on a clean clone of main took 561 s on this machine with 8 cores on 2026-12-20 at 12:57 (17 s for `make build`, 212 s for `make test`, 320 s for `signoff run`, 12 s for the extracted counts), and 1285 s on 2 cores (`taskset -c 0,1 bash .ci/run`, at 16:13, with other runs on the other six cores): 23 s for `make build`, 490 s for `make test`, 758 s for `signoff run` and 14 s for the extracted counts. Every transient of the whole block at schematic level costs about 0.6 to 0.75 core-minutes of CPU, which the benches print. In `make test`, `tests/rf_block.test` runs 13 of them (the carry codes at three corners and a short run, 9.7 core-minutes in 1.8 minutes) and two more from the near-steady start, and `tests/model.test` runs four ideal-switch arrays and three transistor-level arrays. In `signoff run`, the rf bench runs 2 or 3 transients a corner and the carry bench 4, and the two fault entries rerun the rf bench at three corners (173 s together). `.ci/run` prints the extracted elements of scpa_slice16 and scpa_array, in all and a unit. The ratio studies, the code sweep, the phase sweep and the commands of the extracted array (rails, weights, array-cost, warm-start) do not run in CI, but their tests do.

`make block-cost` times one 5-cycle 0.9 GHz transient of the whole block at schematic level (4,262 circuit equations) at tt and full code, on one thread, with ngspice's default solver and with KLU side by side. Its run of 2026-12-20 at 06:03, with five other simulations on the machine, took 1122 timepoints with either solver, a count set by the 5 ps step limit, and 46.4 s of transient with the default solver against 41.7 s with KLU, and about 1 to 2 s for each operating point. An earlier run had read 39 s for KLU's operating point, but the runs' output then went through a pipe that eldtrim read one run at a time, which held the second run up. ngspice's output is now read as it comes.

## Repository

| folder | contents |
|---|---|
| eldtrim/ | Tcl packages and the command line: kit figures, sizing, the behavioural model, check-sizes, the ratio study, the LO path, rf and carry benches, the phase calibration, the code and phase sweeps, the DFT and settling check, the transient settings and their study, the network reader, the netlist load check, the sizing table reader and the hand calculation |
| spice/ | hand-written netlists of the cells, the arrays, the LO path and the whole sub-array, and the sizing table that `eldtrim size` writes |
| layout/ | Magic Tcl generators and the layout summary |
| benches/ | ngspice decks; `benches/eldtrim/` holds the decks that eldtrim runs with the stated output network (`network.spice`), and `benches/review/` the short decks that back the design review |
| signoff/ | `scpa.toml`, the locked `scpa.limits.toml`, `pending`, and `standin.toml` for the stand-in's extraction |
| tests/ | tcltest suites, run by `tests/all.tcl`; `tests/known_misses` lists the cases that fail and may, and `tests/faults/` holds the patches that the fault entries plant |
| doc/ | `design_review.rst`, `ratio_study.md`, which `eldtrim study-ratio` writes, `transient_cost.rst`, which `eldtrim transient-study` writes, and the tables and plots of the code and phase sweeps, which `eldtrim sweep-code` and `eldtrim sweep` write |

The tests end with the line `N passed, N failed`. A failing case that is listed in `tests/known_misses` is printed and does not fail the run, and a listed case that passes fails the run until it is taken off the list. `tclsh tests/all.tcl tests/NAME.test ...` runs the named files alone and passes over the listed names whose own file exists but did not run (model-6.2 belongs to `tests/model.test`).
