# 2026-12-24-wlvm-bench

The wlvm bench (`benches/wlvm.sp`, post `benches/wlvm.py`) runs the documented WLVM search on
one cell of a column slice. The cell under test sits on row 0 of a column with 15 idle rows and
the two dummy rows, and its word line comes from the row driver `sram_wldriver`, whose final
stage is on VDD_WL. WL0 also carries the rest of a macro row: 15 more cells and the two dummy
columns, carried as their access devices and word-line capacitance (`wl_load_cell`, run
2026-12-24-wlvm-load), and three straps. Every figure here is at sf, 1.2 V and 27 C, on the
extracted cells.

## One step of the search

A step is one transient of two cycles, started from an operating point that holds the cell
under test at its starting state (`.ic`), so every write starts from the restored state.

| time | access | WLEN high | VDD_WL |
|---|---|---|---|
| 0 to 1.5 ns | write the complement | `write_pulse`, 0.5 ns, from 0.6 ns | VDD - j x 10 mV from 0.2 to 1.4 ns |
| 1.5 to 3.75 ns | read back | 1.3 ns, from 2.1 ns | VDD |

The step records v(xcut.q) at 0.5 ns, before the write, and Q at 3.7 ns. VDD_WL is VDD less a
DC drop times a window, and each step alters only the drop. Transition 0 starts at 0 and
writes 1, then transition 1 does the reverse. A transition stops at its first step whose Q is
on the wrong side of VDD/2, or after j = VDD / 10 mV.

Q follows the cell's q node. In transition 0, D is high during the write, and every step that
wrote reads back Q = 1.2 V. The first failing step reads back Q = 0.

The deck was first written with three 2.5 ns cycles per step (a restore write, the write and
the read, each with alterparam and reset) and cost 107 CPU-s a sample without mismatch. The
two-cycle step with `alter` of a DC source costs 53 CPU-s and gave the same step table, and
carrying the far cells brought it to 46 to 50 CPU-s (run 2026-12-24-wlvm-load).

## Runs

```
signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 0 --out build/me-nominal
signoff run signoff/sram16x16.toml -v
.venv/bin/python runs/2026-12-24-wlvm-bench/collect.py build/signoff/sram16x16/spec > runs/2026-12-24-wlvm-bench/row.csv
```

Without mismatch the bench gives 250 mV in both transitions (27 steps each, wlvm_doc_mv
260 mV). That step table is `tests/cases/wlvm_bench/sf_steps.txt`, and the run cost 55 CPU-s
with the signoff run going on beside it.

The signoff run judged the row wlvm_sf over its 40 fixed-seed samples (seeds 1 to 40, kit
section `mos_sf_mismatch`). `row.csv`, written by `collect.py`, holds each sample's figures and
step counts.

| figure | worst (seed) | mean | sigma |
|---|---|---|---|
| wlvm_0to1_mv | 200 (24) | 251.5 | 21.8 |
| wlvm_1to0_mv | 210 (24, 37, 39, 40) | 246.0 | 20.7 |
| wlvm_mv | 200 (24) | 241.0 | 20.2 |
| wlvm_doc_mv | 210 (24) | 251.0 | 20.2 |

The row asks for at least 100 mV, so it is met with 100 mV to spare. The same 40 samples with
the far cells as whole bitcells (an earlier signoff run of the same day) gave the same worst,
200 mV at seed 24. Four seeds (11, 12, 27, 34) moved by one step in one transition, because
the driver comes after row 0 in the netlist and so draws other mismatch once the far cells have
fewer devices.

The 40 samples ran 2150 steps. With eight runs at a time their wall times add up to 2157 s.

## Time step

The deck limits the step to 50 ps, as the slice bench does. On the schematics we simulated
drops of 250 to 280 mV in both transitions with limits of 10, 20, 50, 100 and 200 ps. 10, 20
and 50 ps put the first failure at the same step. 100 and 200 ps move the 1-to-0 transition's
failure one step later, so 50 ps is the longest limit we can use.

## Word line

From the extracted run of the three-cycle deck, transition 0, in the write cycle (the
driver and its load are the same in the final deck):

| VDD_WL | WL0 rise, 10 to 90% of VDD_WL | WLEN to WL0, 50% points |
|---|---|---|
| 1.20 V | 110 ps | 153 ps |
| 0.95 V (the 250 mV WLVM) | 147 ps | 194 ps |

The slice bench assumes 100 ps from WLEN to the word line, but the real driver with a full row
takes 153 ps.

## DC write margin

`tests/test_wlvm_bench.py` sweeps the word line of one extracted bitcell at sf, with no
mismatch, from 0 to VDD in 1 mV steps. The bit line on the side being written is held at VSS
and the other at VDD. The DC margin is 313.6 mV for 0 to 1 and 313.7 mV for 1 to 0, against
250 mV from the bench.

To find where the 64 mV gap comes from, we repeated the search of the three-cycle deck on the
extracted cells with the schematic driver at other write pulses, by bisection on the step (a
scratch script, not kept):

| write pulse | 0.3 ns | 0.4 ns | 0.5 ns | 0.7 ns | 1.0 ns | 1.6 ns |
|---|---|---|---|---|---|---|
| wlvm_mv, both transitions | 210 | 240 | 250 | 260 | 260 | 260 |

Holding the non-written bit line at 1.0 or 0.9 V in the DC sweep, close to where it floats
during the write, lowers the DC margin by only 2 to 3 mV. Pulses from 0.7 ns up give 260 mV,
and run 2026-12-24-wlvm found the same with a 5 ns pulse. So the pulse length does not explain
the rest of the gap, a static sag of that bit line explains only a few mV of it, and we have not
split it further. The test allows the
bench up to 90 mV below the DC margin, which is the 64 mV measured, one 10 mV search step, and
one more step for the 10 mV by which extraction moved the bench's figure.

One sample of the search costs about 50 CPU-s, so the test compares with the recorded step
table (`tests/cases/wlvm_bench/sf_steps.txt`). It also simulates the step before and the step
at each first failure on the current cells, and both transitions at VDD_WL = 0, which fails
when the recorded figures no longer hold. The whole file takes about 15 CPU-s.

## Mismatch draws of the cell under test

The cell under test is the deck's first instance. At seed 5 of `mos_sf_mismatch`, the delvto
of each of its six devices is the same as in a deck that holds that cell alone, and differs
from the draws of row 1's cell. Placed after the column instead, the same cell draws other
values. The test file checks the first two of these.

## Not run

- Any corner other than sf, and the rated write pulse, which is not set yet.
- The correlation measurements on the same cell under test.
- An "rc" extraction of the word line or the bit lines.
- Cycles shorter than 1.5 ns for the write and 2.25 ns for the read.
