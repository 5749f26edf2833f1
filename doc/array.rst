Array core
==========

The array core ``sram_array16x16`` holds the 16 x 16 bitcells of the macro with everything
that the cells need around them: strap columns that tie the substrate and join the supply
rails, a dummy row and a dummy column on each side, and a well-strap row at the top and the
bottom. It is the first block that the library's tiler builds. The tiler takes the bitcell,
the strap and the well-strap pieces as laygo2 templates and places them on a grid of their
own pitches, and the core's schematic is written from the same tiling, so every dummy device
is in the schematic exactly as drawn.

Tiling
------

Columns run from left to right as strap, dummy, columns 0 to 7, strap, columns 8 to 15,
dummy, strap. Rows run from bottom to top as well strap, dummy, rows 0 to 15, dummy, well
strap. Bitcells mirror about X on odd rows and about Y on odd columns, with the bottom dummy
row and the left dummy column counted as row and column -1. So row 0 shares its VSS edge
with the bottom dummy row, and both well-strap rows sit on a VDD edge.

.. list-table::
   :header-rows: 1

   * - Element
     - Cell
     - Where
     - Tied to
   * - bitcell
     - ``sram_bitcell``
     - rows 0 to 15, columns 0 to 15
     - BL<c>, BLB<c>, WL<r>
   * - dummy row
     - ``sram_bitcell``
     - below row 0 and above row 15
     - its own WL to VSS, through the tied straps; BL and BLB are the live bit lines
   * - dummy column
     - ``sram_bitcell``
     - left of column 0 and right of column 15
     - its own BL and BLB to VDD, in both well-strap rows; WL is the live word line
   * - strap column
     - ``sram_strap``
     - both edges and after column 7, on every live row
     - substrate tie and Metal2 lines on VSS and VDD; carries WL<r> in Metal3
   * - tied strap
     - ``sram_strap_tied``
     - the strap columns of the dummy rows
     - as the strap, with the Metal3 word line dropped onto the VSS line by a Via2
   * - well strap
     - ``well_strap`` (library template)
     - a row above and below the array, a piece under every column
     - ntap in every column's n-well strip, on the VDD rail

The design review's R3 and R5 are the reasons for the dummy ties and the well straps. A dummy
row shares its bit lines with the live column, so only its own word line may be tied, and a
dummy column continues the live word line, so only its own bit lines may be tied. The
n-well strips of mirrored columns stay 1.76 um apart, so each strip gets its own ntaps in the
well-strap rows, as a second tie beside the tie that every bitcell carries.

Each strap carries a VSS line and a VDD line in Metal2 from edge to edge, each dropping onto
its Metal1 rail through a Via1 in every row. They join the horizontal rails of all rows, so
VDD and VSS are each one net inside the core and not pieces that the level above has to
join. In the well-strap pieces under the strap columns the VDD line drops onto the well
strap's rail as well.

The well strap is drawn for the row above it. The bitcell's pSD reaches 330 nm past its VDD
edge, so the ntap keeps pSD.d below that, and the piece is 1.36 um tall. Its n-well runs up to
the edge and overlaps the column's own strip. The bit lines pass through it in Metal2, so the
bottom piece carries them to the core's lower edge, where the column slices meet them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - BL0 to BL15, BLB0 to BLB15
     - Metal2, bottom edge, at the bitcell's x of BL and BLB of each column
   * - WL0 to WL15
     - Metal3, left edge, in the left strap column, at the row's word-line height
   * - VDD, VSS
     - Metal2 lines of the left strap column, bottom edge

Size and devices
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - outline
     - 72.18 x 28.73 um (2073.7 um2)
   * - area per bit
     - 8.10 um2, against the bitcell's pitch of 5.491 um2 (68% of the core is live cells)
   * - width
     - 18 bitcell columns of 3.80 um and 3 strap columns of 1.26 um
   * - height
     - 18 rows of 1.445 um and 2 well-strap rows of 1.36 um
   * - devices
     - 1998: 324 bitcells of 6 devices (256 live, 68 dummy) and 54 strap capacitors

The outline, area and device count come from the sign-off run recorded in
runs/2026-12-24-array-core, where lvs matched 1998 devices and 50 ports.

Sign-off
--------

The core is a block of its own in signoff (``row = false``, no LEF). It passes drc on the
kit's main and extra decks with density off, lvs with its 50 ports and device sizes, and
pex. A ptap guard ring around the core is left to the macro, whose rings enclose it.

The fault word_lines_grounded draws the live rows' strap columns as the tied strap of the
dummy rows, which is the short of design review R3 seen from the word-line side. Every word
line of the layout is then on VSS while the schematic keeps them apart, and lvs of the core
must fail. A run in a patched copy gave "the ports WL0 and WL1 are shorted (that net is the
substrate's)" and the same for every other pair.

In the extraction every word line carries 19.71 fF of wiring and every bit line 8.91 to
9.05 fF (run 2026-12-24-array-core, net-capacitance table). The word lines come out 5.5%
under the sum of 18 lone bitcells and 3 straps, because in the array a word line couples to
the rows above and below where the lone cell sees VSS. The bit lines come out 7 to 8% over,
because a bit line faces the same line of the mirrored neighbouring column 0.64 um away.
The whole core holds 894 fF of wiring.
