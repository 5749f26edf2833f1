# 2026-12-24-wlvm

The wlvm bench writes the cell under test through the row driver with the load of a full macro
row on WL0 (15 more bitcells, the two dummy columns and three straps) and a 0.5 ns write pulse,
the planning write time, since the rated pulse is not set yet. This run repeats the bench's 40
samples at sf with one cell on WL0 and a 5 ns pulse, and compares the two per seed. It is the
first simulation of the open case "WLVM bench pulse and load" of the document Design review
(section "Open cases from the second review"). Every figure is at sf, 1.2 V and 27 C, on the
extracted cells ("c" parasitics) of the working tree of commit b6efb67, with the row driver and
the wlvm bench not yet committed.

| file | what it is |
|---|---|
| `one_cell.sp` | the wlvm bench with row 0 reduced to the cell under test and a 5 fF capacitor on WL0, and a 5 ns write |
| `planning.toml` | study config: includes `signoff/sram16x16.toml`, adds the `wlvm_one_cell` bench and its stretch row over 40 samples at sf |
| `summary.py` | per-bench and per-seed figures from the two runs' signoff folders |

## The two decks

`one_cell.sp` keeps everything else of the bench: the cell under test as the first instance,
the column with its 15 idle rows and two dummy rows, the extracted row driver on VDD_WL, the
search and its read-back cycle. The search loop gives the transient length and the read-back
time as plain numbers, so both were moved 4.5 ns later with the longer pulse.

| deck | on WL0 besides the cell under test | write pulse | transient | read-back of Q |
|---|---|---|---|---|
| wlvm bench | 17 bitcells with their bit lines at VDD, 3 straps | 0.5 ns | 3.75 ns | 3.7 ns |
| `one_cell.sp` | 5 fF to VSS | 5 ns | 8.25 ns | 8.2 ns |

## Runs

```
signoff validate runs/2026-12-24-wlvm/planning.toml
/usr/bin/time -f '%e s wall %U+%S cpu' signoff sim runs/2026-12-24-wlvm/planning.toml wlvm_one_cell \
    --corner sf --samples 40 -j 2 --out build/helper-study/one_cell
.venv/bin/python runs/2026-12-24-wlvm/summary.py build/signoff/sram16x16/spec build/helper-study/one_cell/spec
```

The full-row figures are the `wlvm_sf` row of the main config's sign-off run
(`signoff run signoff/sram16x16.toml`, signoff 1.6c). That run met the row at 200 mV and failed
on other items. Both runs use the kit's `mos_sf_mismatch` section, and sample N runs with
`.option seed=N`, seeds 1 to 40. The simulator is ngspice-45 (from `ngspice -v`, because the run
logs do not name the version), one thread per run.

| run | samples | CPU |
|---|---|---|
| one cell, 5 ns | 40 | 2043 s user and 7 s system (34 min), 1045 s wall on two jobs |
| full row, 0.5 ns | 40 | not timed alone. The samples' wall times add up to 2840 s, on a machine with more runs than cores, so that is an upper bound |

A one-cell sample takes 38 to 73 s for its 47 to 65 steps.

## Results

Sigma is the sample standard deviation (n - 1), as signoff prints it.

| bench | worst wlvm_mv | seed of worst | wlvm_mv mean | wlvm_mv sigma | wlvm_0to1_mv mean | wlvm_0to1_mv sigma | wlvm_1to0_mv mean | wlvm_1to0_mv sigma |
|---|---|---|---|---|---|---|---|---|
| full row, 0.5 ns | **200** | 24 | 241.2 | 20.2 | 252.2 | 22.5 | 246.5 | 20.6 |
| one cell, 5 ns | **210** | 24 | 253.8 | 20.3 | 262.2 | 22.5 | 260.5 | 21.6 |

The least single transitions are 200 mV (0 to 1) and 210 mV (1 to 0) with the full row, and
210 and 220 mV with one cell.

| full minus one cell, per seed | mean (mV) | least (mV) | greatest (mV) |
|---|---|---|---|
| wlvm_mv | -12.5 | -20 (11 of the 40 seeds) | 0 (seed 16) |
| wlvm_0to1_mv | -10.0 | -20 (seeds 10, 18) | 0 (seeds 8, 16) |
| wlvm_1to0_mv | -14.0 | -20 (16 seeds) | -10 (the other 24 seeds) |

`summary.py` prints every seed of each least and greatest.

Without mismatch the four combinations give the following wlvm_mv, each from one `signoff sim`
run with `--samples 0`. The two crossed decks were scratch copies of the two decks above with the
pulse, the transient length and the read-back time swapped.

| WL0 load | 0.5 ns write | 5 ns write |
|---|---|---|
| full row | 250 | 260 |
| one cell | 260 | 260 |

## What the load and the pulse do

The full row's load and the short pulse together cost up to two 10 mV steps, 12.5 mV on average,
and gain nothing on any seed. The worst sample is the same seed in both decks and moves from 210
to 200 mV, which still leaves 100 mV over the row's limit. Without mismatch either change alone
recovers the one step, so neither dominates. The case's concern, a cell that flips slowly near
its limit and fails a short pulse by much more than a step, does not appear at sf and 1.2 V.
Note that the full-row bench still uses the planning pulse of 0.5 ns, while the case asks for
the rated pulse, which is set from the read at ss and will be longer. From the runs without
mismatch we expect the bench to gain at most one step from it.

The 5 ns pulse does not bring the bench near the DC write margin of 313.6 mV that the wlvm
bench's test measured at sf without mismatch (run 2026-12-24-wlvm-bench), so the remaining gap
is not the time the cell takes to flip. In a scratch transient of `one_cell.sp` without
mismatch, the bit line on the side that stays high floats after the precharge, and the cell's
low node discharges it through the access device. At a drop of 260 mV, where the write still
succeeds, it falls from 1.2 to 0.82 V before the cell flips. At 270 mV the cell stalls and the
bit line reaches 0 V about 2 ns after the word line rises, so the write is lost. While the cell
resists, the bit line being written sits near 40 mV instead of 0 V behind the column's write
path. The DC test holds these lines at VDD and 0 V, so the bench is expected to lie below it. We
have not measured how much of the gap each of these takes.

The planning run of 2026-12-23 (one schematic cell, a 1 ns pulse, 5 fF on the word line, the
written state read from the cell's nodes) gave a worst of 230 mV over its 40 samples and 270 mV
without mismatch. Our one-cell deck gives 210 and 260 mV. In the wlvm bench, extraction cost 10
mV without mismatch (run 2026-12-24-wlvm-bench). The planning run set its seeds with `setseed`,
so its 40 samples are other draws than these 40, and its worst seeds (6, 8, 12, 33, 34) say
nothing about seed 24 here. The bit-line conditions above may account for part of the rest,
since the planning deck had its own precharge and write devices, but that was not checked.

## Mismatch draws

Draws follow netlist order. Everything up to the removed part of row 0 is the same in both
decks, so the cell under test, the column and the idle rows draw the same values at a given
seed. The row driver comes after row 0, so it draws other values. We loaded each deck's own
`run.sp` from the two runs, without its search, ran an operating point and printed delvto:

| device | seed | full row (V) | one cell (V) |
|---|---|---|---|
| xcut, access device on BL | 24 | 0.039072 | 0.039072 |
| xcut, access device on BL | 5 | -0.034124 | -0.034124 |
| xcol, write device on BL | 24 | -0.007799 | -0.007799 |
| xdrv, one of the WL0 final pull-ups | 24 | -0.009671 | 0.017362 |
| xdrv, one of the WL0 final pull-downs | 24 | 0.017153 | -0.016579 |

All six devices of the cell under test, one device of row 15 and one of the dummy row xdummy1
agree at both seeds as well. So the per-seed difference compares the same cell under test and
the same column, with a different driver.

## Not run

- The crossed decks (full row at 5 ns, one cell at 0.5 ns) over the mismatch samples.
- The rated pulse, which is not set yet, and any corner other than sf or supply other than 1.2 V.
- An "rc" extraction of the word line.
- Three jobs. The study ran with two, the most ngspice runs allowed at a time.

## Later change to the deck

Since run 2026-12-24-wlvm-trim the post script `benches/wlvm.py` also reads the cell's own node
at the sample time and fails when Q disagrees with it. `one_cell.sp` now writes that column
too. Its search and timing are unchanged, and the figures above were made before the change;
the deck has not been run again since.
