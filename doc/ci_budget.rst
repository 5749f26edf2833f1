CI budget
=========

CI must finish within 60 minutes on a machine with 2 cores, so the whole run must stay under
about 100 CPU minutes. Each item below is entered by the issue that adds it, with its
measured CPU time and the run that measured it. Every ngspice run started by signoff uses
one thread (run 2026-12-23-ci-budget), so a bench costs its wall time per run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Item
     - Runs
     - CPU (min)
     - Measured in
   * - venv set-up, cell build
     - 
     - 0.5
     - run 2026-12-23-ci-budget (the rest of the 2.1 CPU minutes of the whole run)
   * - pytest (163 cases, 15 ngspice runs among them)
     - 
     - 0.34
     - run 2026-12-23-ci-budget
   * - drc of bitcell and strap
     - 
     - 0.18
     - run 2026-12-23-ci-budget
   * - lvs, pex, lef, rebuilt
     - 
     - 0.10
     - run 2026-12-23-ci-budget
   * - hold, 5 corners
     - 5
     - 0.05
     - run 2026-12-23-ci-budget
   * - read, 5 corners
     - 5
     - 0.05
     - run 2026-12-23-ci-budget
   * - leakage, tt
     - 1
     - 0.03
     - run 2026-12-23-ci-budget
   * - read SNM mismatch row, 40 samples at 5 corners
     - 200
     - 0.9
     - run 2026-12-23-ci-budget
   * - pytest, added with the column slice (test_slice with 3 ngspice runs, test_column, test_templates)
     - 
     - 0.6
     - run 2026-12-24-column-slice (246 cases in 56 s in all)
   * - extraction for the tests (``make extracted``)
     - 
     - 0.08
     - run 2026-12-24-column-slice
   * - drc, lvs, pex, lef of the column slice
     - 
     - 0.05
     - run 2026-12-24-column-slice (0.32 for all three cells)
   * - slice, 5 corners at 1.08 V
     - 5
     - 0.7
     - run 2026-12-24-column-slice (42 CPU s)
   * - pytest, added with the row driver and the WLVM search (test_wldriver, test_wlvm,
       test_wlvm_bench with 3 ngspice runs, test_wl_load, test_wlvm_study)
     - 
     - 0.25
     - run 2026-12-24-wlvm-bench (159 cases in 15 CPU-s)
   * - extraction of strap and row driver for the tests (``make extracted``)
     - 
     - 0.05
     - run 2026-12-24-wlvm-bench
   * - drc, lvs, pex, lef of the row driver
     - 
     - 0.05
     - run 2026-12-24-wlvm-bench
   * - wlvm row, 40 samples at sf, both transitions (2150 steps)
     - 40
     - 33
     - run 2026-12-24-wlvm-bench (the whole signoff run took 62 CPU minutes; the wlvm row's
       share is set by its steps, at 0.91 CPU-s a step)
   * - fault pullup_doubled: rebuild, extraction and the wlvm row again (1733 steps, not caught)
     - 40
     - 26
     - run 2026-12-24-wlvm-bench, as above
   * - fault min_update_reversed: the search's unit tests on a patched copy
     - 
     - 0.02
     - run 2026-12-24-wlvm-bench
   * - whole ``.ci/run``
     - 
     - 59.4
     - run 2026-12-24-wlvm-bench (2547 s of wall time and 59.4 CPU minutes on 2 cores with
       ``taskset -c 0,1``, 976 s and 62.4 CPU minutes on 6 cores)

The wlvm row and its pull-up fault cost more than the plan's 12 to 25 CPU minutes for the
row, because a step costs about 0.9 CPU-s and a sample runs about 54 steps. We have cut the
step from three 2.5 ns cycles to two shorter ones and carried the far cells of the row as
their access devices (run 2026-12-24-wlvm-load), which together halved it. The pull-up fault
reruns the whole row because it is not caught, so each landing pays for the row twice. The
two items are shares of one signoff run by step count, and machines differ by up to 30% from
run to run, so the column adds up to a little more than the whole run measured on 2 cores.

The plan's estimates for the parts not built yet (correlation, pattern and the other faults)
are in the architecture's budget table. They add up to well over the cap, so each of them is
entered here with its measured time when it lands, and the pattern row is timed on the
extracted macro before its corners are added.
