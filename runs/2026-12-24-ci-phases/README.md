# 2026-12-24-ci-phases

CI must end within 60 minutes on a machine with 2 cores. This run times each phase of
`bash .ci/run` on two cores of this 8-core machine and finds where the second core idles. Each
run was a fresh clone of main, started as CI starts it and pinned to cores 0 and 1:

```
git clone -q /work/main /work/ci-after && cd /work/ci-after
CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run
python3 runs/2026-12-24-ci-phases/sample.py PID LOG --cores 0,1      # on another core
python3 runs/2026-12-24-ci-phases/phases.py LOG --config signoff/sram16x16.toml
```

`sample.py` records every half second the busy ticks of cores 0 and 1 and every process of the
run with its CPU time, folder and command line. `phases.py` gives each process a phase from its
command line and folder (pip, cell build, extraction, pytest, and inside `signoff run` each
check, bench and fault), adds up the CPU that each phase's processes used between samples, and
lists the stretches in which only one core was busy. A process that it cannot place goes under
`other`, which is always printed. The sampled CPU misses the processes that lived between two
samples, about 4% of the total. The logs themselves (4 MB and 1.3 MB) are not committed.
`before.txt` and `after.txt` are the two tables, written by `phases.py`.

Other runs shared the machine on cores 2 to 7 during the first run and fewer during the
second. Runs here differ by up to 30% in speed.

## Results

| | before (commit a971bda) | after (commit 7e00ec9) |
|---|---|---|
| wall | 1795 s | 492 s |
| CPU, user and system (`/usr/bin/time`) | 2498 s (41.6 min) | 929 s (15.5 min) |
| busy cores, CPU over wall | 1.39 | 1.89 |
| time with only one core busy | 1078 s | 49 s |
| verdict | SIGNOFF OPEN (pattern, bitcell_area, pullup_doubled) | the same |

| phase | before: wall (s) | before: CPU (s) | after: wall (s) | after: CPU (s) | holds one core alone |
|---|---|---|---|---|---|
| venv set-up (pip) | 20.3 | 17.7 | 13.1 | 11.0 | yes, the whole phase |
| cell build | 4.1 | 3.8 | 2.0 | 1.7 | yes |
| extraction for the tests | 2.0 | 1.7 | 1.5 | 1.0 | mostly |
| pytest | 54.4 | 44.3 | 42.0 | 48.4 | before, all of it; after, its last 21 s (the slice tests) |
| signoff drc | 9.7 | 11.5 | 10.1 | 11.0 | no |
| signoff lvs, pex, lef, rebuilt, lock | about 2 | about 1 | about 1 | about 1 | no |
| hold, read, leakage, read SNM mismatch row | | 14.2 | | 20.6 | no |
| slice | 18.7 | 29.3 | 19.7 | 31.7 | its last 5 s |
| wlvm row, 40 samples | 656.1 | 1278.5 | 208.0 | 398.1 | no |
| fault pullup_doubled (rebuild, extraction, wlvm row) | 994.4 | 983.0 | 165.8 | 310.0 | before, 992 s of it |
| fault min_update_reversed, with its clean run | 1.5 | 1.1 | 1.0 | 0.9 | no |

The spec check ran 717 s before and 265 s after, and the faults check 994 s before and
167 s after (signoff's own figures).

## Where the second core went

Almost all of the idle core was the pull-up fault. signoff runs its fault entries side by side
and gives each nested run its share of the cores, the cores divided by the number of
entries. With `-j 2` and two entries each fault got one core. The min-update fault ends in
about a second, and the pull-up fault then reran its 40 wlvm samples one after another while
the other core idled for 992 s. `make test` now runs `signoff run -j` with twice the cores
that `nproc` reports, so the pull-up fault gets two, and the spec check's runs share the two
cores four at a time. The other single-core phases were pip, the cell build, extraction
and pytest, 78 s in all. pytest now runs on two workers with pytest-xdist, one test file to a
worker, and holds one core for 21 s at its end, where the slice tests run alone.

The wlvm bench itself was cut to a third of its CPU in the same change (run
2026-12-24-wlvm-trim), which is most of the drop in CPU.

## Not run

- A machine that has only 2 cores. Both runs are 2 cores of this one by `taskset`.
- More than two runs of the change. A second clean-clone run of commit 24467e1, which differs
  from 7e00ec9 in documents only, took 559 s and 17.5 CPU minutes at 1.88 busy cores, 13% more
  than the first, and ended with the same verdict.
