# 2026-12-24-column-slice

The column-slice bench (`benches/slice.sp`) on the extracted `sram_column`, 16 extracted
bitcells and two dummy cells, at 1.08 V and 27 C, sizes as in `heavel/cells/sizes.py` at the
commit that adds this file. The word lines follow WLEN by 100 ps with 50 ps edges. WLEN is high
for 1.6 ns of a 2.5 ns cycle, and PRE_B is low for the first 0.5 ns.

```
.venv/bin/python -m heavel.cells.build build
signoff sim signoff/sram16x16.toml slice --at vdd=1.08 -j 5 --out build/slice-final
```

| corner | wrong bits | read (ps, row) | write (ps, row) | written bit line below 10% of VDD (ps after WL, row) |
|---|---|---|---|---|
| tt | 0 | 812.1 (12) | 139.1 (12) | 146.5 (5) |
| ss | 0 | 1065.1 (12) | 189.8 (12) | 183.4 (5) |
| ff | 0 | 639.0 (5) | 99.8 (12) | 118.0 (15) |
| sf | 0 | 818.9 (15) | 174.1 (12) | 168.7 (5) |
| fs | 0 | 810.8 (12) | 108.9 (12) | 127.0 (5) |

The five runs took 12 s of wall time and 42 s of CPU on five cores, one thread each.

## Write driver

The write stack is the data device, a device on WE and a device on WLEN, each 2 x 0.80 um.
It takes the written bit line to within 10% of VSS 183 ps after the word line rises at ss and
169 ps at sf, worst over the 16 rows, against a word-line pulse of 1.6 ns. The cell's nodes
cross 190 and 174 ps after WL. Under mismatch (run 2026-12-24-column-timing, 40 samples) the
worst write time is 218.5 ps at ss and 204.2 ps at sf.

## Read time against a hand estimate

`tests/test_slice.py` takes the read apart at ss on the extracted cells. Its figures:

| part | value |
|---|---|
| cell read current, BL and WL at VDD | 30.96 uA |
| read inverter's trip point | 0.590 V |
| BLB capacitance, from the charge of a BLB ramp | 20.04 fF (8.15 fF of it the cells' wiring) |
| bit-line term, C (VDD - V_trip) / I | 317 ps |
| buffer and latch, simulated on a BLB ramp of slope I / C | 448 ps |
| WLEN to WL | 100 ps |
| estimate | 865 ps |
| bench | 1065 ps (1.23 times the estimate) |

The test accepts 0.95 to 1.40, which fails a factor of 2 in any of the three parts. BLB sits
about 50 mV above VDD when the word line rises, pushed up by the PRE_B and WLEN edges, and the
cell current falls on the way to the trip point, so the bench is slower than the estimate.

A probe of the read of row 1 at ss put the steps, from WLEN rising, at: WL 100 ps, BLB at the
trip point 490 ps, R 765 ps, X 860 ps, QN 1000 ps, Q 1070 ps. So the bit line takes 390 ps and
the read inverter 275 ps, because it waits for BLB to fall well below its trip point. A BLB ramp
into the inverter alone (scratch runs at ss) showed that doubling its PMOS, a weaker NMOS or no
NMOS at all moves that by under 30 ps, and quartering its load by about 50 ps. Both parts follow
from the slow bit line.

## CI cost

A clean clone's `.ci/run` (246 pytest cases at the time, then the whole sign-off) took 101 s of
wall time and 4.0 CPU minutes on 8 cores, and 175 s and 4.2 CPU minutes under
`taskset -c 0,1`. The run of the last landing took 64 s on 2 cores and 1.7 CPU minutes. Of the
increase, the slice bench at five corners is 0.7 CPU minutes, the new tests 0.6 (the three
ngspice runs of the hand estimate among them), `make extracted` 0.08, and the column's
drc, lvs, pex and lef 0.05. The rest was not split out.

## Not run

Mismatch at tt, ff and fs. Other supplies and temperatures. The row driver, whose place the
ideal word-line sources take.
