Column slice
============

The column slice ``sram_column`` sits under every bitcell column. It precharges and
equalizes the bit lines, writes through a driver that is gated by WLEN, and reads BLB through
a skewed inverter into a latch that is transparent while WLEN is high. It is the first cell
that the library's primitives carry: MOS rows, tap rows and dummy poly placed on the
placement grid and routed on the routing grids, in the bitcell's width of 3.80 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - BL, BLB
     - inout
     - Metal2, top edge, at the bitcell's x of BL and BLB
     - bit lines of the column
   * - PRE_B
     - input
     - Metal2, edge to edge
     - precharge and equalize while low
   * - WE
     - input
     - Metal2, edge to edge
     - write enable
   * - WLEN
     - input
     - Metal2, edge to edge
     - word-line enable; the write driver conducts and the latch is open while it is high
   * - D
     - input
     - Metal3, bottom edge
     - write data
   * - Q
     - output
     - Metal3, bottom edge
     - read data, held while WLEN is low
   * - VDD, VSS
     - supply
     - Metal1 rails, edge to edge, one per tap row
     - joined by the level above, as a row of standard cells is

PRE_B, WE and WLEN run from edge to edge, so the slices of a periphery row share them by
abutment. Under each strap column the periphery row leaves a gap of the strap's width
(1.26 um), which the macro fills with its own cell.

Circuit
-------

One cycle is PRE_B low, PRE_B high, WLEN high for the access, WLEN low. While PRE_B is low
three PMOS pull BL and BLB to VDD and short them together. During a write, BL is pulled down
when D is 0 and BLB when D is 1, through a stack of the data device, a device on WE and a
device on WLEN. Since WLEN is in the stack, a write's WE and D left over into the next
precharge can't pull a bit line down (design review R2).

During a read, the cell storing 1 on Q pulls BLB down. The read inverter has a 6.5 times
wider PMOS than NMOS, which puts its trip point at 0.59 V at ss and 1.08 V. Its output R
passes a transmission gate into the latch node X while WLEN is high, and the output stage
gives Q = X. When WLEN falls the gate closes and a clocked inverter from QN holds X. Note
that Q follows the read inverter while WLEN is high, so it dips low at the start of a read
(BLB is still high) and shows the written data during a write. Q must be sampled after WLEN
falls.

Every MOS row has one gate net, and a row's diffusion strips are listed left to right in
``heavel/cells/column.py``, so each pair of neighbouring strips is one finger. The layout
and the schematic are both written from that table. Widths come from ``heavel/cells/sizes.py``
(L = 0.13 um throughout).

.. list-table::
   :header-rows: 1

   * - Row
     - Type
     - Gate
     - Strips
     - Fingers x W (um)
     - Function
   * - precharge
     - PMOS
     - PRE_B
     - BL VDD BLB BL
     - 3 x 0.60
     - precharge both lines, equalize
   * - write_bl, write_blb
     - NMOS
     - DB, D
     - BL T BL, BLB T BLB
     - 2 x 0.80 each
     - data device of the write stack
   * - write_we
     - NMOS
     - WE
     - T U T
     - 2 x 0.80
     - write stack
   * - write_wlen
     - NMOS
     - WLEN
     - VSS U VSS WLENB
     - 3 x 0.80
     - foot of the write stack (2 fingers), and the NMOS of the WLEN inverter
   * - enable_p
     - PMOS
     - WLEN
     - VDD WLENB
     - 1 x 0.45
     - PMOS of the WLEN inverter
   * - data_n, data_p
     - NMOS, PMOS
     - D
     - DB VSS, DB VDD
     - 0.30, 0.45
     - DB = not D
   * - read_n, read_p
     - NMOS, PMOS
     - BLB
     - VSS R, R VDD R
     - 1 x 0.30, 2 x 0.98
     - read inverter
   * - pass_n, pass_p
     - NMOS, PMOS
     - WLEN, WLENB
     - R X
     - 0.60 each
     - transmission gate into the latch
   * - latch_n, latch_p
     - NMOS, PMOS
     - X
     - QN VSS, QN VDD
     - 0.50, 0.80
     - latch inverter
   * - out_n, out_p
     - NMOS, PMOS
     - QN
     - Q VSS N1, Q VDD P1
     - 2 x 0.50, 2 x 0.80
     - output inverter, and the QN device of the hold inverter
   * - hold_n, hold_p
     - NMOS, PMOS
     - WLENB, WLEN
     - N1 X, P1 X
     - 0.30 each
     - clock devices of the hold inverter

Layout
------

The slice is 3.80 x 19.80 um (75.2 um2, lvs reports 78.8 um2 for the drawn area). It holds
three CMOS stacks of the library (ptap, NMOS row, PMOS row mirrored, ntap, 5.4 um each), then
a ptap and one NMOS row for the data devices of the write driver, and on top an empty band of
one tap-row height (0.9 um). The band keeps the stacks' implants and wells clear of the
bitcell row above, whose VSS diffusion reaches 150 nm across the edge.

.. list-table::
   :header-rows: 1

   * - Rows
     - Holds
   * - n3 (top)
     - write_bl, write_blb
   * - p2, n2
     - precharge, enable_p; write_we, write_wlen
   * - p1, n1
     - data_p, read_p, pass_p; data_n, read_n, pass_n
   * - p0, n0 (bottom)
     - latch_p, out_p, hold_p; latch_n, out_n, hold_n

The gate pitch (0.51 um) does not divide the bitcell's width, so the seven columns of a row
are centred with 115 nm on each side, and every grid is moved by that much
(``load_grids(x_offset=...)``). The n-well of the PMOS rows reaches 90 nm past each side of
the outline, where it merges with the neighbouring slice's well.

Facing NMOS and PMOS gates on the same net are joined by a Metal1 stub between their gate
bars, and every source on a rail is tied to its tap row's rail in Metal1. The other nets are
routed by a small planner in ``column.py``: each net takes one Via1 on every strip or gate
bar, a Metal2 segment on each horizontal track it uses and, if it uses more than one, a
Metal3 trunk. Metal3 runs on its own minimum pitch (``routing_23_cmos_dense``, 0.41 um), which
gives nine tracks in the width where the gate-pitch grid leaves six that keep M3.b to a
neighbour's edge track. Nets are taken in a fixed order, the ones that cross the whole slice
first, and each takes the cheapest route that keeps M2.b and M3.b to every net before it and
meets the metal area rules. A floorplan that can't be routed raises ``RouteError``.

The top-level GDS is flat, and only the ports are labelled. The primitives' own pins and
labels are removed before flattening, since they would become stray pins.

Sign-off and benches
--------------------

signoff takes ``sram_column`` as a block through drc, lvs, pex and lef. The column-slice bench
(``benches/slice.sp``) runs on the extracted slice with 16 extracted bitcells on its bit
lines and a dummy cell at each end whose WL is at VSS. Each word line follows WLEN by 100 ps
with 50 ps edges, in place of the row driver. It writes row r with bit r of
0110 0101 1100 1001, starting every cell from the complement, so every write flips a cell.
Then it reads row 0 right after row 15 was written with the opposite data, and reads every
row back. Our own row ``column_wrong_bits`` requires zero wrong bits at 1.08 V at every
corner, and two stretch rows print the worst read time (WLEN rising to Q's last crossing of
VDD/2) and write time (WL rising to the cell's q and qb crossing).

The figures, the precharge timing and the read and write times under mismatch are in runs
2026-12-24-column-slice and 2026-12-24-column-timing, and the abutment under the array in run
2026-12-24-column-abutment.

The read time is long: near 1.1 ns at ss. BLB is a 20 fF line (8 fF of it the cells'
wiring) discharged by a 31 uA cell current, so it takes about 0.3 ns to reach the trip point,
and the read inverter then waits for BLB to fall well below the trip point before it can
drive R and the latch node. The test of the hand estimate checks this split at ss.

Two weaknesses are known. The write stack shares its node T between the two bit lines, so
while D is high the data device hangs T on BLB. That adds about 7 fF to BLB in a read (21.0
against 27.9 fF at ss, in run 2026-12-24-column-timing), and the slice bench, which keeps D at
row 15's value through the reads, includes it in its read times. T's wiring also couples BL
into BLB by about 1.3 fF. A stack with the WE device next to each bit line would take both
off the bit lines in a read, but its six devices and four more nets did not route on this
floorplan with the planner as it is. Second, the rails of the three stacks are separate
pieces joined only by the level above, so the slice's supply is only whole inside an array
row whose ends tie the rails together.

