# 2026-12-23-seevinck

## Purpose

The hold and read benches take their SNM from `heavel/butterfly.py`, which finds the largest
square in each lobe of the butterfly in rotated coordinates. This run checks both lobes
against a second simulation of the same schematic cell, Seevinck's noise-source bench
(Seevinck, List and Lohstroh, "Static-noise margin analysis of MOS SRAM cells"), in which
the SNM is the largest DC noise voltage that the cell survives. The two methods must agree
to within the resolution of the sweeps, so a factor of 2 or a swapped lobe in
`heavel.butterfly` shows up at once.

## Setup

| item | value |
|---|---|
| cell | schematic 6T, PD 0.30, PG 0.25, PU 0.15 um, L 0.13 um (`heavel/cells/sizes.py`) |
| asymmetric cell | as above with the Q-side pull-down (XPD0) at 0.20 um |
| models | `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`, section mos_tt |
| conditions | 1.2 V, 27 C, BL = BLB = VDD, WL = VDD (read) or 0 (hold) |
| simulator | ngspice 45, one thread per run, one run at a time |
| test | `tests/test_seevinck.py` with `tests/cases/butterfly/seevinck.cir` and `forced.cir` |

## Method

In the noise-source deck the cross-coupling is broken at the inverter inputs and a DC source
is placed in series with each. For the state Q = VDD the inverter driving Q sees QB + Vn and
the one driving QB sees Q - Vn, so both sources push the cell towards the other state. For
Q = 0 the signs are reversed. The state is set with `.nodeset` and Vn is swept from 0 to
0.6 V in 1 mV steps, so each point starts from the previous solution. The lobe is the last
Vn before Q - QB jumps to the other state. Each state is simulated in its own run.

The butterfly comes from the sign-off sweeps in `benches/butterfly.inc` (2.5 mV steps of the
forced node, one instance, the forcing resistor switched by `alter`). The cell is the
netlist written by `heavel.cells.bitcell`, and `heavel.butterfly.margins` reads the two
tables.

In all, the test makes 12 ngspice runs (2 cells, read and hold, two states plus one
butterfly each) and takes 2.2 s.

## Results

Lobes at tt, 1.2 V, 27 C from run 2026-12-23-seevinck, in mV. The difference is butterfly
minus noise source.

| cell | mode | lobe | noise source | butterfly | difference |
|---|---|---|---|---|---|
| nominal | read | Q = 0 | 225.00 | 225.57 | +0.57 |
| nominal | read | Q = VDD | 225.00 | 225.57 | +0.57 |
| nominal | hold | Q = 0 | 485.00 | 485.96 | +0.96 |
| nominal | hold | Q = VDD | 485.00 | 485.96 | +0.96 |
| PD0 0.20 um | read | Q = 0 | 201.00 | 202.08 | +1.08 |
| PD0 0.20 um | read | Q = VDD | 232.00 | 233.00 | +1.00 |
| PD0 0.20 um | hold | Q = 0 | 481.00 | 481.35 | +0.35 |
| PD0 0.20 um | hold | Q = VDD | 493.00 | 493.20 | +0.20 |

The narrow pull-down shrinks the Q = 0 lobe in read by 31 mV, as expected, because it holds
Q low against the access device. In hold the lobes differ by 12 mV.

To see what the 1 mV step costs, the same decks were run with finer Vn steps, and the
butterfly with a copy of `butterfly.inc` at a 0.25 mV step (run 2026-12-23-seevinck):

| cell | mode | lobe | noise source, 0.1 mV | noise source, 0.01 mV | butterfly, 0.25 mV |
|---|---|---|---|---|---|
| nominal | read | both | 225.40 | 225.49 | 225.50 |
| nominal | hold | both | 485.80 | 485.88 | 485.89 |
| PD0 0.20 um | read | Q = 0 | 201.90 | 201.99 | 202.00 |
| PD0 0.20 um | read | Q = VDD | 232.90 | 232.91 | 232.92 |
| PD0 0.20 um | hold | Q = 0 | 481.20 | 481.27 | 481.28 |
| PD0 0.20 um | hold | Q = VDD | 493.10 | 493.13 | 493.14 |

The two methods converge to within 0.01 mV. At the steps the test uses, the noise-source
lobe sits up to one step (1 mV) below the fold, and the bench butterfly reads 0.07 to
0.08 mV above its finer sweep.

## Tolerance

The test requires every lobe of both methods to agree within 3 mV. That covers the 1 mV step
and the butterfly's discretisation with room for the continuation to lose the state a step
early. It is a quarter of the smallest lobe difference that a swap must show (12 mV, PD0
0.20 um in hold), and far below the 100 mV or more that a factor of 2 makes or the 260 mV
between read and hold.

These checks were run against the tolerance by wrapping `heavel.butterfly.margins` in a
pytest plugin, leaving the file itself untouched:

| change | result of `tests/test_seevinck.py` |
|---|---|
| none | 8 passed |
| lobes swapped | 4 failed (both asymmetric cases, both lobe checks) |
| lobes doubled | 6 failed |
| lobes halved | 6 failed |
| noise sources with the wrong sense | the cell never flips, the test fails |
| ngspice not on PATH, or PDK_ROOT unset | 8 failed |

## Extracted cell

For comparison, the read bench was run on the extracted cell with
`signoff sim signoff/sram16x16.toml read --corner tt -j 1 --samples 0 --out build/helper-seevinck/signoff-read`
(the output folder was moved out of `build/signoff` to leave other runs alone). This is
not a sign-off.

| netlist | lobe Q = 0 (mV) | lobe Q = VDD (mV) | SNM (mV) |
|---|---|---|---|
| schematic, `forced.cir` | 225.57 | 225.57 | 225.57 |
| extracted, signoff | 225.57 | 225.57 | 225.57 |

The two agree to the last digit because the extracted netlist adds only capacitances and
junction areas to the same six devices, and neither moves a DC transfer curve measurably.

## Notes

The first version of the noise-source deck held both states as two cells in one deck. At
the step where one cell flipped, the other cell lost its state as well, and the Q = VDD lobe of the asymmetric cell in read came out as 201 mV instead of
233 mV. Each state now has its own run.
