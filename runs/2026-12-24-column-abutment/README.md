# 2026-12-24-column-abutment

`abutment.py` places one bitcell column, four rows high, between two strap columns, and the
column slice `sram_column` under it. Every cell is a laygo2 template from
`heavel/cells/templates.py`, placed by slot on a grid that repeats strap, bitcell, strap, and
the design is written with `heavel.export.write_laygo2`. The script writes a layout with
the bitcell column as drawn (BL on the left), one with it mirrored about Y (BL on the right),
and one with three columns, as the array alternates its columns.

| slot | left strap (1.26 um) | bitcell (3.80 um) | right strap (1.26 um) |
|---|---|---|---|
| rows 1 and 3 | MX | MX, or R180 in the mirrored layout | R180 |
| rows 0 and 2 | R0 | R0, or MY in the mirrored layout | MY |
| slice row | empty | `sram_column`, R0 or MY to follow the column | empty |

Row 0 is not mirrored, so its VSS rail lies on the array's bottom edge, facing the slice. The
slice's prBoundary fills the bitcell column's slot one row down, so its top edge meets that rail.
The script then checks that the slice has a Metal2 pin for each of BL and BLB on its top edge with
exactly the x span of the bitcell's line, and exits with 1 if not. Without
`build/gds/sram_column.gds` it writes the array part alone (`column_array.gds` and
`column_array_my.gds`). The array part XORs empty against the strap, bitcell, strap columns
of `runs/2026-12-23-array-drc/tile.py` placed the same way.

These shapes of the array reach below its bottom edge, so the slice's top must be drawn to suit them:

| layer | below y = 0 | where |
|---|---|---|
| Metal1 (VSS rail) | 80 nm | across all three slots |
| Cont | 80 nm | pull-down sources centred at x 1.68 and 4.64 um, strap ties |
| Activ | 150 nm | the same contacts |
| pSD | 250 nm | strap ties only, in the empty slots |

x is measured from the left edge of the left strap, so the bitcell slot spans 1.26 to 5.06 um.

## Running it

From the repository root (KLayout 0.30.8):

```
.venv/bin/python runs/2026-12-24-column-abutment/abutment.py build/helper-abutment/gds
cd build/helper-abutment
/work/main/.venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=gds/column_array.gds --topcell=column_array --no_density --mp=2 --run_dir=drc/column_array
```

The other layouts ran the same way under their own names (`column_array_my`, and with the
slice `column_abutment`, `column_abutment_my` and `column_abutment_group`). The decks are main and extra rules,
because `--disable_extra_rules` is not given, and density is off. With `--mp=2` the tables
run one by one and their reports are merged into one `*_full.lyrdb`, so a clean merged report
means that both decks are clean.

## Results

The array part alone was checked first, before the slice existed:

| layout | main deck | extra deck (sg13g2_maximal) | wall time |
|---|---|---|---|
| `column_array` (bitcell R0/MX) | clean | clean | 60 s |
| `column_array_my` (bitcell MY/R180) | clean | clean | 66 s |

With the slice, the script writes three layouts: the single column as drawn
(`column_abutment`), mirrored (`column_abutment_my`), and three columns R0, MY, R0 between
the two straps with a slice under each (`column_abutment_group`), so that the slices abut
each other on both of their edges as in the array.

| layout | size (um) | main and extra decks | wall time (CPU) |
|---|---|---|---|
| `column_abutment` | 6.32 x 25.83 | clean | 64 s (112 s) |
| `column_abutment_my` | 6.32 x 25.83 | clean | 68 s (120 s) |
| `column_abutment_group` | 13.92 x 25.83 | clean | 62 s (110 s) |

A first run of `column_abutment_group` found 28 pSD.b faults where two slices meet: each
slice's p+ implant stopped at its own tap and PMOS rows, 80 to 230 nm short of the outline,
so the implants of neighbouring slices were closer than 0.31 um. The slice now carries its
p+ implant out to the outline over those rows, so the implants of two slices merge, and the
run above is after that change. The single-column layouts did not show it, because they have
no neighbouring slice.

Not run: LVS or extraction of the abutted layouts. The slice's BL and BLB pins are checked
against the bitcell's lines by the script itself.
