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
     - the column slice ``xcol``
   * - row driver
     - ``sram_wldriver`` with PA0, PB high and PA1 to PA3 low, its final stage on VDD_WL; WL1 to WL3 go to rows 1 to 3
   * - straps
     - three ``sram_strap`` on WL0
   * - column's load
     - 15 idle rows and a dummy row at each end as ``bl_load_cell``
   * - row 0's load
     - 15 more cells and the two dummy columns as ``wl_load_cell``, bit lines at VDD

Mismatch draws follow netlist order, so the cell under test comes first. At a given seed it
then draws what a lone cell draws, and it keeps its draws whatever the rest of the deck
holds (a test prints one draw in both). The column, the driver and the straps follow it, and
the load cells, which hold no devices, come last.

Load cells
~~~~~~~~~~

The cost of a step is set by the model evaluation of each device at each time point, so the
bench carries only the devices that switch. The idle cells on the bit lines and the far cells
on the word line are reduced to linear capacitors, written into the deck by
``benches/load_cells.py`` from the extracted bitcell:

.. list-table::
   :header-rows: 1

   * - Load cell
     - Stands for
     - Holds
   * - ``wl_load_cell``
     - a far cell of row 0, bit lines at VDD
     - every extracted capacitor on WL, and each access device as a capacitor from WL to VSS
   * - ``bl_load_cell``
     - an idle cell of the column, word line low
     - every extracted capacitor on BL or BLB, and each access device as a capacitor from
       its bit line to VSS

q is held at VSS and qb at VDD. Each access device is replaced by the capacitance that takes
the same charge over a 0 to 1.2 V swing of its loaded terminal at sf, which the generator
measures in a short ngspice run on the extracted device. A gate takes 0.28 fF (the device on
the q side, which turns on) and 0.24 fF (the qb side), a drain 0.24 fF. The charge is nearly
linear over the swing: over the upper half of the bit-line swing a drain takes 6% less per
volt, and a gate swept only to 0.95 V 3% less. Against whole cells the loads move the word-line
delay, the write's bit-line pull-down and the read's bit-line fall by at most 2.2%, at
VDD_WL = VDD and VDD - 250 mV (run 2026-12-24-wlvm-trim). A test compares each load cell with
a whole extracted cell swept the same way, and ``benches/load_cells.py --check`` fails when the
deck's block no longer matches the extraction.

One step
~~~~~~~~

Each step is one transient of two cycles, started from an operating point that holds the
cell under test at s_x with the bit lines precharged and VDD_WL already lowered, so every
write starts from the restored state. The edges are derived from the write pulse and the read
pulse, so a longer rated pulse moves the read-back and the sample time with it.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0.1 ns
     - PRE_B rises
   * - 0.25 ns
     - the cell's node is sampled (restored), WLEN rises for the write with D the complement of s_x, WE high, VDD_WL at VDD - j x 10 mV
   * - write pulse later
     - WLEN falls
   * - 0.3 ns later
     - PRE_B and WE fall and VDD_WL returns to VDD, on one edge
   * - 0.4 ns later
     - PRE_B rises
   * - 0.15 ns later
     - WLEN rises for the read, at nominal supply
   * - read pulse later
     - WLEN falls and the latch holds Q
   * - 0.2 ns later
     - Q and the cell's node are sampled, and the step ends 50 ps after

Every edge takes 50 ps. ngspice cuts its step at every corner of a source, so the restore
edge carries PRE_B, WE and VDD_WL together, and VDD_WL is already low at the operating point.
At the planning write pulse of 0.5 ns and the 1 ns read pulse a step lasts 2.85 ns (3.75 ns
before) and takes about 108 time points (147 before).

The read at sf and 1.2 V takes 0.70 ns from WLEN to Q through the real row driver, so the
1 ns read pulse leaves 0.3 ns for mismatch. A read that had not finished would leave Q at 0,
which in the 1-to-0 transition would pass a failed write. So each step also records the cell's
own node at the sample time, and the post script raises an error when Q and the node differ.

The write pulse is the planning write time of 0.5 ns, because no rated pulse exists yet.
A test runs the search at a 1.5 ns write pulse and checks that Q is sampled after WLEN falls
and that both transitions still give a figure. The deck's control script steps j one at a
time and ends a transition at its first failing step (the read-back on the wrong side of
VDD/2), or at VDD_WL = 0. It writes one line per step to ``wlvm_steps.txt``, and
``benches/wlvm.py`` decides each read-back again with a margin (1 at 0.75 VDD or above, 0 at
0.25 VDD or below, anything between an error) and checks that only the last step failed, that
every step started from s_x and that Q agrees with the cell.

VDD_WL is a behavioural source, VDD less a DC drop times a window, so each step alters one
DC value and the deck is read once per transition.

Results
-------

The locked row wlvm_sf asks for a worst wlvm_mv of at least 100 mV at sf over 40 fixed-seed
mismatch samples. The bench with its load cells meets it (run 2026-12-24-wlvm-trim, 40 samples
of ``signoff sim``, the same seeds as the signoff run):

.. list-table::
   :header-rows: 1

   * - Figure (sf, 1.2 V, 40 samples)
     - Worst (seed)
     - Mean
     - Sigma
   * - wlvm_0to1_mv
     - 200 (24)
     - 251.2
     - 22.1
   * - wlvm_1to0_mv
     - 210 (24, 37, 39, 40)
     - 245.5
     - 20.4
   * - wlvm_mv
     - 200 (24)
     - 240.8
     - 19.9

Before the loads were cut, the signoff run of run 2026-12-24-wlvm-bench gave the same worst,
200 mV at seed 24, with a mean of 241.0 mV. Against whole cells on the same step the load
cells lower six 1-to-0 figures by one step and move nothing else (run 2026-12-24-wlvm-trim).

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
     - caught: 12 of 78 tests fail
   * - the pull-up doubled, 0.15 to 0.30 um
     - ``tests/faults/pullup_doubled.patch`` on ``heavel/cells/sizes.py``
     - spec:wlvm_sf
     - not caught: the worst wlvm_mv is 150 mV (seed 39), still above 100 mV (clean-clone CI run of run 2026-12-24-ci-phases, the same worst as before the loads were cut)

The pull-up fault is not caught, as design review R1 expected from the planning run (170 mV
with a 1 ns pulse on one schematic cell). The kit's 0.30 um PMOS gives only about 40% more
current than the 0.15 um one at sf, so doubling the width moves the worst margin by 50 mV.
The entry stays and the miss stands in the open items with its figure. The cell keeps its
sizes, because raising PR or shortening the write pulse to catch the fault would weaken the
design.
