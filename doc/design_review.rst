Design review
=============

The block's plan ("Harmonic-rejecting SCPA sub-array on SG13G2") went through two reviews before the first cell was drawn, and every change that the project makes to it goes through one more. The reviewer of a change gets only the specification and the plan with the change, had no part in the design, and tries to break it with a failing case, worked by hand or in a short prototype run at schematic level. The tables below keep each finding with its fix, or the reason for none, and the test or run that covers it. Where the covering part is not built yet, its row in ``signoff/pending`` carries the rule, and the table says so.

First review of the plan
------------------------

These findings come from "Design review of the plan", which worked cases in ordinary operation, at limits and on the budgets. Its prototype figures are short transients of the bare array, not runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The bare prototype array reads INL +1.72 LSB at code 127 with ideal capacitors, while its static weights are exact, so a loop built on weights alone reads zero.
     - blocks inl_carry, blinds inl
     - The bow comes from unequal PMOS and NMOS on-resistance. Sizing balances the two and trades width and R_opt against current, and the behavioural model carries each switch's on-resistance.
     - ``eldtrim size`` and its behavioural model carry each switch's on-resistance. The model's first-order bow does not hold at 60 degrees (third review below), so the PMOS/NMOS ratio comes from the transistor-level study in ``doc/ratio_study.md``. The carry bench (``eldtrim carry``) runs on the schematic at every corner, and ``tests/rf_block.test`` holds the model to it on every CI run. The model misses the 0.2 LSB agreement at all three corners (rf_block-2.1 to 2.3 in ``tests/known_misses``), and the carry bench on the extracted block is not built yet (``release1:bench:carry``).
   * - With both LO inputs static, the N arrays never switch, so each data line steps both phases together and a scaled capacitor in one phase reads as a perfect cancel.
     - blocks hd3_mc, dnl_mc, inl_mc
     - The weights are read with the two phases at opposite static LO levels, then swapped.
     - Not built yet (``release1:bench:linearity``).
   * - An AC-coupled self-biased CML-to-CMOS converter rests at its trip point under a static LO and stores a start-up offset (duty cycle 60.7 %, HD3 about -32 dBc).
     - blocks hd3 and the linearity rows
     - Only the DC-coupled NMOS pair with a PMOS mirror load is used.
     - The rf bench (``eldtrim calibrate``) prints every converter output's duty cycle and the LO and its complement under a static LO from its own runs, and goals of ``signoff/scpa.toml`` hold them within 50 +/- 2 % and 50 mV at every corner. The schematic reads 49.3 to 51.6 % and under 1 uV. The layout is not drawn yet (``release1:cell:cml-to-cmos``).
   * - The residual HD3 applied the network's third-harmonic attenuation to a ratio measured at the load, which already holds it (9 dB too optimistic).
     - false margin on hd3_mc
     - The model's own network applies the attenuation once, and the linearity bench reads nothing from other benches.
     - Not built yet (``release1:bench:linearity``).
   * - The planted 1.2 capacitor scale reads -41.2 dBc at tt in the prototype, inside the hd3 row, so that fault would not fail.
     - the faults check fails
     - The entry stays with its miss listed. A second entry holds the same patch against the dnl row. The design is not changed.
     - The fault entry msb_cap_scale in ``signoff/scpa.toml`` plants the schematic half of the patch (``tests/faults/msb_cap_scale.patch``) on every CI run. On the project's block the calibrated rf bench reads -38.8, -38.9 and -39.1 dBc at tt, slow_hot and fast_cold (signoff run of 2026-12-20 08:25), so the hd3 row catches it, unlike the review's prototype. The layout half and the dnl entry are not built yet (``release1:fault:msb_cap_scale``, ``release1:fault:msb_cap_scale_dnl``).
   * - LO sources delayed by a period plus their phase start late, so a 3-cycle run is unsettled (-31.7 dBc at 60 degrees).
     - blocks hd3
     - Sources are sines with a phase argument from t = 0, and every transient compares its last two cycles.
     - The rf and carry benches drive both LOs as sines with a phase argument from t = 0 and are errors when a run fails the check (``eldtrim/dft.tcl``, rf-3.2 on a ringing waveform). On the block, 3 cycles from rest and 2 from the near-steady start fail the check and 5 from rest pass at every corner (``tests/rf_block.test``). The slice bench's LO runs at its steady phase from t = 0.
   * - The phasor model repeats every 120 degrees, so a search over all 512 codes picked a mirror minimum at slow_hot (-32.0 dBc, loss 1.59 dB).
     - blocks hd3, cancel_loss
     - The argmin searches codes 1 to 170, ties to the lower code.
     - The rf bench calibrates with ``eldtrim/calibrate.tcl``, whose argmin tests (``tests/calibrate.test``) hold unequal tables in both orders, a tie, a deeper minimum at code 427 that must lose to code 84, a branch that wraps from 511 to 0, a single entry, and empty or garbled tables that must fail. The brute-force sweep of 41 codes (``doc/phase_sweep.rst``, run of 2026-12-20) found no lower HD3 off the fitted code at tt or slow_hot.
   * - At 2 minutes a transient the CI budget needs about 171 core-minutes.
     - blocks CI on 2 cores
     - Mismatch weights come from operating points, switches use few wide fingers, and the extracted transient is timed.
     - CI prints each step's time. The slice bench prints its timepoint count, and the extracted transient is timed on every CI run.
   * - At Q = 2 a 3-cycle run misreads HD3 by 11 dB.
     - degrades hd3 margin
     - Q is fixed at 1, and eldtrim refuses a transient shorter than 2Q + 1 cycles.
     - The network file states Q = 1 and ``eldtrim size`` reads it (``benches/eldtrim/network.spice``). The transient settings refuse fewer than 3 cycles, and the rf and carry benches refuse fewer than their own 5 (rf-4.1).
   * - Accepting a fitted code one step from the swept minimum allows -48.2 dBc against the -50 dBc stretch row.
     - degrades hd3 margin
     - The fit must land on the swept code, and the rf bench refits once with its verification run.
     - The rf bench runs the fit's code, refits with every run and moves at most once (calibrate-3.1 to 3.3 on a two-phase model). The sweep of 41 codes around the fitted code (``eldtrim sweep``, 84 transients, run of 2026-12-20, ``doc/phase_sweep.rst``) landed on the fitted code at tt (85, -59.27 dBc) and slow_hot (84, -59.14 dBc), one code either side costing 2.5 to 10 dB, and ``tests/phase_sweep.test`` holds the committed table to the same-code criterion on every CI run.

Second review of the plan
-------------------------

Two cases were found by reading the plan and the specification, and each was then run in the shortest deck that shows it. Both decks use ideal switches and an ideal network, because the array is not drawn yet, and they sit in ``benches/review/``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Resistance in vdd_pa and vss makes the amplitude fall with the square of the code. C-only extraction removes it, and a model of capacitances and switch resistances alone cannot see it. In ``benches/review/rail_resistance.sp`` (ideal switches of equal on-resistance, R_opt 100 ohm, 1 ohm a rail) the fundamental is 0.3703 V at code 127 against 0.7417 V at 255, so INL at code 127 is +0.31 LSB, and the full-code amplitude falls 0.97 %. That is a third of the case's estimate of 0.9 LSB, but the bend is real and grows with the rail resistance. The full-code drop agrees with a hand calculation, in which the 1 ohm rail adds to the 2 ohm switch resistance in each half cycle (100/103 against 100/102, -0.97 %).
     - degrades inl margin, blinds inl
     - Every cell is extracted with wire resistance (``parasitics = "rc"`` in ``signoff/scpa.toml``), and C-only extraction is no longer a lever of the CI budget. The behavioural model carries the rail resistance, and any extraction shortcut must agree with the RC netlist in carry INL and DNL.
     - The central cells pass pex with resistance on every CI run. The model takes rail resistances. The array, and the model's rail resistance from its RC netlist and its carry agreement, are not built yet (``release1:cell:array``, ``release1:bench:linearity``, ``release1:bench:carry``).
   * - The plan lets the output network transform the load with its topology open. In ``benches/review/network_filtering.sp`` (R_opt 100 ohm, Q = 1, a 50 degree phase setting) the series resonance alone gives HD3 of -29.5 dBc and fails the hd3 row, while the same block with an L match to 50 ohm (shunt C of 100 ohm, series L of 50 ohm) gives -42.1 dBc and passes. The first figure agrees with a hand calculation: the square wave's third harmonic is -9.5 dB, the network takes 9.1 dB more (its impedance at 3 f is 2.85 R_opt), and the 50 degree setting cancels a further 10.9 dB (cos 75 / cos 25), so -29.5 dBc.
     - false margin on hd3
     - Every bench and the model use one network: the Q = 1 series resonance, then an ideal frequency-independent transformer from 2 x R_opt to the 100 ohm differential load, with no further reactive filtering.
     - One file, ``benches/eldtrim/network.spice``, holds the network. The rf, carry and lo benches include it, and ``eldtrim size`` reads its Q and load for the sizing table and the behavioural model. ``eldtrim/network.tcl`` refuses a file with a capacitor, a third inductor or another inductance (``tests/network.test``).

Changes to the plan
-------------------

The project has made three changes to the plan so far.

1. The switch cell's predriver is two inverters (NAND2, inverter, inverter, switch inverter). With one inverter, a cell whose data line is low would hold its bottom plate at vdd_pa, while the plan holds off cells at vss.
2. Every cell, and later the whole array, is extracted with wire resistance as well as capacitance in every signed-off run, and C-only extraction is no longer a lever of the CI budget (the first case of the second review).
3. Every bench and the behavioural model use one stated output network: the Q = 1 series resonance into R_opt, then an ideal frequency-independent transformer from 2 x R_opt to the 100 ohm differential load (the second case of the second review).

The review of these changes ran a generated stand-in of the full block at schematic level: 4 arrays of 19 cells with the changed chain and this release's starting sizes, ideal CMOS LO edges of 30 ps, units as plain 4.607 fF capacitors and the stated network at R_opt = 75.3 ohm. Its decks were not kept in the project, so the figures below are the review's, named by its run, and not this project's runs. It could not break the third change. Under the stated network the 50 degree setting reads -31.2 dBc (run tt_ph50), so the planned phase_50_no_recal fault will fail the hd3 row as intended, and a centre tap on the transformer moves HD3 by 0.16 dB.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - At full code the starting sizes (switch NMOS 0.5 um and PMOS 4 um a unit) draw 24.0 mA at tt and 24.5 mA at ff in switches, predrivers and gating (runs tt255_split, ff255_split), against 19 mA in the plan's current budget. With the plan's other lines (LO distribution, CML buffers, converters, bias) the total is about 31 mA, over the 30 mA idd row, and efficiency falls to 14 to 15 %, at or below the 15 % stretch row. The extra inverter costs only 0.7 mA of this (run tt255_chain1).
     - blocks idd
     - None in this release, whose sizes are the plan's starting point. The slice bench shows why the current is high: at tt the pull-up reads 33.7 ohm and the pull-down 85.5 ohm, so a PMOS/NMOS ratio of 8 makes the pull-up 2.5 times stronger than the pull-down at small drain voltage, and the switch PMOS is 89 % of the gate width that the predriver drives. Equation sizing must trade the ratio and width against the bow and the current, and check idd at fast_cold with the LO path before the array is drawn.
     - ``eldtrim size`` now sizes the block at R_opt 75.26 ohm and PMOS/NMOS 4.5 for 22.9 mA in all at tt and at fast_cold (model, with the LO path budget), and the transistor-level array of the ratio study draws 19.4 mA at tt and 19.6 mA at fast_cold in switches and predrivers (``doc/ratio_study.md``). The rf bench reads 20.60 to 21.23 mA in all at the three corners on the schematic (signoff run of 2026-12-20 07:27), and the idd row stays under ``scpa:spec:*`` until the block is laid out.
   * - With RC stand-in parasitics the same transient took 1.27 to 1.59 times the CPU time of C-only (runs time2_conly, time2_rc1 to time2_rc6), which puts the rf and carry benches at 130 to 154 core-minutes against the 120 of the plan's CI budget. The extraction of the flattened array was not timed.
     - cost
     - RC stays on every cell, which costs little here: the whole sign-off run of the central cells takes 8 s on this machine. The budget of the array is redone from a timed extracted transient when the array is drawn. The review's own runs show the time step as the larger lever (27.4 s at a 5 ps step limit against 112.4 s at 1 ps, run time3_rc1 against time2_rc1), although HD3 moved from -50.25 to -47.66 dBc, so a step limit is checked against the -50 dBc floor before it is used. A shortcut for the rf and linearity benches, such as C-only with lumped rail resistance taken from the RC netlist, may stand only where the carry INL and DNL agree with the full RC run.
     - Not built yet (``release1:cell:array``, ``release1:bench:carry``). CI prints the time of every step and of one extracted transient of the slice.
   * - At these sizes the rail resistance works against the switch bow, about +0.2 LSB an ohm: INL at code 127 at ss reads -0.48 LSB with no rail resistance and -0.37 LSB at 0.5 ohm (runs ss_127, ss_r0.5_127), so C-only extraction was pessimistic here. The operating-point weights cannot see the rail resistance (116 nA from vdd_pa with a static LO), and the 0.2 LSB agreement between model and carry bench cannot tell a model with rail resistance from one without below about 0.8 ohm. Magic's RC netlist has no temperature coefficient, while the metals have about 3400 to 3800 ppm/K, so the wiring resistance is 1.34 times higher at 125 C than extracted.
     - false margin, small
     - The model takes its rail resistance from the RC netlist, not from the operating points, and is held to the transistor level also near code 147, where the rail bow peaks. The temperature error is about 0.03 LSB at 0.5 ohm, and a bench of the array scales its wiring resistance to the corner's temperature where it matters. The slice is not affected in any figure it prints (its wiring adds about 2 ohm to 33.7 ohm).
     - The model takes rail resistances (``rail_vdd``, ``rail_vss`` in ``eldtrim/model.tcl``). Reading them from the RC netlist and the agreement near code 147 are not built yet (``release1:bench:linearity``, ``release1:bench:carry``).
   * - Under the stated network a 3-cycle transient fails the plan's own settling check of 0.1 % in the fundamental between the last two cycles: 0.12 % in an ideal linear network (run lin_settle), and 0.40, 0.62 and 0.89 % at tt, ss and ff at transistor level (runs tt255_open8, ss255_open8, ff_255). Four cycles pass at 0.04, 0.08 and 0.015 %, with ss near the edge.
     - cost, blocks the rf bench as planned
     - The rf and carry benches run at least 5 LO cycles and count them in the budget, or start from the steady state. The settling check stays as the plan states it.
     - The rf and carry benches run 5 cycles from rest, and every run is checked. At slow_hot on the schematic 4 cycles left H1 0.45 % unsettled at codes 127 to 255 and 5 cycles passed, so the margin is one cycle (signoff run of 2026-12-20 07:27, carry bench).

Review of the first sizing
--------------------------

``eldtrim size`` first sized the switch for equal small-signal on-resistance (PMOS/NMOS 2.98) at R_opt 50 ohm with a unit time constant of 1 % of the LO period, and sized each cell's driver chain at a fan-out of 4 from its own switch. A fresh reviewer got the specification, the plan and that change, and tried to break it in short schematic-level runs of its own (4 arrays with the on and off thermometer cells merged, ideal rails, LO through a 2/4 um inverter). Its decks were not kept in the project, so its figures are named by its runs. The project's own runs found three more cases: ``eldtrim check-sizes``, ``tests/model.test`` and the ratio study. The sizing was changed for every case (next section), and the figures after the change come from the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Equal small-signal on-resistance leaves a large bow at 60 degrees. The model read INL 0.000 LSB at code 127, while the reviewer's transistor-level array read +0.85 and +1.22 LSB at codes 127 and 128 at tt and +1.16 and +1.66 LSB at slow_hot (runs inl_*), and about the same at the calibrated codes (runs c80_*, c82_*). With the phases aligned the bow nearly went (+0.15 LSB at 128, run al_tt_*), and a PMOS/NMOS ratio of 6 took it to +0.06 LSB (run r6_*). Stronger predrivers and slower LO edges did not move it.
     - blocks inl_carry, breaks the model agreement
     - The ratio is taken from ``tclsh eldtrim/eldtrim.tcl study-ratio``, which runs the project's transistor-level array (``benches/eldtrim/array.sp``) at codes 127, 128 and 255 at every corner and keeps the smallest ratio within 0.6 LSB of INL and 0.25 LSB of DNL. With ideal rails and R_opt 60 ohm that was 4 (worst +0.51 LSB at code 128 at slow_hot); with the rails and plate wiring of the next review it is 4.5 at R_opt 75.26 ohm (worst +0.53 LSB at code 128 at slow_hot, +0.42 LSB at tt, ``doc/ratio_study.md``). The first-order model does not follow this bow, and no fix is made to it in this release.
     - ``doc/ratio_study.md``; ``size`` fails when the study was run at another design point or misses 0.6 LSB (``tests/size.test``). The model's miss is ``model-6.2`` in ``tests/known_misses``, and ``release1:bench:carry`` carries the agreement.
   * - Each chain sized at fan-out 4 from its own switch left the 1, 2 and 4-unit chains above the minimum width only in their last stages, so they switched early. The reviewer's array at code 127 put k1 89 ps and k2 65 ps ahead of the 16-unit cells (run skew_tt), and the project's own bare array read DNL about 1.4 LSB at code 128 at tt (``tests/model.test`` on the first sizing).
     - blocks dnl_carry at slow_hot
     - The 16-unit cell is now sixteen unit chains, and every smaller cell is sized device by device for the 16-unit cell's time constant at each of its nodes, at its own finger widths. The derived edges of all cells now lie within 1 ps of each other, except k1's rise (43 ps against 50 ps). The simulated cells still sit up to 17 ps apart (k2 and k4 late), because the finger table matches the devices' strength at full gate drive and not their thresholds. That costs about 0.014 LSB of DNL, and the ratio study reads DNL at 128 of 0.02 to 0.04 LSB.
     - ``model-6.4`` in ``tests/model.test`` (a listed miss at its 10 ps limit), and the DNL column of ``doc/ratio_study.md``.
   * - The kit's on-resistance a um depends on the finger width (tt NMOS 435 ohm um at 0.15 um, 728 at 0.3 um, 604 at 8 um), so the 2 um figure left the k1 pull-down 14 to 22 % weaker than its pull-up and the equal-resistance ratio of the 16-unit cells at 3.3 rather than 2.98 (reviewer's runs ron_*, and ``check-sizes`` on the first sizing: 1790 against 1564 ohm). The resistance also rises with the drain voltage, 1.5 times for the NMOS at 0.3 V.
     - degrades the sizing and the model agreement
     - ``eldtrim size`` simulates the on-resistance of one finger at seven widths at every corner and takes each device at its own finger width. ``check-sizes`` compares every switch cell in both states within 3 %. The rise with drain voltage is a large-signal effect that the model does not carry.
     - ``tests/check.test``; the large-signal part under ``model-6.2``.
   * - The CML tail headroom was quoted at the input's peak. At the zero crossing both devices take half the tail, and the tail node sits 78 to 82 mV lower: 0.284, 0.381 and 0.222 V at tt, slow_hot and fast_cold with a mirror that the reviewer guessed (run cml_*).
     - degrades the LO path's own headroom goal
     - ``size`` now bounds the pair at the crossing too, with VBE lower by VT ln 2: the tail node falls to 0.277, 0.373 and 0.216 V. The tail device is not sized in this release.
     - ``tests/size.test`` (size-3.2); the tail mirror under ``release1:cell:cml-buffer``.
   * - The k1 bottom plate rose in 55.1 ps against 28.9 ps from 2.2 R C of the small-signal on-resistance (``check-sizes`` on the first sizing, +91 %). The switch PMOS is in saturation for most of the swing (45.4 ps with its gate driven by a step), and the predriver adds the rest.
     - blinds the sizing's edge bound
     - Each device's edge is now the integral of dV / I over 10 to 90 % of the swing at full gate drive, and each stage's output edge combines its own step edge with half its input edge in quadrature, from the converter's 30 ps LO edge. ``check-sizes`` compares the k1 rise and fall within 20 %.
     - ``tests/check.test``
   * - With ideal edges the model read 1.8 to 3.3 % more amplitude than the transistor-level array, and a sine LO into the NAND2 stretched the bottom plates' high time to 54 % of the period (``tests/model.test`` on the first sizing).
     - degrades the model agreement
     - The model ramps the bottom plates over the chain's derived edges, and the array runs its LO as 30 ps CMOS edges, as the converter gives them. On the final sizing the model reads 0.32 % more at codes 127 and 128 and 0.67 % more at 255, against a 0.5 % limit.
     - ``model-6.1`` in ``tests/model.test`` (a listed miss at code 255).
   * - Against the ideal-switch array in ngspice with 0.5 ohm on each rail, the model reads INL at code 127 of +0.352 LSB against +0.286 LSB (the sized unit resistances, phase code 85), and with the PMOS also at half width +1.405 against +1.278 LSB. Without rails it holds within 0.016 LSB, and its rail term is first order in the load current only.
     - degrades the model agreement once rails are read from the RC netlist
     - None in this release. The rail's share of the charge that moves at each edge shifts phase A's and B's edges differently, which a first-order Thevenin equivalent leaves out.
     - ``model-4.2``, ``model-5.1`` and ``model-5.2`` in ``tests/known_misses``, and ``release1:bench:linearity``.

The reviewer also found consistent: the sizing arithmetic, Pout of 8.6 to 8.9 dBm at the calibrated codes, HD3 after calibration of -60.5, -57.6 and -71.2 dBc at tt, slow_hot and fast_cold with a two-run phasor fit that landed on the same codes, a summing loss of 1.27 to 1.29 dB, an array current of 16.4 mA at tt with the short-circuit current in it, a duty cycle of 51.7 to 54.2 % shared by both sides (H2 at -74 dBc or lower), settling within 0.1 dB and 0.001 % in 4 cycles, and forward VBE of at least 0.50 V on the CML pair's off device. It did not check extracted parasitics, rail IR, mismatch or the converter.

Changes to the plan from the sizing
-----------------------------------

4. The PMOS/NMOS ratio of the switch is taken from the transistor-level ratio study of the carry codes at every corner, with rail resistance at its allowance and the bottom-plate wiring of the extracted slice, not from equal on-resistance. The behavioural model still serves the search over R_opt and switch width, for Pout, current and edges.
5. Every cell switches with the 16-unit cell. The 16-unit cell is sixteen unit chains, and the smaller cells are matched to it node by node at their own finger widths.
6. The behavioural model ramps the bottom plates over the chain's derived edges, and takes its supply charge from the same loop with stepped plates.

Review of the revised sizing
----------------------------

A second fresh reviewer got the specification, the plan and the revised sizing (R_opt 60 ohm, PMOS/NMOS 4 from a study with ideal rails, matched chains, the model with ramped edges) and tried to break it in its own schematic-level array, which reproduced the study within 0.02 LSB. Its decks were not kept in the project. The sizing was changed again for its first and third findings, and the figures after the change come from the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The ratio was picked with ideal rails, and rail resistance bends INL the same way. With 0.18 ohm in each of vdd_pa and vss (about the plan's allowance of 0.3 % of the full-code fundamental) INL at codes 127 and 128 read +0.56 and +0.60 LSB at tt and +0.74 and +0.79 LSB at slow_hot at ratio 4 (runs tt_r4_p85_rail_c*, sh_r4_p85_rail_c*), and the bow stays flat from code 128 to 160.
     - breaks the study's own 0.6 LSB rule at slow_hot, thins the inl_carry margin
     - The array bench now has rail resistance and bottom-plate wiring, and the study runs at the rails' allowance (0.3 % of 2 R_opt shared by the two rails) and the extracted slice's 0.83 fF of wiring a unit. The model in ``size`` carries the same rails. The study at R_opt 60 ohm then needed 4.5 (ratio 4 read +0.64 LSB at slow_hot), and at 4.5 the design at R_opt 60 ohm drew 27.0 mA by the model, over the target, so the search moved to R_opt 75.26 ohm, where the study again keeps 4.5: worst +0.53 LSB at code 128 at slow_hot.
     - ``doc/ratio_study.md``; ``size`` fails on a study made at another design point.
   * - The model gets the bow wrong in sign and size: -0.22 against +0.28 LSB at code 127 at tt and ratio 4. The transistor-level bow moves with the phase (-0.40 LSB at 0 degrees, +0.28 at 60 and +0.82 at 90 degrees at code 127, runs tt_r4_p*_c127), so the missing term grows with the time the two phases spend in opposite states.
     - blocks the model-against-carry agreement, blinds the inl and dnl rows that the model will read
     - None in this release. A per-corner correction fitted to transistor-level runs was proposed, and would have to hold at codes and phases it was not fitted on. The mechanism is not yet found, so the release keeps the first-order model, takes the ratio from transistor level, and lists the miss.
     - ``model-6.2`` in ``tests/known_misses``, and ``release1:bench:carry``, which holds the carry bench and the agreement.
   * - The current estimate had no line for bottom-plate wiring. At 3 fF a unit (the reviewer's estimate for a Metal5 route) the array draws 3.3 mA more at tt (run tt_r4_p85_cbp_c255), which with the rails used up the 27 mA target. It also noted that the LO path budget may already hold the NAND2 LO gates and wiring, which the estimate counts as well.
     - threatens the 27 mA target and, at ratio 5, the idd row at fast_cold
     - ``size`` now counts 0.83 fF of wiring a unit on every bottom plate, from the extracted scpa_slice16 (8.3 fF to vss and 5.0 fF to vdd_pa over 16 units), in the edges and the vdd_pa charge, and the array bench holds it too. The LO gates and wiring stay counted beside the LO path budget, which errs high by up to 1 mA. The array layout's own wiring replaces the slice's figure when the array is drawn.
     - ``tests/size.test`` (size-2.4, size-2.6); ``release1:cell:array``; the idd row under ``scpa:spec:*``.
   * - The chains do not line up as claimed: the 2 and 4-unit cells switch 5 to 16 ps late and the 1-unit cell 4 to 13 ps early at every corner (runs {tt,sh,fc}_probe_c255). The on-resistance a um also rises again below 0.2 um fingers.
     - small (DNL at 128 of 0.04)
     - None beyond the stage-by-stage match of the time constant. The project's own edge run shows the same skew and lists it.
     - ``model-6.4`` in ``tests/known_misses``.
   * - The CML buffer's largest VCE of 0.90 V is static. In a transient at fast_cold with 15 fF collector loads it reaches 0.96 V (run cml_fc), still far from BVCEO. No simple 1:4 sg13_lv_nmos mirror gives 400 uA at the zero-crossing tail voltage: 311 to 377 uA at fast_cold (runs m_*).
     - small (LO swing 6 to 22 % low)
     - None in this release. The tail device is sized with the CML netlist, with its current read at the zero-crossing tail voltage at every corner.
     - ``release1:cell:cml-buffer``, ``release1:eldtrim:check-sizes``.

The reviewer also found consistent: the sizing arithmetic, INL at the calibrated codes (83, 82 and 84) within 0.06 LSB of code 85, no other peak of the bow between codes 96 and 160, HD3 after calibration of -75.2, -68.7 and -65.6 dBc with a summing loss of 1.27 to 1.29 dB and Pout of 8.1 to 8.3 dBm at R_opt 60 ohm, numerical settings that move INL by 0.001 LSB or less, an LO edge of 60 ps that leaves INL unchanged, the model's edges within 12 % of the transistor level, and the model's array current within 2 % of it.

Review of the final sizing point
--------------------------------

A third fresh reviewer got the specification, the plan and the final point (R_opt 75.26 ohm, PMOS/NMOS 4.5, the study's rails and wiring) and reproduced the study's figures within 0.002 LSB in its own schematic-level array. Its decks were not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A model of ideal switches with static on-resistance reads INL at code 128 of -0.28, -0.35 and -0.38 LSB at the calibrated codes at tt, slow_hot and fast_cold, where the transistor-level array reads +0.42, +0.49 and +0.21 LSB (runs *_k1xx_c8x_lin*). With the rails in the model it still misses by 0.34 to 0.59 LSB, and at slow_hot it places HD3 at -41.4 dBc where the array reads -58.9 dBc.
     - blocks the model-against-carry agreement at every corner
     - None in this release (the first review's first case). The calibration fits its phasor from transients of the array, not from the model.
     - ``model-6.2`` in ``tests/known_misses``; ``release1:bench:carry``.
   * - Most of the carry INL comes from the assumed rails. Without them the array reads +0.12 LSB at code 128 at tt and +0.17 LSB at slow_hot; at 0.452 ohm a rail slow_hot reads +0.81 LSB, about 1.4 LSB an ohm a rail, crossing 0.6 LSB near 0.31 ohm and 1 LSB near 0.59 ohm (runs *_norail, *_rail452). The 0.226 ohm of the study costs 0.41 to 0.44 % of the full-code fundamental, more than the 0.3 % that ``size`` estimates for it to first order.
     - the 0.6 LSB target, and inl_carry if the extracted rails exceed about 0.6 ohm
     - The ratio of 4.5 holds only at the study's rails. The array's rails must stay within 0.226 ohm each, and the study is rerun with the extracted rail resistance before the array is signed off.
     - ``release1:cell:array``; the carry bench at slow_hot on the extracted block (``release1:bench:carry``).
   * - The plan sizes the ratio for equal on-resistance (about 3.3 here), which reads +0.69 LSB at code 128 at tt and +0.86 LSB at slow_hot (runs *_ratio333). The point works because a stronger PMOS offsets the positive bow of the rails and of the switching.
     - the plan's rule misses its own target
     - The plan is changed (change 4 above): the ratio comes from the transistor-level study at the rails' allowance, and it is a fitted value that moves with the rail resistance.
     - ``doc/ratio_study.md``; ``size`` fails on a study made at another design point.

The reviewer also found consistent: the network (2.350 pF, 4.607 fF, 13.31 nH, turns 0.8151) and the 9.1 dB third-harmonic attenuation at Q = 1, calibrated codes 83, 82 and 84 from a two-run phasor fit with HD3 of -60.3, -58.9 and -68.7 dBc there (the neighbouring codes read -49.0 to -56.7 dBc), summing loss of 1.253 to 1.264 dB, Pout of 7.18 to 7.32 dBm, INL at the calibrated codes a little below that at code 85 with its peak at the carry, DNL of +0.027 at the binary-to-thermometer step, about 23.5 mA in all at fast_cold and 19 % efficiency, LO edges of 80 ps that change neither INL nor current, binary cells within 2.5 % of the 16-unit cell in static resistance a unit, and settling within 5.5e-4 in H1 in 4 cycles. It noted that after the full-code calibration HD3 rises at lower codes (-50.2 dBc at code 127 and -47.3 dBc at code 64 at tt), which no row binds.

LO path at schematic level
--------------------------

The LO path was sized on its own bench (``eldtrim lo``) at the three corners on the whole block, with the sizing table's values overridden one set at a time. Those runs were not kept in the project, and the figures below are theirs. The cases that changed the design are these.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The NAND2 LO inputs of one array take 170 fF, because each cell's chain is a whole number of unit chains. An attempt to size the 16-unit cell's drivers from its own switch cut this to 24 fF, but the smaller cells then stop at the minimum width and no longer switch with it. The ratio study at the design point that this gave (R_opt 60 ohm) read DNL at the carry of 0.31 to 0.88 LSB against the 0.25 LSB target.
     - blocks dnl_carry
     - The attempt was dropped, and the chain stays sixteen unit chains (plan change 5). The LO inverters are sized for current instead, with an LO edge of 120 ps, which moves the bottom-plate edges by under 1 ps in the model.
     - ``doc/ratio_study.md`` at the chosen point (DNL 0.02 to 0.05 LSB).
   * - With the LO inverters sized for a 30 ps edge into the estimated 270 fF, the LO path drew 1.61 to 1.75 mA a phase on the schematic, without any LO wiring, over the 1.25 mA goal.
     - the lo_current goal
     - The last inverter is sized for a 120 ps edge and the CML tail is 2 bias units (a load pole at twice the LO). With 100 fF of LO wiring a line in the bench the path draws 1.18 to 1.23 mA a phase.
     - Goal ``spec.lo_current.schematic`` in ``signoff/scpa.toml``.
   * - With a 2 um converter pair the converter's tail fell 37 mV below VDSAT at slow_hot whenever its output was low, because the pair's off side then carries the tail from the CML buffer's low level.
     - the headroom goals
     - The pair is 8 um and the bias unit 40 um x 0.5 um, which lowers both the pair's VGS and the tail's VDSAT. The tightest headroom is now 83 mV at slow_hot.
     - Goals ``spec.lo_headroom.schematic`` and ``spec.lo_headroom_op.schematic``.
   * - The duty cycle moved from 47.2 % at slow_hot to 51.9 % at fast_cold with a weak keeper, and it is set mostly by where the converter's output at balance sits against the first inverter's threshold.
     - the duty goals
     - The mirror PMOS is 1.5 um against the 8 um pair, and the keeper is 0.45 of the first inverters. The duty cycle is 49.3 to 51.6 % over the corners.
     - Goals ``spec.lo_duty_min.schematic`` and ``spec.lo_duty_max.schematic``.
   * - In the transient the CML tail carries 7 to 10 % more than at DC, because its drain moves at twice the LO frequency and couples into the bias line through the tail's gate-drain capacitance.
     - the check-sizes comparison, and coupling between the phases
     - A 10 um x 5 um MOS capacitor holds the bias line, and check-sizes holds the transient swing within 15 % (8 % off at tt).
     - ``check-sizes`` row ``cml_swing_tran_v``.

A fresh reviewer got the requirements, the plan, the netlists and the bench, and tried to break the LO path in its own runs, which were not kept in the project. It reproduced the bench's figures on the sources then in the tree. Its five faults, and what was done about each, are these.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Under the kit's device mismatch (MOS, HBT and rppd libraries, seeds 1 to 8) the duty cycle of single outputs reads 46.9 to 54.6 % at tt and 47.9 to 55.1 % at fast_cold on the whole block. The converter's output swings slowly (about 3 V/ns rising), so a 5 mV threshold error in its mirror PMOS moves the duty cycle by about 0.5 %. A one-phase deck of the project at the final sizes reads 47.4 to 52.7 % over 8 seeds and the three corners.
     - degrades hd3 and hd3_stretch under mismatch, which no row simulates
     - None in this release. A larger mirror PMOS (3 um x 0.26 um) and a keeper of 0.8 left the spread as it was, and a second bias unit a converter tail moved the duty cycle by 8 % and would need the converter sized again. A faster converter or a duty-cycle correction is the next step, and the mismatch runs of the LO path are added to ``release1:study:monte-carlo``.
     - ``release1:study:monte-carlo``.
   * - At slow_hot with vdd_lo 5 % low (1.14 V) the duty cycle reads 47.99 % and the converter tail 34 mV above VDSAT, because the converter's tail follows the CML buffer's high level, which is vdd_lo.
     - the LO path's margin to supply droop
     - None. The specification holds every corner at 1.2 V.
     - Not covered.
   * - With the LO input's common mode at 0.95 V the CML tail at fast_cold sits 15 mV above VDSAT, because its headroom falls one for one with the common mode.
     - the interface to the next release's phase interpolator
     - None in this release, whose LO sources give 1.05 V. The interpolator must hold its output common mode within about 50 mV of 1.05 V (``release2:cell:phase-interpolator``).
     - Not covered.
   * - The bench put no LO wiring on the schematic, so its LO current (1.10 to 1.14 mA a phase) left out the 0.22 mA a phase that 100 fF a line adds.
     - the lo_current goal passed by leaving out a load
     - The bench puts the sizing table's wiring estimate (``lo_wiring``, 100 fF) on each of the four LO lines, and the LO path was resized to meet the goal with it (the case above).
     - Goal ``spec.lo_current.schematic``; ``lo_run-2.7`` in ``tests/lo_run.test``.
   * - The bench's operating points took phase B's sine at its value at t = 0, so the crossing state drove phase B at -173 mV and the state that held it high at +27 mV, a seventh of the intended 200 mV.
     - false figures for phase B's static checks
     - The static runs set the sines' amplitude to zero, print each state's input differential, and ``eldtrim lo`` fails unless each lies within 1 mV of 0 or of the full swing.
     - ``lo-7.21`` to ``lo-7.23`` in ``tests/lo.test``.

The reviewer also found consistent: the VCE (at most 0.96 V, 1.06 V at fast_cold with the input common mode at 0.95 V), VBE (never below +0.45 V), the VDSAT replica at the tails' current density, the rails under a static LO and with the LO frozen at either peak, the keeper's latch margin (it latches between 1.0 and 1.3 times the first inverters at slow_hot), the current accounting, bias line ripple of 1.5 to 3.6 mV, start-up with vdd_lo ramped at slow_hot, and the bench's duty window, delay sign and wrap. It noted that the switch chain adds 1.3 to 2.2 % to the duty cycle at the bottom plates, the same on both sides, that ``ilo_ma`` halves the one vdd_lo current and so cannot show an imbalance between the phases, and that with the LO absent every VCE equals vdd_lo, a BVCES case rather than BVCEO. It did not check an extracted netlist, start-up at fast_cold, more than 8 mismatch seeds, mismatch at slow_hot, the ibias tolerance, or frequencies other than 0.9 GHz.

RF and carry benches at schematic level
---------------------------------------

The rf and carry benches brought four changes to the plan. At code 0 every cell is off and the fundamental at the load is 4 to 16 nV, so its settling check compares a nanovolt with itself: at slow_hot code 0 changed by 0.32 % between its last two cycles while codes 127 to 255 passed. Code 0 is therefore checked against one LSB of full code (about 4 mV) instead of its own fundamental, which holds its H1 to 0.001 LSB between the last two cycles, and every other run keeps the plan's check on its own H1. The transformer of the stated network is two voltage-controlled voltage sources and a voltage-controlled current source that draws turns times the load current, because a current-controlled source on a zero-volt sense source left KLU without an operating point of the block. The LO path figures come from the rf bench's nominal transient and operating points, and the separate lo bench no longer runs in sign-off. The rf bench reads Pout, HD3, loss, supply current and efficiency as the plan defines them, and the carry bench prints INL and DNL as sizes.

A fresh reviewer got the specification, the plan and these changes, and tried to break them in its own runs, which were copied from the sign-off run of 2026-12-20 07:27 and not kept in the project. Its four faults, and what was done about each, are these.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The bench puts the 100 fF LO wiring estimate on each LO line of any netlist, so on the extracted block, which holds its own wiring, it would be counted twice. At fast_cold with 0, 100 and 200 fF a line the LO path draws 1.011, 1.227 and 1.445 mA a phase, so a block drawn to its sizing would read 1.44 mA against the 1.25 mA goal, with idd 0.43 mA and the duty cycle 0.1 % high.
     - would refuse a good layout
     - The rf and carry benches add the estimate only to a schematic (``--wiring auto``), and print ``lo_wiring_ff``. A netlist that carries Magic's extraction header gets none.
     - rf-5.4
   * - The LO goals name ``spec.lo_*.schematic``, a figure that exists only while the scpa cell has no layout. Once it is drawn the goals would judge the schematic or miss their figure, and the extracted LO figures would be held by stretch rows alone.
     - goals would not guard the extracted block
     - None while the scpa cell has no layout. The goals must move to the extracted figures when it is drawn, and ``release1:cell:scpa`` says so.
     - ``signoff/pending``
   * - Under a layout fault only nets labelled in the top cell can be probed, and the rf bench probes 14 inner nets of the LO path. The msb_cap_scale fault, planted in the layout, would then void the rf run and give no figures for its expected miss. The carry bench saved the same nets without using them.
     - an expected miss without figures
     - The carry bench now saves only the load, the top plates, the inductor currents and the supplies. The LO path's probed nets must be labelled in the top cell of the layout, and ``release1:cell:scpa`` says so.
     - ``signoff/pending``
   * - With vdd at 0 V, standing in for the deck trap that cut the predrivers off their supply, code 255 passed the settling check with H1 of 22 uV and 2.24 mA in all, so the rf bench would have printed Pout near -86 dBm and a passing idd, a broken deck read as a design miss.
     - a broken run read as a figure
     - From half scale up, a run is an error unless the fundamental at the load reaches a tenth of the ideal square wave's through the transformer and vdd and vdd_pa each draw at least 0.5 mA.
     - rf-5.1 to rf-5.3

The reviewer also found consistent: the code-0 reference, which moves INL by at most 0.0005 LSB, the cycle-to-cycle change at code 0 being the same slowly decaying mode as at the other codes, INL and DNL at slow_hot after 10 cycles within 0.002 LSB of 5 cycles and HD3 within 0.02 dB, the stated network against a plain 2 x R_opt load and a current-controlled transformer within 1.5 ppm at the load, the LO figures of the rf bench's KLU run against the lo bench's default solver within 0.001 % and 0.012 ps, and the printed Pout, efficiency, loss, INL and DNL by hand. It noted that the change in H1 from cycle 4 to 5 is 0.052 to 0.060 % at the three corners, within a factor of 2 of the 0.1 % bound, so an extracted netlist with a slower bias or LO node could trip it. It did not check an extracted netlist, mismatch, or the calibration, which is not built yet.

On the block the near-steady start of the stand-in study does not carry over. From the state that a 5-cycle run held at the start of its last cycle, 3 cycles left H1 10.1 % unsettled at tt (rf_block-1.4 in ``tests/known_misses``), because the operating point at t = 0 holds the LO path at the sine's zero crossing, where the converters sit balanced, and not where the running block's bottom plates sit. The benches start from rest.

Phase calibration
-----------------

The rf bench calibrates phase B's code as the plan describes (``eldtrim/calibrate.tcl``, ``eldtrim calibrate``). A fresh reviewer got the specification, the plan, the built calibration and the runs of the clean-clone CI and of the phase sweep, and tried to break it with replays of ``calibrate`` on the block's own phasors and about 20 schematic runs of its own, which were not kept in the project. On the design as built the calibration landed on the best code at all three corners, and the reviewer could not make it fail the hd3, hd3_stretch or cancel_loss rows. Its five cases, and what was done about each, are these.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The last code run is reported even where a code already run was better. Under msb_cap_scale at tt code 85 read -39.12 dBc and code 86 was chosen at -38.84. From a nominal code of 40 at fast_cold the refit moved to 86 (-57.28 dBc) past 85 (-58.29).
     - up to 1 dB of margin
     - None to the rule: the plan reports the last run, so that HD3, Pout, current and loss come from one run at the chosen code. The cause is the refit of case 2, which is fixed.
     - calibrate-3.5 to 3.10, and the sign-off run named in the README
   * - The refit weighed every run alike, so the aligned run and a far nominal run (H3 about 0.14 V) outweighed the run near the null (about 1 mV), and neighbouring codes were decided on 0.1 to 0.5 dB of prediction (slow_hot from codes 0, 150 and 85 predicted -43.4, -43.6 and -42.6 dBc at 83, 84 and 85 against -56.7, -59.1 and -48.7 simulated).
     - degrades margin
     - The third harmonic is fitted with each run weighted by 1 / \|H3\|^2, no H3 counting as less than a thousandth of the largest. Two runs still fit exactly.
     - calibrate-3.2 on a two-phase model, and calibrate-3.5 to 3.10, which replay the calibration on the phase sweep's own runs from 20 codes either side of the null at tt and slow_hot and land on the swept code
   * - A nominal code far from the null cannot be fitted from two runs. From code 165 the fit picked code 1 and the bench would have reported -18.7 dBc with no summing loss, because the conditioning guard let a fit through whose codes turned H3 by only 12 degrees. Runs far from the null also settle more slowly (code 40 at tt changed H1 by 0.108 % between its last two cycles, and the run is an error).
     - latent, would block hd3 and cancel_loss
     - The bench refuses a nominal code that turns phase B's third harmonic by less than 60 degrees from the aligned run's (codes 29 to 142 of the nominal branch pass). The plan's single move stays. An unsettled far run is an error, as it must be.
     - calibrate-3.4
   * - The tests used only an exact two-phase model, so the fit's own error on the block was never exercised, and at tt and fast_cold the sign-off run made no verification run because the first fit landed on code 85.
     - coverage
     - Replay tests on the block's stored phasors (``tests/cases/calibrate_phasors.txt``, written from the phase sweep's runs by ``tests/cases/make_calibrate_phasors.tcl``). fast_cold has no sweep, so it is held only by sign-off, where 84, 85 and 86 read -48.6, -58.3 and -57.3 dBc in the reviewer's runs.
     - calibrate-3.5 to 3.10
   * - The sign-off logs that the review read came from a run before the last commit (its command was still ``eldtrim rf``).
     - evidence
     - The README and this review name the sign-off run on the committed tree.
     - the README's RF bench section

The reviewer also found consistent: the fitted phasor model within 0.15 dB of the 41 swept codes at tt and within 0.23 dB at slow_hot except codes 83 and 84 (1.0 and 1.75 dB at the -57 to -59 dBc level, argmin unchanged), a landing on the swept code from every swept nominal code, H3 settling to -82 to -87 dBc between cycles 4 and 5 near the null, one null in codes 1 to 170, the loss taken against the aligned run (1.28, 1.29 and 1.25 dB against the ideal 1.249), and that msb_cap_scale cannot be calibrated away (about -39.3 dBc at best). It noted that no single code meets the -50 dBc stretch row at all three corners (code 85 reads -48.67 dBc at slow_hot and code 84 -48.6 dBc at fast_cold), so the code must be trimmed for each part, and that phase_50_no_recal is caught only because it switches the calibration off, which recovers codes 85, 84 and 86 from code 71.

Review of the layout plan
-------------------------

These findings come from "Design review of the plan" (Review of the layout plan), which tried to break the plan's layout requirements before the array was drawn. Its figures are the review's own.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Per-cell weight bounds pass arrays that fail the rows: thermometer cells ramping from 16.2 to 15.8 units give INL +0.8 LSB at codes 112 to 127 from the weights alone, and +1.4 LSB with the carry bow, because one array cell serves four times.
     - blocks dnl, inl, dnl_carry and the mismatch rows
     - The array is gated on INL at most 0.4 LSB and DNL at most 0.3 LSB from its extracted weights over all 255 transitions.
     - ``eldtrim weights`` (``make weights``) measures each cell's weight on the extracted array with the LO static at tt, slow_hot and fast_cold, and fails above 0.4 LSB of INL or 0.3 LSB of DNL over all 255 transitions. Its run of 2026-12-20 13:23 on the extraction of 13:23 reads a worst INL of +0.373 LSB at code 71 and a worst DNL of -0.133 LSB at code 8, both at fast_cold, and passes. ``tests/weights.test`` holds the review's ramp as a case that must fail (weights-3.1, +0.80 LSB at codes 112 to 127), with cases just past and just inside each limit.
   * - The layout half of msb_cap_scale, planted in the one array generator, scales all four arrays and cancels out, and scaling only phase A's schematic fails LVS instead of hd3.
     - the planted-MSB proof on the extracted block
     - The generators let phase A's arrays be drawn from a unit cell of their own, and the patch scales only those units in layout and schematic.
     - ``layout/scpa_array.tcl`` takes its unit cell's name from ``UNIT`` (default ``scpa_array_unit``). The patch and the block it plants it in are not built yet (``release1:fault:msb_cap_scale``).
   * - If the linearity bench fits the switch bow at codes 127 and 128, its INL there cannot differ from the carry bench's by more than half the carry DNL, so the 0.2 LSB comparison cannot fail.
     - inl and inl_mc by an unchecked method
     - The bow is fitted at codes 64 and 192, and codes 127 and 128 are the independent check.
     - Not built yet (``release1:bench:linearity``).
   * - A second simulation of the calibrated HD3 within 1 dB cannot pass by numerics alone near -58 dBc.
     - the second-simulation proof of the rf figures
     - Pout within 0.05 dB, the aligned run's HD3 within 0.5 dB and the calibrated run's complex H3 within -66 dBc of H1.
     - Not built yet; it comes with the benches on the extracted block (``release1:cell:scpa``).
   * - The rf bench needs up to 4 transients a corner, so the worst count is 48 full and 6 short transients, and the measured rest of the run was not given.
     - CI within 60 minutes on 2 cores
     - The budget is set on the worst count and the measured rest of the run on 2 cores, and measured again by each layout issue.
     - ``.ci/run`` prints each step's time and the extracted elements of the slice and the array. The cost of an extracted transient of the array is not measured yet (``release1:cell:array``).

Array floorplan
---------------

The array's floorplan (``doc/array_floorplan.md``, the map ``layout/scpa_array.plan``) went to a fresh reviewer before the generator was written, with only the specification, the plan and the map. The generator's first version was written while the review ran, and the fixes below were made to it before the array was signed off. The reviewer worked in a stand-in of its own in Magic (plates, MIMs, TopMetal1 lines, the two TopMetal2 straps, the 64 tracks and the free place, extracted with coupling capacitance, and a version with Via4 taps through resistance extraction), which was not kept in the project, so the figures in the first two columns are the review's. Its five findings, and what was done about each, are these.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The tracks couple to the top plate through the gaps between rows, by an amount that follows the number of tracks a cell has and not its units: a full-height track took 0.57 fF in an outer slot and 0.25 fF in an inner one. The thermometer cells gained 8.6 % of parasitic weight, T13 with four tracks 10.3 %, B0 and B1 12.6 %. From these weights alone INL read -0.38 LSB at code 200 and DNL -0.27 LSB at 15 to 16, and -0.43 and -0.30 LSB with the high capacitance corner, against the array's gate of 0.4 and 0.3 LSB. With vss shields over the tracks the stand-in read -0.20 and +0.17 LSB.
     - blocks the array's weight gate, and through it dnl, inl and the mismatch rows
     - Every gap between two rows of plates holds a vss shield on Metal5 across the whole grid, and each unit reaches its track through a tab of its own into the gap below it, so that every unit brings the same piece of bottom plate into the gap. T13 keeps its four tracks and the binary cells their slots, because the shields leave the tracks little to see.
     - ``eldtrim weights``, run of 2026-12-20 13:23: every thermometer cell carries 5.68 fF of wiring to the top plate but T1, T2, T3 and T13, which carry 6.27 to 6.54 fF (0.07 to 0.14 units over 16), and B0 and B1 carry 0.48 fF a unit against 0.36. The weights alone give INL of +0.340, +0.313 and +0.373 LSB (code 71) and DNL of -0.121, -0.112 and -0.133 LSB (code 8) at tt, slow_hot and fast_cold, inside the 0.4 and 0.3 LSB gate with 0.027 LSB of INL to spare at fast_cold, where the unit is smallest against the fixed wiring.
   * - The rows are longer than the array (the top row runs from -25.5 to 119.1 um) and were fed from the left only, through straps 7.5 um wide, so the shared path read 0.26 to 0.28 ohm a rail to the farthest switch, and each switch's via stack, two rows of Via1 in a 0.8 um rail, about 5 to 11 ohm, 3 % of a 16-unit cell's on-resistance.
     - blocks the rails' 0.15 ohm share; about +0.3 LSB of carry INL at slow_hot
     - Each row is now fed from both ends, by TopMetal2 straps 20 um wide at the left and the right of the rows, the row straps are about 20 um wide (vdd_pa's reaches over the channel and the ring, vss's past the row), each switch's rail is widened by 1.6 um of Metal1 outside the cell under a via array of several rows of cuts, 8 um long (vdd_pa) or the cell's width (vss), and the top plate leaves on TopMetal1 under the right-hand straps.
     - ``eldtrim rails`` (``make rails``), run of 2026-12-20 13:22 on the extraction of 13:13: 0.039 ohm on vdd_pa and 0.060 ohm on vss at T7 where the switches meet the shared rails (about 0.054 and 0.082 ohm at slow_hot by the metals' temperature coefficient), with each thermometer cell's own wiring inside its switch cell, about 2.5 ohm a rail, printed beside it. Fed from the left alone, with the deeper via arrays, the drop at the farthest switch's terminals read 0.21 and 0.24 ohm. The ratio study on the drawn array (``make array-study``) carries every switch's own wiring in its on-resistance.
   * - Resistance extraction of the grid alone gave 2.67 wire resistors a unit (two a Via4 tap, two a ring dummy), which leaves little of the aim of 4 a unit for 19 switch cells, 38 rail stacks, buses, LO and data.
     - the CI budget
     - None that meets the aim. The array extracts to 13.0 wire resistors a unit (3,307, ``signoff extract`` of 2026-12-20 12:59) and, after the rail changes of the next row, 13.5 (3,450, extraction of 13:13), of which the switch cells hold 5.3 a unit when each is extracted on its own, because every finger's contacts are nodes of its rails. Joining each switch's rails only through its own via arrays, without bridges to the next switch, took 490 resistors off (3,733 to 3,243, before the shields). The cost of an extracted transient decides whether the switch cells must be redrawn.
     - ``.ci/run`` prints the extracted counts on every run; the timed transient of the extracted array is not built yet (``release1:cell:array``).
   * - The lo bus ran 0.3 um from a data track, with about half of its capacitance to the data lines, 110 to 150 fF a line in all against the sizing's 100 fF, and a data line coupled to the LO could glitch an off cell's NAND input, which no bench sees because its data sources are ideal.
     - the LO current goal; a hidden risk of the data lines
     - The lo bus now runs 1 um from the nearest data track. The rest of the LO wiring is measured on the extracted block. The glitch is not covered yet.
     - The extracted block's LO line capacitance and vdd_lo current (``release1:cell:scpa``). A bench that drives the data lines through about 1 kohm and checks that off cells' bottom plates stay quiet is not built (``release1:cell:array``).
   * - Under Magic's own rules a Via4 under a plate touches the MIM's bottom plate (MIM.i, 0.81 um), which the kit's KLayout deck does not check; a TopVia1 must stay 1.17 um from Vmim; and the row lines meet the ring's vss TopMetal1 at exactly the 1.64 um rule.
     - DRC and LVS by construction
     - Each Via4 sits on a tab 0.86 um from the MIM. The dummies keep the unit cell's corner tie, which meets the 1.17 um rule, and the free place's plate goes to a vss track instead of up to the top plate. The row lines keep the rule's exact spacing, as the signed-off cells do.
     - The kit's deck passes scpa_array in ``signoff run``. Magic's full rules, run once on the built array (2026-12-20, its script not kept), mark only MIM.e where the TopMetal1 arms leave a MIM, 4 a capacitor, as they do on the signed-off scpa_unit.

The reviewer also found consistent: the cell counts, the track table against the map and the mirrored slots; centroids exact but for B0 and the free place, and 0.0003 LSB from a 1 % gradient; edge and strap effects on the top plate under 0.011 fF a unit, under 0.08 LSB of INL without the tracks; LO and data skew of 2 to 4 ps from near to far, the same in all four arrays by mirroring; bottom-plate resistance differences between cells worth about 0.01 LSB; the metal spacings of tracks, buses, plates and straps; Metal4 stubs that never cross a track; and about 1 mA more supply current in all from the added bottom-plate wiring.

The extracted array measured
----------------------------

The extracted array was measured by its own commands outside CI (README, Extracted array). These are the cases that the measurements raised.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The ratio study on the drawn array reads DNL at code 128 of +0.436 LSB at slow_hot (INL -0.289 at 127 and +0.147 at 128), against 0.05 LSB in the schematic study and the dnl_carry row's 0.5, while tt and fast_cold read +0.065 and -0.129. Each cell's bottom plate carries 57 to 113 fF of track and bus capacitance whatever its size, 5.3 fF a unit for a thermometer cell but 11.6 (B3) to 57 fF a unit (B0) for the binary cells, against the 0.83 fF a unit that every chain was sized for.
     - fails dnl and inl at slow_hot
     - None in this change. The binary chains must be sized for their drawn bottom-plate load, or their tracks and buses shortened, and the cause (the binary cells' edges lagging the thermometer cells') confirmed by a run that steps the binary load alone.
     - ``make array-study``, run of 2026-12-20 on the extraction of 13:13 (``doc/array_study.md``), which runs codes 127, 128 and 255 only. No project run yet covers the failing steps. Held in ``signoff/pending`` under the array.
   * - One 5-cycle transient of the four extracted arrays takes 9.70 core-minutes alone (11,153 equations, 1,241 timepoints, default solver) and the LO path adds 0.01, so a block transient projects to 9.7 core-minutes against the CI budget's 1.5, and the signed-off run to 524 core-minutes against 120. KLU, the benches' solver, stopped 0.32 ns into the extracted array's first cycle with a timestep too small. The extraction holds 13.5 wire resistors a unit against the aim of 4.
     - blocks CI within 60 minutes on 2 cores, and the benches' solver on the extracted block
     - None in this change. The element count must come down in the layout, the rails first: shorting the rails' wires in one array cut its run by 60 %, the bottom plates' by 48 %. The extracted benches need the default solver, or a KLU setting that runs the extracted netlist.
     - ``eldtrim array-cost`` (``doc/array_cost.rst``), run of 2026-12-20 on the extraction of 12:59; held in ``signoff/pending`` under the array.
   * - The warm start of later runs passes the settling check and the study's bounds at 3 cycles only for small steps (the calibration's move, the same run again, code 128 from 127), and at slow_hot its operating point falls back to gmin stepping, so a 3-cycle later run costs 0.90 core-minutes against 0.71 for 5 cycles from rest.
     - the CI budget's first lever does not pay
     - Not adopted: the benches keep 5 cycles from rest, because the lever holds only for some runs and costs more at slow_hot.
     - ``eldtrim warm-start`` (``doc/warm_start.rst``, 40 transients, 2026-12-20); ``tests/warm.test`` on the state writer and the bounds.
