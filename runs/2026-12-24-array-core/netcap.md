# 2026-12-24-array-core: word and bit line wiring

The array core `sram_array16x16` holds 16 x 16 bitcells. It has strap columns at both edges and after
column 7, a dummy row above and below, a dummy column left and right, and a well-strap row at the top
and at the bottom. A word line therefore crosses 18 bitcells (16 live and the 2 dummy columns) and
3 straps, and a bit line runs through 18 bitcells (16 live rows and the 2 dummy rows) and 2 well-strap
pieces. The sign-off run extracts the core flat, with the wiring as net-to-net capacitors and no
resistors. Here we take the total wiring capacitance of every word and bit line from that extraction,
and we compare it with the sum of the parts taken from the lone bitcell and strap extractions.

## How the figures are made

`netcap.py` reads its inputs through `heavel.netcap`, which adds up every capacitor that has the net on
one side. The line totals come out of the array's netlist. The per-cell sum is 18 times the bitcell's
own total for the line, plus 3 times the strap's WL total for a word line, or 2 well-strap pieces for a
bit line. The pieces have no extraction of their own, so we priced them by hand. Each one is a bare
Metal2 line, 0.20 um wide and 1.36 um long (the array's outline height less 18 bitcell heights, halved).
The Metal2 defaults of the PDK's Magic extraction rules give 18.18 aF/um2 to ground and 34.8 aF/um of
fringe on each long edge, so a piece comes to 0.0996 fF. This leaves out the VDD rail under the line's
end and any neighbour, and the whole estimate is 2.4 % of a bit line.

A line passes when it is within 20 % of its per-cell sum. A factor of 2 either way is well outside
that, and the script also checks that the largest figure doubled and the smallest halved would both
fail. Any failure makes it exit with 1.

The same totals can be had by hand for a few nets, for example

```
$ .venv/bin/python -m heavel.netcap build/signoff/sram16x16/netlists/sram_array16x16.spice BL6 BL7 BL8
BL6          9.0024 fF
BL7          8.9054 fF
BL8          8.9366 fF
largest      9.0024 fF  BL6
smallest     8.9054 fF  BL7
```

## Results

Every figure below is from `netcap.py` of this run on the extraction with sha256 626f263baf17 (layout
d8d239088e80).

| lines | largest (fF) | smallest (fF) | per-cell sum (fF) | largest vs sum | smallest vs sum |
|---|---|---|---|---|---|
| WL0 to WL15 | 19.711 (every WL) | 19.711 (every WL) | 20.857 | -5.5 % | -5.5 % |
| BL0 to BL15 | 9.005 (BL0) | 8.905 (BL7) | 8.306 | +8.4 % | +7.2 % |
| BLB0 to BLB15 | 9.052 (BLB8) | 9.049 (BLB1) | 8.354 | +8.4 % | +8.3 % |

The per-cell sums are 18 x 1.1372 + 3 x 0.1290 fF for a word line, and 18 x 0.4504 (BL) or
18 x 0.4530 (BLB) + 2 x 0.0996 fF for a bit line. Without the two pieces the bit lines' sums are
8.107 and 8.155 fF. The 16 word lines agree to the last digit, because the dummy rows give WL0 and
WL15 the same layout around them as the inner rows have. Only the net of the dummy row's word line
differs (VSS).

The split of one inner line of each kind by what is on the other side of its capacitors shows where
the difference sits:

| other side (fF) | WL8 | per-cell WL | BL3 | per-cell BL |
|---|---|---|---|---|
| word lines | 5.396 | 0 | 2.920 | 3.195 |
| bit lines | 5.840 | 6.390 | 1.899 | 0.402 |
| VDD | 1.893 | 0.775 | 2.122 | 2.068 |
| VSS (with the pieces, for BL) | 3.378 | 10.642 | 0.849 | 1.430 |
| storage and dummy nodes | 3.205 | 3.051 | 1.212 | 1.212 |

The word lines come out 5.5 % under the parts because in the array a word line couples 5.4 fF to
the word lines of the rows above and below, where the lone cells send 7.3 fF more to VSS. The bit lines
come out 7 to 8 % over because each couples 1.46 fF to the bit line of the neighbouring column, which
the lone cell does not see (the columns are mirrored, so BL faces BL 0.64 um away across the cell edge).

The ties of the dummies move some capacitance between the rows of the table. The dummy columns' bit
lines are tied to VDD, so 0.7 fF of a word line's share to bit lines is counted under VDD. The dummy
rows' word lines are tied to VSS, so about 0.36 fF of a bit line's share to word lines is counted under
VSS, and its capacitance to VSS is still 0.6 fF below the parts.

At the ends of the spread, BL0 faces the dummy column's BL, which is tied to VDD, and BL7 has the
middle strap column beside it instead of a bit line, so it couples to the strap's VSS line and only
0.03 fF to BL8.

## Devices and the whole array

The extraction holds 1350 `sg13_lv_nmos` and 648 `sg13_lv_pmos` lines, 1998 devices in all. That is
324 bitcells of 4 and 2 plus 54 straps of one NMOS each, and it is the count that the report's LVS
item matches. The report's `sram_array16x16.wiring_fF` is 894.255 fF, and the 6379 capacitors of the
netlist add up to the same figure.

## Running it

From the repository root:

```
taskset -c 4,5 .venv/bin/python runs/2026-12-24-array-core/netcap.py > build/helper-netcap/netcap.txt
```

The sign-off run rewrites its folder in place, and it did so more than once while this work was done. The
script therefore copies what it reads into `build/helper-netcap/inputs/` first and works on the copies.
It fails if the array netlist's total is not the report's figure, or if the layout's hash is not the
one the report lists as its input. The files read are `build/signoff/sram16x16/report.json`,
`build/signoff/sram16x16/netlists/sram_array16x16.spice`, `sram_bitcell.spice` and `sram_strap.spice`
in the same folder, and `build/gds/sram_array16x16.gds` and `build/gds/sram_bitcell.gds` for the
outlines.

## Not done

The well-strap piece was not extracted on its own, so its 0.0996 fF is a hand estimate that was not
checked against Magic. The layout was not written again with `heavel.cells.array.Array().layout()`,
and the GDS from `build/gds/` was used as the report lists it. Only capacitance was looked at, because
the extraction has no wire resistance. The column slice and the word-line driver netlists were not
read, and nothing was simulated. `heavel.netcap` refuses `sram_column.spice`, which has a resistor
line (`Rfloat0`, 1e15 ohm to node 0).
