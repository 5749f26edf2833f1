# 2026-12-23-ci-budget

## Threads of a deck run by signoff

signoff writes its own ngspice start-up file (`build/signoff/<run>/spice/.spiceinit`),
whose first line is `set num_threads=1`, and runs each deck from it. `threads.py` runs one
signoff deck five times under that start-up file and once more with the `num_threads` line
removed, and polls the thread count of the ngspice process every 0.5 ms. The deck was the
read bench at fs, mismatch sample 14, from `signoff sim signoff/sram16x16.toml read --corner fs`
in a clean clone of commit 4720d69.

    python3 runs/2026-12-23-ci-budget/threads.py build/signoff/sram16x16.sim.read/spice \
        build/signoff/sram16x16.sim.read/spec/read/fs_sample_14

| start-up file | most threads seen | wall per run (s) | CPU per run (s) |
|---|---|---|---|
| signoff's, with num_threads=1 | 1 | 0.178 to 0.180 | 0.177 to 0.221 |
| the same without that line | 2 | 0.168 to 0.209 | 0.205 to 0.253 |

So a deck run by signoff uses one core, and the budget counts its CPU time as its wall time.
The deck is small (a DC sweep of six devices), so the second thread buys nothing here.

## Time of each CI part

Measured on this 8-core machine in the same clone, each part alone with `/usr/bin/time`
(`signoff run signoff/sram16x16.toml --only GROUP`, `signoff sim ... BENCH` for one bench).

| part | wall (s) | CPU (s) |
|---|---|---|
| cell build (`python -m heavel.cells.build`) | 0.7 | 1.4 |
| pytest, 155 cases | 8.0 | 20.3 |
| drc | 5.0 | 10.8 |
| lvs, pex, lef, rebuilt | 2.6 | 5.9 |
| spec, all rows | 10.0 | 59.4 |
| of which hold, 5 corners | 1.1 | 2.8 |
| of which read, 5 corners without mismatch | 1.2 | 2.9 |
| of which leakage, tt | 1.0 | 1.7 |
| of which read SNM mismatch row, 200 runs | | about 52 (spec less the three above) |

The whole `.ci/run` of commit 4720d69 in a clean clone, with an empty HOME, took 39 s of
wall time and 128 s of CPU time (2.1 CPU minutes), including the virtual environment's set-up.

After the tests were given one shared ngspice runner, the whole `.ci/run` of commit 1ee9aa1 in a
clean clone with an empty HOME took 34 s of wall time and 103 s of CPU time (1.7 CPU
minutes) on 8 cores. Under `taskset -c 0,1` (2 cores) the same run took 64 s of wall time,
40 s of it in the spec item.
