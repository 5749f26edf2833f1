Design review
=============

The document Design review of the release 0.1 architecture records nine findings against the
plan, each a case in ordinary operation, at limits or against the CI budget in which the plan
as first written would have failed, three more (R10 to R12) from its review of the changed
plan (second turn), and five (R13 to R17) from its review of the macro floorplan and the CI
budget (third turn). The plan (Heavel architecture) now carries every fix. The table below
gives, for each finding, the test or run that shows the fix and whether it exists yet.

At this point the project has its technology setup, primitives, hand model, the bitcell and
strap through sign-off (DRC, LVS, extraction and LEF), the hold, read and leakage benches
on the extracted bitcell, the column slice with its bench, the row driver, the WLVM search and
the wlvm bench, and the wlvm bench has been cut to its load cells. The array core is built
from the library's tiler. So R1 to R6, R10, R12, R13, R14 and R16 have something built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 26 20 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - Below about 0.3 um the kit's devices hardly scale with width. Doubling the pull-up
       leaves the worst WLVM at SF near 150 mV, above the 100 mV row, and narrowing PG to
       0.15 um leaves the ss read current unchanged. Neither sizing fault need fail its row.
     - high
     - The hand model is fitted at each drawn width, and both faults are simulated against
       their rows before the sizes are frozen. A fault that a cell sized on its merits does
       not catch stays as an entry and is listed as not caught, with its measured figure.
       PR is never raised and the read window never shortened to catch a fault.
     - The pullup_doubled and access_narrowed fault entries, and the R1 planning run of
       both faults.
     - The planning run is made (run 2026-12-23-r1-planning, schematic level). At the
       chosen sizes (PD 0.30, PG 0.25, PU 0.15 um) the worst WLVM at SF over 40 samples is
       230 mV, and 170 mV with PU doubled, so the WLVM row does not catch that fault.
       Narrowing PG to 0.15 um moves the read current at ss and 1.08 V from 31.0 to
       29.5 uA and a 300 mV bit-line fall from 165 to 167 ps, so the pattern row will not
       catch it either. The pullup_doubled entry is built and runs the wlvm row on the
       extracted cells with PU 0.30 um: the worst wlvm_mv at SF is 150 mV (seed 39), so it
       is not caught and stands in the open items with that figure (run
       2026-12-24-wlvm-bench). The access_narrowed entry is not built yet.
   * - R2
     - With the write drivers gated by D and WE only, a write's WE and D stay on into the
       next precharge and pull a bit line to 0 V once PRE_B rises, so the next read flips a
       cell. The pattern test would show 16 errors on row 0, and in the WLVM search every
       read-back would rewrite the complement, so no step would fail.
     - high
     - The write drivers are also gated by WLEN, and A, WE and D have setup and hold times
       to WLEN.
     - The pattern bench, which reads row 0 right after writing row 15 with the opposite
       data, and a column-slice test of a read that follows a write of the other value.
     - The column slice gates its write stack with WLEN. The slice bench reads row 0 right
       after row 15 was written with the opposite data, with WE and D still at row 15's
       values through the precharge, and reads it right at 1.08 V at all five corners on
       the extracted cells (run 2026-12-24-column-slice). The pattern bench is not built
       yet.
   * - R3
     - Dummy rows share the bit-line contacts of rows 0 and 15, and a dummy column
       continues the word line. Tying a dummy row's BL and BLB to VDD would tie every
       column to VDD, and tying a dummy column's WL to VSS would ground every word line.
     - high
     - Dummy rows stay on the live bit lines with only their own WL at VSS. Dummy columns
       stay on the live word lines with only their own BL and BLB at VDD. The schematic
       follows the layout.
     - LVS of sram16x16, and the pattern test on the extracted macro.
     - The array core sram_array16x16 is built this way, and its schematic is written from
       the same tiling. signoff's lvs of the core matches its 1998 devices, dummies included,
       with BL, BLB and WL of every row and column as ports (run 2026-12-24-array-core).
       The macro sram16x16 holds the core, and its lvs matches 2678 devices and 42 ports
       (Macro, "Size"). The pattern test is not built yet.
   * - R4
     - A word line drawn only in GatPoly leaves the bitcell's WL port without metal, so
       signoff's lvs and lef items on sram_bitcell fail and no bench can drive WL.
     - high
     - The word line is contacted up to metal in every cell and labelled there. The area
       row counts the contact.
     - signoff lvs and lef of sram_bitcell.
     - Built in this issue.
   * - R5
     - Columns mirrored about Y keep their n-well strips at least 1.76 um apart, so an ntap
       in a strap column ties only the strap's own well. The pull-ups of all 16 columns
       float, LVS fails against a body on VDD, and LU.a is broken.
     - high
     - Each bitcell ties its own n-well through an n+ tie abutted to its left pull-up's
       source, on the VDD rail.
       This change was found while the bitcell was taken through sign-off. signoff's DRC
       places the row cell between two straps, which do not tie the cell's n-well, and the
       kit's extra DRC deck checks LU.a (at most 20 um from P+ Activ in an n-well to an n-well
       tie). The ntap strap rows above and below the array stay as a second tie, and the
       latch-up script measures LU.a as well as LU.b.
     - signoff drc of sram_bitcell between two straps (the kit's LU.a), LVS of sram16x16,
       and a latch-up script case with an untied well, which must fail.
     - The bitcell's tie and its drc item are built. The well-strap rows of the array core
       put an ntap in every column's strip at the top and the bottom, and the core passes the
       kit's decks and lvs (run 2026-12-24-array-core), and so does the macro around it.
       The latch-up script is not built yet.
   * - R6
     - The documented update keeps the first failing drop. A cell that writes at 1.11 V
       and first fails at 1.10 V scores 100 mV and passes, although the largest drop at
       which it still writes is 90 mV. A cell that never fails (a broken read-back, or Q
       sampled while the latch still shows write data) keeps its starting 1200 mV and
       passes.
     - high
     - The judged figure wlvm_mv is (j_fail - 1) x 10 mV, or -10 mV for a failure at
       j = 0. The documented value is printed as wlvm_doc_mv. A cell with no failing step
       by VDD_WL = 0 is an error.
     - Unit tests of the search (a first failure at j = 10 gives 90 mV, and no failure
       raises an error), and the wlvm bench run at VDD_WL = 0.
     - Built. ``heavel/wlvm.py`` judges wlvm_mv and prints wlvm_doc_mv beside it, and its
       tests hold both cases. A test runs the wlvm bench's circuit at VDD_WL = 0 in both
       transitions on the extracted cells, and neither write succeeds.
   * - R7
     - The reference paper (An Affordable Experimental Technique for SRAM Write Margin
       Characterization for Nanometer CMOS Technologies) measured r = 0.28 between the two
       transitions (section V.A) and about 0.93 per transition (section IV, Fig. 6).
       Correlating the lesser of the two transitions with one transition's WWTV gives about
       0.68 whatever the cell, below the 0.8 stretch row.
     - medium
     - The WWTV, BWTV and WNM benches measure both transitions. r is computed like with
       like, and r_wlvm_wwtv is the lower of the two per-transition values.
     - A unit test on synthetic pairs of known r, and the correlation bench.
     - Not built yet.
   * - R8
     - Contacts are separate 0.16 um squares that never merge into one polygon with one
       hole, and Metal1 merged with the ties gains a hole per tie loop, so a check on
       merged layers fails every clean ring.
     - medium
     - Each ring's shapes are taken from its own cell. The check requires one closed
       annulus in tap Activ with its implant, one in Metal1, and a contact chain around the
       loop with no gap above a stated maximum.
     - Tests of a good ring, a ring with one segment deleted, a contact gap just past the
       limit, and a missing GDS.
     - Not built yet.
   * - R9
     - At 5 ns cycles the pattern row and its fault alone would cost about 140 CPU minutes
       on the extracted macro, and the whole run about 190 (95 minutes of wall time on 2
       cores, against a limit of 60). The WLVM search costs 10 to 13 CPU minutes for 40 samples, not 5.
     - medium
     - The pattern row runs at the rated cycle (about 2.5 ns) and saves only what its post
       script reads. KLU is tried against the default solver at one point, and the pattern
       fault is aimed at one corner where signoff's item selection allows it. One extracted
       pattern run at ss is timed when the macro is first extracted.
     - That timing record, and the CI wall time in each closing note.
     - The timing record is made (run 2026-12-24-macro-first-access). On the extracted macro
       at ss and 1.08 V a 3 ns cycle costs 11.9 CPU-s with ngspice's default solver and 6.9
       CPU-s with KLU, and the operating point 77 to 80 CPU-s against 20. With KLU the run took
       as many time points and gave the same Q words and the same word-line and Q times. The
       pattern row is not built yet.
   * - R10
     - The budget table summed to 104 CPU minutes against a cap of about 100, and left out
       the 2 x 16 array-search test (3 to 30 CPU minutes) and the slower wlvm slice once it
       carries a full row's word-line load (1.8 to 2.6 times). WLVM runs three times (row,
       pull-up fault, correlation). The estimate is 132 to 186 CPU minutes, or 66 to 93
       minutes on 2 cores.
     - high
     - Every CI item is entered with its measured time by the issue that adds it. The
       array search leaves CI. The wlvm steps of one transition run one at a time with the
       early end. Far cells of the row may be reduced to their access devices once the
       word-line delay is shown within 5%. The threads of a deck run by signoff are
       measured once.
     - The CPU minutes in each closing note and the budget table (CI budget).
     - The thread count is measured: a deck run by signoff uses one thread, because
       signoff's start-up file sets num_threads=1 (two without it), in run
       2026-12-23-ci-budget. The budget table holds the measured items of the hold, read,
       leakage and mismatch rows, the slice, and the wlvm row and its pull-up fault (33 and
       26 CPU minutes). The wlvm steps run one at a time with the early end, and the far
       cells of the row are carried as their access devices after run 2026-12-24-wlvm-load
       showed the word-line delay within 0.2% of a whole row.
   * - R11
     - The wlvm deck is a 17-cell slice and the WWTV, BWTV and WNM decks hold one cell, so at
       one seed the cell under test draws different mismatch in each deck (draws follow
       netlist order), and r would come out near 0 +/- 0.16 whatever the cell does.
     - medium
     - One run per seed measures all four figures on the same instance, with the static
       stimuli behind series resistors switched by alter.
     - A test that prints one mismatch parameter of the cell under test in each
       measurement and requires them equal.
     - Not built yet. The hold and read benches already take both halves of a butterfly
       from one instance through resistors switched by alter.
   * - R12
     - The wlvm bench must write through WLEN, the NAND3 and the final stage, but the NAND3
       belonged to the decoder of step 4 and to no signed-off cell. signoff would drop it
       (an undefined subcircuit voids all 40 samples), or it would stay a schematic inside
       a row judged after extraction.
     - medium
     - The row driver sram_wldriver is the NAND3 and the final inverter, pitch-matched to
       the row and signed off with the wlvm bench. The predecoders come with the macro.
     - signoff drc, lvs and pex of sram_wldriver, and the wlvm bench's cell list.
     - Built. sram_wldriver (four rows' NAND3 and final inverters) passes drc, lvs, pex and
       lef, and the wlvm bench writes through its extracted netlist. The predecoders are
       sources in that bench. They are drawn in sram_decoder, which passed drc, lvs and pex
       with its four driver groups (run 2026-12-24-macro-ci).
   * - R13
     - Cost follows devices times time points. With the cell under test, the column slice,
       the row driver and the straps whole (81 devices) and the idle cells as access
       devices, a wlvm sample still costs about 34 CPU-s, and the budget table, entered at
       its aims, hid a total near 105 to 113 CPU minutes.
     - high
     - Every item is entered at its measured or modelled floor. The idle cells become
       capacitor loads where the bit-line and word-line delays stay within 5% at nominal and
       lowered VDD_WL, and the macro's benches are added only once the measured total fits.
     - The bench-cost issue's validation run and budget table.
     - Built. The idle rows and the far cells of row 0 are linear capacitors written from
       the extracted bitcell. Against whole cells the word-line delay, the write's bit-line
       pull-down and the read's bit-line fall move by at most 2.2% at VDD_WL = VDD and
       VDD - 250 mV, and over the 40 seeds six 1-to-0 figures drop by one step while the
       worst stays 200 mV at seed 24 (run 2026-12-24-wlvm-trim). With the shorter step a
       sample costs about 10 CPU-s.
   * - R14
     - At the measured 1.4 busy cores, 80 CPU minutes take 57 minutes on 2 cores, and runs
       here differ by up to 30%, so one slower run misses the 60-minute limit.
     - medium
     - The cap is 65 CPU minutes at 1.4 busy cores, and rises only as far as a 2-core run
       shows more cores busy (about 85 at 1.9). The bench-cost issue finds where the idle
       share goes.
     - The 2-core wall time by phase in the bench-cost issue's closing note.
     - Built. A sampler times the phases of a 2-core run (run 2026-12-24-ci-phases). Before
       the change the run took 1795 s at 1.39 busy cores, because signoff gave the pull-up
       fault one core for its 40 samples. With two signoff jobs per core, pytest on two
       workers and the trimmed wlvm bench it takes 492 s and 15.5 CPU minutes at 1.89 busy
       cores.
   * - R15
     - The pattern estimate took too few time points. The slice bench takes 91 points a
       cycle, so 64 cycles take 5840 to 7530 points, and the pattern row costs 19 to 24
       CPU minutes, with the narrowed-access fault as much again.
     - medium
     - The estimate counts points per cycle, and the row enters the table only after the
       first extracted-macro run is timed at ss.
     - The CPU per cycle of the extracted macro in the macro issue's closing note.
     - Measured, not yet entered: at 6.9 CPU-s a cycle with KLU and 20 CPU-s for the
       operating point (run 2026-12-24-macro-first-access), 64 cycles cost about 7.7 CPU
       minutes at one corner, and about 38 at the five corners that the pattern row names.
       The row enters the table when its bench is built.
   * - R16
     - The wlvm deck's read-back started at 1 ns plus the write pulse, but the run stopped at
       a fixed 3.75 ns and sampled Q at 3.7 ns. With a 1.5 ns write pulse Q would be sampled
       0.6 ns into a read that takes about 0.8 ns at sf, the open latch shows 0 for either
       value, and the 1-to-0 search would never fail.
     - medium
     - The stop time and the sample time are derived from the write pulse and a read window,
       and a test at a 1.5 ns write pulse checks that Q is sampled after WLEN falls.
     - That test, in the bench-cost issue.
     - Built. Every edge of a step is derived from the write and read pulses, and the
       sample comes 0.2 ns after the read's WLEN falls. A test runs one step at a 1.5 ns
       write pulse (Q sampled after WLEN falls) and the whole search at that pulse (both
       transitions give a figure, at least the one at 0.5 ns). Each step also records the
       cell's own node, and the post script fails when Q disagrees with it.
   * - R17
     - No closed ntap ring fits inside the row driver's VDD_WL wells. Below the final PMOS
       there are 0.70 um where a contacted ntap needs 0.90 um, so a ring would push the
       stack past four row pitches.
     - medium
     - The VDD_WL wells stay tied by the driver's own ntap rows, with LU.a held by the
       latch-up script, and the macro's ntap ring is an n-well annulus on VDD around the
       ptap ring, at least NW.b1 from every VDD_WL well.
     - The macro's n-well check and the guard-ring check on both rings.
     - The ptap and ntap rings are library templates, and the function ntap_around gives the
       ntap ring that encloses a ptap ring. Both passed the kit's main and extra decks by hand at two sizes
       and nested (run 2026-12-24-guard-rings). The macro closes both rings around its blocks
       and passes signoff's drc (run 2026-12-24-macro-ci). Our n-well check follows every
       well's tie to its supply label through the metals, and on the macro it gives 2.14 um
       between VDD and VDD_WL wells (inside each driver group) and 3.065 um from the VDD_WL
       wells to the array core (run 2026-12-24-macro-wells). The
       guard-ring check and the latch-up script are not built yet.

Open cases from the second review
---------------------------------

A second reading of the plan raised four more cases. They were found by reading the plan
only, and nothing was simulated for them. We followed each one through the plan and found
its reasoning consistent, but a case stays unconfirmed until its first simulation has run.
None of the parts they concern is built yet (row decoder, pattern bench, rated timing,
WLVM bench, Liberty view). So each case is kept here as a rule that the part must follow
when it is built, and a row of the pending list keeps it open until then.

Aliased addresses in the pattern test
.....................................

Suppose the generator wires A[2] to both inputs of the A[3:2] predecoder. A[3] is then
ignored, addresses 0 and 8 both select row 0, and half the rows are never selected. The
checkerboard of the plan puts one word in every even row and its complement in every odd
row, and aliased addresses have the same parity, so each aliased write stores the word the
row already holds and every read matches. LVS cannot see the error because layout and
schematic come from the same generator, the Verilog check replays the same vectors, and
the WLVM search writes uniform data.

When the pattern bench is built, it must write a different word to each of the 16 rows,
read all 16 rows back, and then do the same with the complements (still 64 cycles). Row
15's word must be the complement of row 0's, so that row 0 is still read right after row
15 is written with the opposite data, as R2 needs. The row's 4-bit address repeated four
times across the 16 bits meets both conditions. The bench's tests must include the
read-back of a memory with A[3] ignored, which must report errors.

Rated word-line pulse
.....................

The plan sets the rated word-line pulse from the read time at ss and 1.08 V plus a margin,
while planning puts the read near 0.3 ns and the write at up to 0.5 ns. A cell at sf and
1.08 V, with a weak access device and a strong pull-up, writes slowly near its write limit
and can need more than that pulse. The pattern row runs without mismatch and the WLVM row
at 1.2 V, so no row checks a mismatched write at the rated pulse and 1.08 V.

When the rated timing is set, the rated WLEN pulse must be the longer of the read time and
the write time on the extracted macro at 1.08 V, each taken at its own worst corner (sf
included for the write) and with mismatch, plus the stated margin.

WLVM bench pulse and load
.........................

How a write ends depends on how long the word line is up as well as on its level (An
Affordable Experimental Technique for SRAM Write Margin Characterization for Nanometer
CMOS Technologies, section II, Fig. 2), and that paper measures WLVM with standard write
operations (section IV). The plan fixes neither the pulse nor the word-line load of the
wlvm bench, which is written before the rated pulse exists. A cell that needs 1 ns to flip
at VDD_WL = 1.10 V scores at least 100 mV with a 5 ns pulse, but fails at 1.10 V with a
pulse near 0.5 ns. The bench's final stage drives one cell (2 access gates), while the
macro's drives 16 cells and 2 dummies (36 gates plus wire), which slows the word line
further at a lowered VDD_WL.

When the wlvm bench is built, it must write at the rated WLEN pulse, through the macro's
WLEN-to-WL path (the decoder's NAND3 ahead of the final stage), with the extracted load of
a full row on WL. It must take the pulse from the same source as the rated timing, so a
change of the rated pulse reruns it. Until the rated pulse is set, the bench must use the
planning write time (0.5 ns) and states it with its figures.

Precharge timing
................

The plan's Liberty view has setup and hold of A, D and WE to WLEN and the WLEN pulse
width, but nothing for PRE_B, so timing analysis passes any precharge. A write of 1 leaves
BLB at 0 V. If PRE_B is low too briefly, BLB is still near 0.3 V when WLEN rises to read a
cell storing 0, and the access device pulls the cell's high node down, which can overwrite
it. Note that the read buffer on BLB then starts below its trip point, so the read can
return 1 even when the cell survives. If PRE_B falls together with WLEN, BLB can rise
before the output latch closes, and a read of 1 returns 0.

When the Liberty view and the datasheet are written, they must carry three minimum times,
characterised on the column. They are the PRE_B low width after a full write, PRE_B rise
to WLEN rise, and WLEN fall to PRE_B fall. Each is taken at 1.08 V at the corner where it
is longest, with fs included because the precharge devices are PMOS.

Where the cases are kept
........................

.. list-table::
   :header-rows: 1
   :widths: 18 22 48 12

   * - Case
     - Pending row
     - First simulation that can show it
     - Built
   * - Aliased addresses
     - heavel:bench:pattern
     - The pattern bench on the macro netlist with A[2] on both inputs of the A[3:2]
       predecoder, once with the checkerboard (expected to pass) and once with the
       distinct words (must report errors).
     - Not built yet.
   * - Rated word-line pulse
     - heavel:view:datasheet
     - A write at the rated pulse on the column slice with a full row's WL load, at sf and
       1.08 V over the 40 fixed-seed samples, with its write time set against the read time
       at ss.
     - The inputs are measured on the column slice with ideal word lines (run
       2026-12-24-column-timing, 40 samples each): the read is worst at ss (1190 ps) and the
       write is also worst at ss (218.5 ps, 204.2 ps at sf). The read sets the pulse. The
       full row's WL load and the datasheet are not built yet.
   * - WLVM bench pulse and load
     - heavel:bench:wlvm
     - The wlvm bench at SF on the 40 fixed seeds, once with one cell and a 5 ns pulse and
       once with a full row's load and the rated pulse, comparing the worst wlvm_mv.
     - Run with the planning pulse of 0.5 ns, since no rated pulse exists yet (run
       2026-12-24-wlvm). One cell with 5 fF and 5 ns gives a worst of 210 mV and the full
       row at 0.5 ns 200 mV, both at seed 24. The full row is 12.5 mV lower on average and
       never higher. The bench writes through the row driver but not yet the predecoders,
       and must be rerun at the rated pulse.
   * - Precharge timing
     - heavel:view:liberty, heavel:view:datasheet
     - A column-slice transient at 1.08 V that writes 1, precharges for a PRE_B low width
       stepped down, and reads a cell storing 0 on the same bit lines, and a read of 1 with
       PRE_B falling together with WLEN.
     - Characterised on the column slice at the five corners (run
       2026-12-24-column-timing). The PRE_B low width after a full write must be at least
       290 ps (ss), and below it the read of 0 after a write of 1 fails first, as this case
       expects. WLEN fall to PRE_B fall must be at least -320 ps (ss) with PRE_B low for
       550 ps. PRE_B rise to WLEN rise showed no limit down to -540 ps with the 1.6 ns WLEN
       pulse. The Liberty view and datasheet are not written yet.
