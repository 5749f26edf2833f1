# 2026-12-23-leakage

The leakage bench (`benches/leakage.sp`) holds the extracted bitcell with WL at 0 and both bit
lines at VDD, and takes an operating point with Q = 0 in one instance and Q = 1 in another.
The current that VDD, BL and BLB feed into a cell is its leakage for that state, and
`benches/leakage.py` prints the larger state as `cell_pa`. The row `cell_leakage` holds
this figure to 100 pA at tt, as a stretch row.

## Commands

```
signoff sim signoff/sram16x16.toml leakage --corner tt    # then ss, ff, sf, fs, one at a time
.venv/bin/python -m pytest -q -s tests/test_leakage.py
```

## Leakage per corner

From `signoff sim` on the extracted netlist, at 1.2 V and 27 C. The tool marks these runs
"Not a sign-off".

| corner | Q = 0 (pA) | Q = 1 (pA) | cell_pa (pA) |
|---|---|---|---|
| tt | 18.50 | 18.50 | 18.50 |
| ss | 2.23 | 2.23 | 2.23 |
| ff | 168.10 | 168.10 | 168.10 |
| sf | 17.78 | 17.78 | 17.78 |
| fs | 41.39 | 41.39 | 41.39 |

The two states agree to about 1e-6 because the two halves of the cell have the same devices. The
storage nodes sit within 0.5 uV of the rails at every corner. At ff the cell draws 168 pA,
above the 100 pA of the row, which the specification holds at tt only.

The tt figure did not change in its seven printed digits with gmin at 1e-15 or 1e-18 S, or with abstol
at 1e-16 A and reltol at 1e-6 (scratch runs of the same circuit), so the default tolerances do not set it.

## Second opinion at tt

`tests/cases/leakage/off_devices.cir` simulates each device of the schematic cell alone at
its hold bias for Q = 0, with the same W and L, and reads the current drawn by the terminals
that sit at VDD in the cell. `tests/test_leakage.py` compares the sum with the bench deck run
on the schematic cell (`build/spice/sram_bitcell.spice`).

| device | bias | current (pA) |
|---|---|---|
| PD1 | off, Vds = VDD, Vgs = 0 | 5.680 |
| PU0 | off, Vsd = VDD, Vsg = 0 | 2.278 |
| PG0 | off, drain at VDD, gate and source at 0 | 4.580 |
| off devices | sum | 12.538 |
| PD0 | on, Vds = 0, gate at VDD | 5.314 |
| PU1 | on, Vsd = 0, gate at 0 | 0.941 |
| PG1 | off, drain and source at VDD, gate at 0 | 0.584 |
| all six | sum | 19.377 |

In run 2026-12-23-leakage the bench gives 19.377 pA per state on the schematic cell and
18.50 pA on the extracted one. The off devices fall short of the schematic cell by 6.84 pA
(the cell is 1.55 times their sum) and of the extracted cell by 5.96 pA. Nearly all of the
gap is the gate current of the on pull-down PD0, with the on pull-up's gate current and
PG1's junction next. All six devices add up to the schematic cell to within 1e-6. The
extracted cell is 4.5 % below the schematic one because its source and drain areas come
from the layout, while the schematic devices take the kit's default diffusion lengths.

The test requires the cell to lie between 1.0 and 1.8 times the off-device sum and within
1 % of the six-device sum. The first bound rejects a cell figure doubled (3.1) or halved
(0.77). The second rejects a factor of 2 in any single part, because the smallest part
(PG1) is 3 % of the cell. A current taken with the wrong sign is refused by
`heavel/leakage.py`, which accepts only positive currents.

## Tests

`tests/test_leakage.py` passed 19 of 19 in run 2026-12-23-leakage: the larger state is
taken in both orders, the post script exits non-zero on an empty, truncated, garbled,
negative, NaN or wrong-state table and on a missing table or folder, and the bench agrees
with the devices alone.
