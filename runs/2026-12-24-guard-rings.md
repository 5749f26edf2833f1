# 2026-12-24-guard-rings

The guard rings are the `ptap_ring` (P+ diffusion in pSD, on VSS) and the `ntap_ring` (N+ diffusion
in an n-well annulus, on VDD) templates. Each is sized by the box it encloses, and every ring shape
stays outside that box. The ptap ring is 660 nm wide (pSD.c on both sides of a 300 nm diffusion) and
the ntap ring 780 nm (NW.e on both sides). The least box is 310 nm a side with 0.25 um2 of area
(pSD.b and pSD.l on the hole of the pSD) for the ptap ring and 620 nm a side (NW.b on the hole of
the well) for the ntap ring. In the double ring the pSD and the n-well keep 60 nm apart, so the
well is NW.f (240 nm) from the ptap diffusion.

We ran the kit's DRC decks by hand, main and extra rules with density off, on each top cell of
`tests/cases/primitives/rings.yaml`. The GDS was written with `heavel.primitives.cases` from a
script that added the two ring templates to the template library, because the library did not
list them when these runs were made. The command for each cell was

```
taskset -c 6,7 .venv/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=rings.gds --topcell=CELL --no_density --mp=2 --run_dir=DIR
```

and the items of the merged `*_full.lyrdb` were counted. `run_drc.py` found KLayout 0.30.8, and the
GDS was written with the klayout Python module 0.30.14.

| case | enclosed box (um) | main and extra decks | wall time (s) |
|---|---|---|---|
| ptap ring alone | 0.50 x 0.50 | clean | 48.7 |
| ptap ring alone | 0.31 x 0.81 | clean | 53.0 |
| ptap ring alone | 30 x 20 | clean | 58.4 |
| ntap ring alone | 0.62 x 0.62 | clean | 61.0 |
| ntap ring alone | 30 x 20 | clean | 49.3 |
| ntap ring around a ptap ring, margin 240 x 120 nm | ptap 0.50 x 0.50, ntap 2.30 x 2.06 | clean | 48.0 |
| ntap ring around a ptap ring, margin 240 x 120 nm | ptap 30 x 20, ntap 31.80 x 21.56 | clean | 50.4 |

No LU rule fired. The rings hold no device, so there is no diffusion for LU.a or LU.b to measure.

The same script drew five more cells, which are not in the case file. The ntap ring around a
0.50 x 0.50 um ptap ring at the least margin (60 nm) was clean. The other four were drawn one grid
step under a limit, past the template's own checks, to see that each limit is where the kit puts it:

| cell, one step under the limit | items |
|---|---|
| ptap ring, box 0.305 x 0.81 um | pSD.b 1, pSD.l 1 (the area is also under) |
| ptap ring, box 0.50 x 0.495 um | pSD.l 1 |
| ntap ring, box 0.615 x 0.62 um | NW.b 1 |
| double ring with a 55 nm margin | NW.f 4 |

Not run: LVS or extraction of the rings, the density and antenna decks, and DRC of a ring with a
design inside it. CI does not run these DRC checks.
