# 2026-12-24-wldriver-sizing

The word-line load of one row and the row driver's timing into it, at sf, 1.2 V, 27 C, no
mismatch. `run.sh` runs both decks after `make extracted`.

| deck | circuit | figure |
|---|---|---|
| load.sp | 16 bitcells, 2 dummy columns and 3 straps (extracted) on one word line, bit lines at VDD, WL ramped 0 to 1.2 V | charge over 1.2 V: 29.6 fF |
| drive.sp | the extracted sram_wldriver into the same row, PA0 = PB = VDD, WLEN 1 ns pulse | below |

| VDD_WL | WLEN to WL0, 50% | WL0 rise, 10 to 90% | WL0 fall, 90 to 10% |
|---|---|---|---|
| 1.2 V | 158 ps | 100 ps | 136 ps |
| 0.9 V | 211 ps | 150 ps | 116 ps |

Before the layout existed, the same drive deck ran on the driver's schematic at 1.2 V with
three size variants (decks not kept, the netlists were written by editing the finger counts):

| NAND3 NMOS fingers | final PMOS fingers | WLEN to WL0 | rise | fall |
|---|---|---|---|---|
| 1 | 3 (chosen) | 143 ps | 94 ps | 127 ps |
| 2 | 3 | 113 ps | 82 ps | 133 ps |
| 1 | 4 | 143 ps | 83 ps | 134 ps |
| 2 | 4 | 109 ps | 69 ps | 140 ps |

The chosen sizes keep the rise near 100 ps, a fifth of the 0.5 ns planning write pulse.

Neither deck sets the cells' states, and their operating point leaves them at the metastable
point (q = qb = 0.61 V). With the states set by `.ic`, run 2026-12-24-wlvm-load measured the same
row at 29.46 fF and the same delay within 0.3 ps, so the figures above stand.
