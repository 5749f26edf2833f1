# 2026-12-24-macro-ci

The CI cost of the row decoder and the macro. The figures of this change come from this run;
those of earlier runs are named where they are quoted.

## Whole run on 2 cores

A clean clone of commit 6c91b9a ran `.ci/run` under `taskset -c 0,1`, with the sampler of run
2026-12-24-ci-phases on core 3 (`sample.py`, then `phases.py ... --config
signoff/sram16x16.toml`, whose output is `ci-phases-6c91b9a.txt`). It passed, ending SIGNOFF OPEN
with the open items pattern, bitcell_area ('tool:') and pullup_doubled. `/usr/bin/time` gave
744 s of wall time and 1443 CPU-s (24.1 CPU minutes), and the sampler 1.84 cores busy.

In that run's sign-off (report.json), sram16x16 and sram_decoder passed drc with no violation.
lvs matched 2678 devices and 42 ports of the macro and 232 devices and 24 ports of the decoder.
pex gave 1696 fF of wiring in the macro and 232.9 fF in the decoder, and the macro passed lef.

| item of this change | CPU (s) |
|---|---|
| drc, lvs, pex and lef of the decoder and the macro, from `signoff run --only drawn -j 2` with and without the two cells, twice each | 21 and 23 |
| decoder bench, 5 corners | 31.4 |
| fault vddwl_short: rebuild and lvs in a patched copy | 17.3 |
| new and changed test files on one core at commit 4347acb (decoder, macro, wells, macro wells, decoder bench, route, and the first-access script's tests, which came in with that commit) | 27.1 |
| `make`: the decoder and the macro in the build (6.1 s against about 3 s) | about 3 |

So the change adds about 100 CPU-s, or 1.7 CPU minutes. The whole run cost 5.8 CPU minutes more
than the 18.3 of commit d72e6e2 (run 2026-12-24-array-core), and most of the rest is the wlvm
row and the pull-up fault: 587 and 408 CPU-s here against 396 to 494 and 312 to 394 before. One
wlvm row of 40 samples at sf run alone by `signoff sim` on one core after this run took 486
CPU-s, 12.1 CPU-s a sample, against 10.6 to 11.8 before. The row driver's VDD_WL line is the only
change to the wlvm bench's cells, and its worst figure stayed 200 mV.

The decoder bench's five runs took 5.9 to 7.0 CPU-s of user time each in `signoff sim` (run
2026-12-24-decoder-bench).
