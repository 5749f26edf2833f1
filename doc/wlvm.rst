WLVM search and bench
=====================

The word-line voltage margin (WLVM) is the largest drop of the word line's high level below
VDD at which a write still succeeds. It is measured by lowering VDD_WL, the supply of the
row driver's final inverter, while the rest of the macro stays at VDD. The search is the one
of "An Affordable Experimental Technique for SRAM Write Margin Characterization for
Nanometer CMOS Technologies", section IV.B: the cell starts in a state s_x, and for
j = 0, 1, 2, ... the complement is written with VDD_WL = VDD - j x 10 mV, VDD_WL is
restored, and the cell is read back at nominal supply. The search is repeated from the
complement, so each cell has a 0-to-1 and a 1-to-0 figure.

The search
----------

``heavel/wlvm.py`` takes per-step pass and fail tables, so it runs the same on a bench's
steps and, later, on the array search's. Its figures are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - wlvm_doc_mv
     - the paper's value, min(j x 10 mV) over the failing steps, that is the first failing drop
   * - wlvm_mv
     - the largest drop that still wrote, (j_fail - 1) x 10 mV; -10 mV for a failure at j = 0
   * - wlvm_0to1_mv, wlvm_1to0_mv
     - wlvm_mv of each transition
   * - per cell
     - the lesser of its two transitions
   * - per word
     - the least over its cells

The paper's value is one step above the margin: a cell that writes at 1.11 V and first
fails at 1.10 V has wlvm_doc_mv = 100 but a margin of 90 mV (design review R6). So the row is
judged on wlvm_mv, and wlvm_doc_mv is printed beside it. wlvm_mv is taken from the value the
documented update keeps, less one step, so a broken update moves the judged figure too. A
cell with no failing step down to VDD_WL = 0 is an error, since there the access device
cannot conduct and the read-back must be broken. Tables that are empty, garbled, have a gap
before a cell's first failure or hold an undecided read-back raise an error.

The bench
---------

``benches/wlvm.sp`` runs the search on a column slice, on the extracted cells:

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
   * - cell under test
     - ``xcut``, row 0, first in the netlist
   * - column
     - the column slice, 15 idle rows and a dummy row at each end on the same bit lines
   * - row driver
     - ``sram_wldriver`` with PA0, PB high and PA1 to PA3 low, its final stage on VDD_WL; WL1 to WL3 go to rows 1 to 3
   * - row 0's load
     - 15 more cells and the two dummy columns as ``wl_load_cell``, bit lines at VDD, and three straps

Mismatch draws follow netlist order, so the cell under test comes first. At a given seed it
then draws what a lone cell draws, and it keeps its draws whatever the rest of the deck
holds (a test prints one draw in both).

The far cells of row 0 only load the word line, so each is carried as its two access
devices and the seven capacitors of the extracted bitcell that touch WL, with q held at VSS
and qb at VDD. ``benches/wl_load.py`` writes that subcircuit into the deck from the extracted
bitcell, and a test fails when the deck's copy no longer matches the extraction. Carried this
way, the row delays WL0 by 0.2 ps more than a row of whole cells (158.6 against 158.4 ps from
WLEN at sf), far inside the 5% that the plan allows, and the bench costs about a third less
(run 2026-12-24-wlvm-load). signoff notes the two kit devices of ``wl_load_cell`` as devices
that are in no layout, which is what they are: copies of the extracted access devices.

Each step is one transient of two cycles, started from an operating point that holds the
cell under test at s_x, so every write starts from the restored state.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0 to 0.5
     - precharge, VDD_WL falls to VDD - j x 10 mV from 0.1 ns
   * - 0.6 to 1.1
     - WLEN high for the write pulse (0.5 ns), D is the complement of s_x, WE high
   * - 1.4 to 1.5
     - VDD_WL back to VDD
   * - 1.5 to 2.0
     - precharge of the read cycle
   * - 2.1 to 3.4
     - WLEN high for the read, at nominal supply
   * - 3.7
     - Q sampled; the latch holds it since WLEN fell

The write pulse is the planning write time of 0.5 ns, because no rated pulse exists yet.
The deck's control script steps j one at a time and ends a transition at its first failing
step (the read-back on the wrong side of VDD/2), or at VDD_WL = 0. It writes one line per
step to ``wlvm_steps.txt``, and ``benches/wlvm.py`` decides each read-back again with a
margin (1 at 0.75 VDD or above, 0 at 0.25 VDD or below, anything between an error) and
checks that only the last step failed and that every step started from s_x.

VDD_WL is a behavioural source, VDD less a DC drop times a window, so each step alters one
DC value and the deck is read once per transition.

Results
-------

The locked row wlvm_sf asks for a worst wlvm_mv of at least 100 mV at sf over 40 fixed-seed
mismatch samples. The signoff run of run 2026-12-24-wlvm-bench meets it:

.. list-table::
   :header-rows: 1

   * - Figure (sf, 1.2 V, 40 samples)
     - Worst (seed)
     - Mean
     - Sigma
   * - wlvm_0to1_mv
     - 200 (24)
     - 251.5
     - 21.8
   * - wlvm_1to0_mv
     - 210 (24, 37, 39, 40)
     - 246.0
     - 20.7
   * - wlvm_mv
     - 200 (24)
     - 241.0
     - 20.2

Without mismatch the bench gives 250 mV in both transitions. The DC write margin of the same
extracted cell at sf (the word line swept with the written side's bit line at VSS) is 314 mV
in both transitions, and a test requires the bench to lie at most 90 mV below it and never
above it. The word line rises in about 100 ps (10 to 90%) at 1.2 V and in 137 ps at VDD_WL = 0.95 V,
the level of the 250 mV margin (run 2026-12-24-wlvm-load).

Run 2026-12-24-wlvm repeated the 40 samples with one cell and 5 fF on the word line and a 5 ns
pulse, as the planning run had it. That gives a worst of 210 mV at the same seed, and 12.5 mV
more than the full row at the planning pulse on average, never less. So the short pulse and
the row's load cost one or two steps at sf.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Result
   * - the documented update takes max in place of min
     - ``tests/faults/wlvm_min_reversed.patch`` on ``heavel/wlvm.py``
     - the search's unit tests on unequal per-cell tables
     - caught: 12 of 74 tests fail
   * - the pull-up doubled, 0.15 to 0.30 um
     - ``tests/faults/pullup_doubled.patch`` on ``heavel/cells/sizes.py``
     - spec:wlvm_sf
     - not caught: the worst wlvm_mv is 150 mV (seed 39), still above 100 mV

The pull-up fault is not caught, as design review R1 expected from the planning run (170 mV
with a 1 ns pulse on one schematic cell). The kit's 0.30 um PMOS gives only about 40% more
current than the 0.15 um one at sf, so doubling the width moves the worst margin by 50 mV.
The entry stays and the miss stands in the open items with its figure. The cell keeps its
sizes, because raising PR or shortening the write pulse to catch the fault would weaken the
design.
