# eldtrim

eldtrim sizes, simulates and calibrates switched-capacitor RF power DACs on IHP SG13G2. It is proved on one block, the harmonic-rejecting SCPA sub-array of the I/Q RF power DAC in "A 65nm CMOS I/Q RF Power DAC with 24 - 42dB 3rd Harmonic Cancellation and up to 18dB Mixed-Signal Filtering" (Circuit Implementation), redrawn at 1.2 V. Two SCPA arrays take the same 8-bit amplitude code with LO phases 60 degrees apart and share their top plates, so the third harmonic cancels at the output while the fundamental loses 1.25 dB.

This release holds the central cells of the array, each drawn by a Magic Tcl generator, extracted with wire resistance and capacitance, and simulated by its bench on the extracted netlist. The sub-array itself, its LO path and its benches against the specification are not built yet, and `signoff/pending` lists each missing part.

## Set-up

You need the IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`), Magic, KLayout, ngspice, tclsh 8.6 with tcltest, make, and the sign-off command `signoff`, which judges the project and is not part of it.

```
make        # builds every netlist and layout from source into build/ and prints a summary
make test   # runs the tests
```

`signoff run signoff/scpa.toml` then runs the kit's DRC, LVS and extraction on every cell and every bench at every corner. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`, and `.ci/run` prints that list on every run.

## Cells

| cell | contents | ports |
|---|---|---|
| scpa_unit | one cap_cmim unit capacitor, TopMetal1 top plate and Metal5 bottom plate, on a 4.92 um pitch | top, bp |
| scpa_unit_dummy | the same unit with both plates on vss, for the dummy ring | vss |
| scpa_switch_k1, scpa_switch_k16 | NAND2 gating of the LO with the data line, a two-inverter predriver and the switch inverter on vdd_pa, for 1 and 16 units | lo, d, bp, vdd, vdd_pa, vss |
| scpa_slice16 | scpa_switch_k16 driving 4 x 4 units, with 12 dummies on three sides | lo, d, bp, top, vdd, vdd_pa, vss |

The predriver has two inverters, so a cell whose data line is low holds its bottom plate at vss and stays in the capacitive divider. Every size is in `spice/scpa_sizes.spice`, which the netlists include and the layout generators read through `eldtrim/sizes.tcl`. The unit is 1.70 um square (4.6 fF with its perimeter), and the switch has NMOS 0.5 um and PMOS 4 um a unit at L = 0.13 um.

## Slice bench

`benches/slice.sp` holds the top plate at an ideal 0 V and runs scpa_slice16 at 0.9 GHz with the data line high. It measures the bottom-plate edges in the last of 3 LO cycles, the switch's on-resistance in both states from operating points, and the capacitance that the bottom plate drives, from the charge that the top-plate source takes. These figures are for the datasheet and claim no row of the specification. The table gives the extracted slice at each corner, from `signoff run signoff/scpa.toml`.

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| rise time, 10 to 90 % (ps) | 33.4 | 43.8 | 26.3 |
| fall time, 90 to 10 % (ps) | 64.7 | 87.7 | 50.8 |
| pull-up on-resistance (ohm) | 33.7 | 42.3 | 25.5 |
| pull-down on-resistance (ohm) | 85.5 | 106.9 | 77.1 |
| bottom-plate capacitance (fF) | 82.2 | 89.1 | 75.2 |

At these starting sizes the pull-up is 2.5 times stronger than the pull-down at small drain voltage, because a PMOS/NMOS ratio of 8 more than makes up for the kit's mobility ratio. `make test` compares the two products of on-resistance and capacitance at tt with a hand calculation from the kit's models (16 units at 1.5 fF/um2 and 0.04 fF/um, and the on-resistance of one device from `tests/cases/ron_device.sp`), within 30 %.

## CI cost

`.ci/run` on a clean clone took 17 s on this machine with 8 cores: 3 s for `make`, 5 s for `make test` and 8 s for `signoff run`. The extracted scpa_slice16 holds 19 transistors (one for each finger), 28 cap_cmim, 239 wire resistors and 126 wire capacitors, and one 3-cycle 0.9 GHz transient of it takes 1.2 s on one thread for 3377 timepoints, a count set by the 1 ps step limit. The slice test prints that time on every run.

## Repository

| folder | contents |
|---|---|
| eldtrim/ | Tcl packages: the sizing table reader and the hand calculation |
| spice/ | hand-written netlists of the cells and the sizing table |
| layout/ | Magic Tcl generators and the layout summary |
| benches/ | ngspice decks; `benches/review/` holds the short decks that back the design review |
| signoff/ | `scpa.toml`, the locked `scpa.limits.toml` and `pending` |
| tests/ | tcltest suites, run by `tests/all.tcl`; `tests/known_misses` lists the cases that fail and may |
| doc/ | `design_review.rst` |

The tests end with the line `N passed, N failed`. A failing case that is listed in `tests/known_misses` is printed and does not fail the run, and a listed case that passes fails the run until it is taken off the list.
