Design review
=============

The block's plan ("Harmonic-rejecting SCPA sub-array on SG13G2") was reviewed twice before the first cell was drawn, and every change that the project makes to it is reviewed the same way. A reviewer who had no part in the design gets only the specification and the plan, and tries to break it with a failing case, worked by hand or in a short prototype run at schematic level. The tables below keep each finding with its fix and the test or run that covers it. Where the covering part is not built yet, its row in ``signoff/pending`` carries the rule, and the table says so.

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
     - Not built yet (``release1:eldtrim:sizing``, ``release1:eldtrim:behavioural-model``, ``release1:bench:carry``). The slice bench prints both on-resistances now.
   * - With both LO inputs static, the N arrays never switch, so each data line steps both phases together and a scaled capacitor in one phase reads as a perfect cancel.
     - blocks hd3_mc, dnl_mc, inl_mc
     - The weights are read with the two phases at opposite static LO levels, then swapped.
     - Not built yet (``release1:bench:linearity``).
   * - An AC-coupled self-biased CML-to-CMOS converter rests at its trip point under a static LO and stores a start-up offset (duty cycle 60.7 %, HD3 about -32 dBc).
     - blocks hd3 and the linearity rows
     - Only the DC-coupled NMOS pair with a PMOS mirror load is used.
     - Not built yet (``release1:cell:cml-to-cmos``).
   * - The residual HD3 applied the network's third-harmonic attenuation to a ratio measured at the load, which already holds it (9 dB too optimistic).
     - false margin on hd3_mc
     - The model's own network applies the attenuation once, and the linearity bench reads nothing from other benches.
     - Not built yet (``release1:bench:linearity``).
   * - The planted 1.2 capacitor scale reads -41.2 dBc at tt in the prototype, inside the hd3 row, so that fault would not fail.
     - the faults check fails
     - The entry stays with its miss listed. A second entry holds the same patch against the dnl row. The design is not changed.
     - Not built yet (``release1:fault:msb_cap_scale``, ``release1:fault:msb_cap_scale_dnl``). The expected miss stays in ``signoff/pending``.
   * - LO sources delayed by a period plus their phase start late, so a 3-cycle run is unsettled (-31.7 dBc at 60 degrees).
     - blocks hd3
     - Sources are sines with a phase argument from t = 0, and every transient compares its last two cycles.
     - Not built yet (``release1:bench:rf``). The slice bench's LO runs at its steady phase from t = 0.
   * - The phasor model repeats every 120 degrees, so a search over all 512 codes picked a mirror minimum at slow_hot (-32.0 dBc, loss 1.59 dB).
     - blocks hd3, cancel_loss
     - The argmin searches codes 1 to 170, ties to the lower code.
     - Not built yet (``release1:study:argmin-tests``, ``release1:study:calibration``).
   * - At 2 minutes a transient the CI budget needs about 171 core-minutes.
     - blocks CI on 2 cores
     - Mismatch weights come from operating points, switches use few wide fingers, and the extracted transient is timed.
     - CI prints each step's time. The slice bench prints its timepoint count, and the extracted transient is timed on every CI run.
   * - At Q = 2 a 3-cycle run misreads HD3 by 11 dB.
     - degrades hd3 margin
     - Q is fixed at 1, and eldtrim refuses a transient shorter than 2Q + 1 cycles.
     - Not built yet (``release1:bench:rf``).
   * - Accepting a fitted code one step from the swept minimum allows -48.2 dBc against the -50 dBc stretch row.
     - degrades hd3 margin
     - The fit must land on the swept code, and the rf bench refits once with its verification run.
     - Not built yet (``release1:study:calibration``).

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
   * - Resistance in vdd_pa and vss makes the amplitude fall with the square of the code. C-only extraction removes it, and a model of capacitances and switch resistances alone cannot see it. In ``benches/review/rail_resistance.sp`` (ideal switches of equal on-resistance, R_opt 100 ohm, 1 ohm a rail) the fundamental is 0.3703 V at code 127 against 0.7417 V at 255, so INL at code 127 is +0.31 LSB, and the full-code amplitude falls 0.97 %. That is a third of the case's estimate of 0.9 LSB, but the bend is real and grows with the rail resistance.
     - degrades inl margin, blinds inl
     - Every cell is extracted with wire resistance (``parasitics = "rc"`` in ``signoff/scpa.toml``), and C-only extraction is no longer a lever of the CI budget. The behavioural model carries the rail resistance, and any extraction shortcut must agree with the RC netlist in carry INL and DNL.
     - The central cells pass pex with resistance on every CI run. The array, the model and the carry agreement are not built yet (``release1:cell:array``, ``release1:eldtrim:behavioural-model``, ``release1:bench:carry``).
   * - The plan lets the output network transform the load with its topology open. In ``benches/review/network_filtering.sp`` (R_opt 100 ohm, Q = 1, a 50 degree phase setting) the series resonance alone gives HD3 of -29.5 dBc and fails the hd3 row, while the same block with an L match to 50 ohm (shunt C of 100 ohm, series L of 50 ohm) gives -42.1 dBc and passes.
     - false margin on hd3
     - Every bench and the model use one network: the Q = 1 series resonance, then an ideal frequency-independent transformer from 2 x R_opt to the 100 ohm differential load, with no further reactive filtering.
     - Not built yet (``release1:bench:rf``, ``release1:eldtrim:behavioural-model``).
