CI budget
=========

CI must finish within 60 minutes on a machine with 2 cores. Runs here differ by up to 30% in
speed, so the CPU that CI may use is the 60 minutes times the cores that a 2-core run keeps
busy, less that 30%. At 1.4 busy cores that was 65 CPU minutes. The 2-core run of run
2026-12-24-ci-phases keeps 1.89 cores busy, which allows about 85 CPU minutes. Each item below
is entered by the issue that adds it, with its measured CPU time and the run that measured
it. Every ngspice run started by signoff uses one thread (run 2026-12-23-ci-budget).

The whole run
-------------

The figures are from the clean-clone ``.ci/run`` of commit 7e00ec9 under ``taskset -c 0,1``,
timed phase by phase by a sampler (run 2026-12-24-ci-phases). The CPU of each item is that of
its own processes. The sampler misses processes that lived less than half a second, so the
items add up to about 91% of the whole.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 34

   * - Item
     - Runs
     - CPU (min)
     - Notes
   * - venv set-up, cell build, extraction for the tests
     -
     - 0.23
     - one core only, 16.6 s of wall time
   * - pytest, 473 cases on two workers
     -
     - 0.81
     - the slice tests hold one core for their last 21 s
   * - drc of every cell
     -
     - 0.18
     -
   * - lvs, pex, lef, rebuilt, lock
     -
     - 0.02
     -
   * - array core sram_array16x16: build, drc, lvs and pex, and its tests (tiler, core, guard
       rings, net capacitance)
     -
     - 0.30
     - entered by the array-core issue, measured apart from the whole run (below)
   * - hold and read at 5 corners, leakage at tt, read SNM mismatch row (40 samples at 5 corners)
     - 211
     - 0.34
     -
   * - slice, 5 corners at 1.08 V
     - 5
     - 0.53
     -
   * - wlvm row, 40 samples at sf, both transitions (2147 steps)
     - 40
     - 6.6
     - about 10 CPU-s a sample (run 2026-12-24-wlvm-trim)
   * - fault pullup_doubled: rebuild, extraction and the wlvm row again (1736 steps, not caught)
     - 40
     - 5.2
     -
   * - fault min_update_reversed: the search's unit tests on a patched copy, and the clean run
     -
     - 0.02
     -
   * - fault word_lines_grounded: rebuild of the cells and lvs on a patched copy
     -
     - 0.1
     - entered by the array-core issue (run 2026-12-24-array-core)
   * - decoder sram_decoder and macro sram16x16: build, drc, lvs, pex and lef
     -
     - 0.42
     - entered by the macro issue, drc measured apart from the whole run (run 2026-12-24-macro-ci)
   * - decoder bench, 5 corners at 1.08 V
     - 5
     - 0.52
     - 5.9 to 7.0 CPU-s a run (run 2026-12-24-decoder-bench)
   * - fault vddwl_short: rebuild of the cells and lvs on a patched copy
     -
     - 0.29
     - entered by the macro issue (run 2026-12-24-macro-ci)
   * - the macro issue's tests (decoder, macro, n-well check and its run on the macro, decoder
       bench's post script, first-access script, track planner)
     -
     - 0.45
     - on one core (run 2026-12-24-macro-ci)
   * - whole ``.ci/run``
     -
     - 15.5
     - 492 s of wall time, 1.89 cores busy

The array core
--------------

The core's checks were timed by running ``signoff run --only drawn -j 2`` under
``taskset -c 0,1`` twice with the core and twice with a copy of the configuration that leaves
it out. The core adds about 10 CPU-s and 4 s of wall time (run 2026-12-24-array-core). Its
build in ``make`` takes about 2 s, and the new test files (tiler, core, guard rings, net
capacitance) take 5.5 CPU-s on one core, so the whole change adds about 18 CPU-s.

The clean-clone ``.ci/run`` of commit 77e11f6 under ``taskset -c 0,1`` took 620 s of wall
time and 19.8 CPU minutes, with 1.92 cores busy by the sampler. The earlier runs of this
table took 492 and 559 s. The difference is almost all in the wlvm row and the pull-up
fault, which this change does not touch and which took 494 and 394 CPU-s there against
about 396 and 312 CPU-s before. It is the run-to-run spread of this machine, not the core.
One wlvm sample at sf took 11.8 CPU-s in ``signoff sim`` right after, against 10.6 to
11.3 CPU-s before.

The fault word_lines_grounded made three fault entries, and signoff gives each the jobs
divided by the number of entries. With two jobs per core the pull-up fault then got one job
and ran for 401 s on one core (767 s in all). ``make test`` now runs ``signoff run`` with as
many jobs per core as there are fault entries. The run of commit d72e6e2 took 567 s of wall
time and 18.3 CPU minutes with 1.94 cores busy, and the pull-up fault kept both cores for its
199 s (run 2026-12-24-array-core).

The wlvm bench
--------------

One sample of the wlvm bench without mismatch cost 31.3 CPU-s in ``signoff sim`` before its
idle cells were cut to capacitor loads and its step shortened, and costs 10.6 to 11.3 CPU-s
now, of which ngspice takes 8.6 s (28.0 s before) and signoff's extraction of the four cells
the rest (run 2026-12-24-wlvm-trim). The cost follows the devices that are evaluated at each
time point, and 81 devices must stay whole (the cell under test, the column slice, the row
driver and the straps). A step takes about 108 time points, most of them at the source edges.

Where the second core goes
--------------------------

signoff gives each of its fault entries the cores divided by the number of entries. With one
job per core, the pull-up fault reran its 40 samples on one core while the other idled for
992 s of the 1795 s run before the wlvm trim (1.39 cores busy, run 2026-12-24-ci-phases). ``make test``
now runs ``signoff run`` with as many jobs per core as there are fault entries, and pytest
on two workers. What still holds one core alone is the venv set-up, the cell build and the
extraction (18 s in the run of commit d72e6e2), and short ends of the pytest run and the
slice bench.

The decoder and the macro
-------------------------

The decoder and the macro add about 100 CPU-s (run 2026-12-24-macro-ci): their drc, lvs, pex
and lef about 22, the decoder bench 31, the fault vddwl_short 17, the new tests 27 and the
build 3. The clean-clone ``.ci/run`` of commit 6c91b9a under ``taskset -c 0,1`` took 744 s of
wall time and 24.1 CPU minutes with 1.84 cores busy. Against the 18.3 CPU minutes of commit
d72e6e2, the wlvm row and the pull-up fault account for most of the difference (587 and
408 CPU-s against 396 to 494 and 312 to 394), and neither changed here beyond the row driver's
VDD_WL line. One wlvm row run alone afterwards took 12.1 CPU-s a sample, at the top of the
earlier spread.

The first extracted-macro run (run 2026-12-24-macro-first-access) costs 6.9 CPU-s a cycle at ss
with KLU and 11.9 with the default solver, after an operating point of 20 and 77 to 80 CPU-s.
The pattern row of 64 cycles would so take about 7.7 CPU minutes a corner with KLU.

The parts not built yet (pattern row and its narrowed-access fault, correlation, and the
macro's own layout checks) are each entered here with their measured time when they land.
