# 2026-12-24-wlvm-trim

The wlvm bench spent most of its time in the model evaluation of devices that never switch:
17 idle cells on the bit lines (102 devices) and the access devices of the 17 far cells of
row 0 (34 devices), against 81 devices that must stay whole (the cell under test, the column
slice, the row driver and the straps). Its step also ran 3.75 ns with source corners at 19
distinct times, and ngspice cuts its time step at each corner. The new step has them at 14. This run replaces the loads by linear capacitors,
shortens the step and checks both against the bench as it was. Every figure is at sf, 1.2 V
and 27 C on the extracted cells, on the working tree of commit a971bda with this change.

## What changed in the bench

| part | before | after |
|---|---|---|
| idle rows 1 to 15 and the dummy rows | whole `sram_bitcell` | `bl_load_cell`, capacitors only |
| far cells of row 0 | `wl_load_cell`, two access devices and the WL capacitors | `wl_load_cell`, capacitors only |
| netlist order | cell under test, column, rows, far cells, straps, driver | cell under test, column, driver, straps, then the loads |
| step | 3.75 ns, fixed edges, Q sampled at 3.7 ns | 2.85 ns at the 0.5 ns write pulse, every edge derived from the write and read pulses |
| read-back | Q only | Q and the cell's own node at the same time, which must agree |

`benches/load_cells.py` writes both load cells from `build/extracted/sram_bitcell.spice`. Each
access device becomes the capacitor that takes its charge over a 0 to 1.2 V sweep of the
loaded terminal at sf, from a short ngspice run on the extracted device:

| device | loaded terminal | other terminals | capacitance |
|---|---|---|---|
| X0 (BL to q), far cell | gate | BL at VDD, q at VSS | 0.285 fF |
| X4 (BLB to qb), far cell | gate | BLB at VDD, qb at VDD | 0.239 fF |
| X0 and X4, idle cell | drain on the bit line | gate at VSS | 0.238 fF each |

The charge is close to linear in the voltage. A drain takes 6% less per volt over the upper
half of the sweep (1.2 to 0.6 V) than over the whole, and the gate pair 3% less when swept to
0.95 V only, and these devices are about a fifth of a word line's or a bit line's load. In
`tests/test_load_cells.py` a whole extracted cell swept the same way takes 1.620 fF on WL
against 1.661 fF for `wl_load_cell` (+2.5%), and 0.688 fF on BL against 0.688 fF.

The read at sf takes 0.70 ns from WLEN to Q (below), so the read pulse is 1 ns. PRE_B is low
for 0.4 ns between the write and the read, twice the least width that run
2026-12-24-column-timing found after a full write at sf and 1.08 V.

## Validation against whole cells

`decks.py` writes two decks with the bench's new step: `timing_trim.sp` with the load cells
and `timing_whole.sp` with every load cell replaced by a whole `sram_bitcell`. Both run one
step per transition at VDD_WL = VDD and VDD - 250 mV, with no mismatch. Times are from WLEN
crossing VDD/2 to the bit line crossing VDD/2 in the read (`read fall`), to the written bit
line reaching 0.12 V in the write (`write pull-down`), and to WL0 crossing half of VDD_WL
(`WL delay`).

| transition | VDD_WL | figure | whole cells (ps) | load cells (ps) | change |
|---|---|---|---|---|---|
| 0 to 1 | 1.20 V | WL delay | 159.4 | 160.6 | +0.77% |
| 0 to 1 | 1.20 V | write pull-down (BLB) | 205.3 | 203.2 | -1.01% |
| 0 to 1 | 1.20 V | read fall (BLB) | 463.1 | 467.9 | +1.03% |
| 0 to 1 | 1.20 V | read, WLEN to Q | 703.9 | 706.9 | +0.42% |
| 0 to 1 | 0.95 V | WL delay | 200.3 | 201.7 | +0.69% |
| 0 to 1 | 0.95 V | write pull-down (BLB) | 198.4 | 196.4 | -1.03% |
| 0 to 1 | 0.95 V | read fall (BLB) | 463.5 | 468.2 | +1.03% |
| 1 to 0 | 1.20 V | WL delay | 159.4 | 160.6 | +0.78% |
| 1 to 0 | 1.20 V | write pull-down (BL) | 170.9 | 174.6 | +2.17% |
| 1 to 0 | 1.20 V | read fall (BL) | 427.6 | 431.8 | +0.97% |
| 1 to 0 | 0.95 V | WL delay | 200.3 | 201.7 | +0.71% |
| 1 to 0 | 0.95 V | write pull-down (BL) | 167.5 | 170.4 | +1.76% |
| 1 to 0 | 0.95 V | read fall (BL) | 427.7 | 431.8 | +0.97% |

Every figure is within 2.2%, against the 5% allowed. The search without mismatch gives the
same step table decisions as the bench before this change (first failure at step 26 in both
transitions, wlvm_mv 250 mV, wlvm_doc_mv 260 mV), and that table is now
`tests/cases/wlvm_bench/sf_steps.txt`.

## The 40 seeds

```
.venv/bin/python runs/2026-12-24-wlvm-trim/decks.py build/wlvm-trim
signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 40 -j 1 --out build/wlvm-trim/trim40
signoff sim runs/2026-12-24-wlvm-trim/trim.toml wlvm_whole --corner sf --samples 40 -j 2 --out build/wlvm-trim/whole40
.venv/bin/python runs/2026-12-24-wlvm-bench/collect.py build/wlvm-trim/trim40/spec > runs/2026-12-24-wlvm-trim/trim.csv
.venv/bin/python runs/2026-12-24-wlvm-bench/collect.py build/wlvm-trim/whole40/spec wlvm_whole > runs/2026-12-24-wlvm-trim/whole.csv
.venv/bin/python runs/2026-12-24-wlvm-trim/compare.py runs/2026-12-24-wlvm-bench/row.csv runs/2026-12-24-wlvm-trim/trim.csv
```

| bench | table | worst wlvm_mv (seed) | mean | sigma |
|---|---|---|---|---|
| before this change | `runs/2026-12-24-wlvm-bench/row.csv` | 200 (24) | 241.0 | 20.2 |
| new step, whole cells | `whole.csv` | 200 (24) | 241.5 | 19.8 |
| new step, load cells (the bench now) | `trim.csv` | 200 (24) | 240.8 | 19.9 |

No seed moved by more than one step in either comparison.

| comparison | moved transitions |
|---|---|
| whole cells to load cells, same step | seeds 5, 12, 15, 26, 27 and 40, each wlvm_1to0_mv down one step |
| before this change to the bench now | seed 5 1-to-0, 8 0-to-1, 15 1-to-0 and 39 0-to-1 down one step, seed 34 0-to-1 up one step |

Between whole cells and load cells with the same step, the cell under test, the column, the
driver and the straps draw the same mismatch, because they come first in both decks. So the
six moves are the loads' own effect. All are in the 1-to-0 transition and all go down, which
matches the validation: that transition's write pulls BL down, and the load cells slow that
pull-down by 1.8 to 2.2%, so a cell that sits at a step boundary fails one step earlier. The
0-to-1 write pulls BLB, which the loads speed up by 1%, and no 0-to-1 figure moved. We have
not found why the BL side differs from the BLB side, since the two load capacitances are
equal. Between the old bench and the new one the driver also draws other mismatch (it moved
ahead of the loads) and the step is shorter, so those moves mix three causes.

## Cost

| run | CPU (s) |
|---|---|
| ngspice alone on the signoff deck, no mismatch, 54 steps, before | 28.0 |
| the same, after | 8.6 |
| `signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 0`, before (core 3, other runs going) | 31.3 |
| the same, after, three runs | 10.6, 10.9, 11.3 |
| `signoff sim` as above on an idle machine (core 5, load average 0.07), before, in a clone of a971bda | 29.9 |
| the same, after, three runs | 10.7, 10.9, 11.1 |
| 40 samples after, `-j 1`, 2147 steps, with other runs on the machine | 409 |

A step of the trimmed bench takes about 108 time points against 147 before. The same deck
with every load instance deleted took 8.9 CPU-s against 8.8 with the load cells, so the
capacitors cost nothing measurable (without them the 1-to-0 search ends one step later, so
the loads do matter to the figure). The rest of `signoff sim` is its extraction of the four
cells, about 2.4 s.

## Files

| file | what it is |
|---|---|
| `decks.py` | writes `wlvm_whole.sp` (the bench with whole cells) and the two timing decks |
| `trim.toml` | study config that includes `signoff/sram16x16.toml` and adds those three benches |
| `compare.py` | seeds that moved between two per-seed tables, and each table's worst, mean and sigma |
| `trim.csv`, `whole.csv` | per-seed tables of the two 40-sample runs, written by `collect.py` |

## Not run

- Any corner other than sf, and the load cells' capacitance at other corners (the
  generator measures it at sf only).
- The pull-up fault with the trimmed bench outside the CI run.
- An "rc" extraction of the word line or the bit lines.
