# 2026-12-24-macro-first-access

This run is the first simulation of the extracted `sram16x16` through its own pins. We write a
word into one row and its complement into another through the address pins, read both back and
check every cell of the array after each cycle. The same cycles give the CPU time of a macro
cycle with ngspice's default solver and with KLU. Every figure here comes from run
2026-12-24-macro-first-access.

The netlist is `build/extracted/sram16x16.spice` as it stood at 15:11 UTC (Magic, C only,
sha256 `1c7df43c04087baa...`). HEAD was 6c91b9a when the runs were made. The models are the
kit's `cornerMOSlv.lib` sections at 27 C, and the simulator is ngspice-45, built with KLU.

| file | what it is |
|---|---|
| `access.sp` | the deck: the macro with VDD_WL on VDD, the supplies, PRE_B and WLEN |
| `run.py` | writes the address, data, initial states and saved vectors (`plan.sp`), runs ngspice under `/usr/bin/time` and checks the waveforms |
| `tests/test_macro_first_access.py`, `tests/cases/macro_first_access/` | tests of the script, without a simulator |

## The bench

`run.py` finds each cell's storage nets in the netlist from the two access devices between
`wl<row>` and `bl<bit>` or `blb<bit>`, and it fails unless it finds exactly one pair for each
of the 256 cells. Row r is `xcore_xr<r+2>` of the core, bits 0 to 7 are its columns 2 to 9 and
bits 8 to 15 its columns 11 to 18. The script stops with a message when the netlist is missing.

Every cycle is 3 ns long and has the same edges, all 50 ps long and given at their 50% points:

| event | time in the cycle |
|---|---|
| PRE_B falls, precharge starts | 0 ns |
| A, WE and D start to change | 0.2 ns |
| PRE_B rises | 0.6 ns |
| WLEN rises | 0.75 ns |
| WLEN falls | 2.35 ns |

This gives a 600 ps precharge, 150 ps from PRE_B rising to WLEN rising, a 1.6 ns word-line
pulse and 650 ps from WLEN falling to the next precharge. A, WE and D are held for 850 ps after
WLEN falls. A read keeps the last write's data on D.

| cycle | access | A | data |
|---|---|---|---|
| 0 | write | 0 | W = 0xA5C3 |
| 1 | write | 15 | 0x5A3C |
| 2 | read | 0 | |
| 3 | read | 15 | |
| 4 | write | 5 | 0xA5C3 |
| 5 | write | 10 | 0x5A3C |
| 6 | read | 5 | |
| 7 | read | 10 | |

Addresses 0, 15, 5 and 10 use every predecoder output and every driver group once. Each written
row starts in the complement of its first write, so every write flips all 16 cells, and each
read follows a write of the opposite word, so every Q bit changes in every read. The other rows
start at 0x5555 (even rows) and 0xAAAA (odd rows). The starting states are set by `.ic` on
both storage nodes of each cell, because the operating point would otherwise leave the cells
at their metastable point. The output latches start with Q = 0. The dummy cells have no named
nets and are not set, and the operating point leaves their storage nodes near 0.57 V (tt) and
0.51 V (ss).

The transient is `tran 5p <stop> 0 50p`, the step limit of the slice bench, with the default
options. The KLU cases add `.option klu`. The control file sets `num_threads=1` before it
sources the deck. The tables are linearized onto the 5 ps grid.

These figures are read from the waveforms:

| figure | definition |
|---|---|
| Q after the cycle | Q at the last point before the next cycle starts. Each bit must also stay on one side of VDD/2 from WLEN falling to the next WLEN rising, or the cycle fails. |
| WLEN to WL | WLEN rising to the addressed word line rising, both at VDD/2. Every other word line must stay below VDD/2 in the cycle. |
| WLEN to last Q bit | WLEN rising to the last VDD/2 crossing of any Q bit before WLEN falls |
| wrong cells | cells whose q and qb disagree with the expected contents at the point where Q is taken, over all 256 cells |

## Read-back

```
taskset -c 6 .venv/bin/python runs/2026-12-24-macro-first-access/run.py /tmp/access/run2 tt
```

| cycle | access | A | expected Q | Q at tt, 1.2 V | Q at ss, 1.08 V | WLEN to WL, tt / ss (ps) | WLEN to last Q bit, tt / ss (ps) |
|---|---|---|---|---|---|---|---|
| 0 | write | 0 | 0xA5C3 | 0xA5C3 | 0xA5C3 | 169 / 266 | 296 / 492 |
| 1 | write | 15 | 0x5A3C | 0x5A3C | 0x5A3C | 183 / 287 | 294 / 483 |
| 2 | read | 0 | 0xA5C3 | 0xA5C3 | 0xA5C3 | 155 / 242 | 701 / 1222 |
| 3 | read | 15 | 0x5A3C | 0x5A3C | 0x5A3C | 171 / 271 | 762 / 1325 |
| 4 | write | 5 | 0xA5C3 | not run | 0xA5C3 | - / 291 | - / 486 |
| 5 | write | 10 | 0x5A3C | not run | 0x5A3C | - / 340 | - / 482 |
| 6 | read | 5 | 0xA5C3 | not run | 0xA5C3 | - / 300 | - / 1278 |
| 7 | read | 10 | 0x5A3C | not run | 0x5A3C | - / 319 | - / 1375 |

Both read-backs match at tt and all four match at ss. No cell holds a wrong bit at the end of any
cycle, and no unselected word line rises above 27 mV (tt) or 20 mV (ss). The ss columns are those
of the `ss` case below. The other four ss cases give the same Q words, and their WL and Q times
agree with it to within 1e-5 ps.

The slowest bit of a read is always one that reads 1. A bit that reads 0 follows the precharged
BLB as soon as the latch opens, within 177 ps at tt and 289 ps at ss, while a 1 waits until the cell has pulled
BLB below the read inverter's trip point. At ss and 1.08 V the slowest read (A = 10, Q9) ends
1375 ps after WLEN rises, 225 ps before WLEN falls. The real word lines rise 242 to 340 ps after
WLEN at ss, where the column slice used ideal word lines 100 ps after WLEN. Its reads under
mismatch were up to 125 ps slower than its nominal read at ss (run 2026-12-24-column-timing). If
the macro spreads as much, its slowest read would end about 100 ps before WLEN falls. That has
not been simulated.

## CPU time

```
taskset -c 6 .venv/bin/python runs/2026-12-24-macro-first-access/run.py /tmp/access/run2 ss &
taskset -c 7 .venv/bin/python runs/2026-12-24-macro-first-access/run.py /tmp/access/run2 ss-klu &
wait
taskset -c 6 .venv/bin/python runs/2026-12-24-macro-first-access/run.py /tmp/access/run2 ss4 &
taskset -c 7 .venv/bin/python runs/2026-12-24-macro-first-access/run.py /tmp/access/run2 ss4-klu &
wait
```

CPU is the user and system time of the ngspice process from `/usr/bin/time`, one thread. The
analysis and transient times are ngspice's own (`rusage`), and the difference between them is
the operating point.

| case | corner, VDD | solver | cycles | CPU (s) | CPU per cycle (s) | analysis (s) | transient (s) | transient per cycle (s) | accepted / rejected points | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.2 V | Sparse | 4 | 161.3 | 40.3 | 154.8 | 54.4 | 13.6 | 386 / 18 | 161.4 |
| ss4 | ss, 1.08 V | Sparse | 4 | 141.2 | 35.3 | 134.5 | 54.7 | 13.7 | 396 / 21 | 141.2 |
| ss4-klu | ss, 1.08 V | KLU | 4 | 57.5 | 14.4 | 51.3 | 31.5 | 7.9 | 396 / 21 | 57.6 |
| ss | ss, 1.08 V | Sparse | 8 | 188.7 | 23.6 | 182.8 | 105.6 | 13.2 | 796 / 45 | 188.9 |
| ss-klu | ss, 1.08 V | KLU | 8 | 84.9 | 10.6 | 78.9 | 58.8 | 7.3 | 796 / 45 | 85.1 |

Sparse 1.3 is ngspice's default solver, as its log states. Each cycle beyond the fourth costs
11.9 CPU s with Sparse and 6.9 CPU s with KLU (8-cycle run minus 4-cycle run, divided by 4). The
operating point is a large fixed cost: 77 to 80 s with Sparse at ss (100 s at tt) and 20 s with
KLU. Every run needed ngspice's dynamic gmin stepping to find it. Both solvers take the same
points and give the same waveforms, so KLU halves the CPU time of this deck with no change in a
figure. The kit's `.spiceinit` warns that KLU does not yet work for every simulation, so it
should be compared against Sparse on any new deck.

Each pair of cases ran at the same time on cores 6 and 7 while other jobs used the remaining
cores. An earlier tt run of the same deck in this session took 148.0 CPU s against 161.3 s
here, so single times can move by about 10%.

## Not run

- The ff, sf and fs corners, other temperatures, mismatch and KLU at tt.
- Addresses other than 0, 5, 10 and 15, and the 64-cycle pattern of the specification.
- VDD_WL below VDD, and any sweep of the cycle's times on the macro.
- An operating point without `.ic`, so the share of the gmin stepping due to the starting states is not known.
- Wire resistance. The netlist is C only, so no word line or bit line is slower at its far end.

The script's tests are in tests/test_macro_first_access.py and run with the project's pytest.
