Macro
=====

The macro ``sram16x16`` is the 16 x 16 SRAM of release 0.1. It holds three blocks, each a
signed-off cell of its own: the array core, sixteen column slices under it and the row decoder
on its left. A ptap guard ring on VSS and an ntap guard ring on VDD (an n-well annulus) close
around all of them. Its layout and its schematic are both written from the block list in
``heavel/cells/macro.py``, and the GDS is flat, labelled on the macro's own ports only.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Block
     - Cell
     - Place (lower left, um from the macro's corner)
     - Size (um)
   * - row decoder
     - ``sram_decoder``
     - (2.50, 2.50)
     - 29.81 x 45.725
   * - column slices
     - 16 x ``sram_column``, mirrored about Y on odd columns
     - from (37.37, 2.50), a 1.26 um gap under the middle strap column
     - 3.80 x 19.80 each
   * - array core
     - ``sram_array16x16``
     - (32.31, 22.30)
     - 72.18 x 28.73
   * - ptap ring
     - ``ptap_ring``, VSS
     - outer edge at 0.84 um
     - 0.66 wide
   * - ntap ring
     - ``ntap_ring``, VDD
     - outer edge at 0
     - 0.78 wide

Each slice sits under its bitcell column, so its BL and BLB meet the core's Metal2 bit lines
at the core's lower edge. The edge strap columns and the dummy columns of the core have no
slice under them. That room holds the supply straps of the slice row and the turns of the
control lines.

The decoder's driver stack starts at the height of row 0 (22.605 um above the decoder's
lower edge), so its word-line exits meet the core's word lines by construction. Both take
their y from the bitcell generator. The decoder has three parts:

- The predecoders sit under the driver stack in the corner beside the slices. The PB
  predecoder is on the decoder's lower edge, and the PA predecoder is one gate pitch to the
  right and 13.93 um up.
- Each predecoder is one CMOS stack of the library's rows. Two input inverters come first,
  then a NAND2 and an inverter for each output.
- A channel on the decoder's left edge holds the VSS and VDD collectors in Metal2 and the
  Metal3 trunks of WLEN and PB0 to PB3.

The predecoders and the decoder's own wires are routed with the library's track planner
(``heavel/primitives/route.py``), the one the row driver uses.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place
     - Function
   * - A0 to A3
     - input
     - Metal3, bottom edge, under the decoder
     - row address; A[1:0] to the PA predecoder, A[3:2] to the PB predecoder
   * - D0 to D15
     - input
     - Metal3, bottom edge, under each slice
     - write data
   * - WE
     - input
     - Metal3, bottom edge, left of slice 0
     - write enable
   * - PRE_B
     - input
     - Metal3, bottom edge, left of slice 0
     - bit-line precharge, active low
   * - WLEN
     - input
     - Metal3, bottom edge, left of slice 0
     - word-line enable, joined to the decoder's WLEN in Metal2 under the blocks
   * - Q0 to Q15
     - output
     - Metal3, bottom edge, under each slice
     - read data, latched when WLEN falls
   * - VDD
     - supply
     - Metal1, the four sides of the ntap ring
     - core, periphery, decoder
   * - VDD_WL
     - supply
     - Metal3, top edge, above the decoder
     - the row drivers' final stage
   * - VSS
     - ground
     - Metal1, the four sides of the ptap ring
     -

The bottom and top pins are 0.78 um long, over the ntap ring. The LEF view
(``lef/sram16x16.lef``) is a CLASS BLOCK with these pins. Its obstructions are Metal1 inside
the ptap ring, Metal2 everywhere, and Metal3 between the two rows of pins. The cycle is the
one of Heavel architecture, "Macro interface".

Supplies
--------

VDD and VSS reach every block through the core's strap columns. Each strap carries a VSS and
a VDD line in Metal2 from edge to edge of the core, and each line continues to its ring above
the core, where a Via1 drops it onto the ring's Metal1.

- The left strap's lines run down through the slice row and take every rail of the slices
  through a Via1.
- The middle strap's lines come down into the gap between slices 7 and 8 only as far as the
  top rails, because the control lines cross the gap lower down.
- The right strap's lines run down through the slice row to the rings below the macro.

The slices' rails are bridged in Metal1 across the gap and carried to the straps at both
ends. So the pieces of VDD and VSS that ``sram_column`` leaves to the level above are joined
here.

The decoder collects the rails of its predecoders and of the four driver groups on its
collectors, which run to the rings at the top and at the bottom. VDD_WL climbs from each driver
group's rail to a Metal3 line on a free column of the final stage. The four groups join it by
abutment, and it leaves the macro at the top edge. VDD_WL has no other connection in the
macro.

n-wells
-------

The kit's deck sees VDD and VDD_WL as one net through the diffusion and does not check NW.b1
between them, so our n-well check (``heavel/checks/wells.py``) does it. It follows each well's
ntap through the contacts, metals and vias to the supply labels of the top cell. On the built
macro it finds 31 wells on VDD and 4 on VDD_WL, one per driver group (run 2026-12-24-macro-wells). The least spacing is
2.14 um, inside each driver group, from the NAND3 well to the final stage's well. The VDD_WL
wells keep 3.065 um from the array core's first well. The driver keeps only about 5 nm over
NW.b1 against a bitcell placed right at its edge, but the core's edge is a strap column with
no n-well, so that pair does not occur in the macro. A test runs the check on the built macro, and a copy of the macro
with one VDD_WL well grown to 5 nm under NW.b1 must fail.

Size
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - outline
     - 106.99 x 53.53 um (5727.2 um2)
   * - area per bit
     - 22.37 um2, or 4.07 times the bitcell's 5.491 um2
   * - array core
     - 2073.7 um2, 36% of the macro
   * - devices
     - 2678: the core's 1998, 16 slices of 28, and the decoder's 232 (56 in the predecoders and
       4 driver groups of 44)

These figures come from the sign-off in the clean-clone CI run of commit 6c91b9a (run
2026-12-24-macro-ci), where lvs matched 2678 devices and 42 ports of the macro and 232 devices
and 24 ports of the decoder.

Sign-off
--------

The decoder and the macro are blocks of their own in signoff. In run 2026-12-24-macro-ci both
passed drc on the kit's main and extra decks with density off, lvs with their ports and device
sizes, and pex, and the macro passed lef as well. The decoder bench (benches/decoder.sp) is run on the extracted
decoder at 1.08 V at the five corners. It steps A through the 16 addresses with a WLEN pulse
each, with a full row's word-line load on every output, and counts the wrong rows. The row
decoder_wrong_rows holds them at 0. The stretch row decoder_wl_delay_ps takes WLEN rising to
the addressed word line rising, worst over the addresses. It is 275 ps at ss, 223 ps at tt
and 183 ps at ff (run 2026-12-24-decoder-bench). The extraction is C only, so the word line's
far end is the same node as the driver's output.

First access
------------

Run 2026-12-24-macro-first-access wrote 0xA5C3 to row 0 and 0x5A3C to row 15 of the
extracted macro through its pins and read both back, at tt and 1.2 V and at ss and 1.08 V,
and at ss also rows 5 and 10. The cycle was 3 ns: PRE_B low for 0.6 ns, WLEN high for 1.6 ns
from 0.75 ns. Every read returned the written word, and no cell of the 256 held a wrong bit
after any cycle.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V
     - ss, 1.08 V
   * - WLEN rising to the addressed word line rising
     - 155 to 183 ps
     - 242 to 340 ps
   * - WLEN rising to the last Q bit of a read
     - 701 and 762 ps
     - 1222 to 1375 ps
   * - CPU per cycle, default solver and KLU
     -
     - 11.9 and 6.9 CPU-s, and 77 to 80 and 20 CPU-s for the operating point

At ss the slowest read ends only 225 ps before WLEN falls. The column slice's read times were
measured with ideal word lines 100 ps after WLEN, and the real word lines take 2.4 to 3.4
times that. Mismatch, which slowed the slice's read by up to 125 ps, was not simulated on the
macro. The rated WLEN pulse must be set with these word lines. The run gave A 0.55 ns of
setup before WLEN, and the decoder bench needs about 0.6 ns at ss before its delay is WLEN's
alone (run 2026-12-24-decoder-bench), so part of the 340 ps is likely the predecoders settling.

The fault vddwl_short draws a Metal2 strap above the decoder from its VDD collector to the
VDD_WL line. lvs of the macro must fail, and in a patched copy it gave "the ports VDD and
VDD_WL are shorted".
