# 2026-12-24-array-core

The array core `sram_array16x16` as `make` builds it at commit 35879cf: 16 x 16 bitcells, strap
columns at both edges and after column 7, dummy rows and columns, and well-strap rows at the top
and the bottom (doc/array.rst, the tiling table).

## The kit's decks by hand

Before the core went into signoff, the kit's DRC ran on `build/gds/sram_array16x16.gds` with
main and extra rules and density off:

```
taskset -c 0-3 .venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/gds/sram_array16x16.gds --topcell=sram_array16x16 --no_density --mp=4 \
    --run_dir=build/drc-array/run1
```

The merged report held no item, LU.a and LU.b included. The run took 34 s of wall time and
113 CPU-s (KLayout 0.30.8 as run_drc.py found it).

## Sign-off

`signoff run signoff/sram16x16.toml --only drawn -j 6` on cores 0 to 5:

| item | sram_array16x16 |
|---|---|
| drc | no violation |
| lvs | 1998 devices and 50 ports match, ports in the configuration's order |
| pex | 894.3 fF of wiring, no resistors (parasitics "c") |
| area | 2073.7 um2 (72.18 x 28.73 um) |

`make test JOBS=8` on cores 0 to 3 then passed every test (526) and ended SIGNOFF OPEN with the
same open items as before this change (pattern, bitcell_area, the pull-up fault). The strap's
new Metal2 lines and vias left the bench figures where they were: hold SNM 457.9 mV at ff, read
SNM 197.5 mV at fs, and wlvm_sf 200 mV at sample 24, with 40 values from 200 to 290 mV.

## CPU of the core's checks

`signoff run CONFIG --only drawn -j 2` under `taskset -c 0,1`, twice with the configuration as
committed and twice with a copy that leaves the core out (`build/noarray.toml`, not committed):

| configuration | wall (s) | CPU (s) |
|---|---|---|
| without the core | 9.7, 8.8 | 14.5, 13.6 |
| with the core | 14.4, 11.9 | 25.8, 21.4 |

So the core's drc, lvs and pex add about 10 CPU-s (0.16 CPU min) and 4 s of wall time on two
cores. Building its GDS and schematic in `make` takes about 2 s on one core.

## Net capacitance

The wiring capacitance of the word lines and bit lines in the extraction, and the comparison
with the sum of the single cells, are in netcap.md of this run.

## The 2-core CI runs

Each clean-clone `.ci/run` below ran under `taskset -c 0,1` with the sampler of run
2026-12-24-ci-phases on core 3, and each passed (580 tests, SIGNOFF OPEN with the open items of
signoff/pending). The ci-phases files are the phase tables that `phases.py` wrote from the
sampler's logs. Wall and CPU are from `/usr/bin/time`.

| commit | what it adds | wall (s) | CPU (min) | busy cores |
|---|---|---|---|---|
| 77e11f6 | the core, its checks and tests | 620 | 19.8 | 1.92 |
| 985e59b | the fault word_lines_grounded | 767 | 18.5 | 1.45 |
| d72e6e2 | `make test` with 3 jobs a core | 567 | 18.3 | 1.94 |

With a third fault entry, signoff gave each fault run 4 // 3 = 1 job, so the pull-up fault
reran its 40 samples on one core for 401 s while the other idled. The new fault itself took
5 to 6 CPU-s. `make test` now starts `signoff run` with as many jobs per core as there are fault
entries, and the pull-up fault got both cores again (199 s).

`signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 2 -j 2` on cores 4 and 5 took
23.6 CPU-s after the first of these runs, 11.8 CPU-s a sample.

## Not run

No simulation uses the extracted core yet, no ptap ring is placed around it, and the core has no
LEF. The abutment of the core's bottom edge with the column slices is left to the macro.
