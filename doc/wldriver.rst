Row driver
==========

The row driver ``sram_wldriver`` drives the word lines of four bitcell rows. Each row has a
NAND3 on VDD, whose output WL_B is low only while its predecoded address lines PA and PB and
WLEN are all high, and a final inverter that turns WL_B into the word line. The final
inverter's PMOS has its source and n-well on VDD_WL, a supply of its own, so the word line
swings from 0 to VDD_WL. In use VDD_WL equals VDD. It is lowered only to measure the
word-line voltage margin (WLVM), and the wlvm bench writes through this cell.

The cell is 25.61 x 5.78 um. Its height is four bitcell rows, so one driver cell sits beside
every group of four rows and the four cells of the 16-row array stack without mirroring.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - PA0 to PA3
     - input
     - Metal3, bottom to top edge, at x = 13.26, 10.20, 7.14 and 4.08 um
     - predecoded A[1:0], shared by the four driver cells
   * - PB
     - input
     - Metal2 at y = 5.59 um, from the left edge
     - predecoded A[3:2] of this group of rows
   * - WLEN
     - input
     - Metal3, bottom to top edge, at x = 0.51 um
     - word-line enable, shared by the four driver cells
   * - WL0 to WL3
     - output
     - Metal3 at the right edge, at y = 0.68, 2.21, 3.57 and 5.10 um, as wide as the bitcell's word line
     - word lines; rows 1 and 3 are the mirrored rows of the group
   * - VDD
     - supply
     - Metal1 rail over the NAND3 ntap row
     - NAND3 and its n-well
   * - VDD_WL
     - supply
     - Metal1 rail over the final stage's ntap row, and Metal3 from the bottom to the top edge at
       x = 17.34 um, joined to the rail by a Metal1 spur and a Via1 and Via2 in the band above the stack
     - final inverters and their n-well, never joined to VDD in the cell; stacked drivers join
       VDD_WL by abutment of the Metal3 line
   * - VSS
     - ground
     - Metal1 rail along the bottom edge
     - every NMOS

Word line WL_r is high while PA_r, PB and WLEN are high. The level shift is safe only while
VDD_WL <= VDD: with WL_B at VDD the final PMOS sees Vgs = VDD_WL - VDD <= 0.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers x W (um), L = 0.13 um
   * - NAND3 NMOS, one per input, in series (WLEN next to VSS)
     - 1 x 0.90 each
   * - NAND3 PMOS, one per input, in parallel
     - 1 x 0.45 each
   * - final NMOS
     - 2 x 0.60
   * - final PMOS, on VDD_WL
     - 3 x 0.90

The final inverter is sized for a full row. The word line of one row carries 16 bitcells,
the two dummy columns and three straps. From the extracted cells that load is 29.6 fF at sf
(run 2026-12-24-wldriver-sizing), and the driver adds 2.7 fF of its own output wiring.
With the extracted driver into that load at sf and 1.2 V, the word line rises 158 ps after
WLEN (50% to 50%), with a 10 to 90% rise of 100 ps and a fall of 136 ps. With VDD_WL 300 mV
lower the delay is 211 ps and the rise 150 ps. Two fingers on each NAND3 NMOS would cut the
delay by 30 ps and the rise by 12 ps on the schematic, which did not seem worth the width.

Layout
------

One CMOS stack (ptap, NMOS row, PMOS row, ntap) lies along the bottom edge, with a 380 nm
band above it for PB. From left to right:

.. list-table::
   :header-rows: 1

   * - x (um)
     - Contents
   * - 0 to 1.53
     - WLEN's Metal3 line
   * - 1.53 to 13.77
     - the NAND3s of rows 3, 2, 1 and 0, six gate pitches each, with their n-well and ntap on VDD
   * - 13.77 to 16.32
     - a gap of five gate pitches with no n-well
   * - 16.32 to 24.48
     - the final inverters of rows 0 to 3, four gate pitches each, with their n-well and ntap on VDD_WL
   * - 24.38 to 25.61
     - the word-line exits on Metal3

The NAND3s and the final inverters are ordered in opposite senses so that every row's WL_B
crosses as few other stages as possible. Each row's WL_B and then its WL share one Metal2
lane, the free track nearest its word line. The series nodes of each NAND3 are joined by
Metal1 jumpers, and each input's NMOS and PMOS gate bars by one Metal1 link.

The VDD_WL well is 2.14 um from the VDD well, where NW.b1 asks for 1.8 um. Note that the
kit's DRC deck does not see this spacing in the cell. It flags NW.b1 only between wells on
different nets, and its connectivity runs through the transistors' diffusion, so here it
takes VDD and VDD_WL for one net: a copy with the wells 1.0 um apart passed the whole deck.
Our own measurement (``heavel.cells.wldriver.check_wells``, run in the tests) finds each
supply's wells by their ties and fails below 1.8 um. The macro needs the same check.

Sign-off
--------

The cell is a block in signoff: drc, lvs (44 devices, 13 ports), pex and lef pass. Its
extraction is what the wlvm bench simulates.
