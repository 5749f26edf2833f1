Bitcell and strap
=================

The storage cell is a conventional 6T cell: two cross-coupled inverters (pull-up PU, pull-down
PD) and two NMOS access devices (PG) gated by the word line. Every device is drawn with
L = 0.13 um, and the widths come from the size table, which both the layout generator and the
schematic writer read.

Layout
------

The cell is 3.80 um wide and 1.445 um tall at the chosen sizes (PD 0.30, PG 0.25, PU 0.15 um,
so CR 1.2 and PR 0.6, from run 2026-12-23-size-choice), which gives 5.491 um2 per bit. The
planning sizes (PG 0.20 um) give the same outline. It is drawn on the 5 nm manufacturing grid rather than on laygo2
grids, under the kit's ordinary logic rules with no rule relaxed.

The two NMOS columns sit at the left and right edges and the two PMOS columns in an n-well strip
in the middle. All gates run horizontally, so each column is a vertical active strip:

.. list-table::
   :header-rows: 1

   * - column
     - from the bottom edge up
   * - NMOS (left and right)
     - VSS contact on the bottom edge, PD gate, storage node contact, PG gate, bit-line contact
   * - PMOS (left and right)
     - storage node contact, PU gate, VDD contact on the top edge

Each inverter's gate runs from its PD across the gap to its PU in one piece of poly. The left
gate continues into the middle at the PU height and meets QB's metal through a poly contact.
The right gate reaches Q through a poly branch that passes under its pull-up. Q and QB are
wired in Metal1.

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - where
   * - VSS, VDD
     - Metal1
     - rails along the bottom and top edges, shared with the mirrored row
   * - BL, BLB
     - Metal2
     - vertical, over the NMOS columns
   * - WL
     - Metal3
     - horizontal, with a poly contact and a via stack on each side edge

Rows are mirrored about X and columns about Y. The VSS and VDD contacts sit on the top and
bottom edges and the word-line contacts on the side edges, and both neighbours draw them whole,
so a cell is also clean with no neighbour at all.

A PG narrower than the 0.30 um of active that a contact needs leaves the active wider beside the
contact, and that wider active must keep 0.07 um (Gat.d) from the gate's poly. The contact then
sits 0.14 um from the gate instead of 0.11 um, which costs 60 nm of height at PG 0.25 um.

N-well tie
----------

Each cell ties its own n-well. An n+ tie on the top edge abuts the left pull-up's source and
shares the VDD rail. The plan tied the column wells only in strap rows above and below the array,
but signoff checks a row cell between two straps, and the kit's extra deck checks LU.a (at most
20 um from P+ Activ in an n-well to an n-well tie). The straps sit beside the cell and can't
reach its well. The tie costs about 0.14 um of width, because the tie must keep 0.03 um from the
p+ implant, which itself must reach 0.30 um past the PU gate (pSD.i).

Strap
-----

``sram_strap`` has the bitcell's height and rails and sits beside a bitcell on either side. It
holds a substrate tie on the VSS rail, carries the Metal3 word line across, and has a small NMOS
capacitor between the rails (W 0.40 um, L 0.13 um, gate on VDD). The bitcells' word-line
contacts reach into the strap by half a poly pad from each side, so nothing of the strap's own
lies near its side edges at that height. It is 1.26 um wide. The capacitor adds about half a
femtofarad of decoupling per strap, which is little. It is there mainly because signoff's LVS
of an analog library refuses a cell whose schematic holds no device, and a tie alone is no
device.

Site
----

Both cells sit on the site ``heavel_sram``, 0.01 um wide and one bitcell tall. Cell widths are
rounded up to 0.02 um so that a mirrored pair stays on the 10 nm grid.

Sign-off
--------

Both cells pass signoff's drc, lvs, pex and lef items (run ``make test``). The spec row
``bitcell_area`` stays open with a reason that starts with 'tool:'. signoff's spec check
measures a cell's area as the bounding box of every drawn layer, 8.43 um2 here, because the
rails, n-well, implant and edge contacts reach past the outline into the neighbours. Its lvs item
gives the same figure as the LEF outline, 5.491 um2, which is the cell's pitch in an array. Our
own check (``python -m heavel.checks.area``, run by the tests) holds the LEF outline to the
row's 6.0 um2.

signoff places the cell in a single row. To see that mirrored rows and columns are clean too, a
tile of four rows of five bitcells and three strap columns was run through the kit's DRC decks
by hand (main and extra rules, run 2026-12-23-array-drc), at the planning and at the chosen
sizes. It showed no violation but the chip-wide density rules, which a block this small can't
meet.

The generator was also run at six other size sets, from PD 0.25 to 0.45 um, PG 0.20 to 0.30 um
and PU 0.15 to 0.20 um. Each came through signoff's drc, lvs and lef (run
2026-12-23-size-sweep), so the sizes can move without new layout work.

Noise margins and leakage
-------------------------

The hold and read benches force one storage node with a swept source and read the other,
then the reverse. Both sweeps run on one instance, with the source reaching each node through
a resistor that ``alter`` switches between 1 mOhm and 1 TOhm, so under mismatch both lobes
of a butterfly belong to the same sample. ``heavel/butterfly.py`` rotates the two curves by
45 degrees and takes, in each lobe, the largest gap in x + y at one x - y, whose half is the
side of the largest square. A lobe counts only between the stable points. So a cell that has
lost one of its states gets 0 for that lobe, never the size of the sliver beyond its
remaining stable point.

The extracted cell at 1.2 V and 27 C (run 2026-12-23-bitcell-benches):

.. list-table::
   :header-rows: 1

   * - corner
     - hold SNM (mV)
     - read SNM (mV)
     - read SNM, worst of 40 samples (mV)
     - read SNM, mean and sigma over 40 samples (mV)
   * - tt
     - 486
     - 226
     - 193
     - 216, 12.1
   * - ss
     - 512
     - 243
     - 211
     - 233, 11.8
   * - ff
     - 458
     - 206
     - 174
     - 196, 12.3
   * - sf
     - 487
     - 252
     - 220
     - 242, 12.1
   * - fs
     - 473
     - 198
     - 165
     - 188, 12.0

The rows ask for 300 mV in hold and 120 mV in read. Read is the tighter one, and fs (weak
PMOS, strong NMOS) is its worst corner, because the strong access device lifts the low node
the most. The mismatch row gates nothing and gives the tail for the datasheet. Note that its
mean minus six sigma at fs is 115 mV, so a cell that far out would miss the read row. Each
sample takes the lesser of its two lobes, so the spread is not normal and that figure is
only a rough tail.

Both lobes were compared at tt with Seevinck's noise-source bench, in which two DC sources in
the broken loop of the schematic cell are raised until the cell flips (run 2026-12-23-seevinck,
and ``tests/test_seevinck.py`` in every CI run). The two methods agree within 1.1 mV in read
and hold, on the nominal cell and on one with the Q-side pull-down narrowed to 0.20 um.

The cell leaks 18.5 pA at tt in either state, counted as the current that VDD, BL and BLB feed
into a cell in hold (run 2026-12-23-leakage). That is within the 100 pA stretch row, which the
specification holds at tt only. At ff the cell leaks 168 pA and at fs 41 pA. About a quarter
of the figure is gate current of the on pull-down. The sum of the six devices, each simulated
alone at its hold bias, matches the schematic cell within 1e-6, and the three off devices
alone give 12.5 pA.
