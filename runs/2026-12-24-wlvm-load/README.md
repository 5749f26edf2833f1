# 2026-12-24-wlvm-load

In the wlvm bench, the 17 far cells of row 0 (columns 1 to 15 and the two dummy columns) only
load WL0. We carry each of them as `wl_load_cell`, which holds the parts of the extracted
bitcell that the word line sees:

| part | from the extracted bitcell | in wl_load_cell |
|---|---|---|
| access devices | X0 (BL to q) and X4 (BLB to qb), gate WL | the same two devices with every extracted parameter, q tied to VSS and qb to VDD |
| wiring capacitance | the 7 capacitors with WL at one end (1.14 fF) | the same capacitors, q and qb replaced as above |
| the rest | latch devices and capacitors between bit lines, supplies and storage nodes | dropped, since they carry no charge from WL |

With q at VSS and qb at VDD, every far cell stores 0, which is also the state of the cell under
test before its 0-to-1 write. The cell under test, the column's rows, the straps and the driver
stay whole. `benches/wl_load.py` writes the subcircuit from `build/extracted/sram_bitcell.spice`
into the marked block of `benches/wlvm.sp`, and `benches/wl_load.py --check` fails when that block
no longer matches the extraction (a test runs it in CI). Every figure here is at sf, 1.2 V and
27 C without mismatch, on the working tree of commit b6efb67 with the row driver and the wlvm
bench not yet committed.

## Word-line delay

`run.py` drives WL0 from the extracted `sram_wldriver` with a 1 ns WLEN pulse, as the driver
sizing study (2026-12-24-wldriver-sizing) did, into two rows:

| deck | WL0 load |
|---|---|
| `row.sp` | 16 extracted bitcells, 2 dummy columns and 3 straps, bit lines at VDD |
| `carried.sp` | the cell under test as a whole bitcell, 17 wl_load_cell and 3 straps |

Each cell's state is set by `.ic`, and the far cells of `carried.sp` are written for the same
state. A 0 V source between the driver and WL0 gives the charge delivered to the row from 0.2 to
1.2 ns, shown as a capacitance (load). Delays are taken at 50% of VDD (WLEN) and of VDD_WL (WL0),
rise and fall from 10 to 90% of VDD_WL.

```
make extracted
.venv/bin/python runs/2026-12-24-wlvm-load/run.py build/helper-load/study
```

| row | VDD_WL | WLEN to WL0 rising | WLEN to WL0 falling | WL0 rise | WL0 fall | load |
|---|---|---|---|---|---|---|
| whole cells | 1.2 V | 158.4 ps | 218.7 ps | 99.4 ps | 136.4 ps | 29.46 fF |
| carried | 1.2 V | 158.6 ps | 221.2 ps | 101.2 ps | 137.2 ps | 30.16 fF |
| whole cells | 0.95 V | 198.2 ps | 206.2 ps | 135.9 ps | 119.6 ps | 29.51 fF |
| carried | 0.95 V | 198.4 ps | 207.5 ps | 137.3 ps | 119.7 ps | 29.91 fF |

| VDD_WL | WLEN to WL0 rising | WLEN to WL0 falling | WL0 rise | WL0 fall | load |
|---|---|---|---|---|---|
| 1.2 V | +0.13% | +1.16% | +1.77% | +0.62% | +2.37% |
| 0.95 V | +0.08% | +0.66% | +1.03% | +0.14% | +1.35% |

The carried row delays WL0 by 0.2 ps, well within the 5% that the CI budget allows for
carrying the far cells. It loads WL0 about 2% more than whole cells do, most likely because a
held q stays at 0 V as the access device turns on, where the q of a whole cell rises a little.

With every cell storing 1 (q at VDD, qb at VSS, the far cells written for that state) each
figure moves by 0.1 ps or less and the load by 0.01 fF, so the differences above hold for both
states. We also ran the whole row without `.ic`, as `drive.sp` of the sizing study did. Its
operating point leaves every cell of the row at the metastable point, q = qb = 0.613 V. The
wlvm deck before this change did the same to its 17 far cells (seen in an operating point of
that deck, in which the column's rows settle at q = 1.2 V). That row gives 158.1 ps, 99.9 ps
rise and 29.60 fF at 1.2 V, the figures of the sizing study, so the far cells' state hardly
matters to the word line in any of the three cases.

## The wlvm bench

The deck from before this change was copied to `build/helper-load/wlvm_before.sp` and run
through a scratch config that includes `signoff/sram16x16.toml` and adds it as bench
`wlvm_before`. That deck differs from the present one only in its 17 far cells, which are
`sram_bitcell`, and in having no wl_load_cell block. Each run was timed with `/usr/bin/time`.

```
signoff sim build/helper-load/before.toml wlvm_before --corner sf --samples 0 --out build/helper-load/before-2
signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 0 --out build/helper-load/after-2
signoff sim build/helper-load/before.toml wlvm_before --corner sf --samples 4 -j 2 --out build/helper-load/before-mc4
signoff sim signoff/sram16x16.toml wlvm --corner sf --samples 4 -j 2 --out build/helper-load/after-mc4
```

| deck | samples | steps | wall | CPU | CPU per sample |
|---|---|---|---|---|---|
| whole cells | none | 54 | 77.5 s | 78.1 s | 78.1 s |
| carried | none | 54 | 49.2 s | 49.8 s | 49.8 s |
| whole cells | 4 on 2 cores | 217 | 131.2 s | 253.1 s | 63.3 s |
| carried | 4 on 2 cores | 217 | 104.0 s | 185.8 s | 46.4 s |

A first pair of single runs, made at the same time as each other, took 60.6 and 42.2 CPU-s. The
machine's speed varied by up to 30% between these runs, so the ratio is the figure to
keep: carrying the far cells saves 27 to 36% of the bench's CPU time. Each time includes
signoff's extraction of the four cells (about 3 s).

| deck | seed | steps 0 to 1 | steps 1 to 0 | wlvm_0to1_mv | wlvm_1to0_mv | wlvm_mv | wlvm_doc_mv |
|---|---|---|---|---|---|---|---|
| whole cells | none | 27 | 27 | 250 | 250 | 250 | 260 |
| carried | none | 27 | 27 | 250 | 250 | 250 | 260 |
| both | 1 | 24 | 25 | 220 | 230 | 220 | 230 |
| both | 2 | 28 | 29 | 260 | 270 | 260 | 270 |
| both | 3 | 29 | 26 | 270 | 240 | 240 | 250 |
| both | 4 | 28 | 28 | 260 | 260 | 260 | 270 |

Both decks stop each transition at the same step in every run. Without mismatch, the step tables
differ by at most 0.32 mV in the restored q and 13 nV in the read-back. Under mismatch the cell
under test, the column and its rows come before row 0 in the netlist, so they draw the same
values in both decks (the wlvm bench's draw test still finds the cell under test drawing what a
lone cell draws). The driver comes after row 0, so it must draw other values once the far cells
hold two devices each in place of six.

## Not run

- The 40-sample WLVM row, and any corner other than sf.
- The pull-up fault with the carried deck. Its far cells keep the nominal cell's access devices
  and capacitors, since the deck's block is written from the nominal extraction.
- An "rc" extraction of the word line, on which the position of the cells along WL0 would matter.
