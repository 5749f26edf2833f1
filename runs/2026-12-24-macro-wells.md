# 2026-12-24-macro-wells

Our n-well check (heavel/checks/wells.py) on the macro built at commit ce00191, and the pairs
of wells behind its figure.

    .venv/bin/python -m heavel.checks.wells build/gds/sram16x16.gds sram16x16
    VDD to VDD_WL n-well spacing 2140 nm, NW.b1 1800 nm: VDD well at (20675, 36285), VDD_WL well at (22815, 36285) nm

The check found 31 n-wells on VDD (the core's strips and well-strap rows, the slices' ntap
rows, the predecoders, the driver groups' NAND3 wells and the ntap ring) and 4 on VDD_WL (the
final stage of each driver group). The closest VDD well to each VDD_WL well, from
`supply_wells` and `polygon_distance` in the same module:

| VDD well (nm) | VDD_WL well (nm) | spacing (nm) |
|---|---|---|
| NAND3 well of each driver group, x 8025 to 20675 | the same group's final stage, x 22815 to 31385 | 2140 |
| the core's first n-well strip, x 34450 to 36490 | each group's final stage | 3065 |
| the ntap ring | group 3's final stage | 4905 |

The core's left edge is a strap column with no n-well, and its first strip (in the dummy
column) starts 2140 nm inside the core. Against a bitcell placed right at its edge the driver
would keep less: its final-stage well ends 925 nm inside its right edge (25610 nm wide, well to
24685 nm), and the bitcell's well starts 880 nm inside its left edge, so the pair would be 1805
nm apart, 5 nm over NW.b1.
