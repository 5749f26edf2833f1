# 2026-12-24-column-timing

This run measures the timing of the column slice `sram_column` that the datasheet and the
Liberty view need: the read and write times with mismatch, which set the rated word-line pulse,
and three minimum times of PRE_B against WLEN. Every figure below comes from run
2026-12-24-column-timing, at 1.08 V and 27 C, on the extracted cells ("c" parasitics) of commit
3020a6f. The word lines are ideal sources that follow WLEN by 100 ps, as in the slice bench,
because the row driver is not built yet.

| file | what it is |
|---|---|
| `mismatch.toml` | study config: the slice bench with 40 fixed-seed mismatch samples at ss and sf (its read row was run with a 500 ps limit and now carries the main config's 1200 ps; the figures do not depend on it) |
| `precharge.toml` | study config: the precharge deck and its pass row |
| `precharge.sp` | study deck, six cycles at one PRE_B and WLEN timing |
| `precharge.py` | post script of the deck, prints `pass` (0 or 1) |
| `sweep.sh` | the three sweeps at every corner, then `summary.py` |
| `summary.py` | least passing time per corner, from the run folders |

Both configs include `signoff/sram16x16.toml` and add stretch rows only. `signoff validate`
accepts both.

## Read and write times with mismatch

```
.venv/bin/python -m heavel.cells.build build
signoff sim runs/2026-12-24-column-timing/mismatch.toml slice -j 2 --out build/helper-timing/mismatch
```

The samples use the kit's `mos_ss_mismatch` and `mos_sf_mismatch` sections with seeds 1 to 40.
Each figure is the worst over the 16 rows of the slice bench, so its mean sits above the nominal
figure even though the mismatch itself has zero mean. Sigma is the sample standard deviation
(n - 1), as signoff prints it.

| figure | corner | nominal (ps) | worst (ps) | seed of worst | row of worst | mean (ps) | sigma (ps) |
|---|---|---|---|---|---|---|---|
| read (WLEN rising to Q valid) | ss | 1065.1 | **1189.9** | 35 | 15 | 1116.3 | 33.7 |
| read | sf | 818.9 | 905.7 | 7 | 7 | 855.3 | 22.8 |
| write (WL rising to q/qb crossing) | ss | 189.8 | **218.5** | 8 | 5 | 200.5 | 8.0 |
| write | sf | 174.1 | 204.2 | 14 | 1 | 187.0 | 8.9 |

No sample of either corner has a wrong bit (80 samples, `wrong_bits` = 0 in each). The nominal
figures of the same run match the slice bench at all five corners (tt 812.1 / 139.1, ff 639.0 /
99.8, fs 810.8 / 108.9 ps for read / write).

The worst corner of the write is ss, not sf. That holds without mismatch (190 against 174 ps)
and with it (218.5 against 204.2 ps). The `heavel:view:datasheet` row of `signoff/pending`
expects sf for the write, so it should be revisited. The rated word-line pulse is therefore set
by the read at ss, 1190 ps worst over the 40 samples (mean + 3 sigma is 1217 ps), and the write
at 219 ps is far shorter. The bench's WLEN pulse of 1.6 ns covers that read at 1.08 V.

## Precharge timing

### The deck

`precharge.sp` puts the slice and 16 bitcell rows (plus an edge dummy at each end) through six
cycles that all use the same timing:

| cycle | access | why |
|---|---|---|
| 0 | write 0 into row 1 (it holds 1) | leaves BL at 0 V |
| 1 | read row 2 (holds 1 on the BL side) | the cell that a low BL disturbs |
| 2 | write 1 into row 3 (it holds 0) | leaves BLB at 0 V |
| 3 | read row 4 (holds 0, so its 1 is on the BLB side) | the cell that a low BLB disturbs |
| 4 | read row 1 | read-back of cycle 0 |
| 5 | read row 3 | read-back of cycle 2 |

Times are taken between the 50 % points of VDD, and every edge is 50 ps. The deck has them as
parameters in ps, with the slice bench's values as defaults:

| parameter | meaning | bench value (ps) |
|---|---|---|
| `precharge_ps` | PRE_B low width | 550 |
| `setup_ps` | PRE_B rise to WLEN rise, negative when WLEN rises first | 100 |
| `hold_ps` | WLEN fall to PRE_B fall, negative when PRE_B falls first | 250 |
| `pulse_ps` | WLEN high width, not swept | 1600 |

The cycle is the sum of the four, so sweeping one time moves every later edge. WE and D change
halfway between one WLEN fall and the next WLEN rise. The run is always 17 ns and the table
always 3401 rows, so the post script fails on a missing or truncated table, as well as on any
WLEN, PRE_B or word-line pulse count that does not match the plan.

A point passes when both of these hold:

- for each of the four reads, Q stays on the side of the stored bit (above or at most VDD/2)
  from WLEN falling to the next WLEN rise, or to the end of the run for the last read,
- at every WLEN rise and at the end of the run, each of the 16 cells has q - qb beyond VDD/2
  with the sign that the plan expects, so no cell has flipped and both writes have landed.

The minimum of a time is the least grid value from which every greater grid value up to the
top of the range passes. Each time is swept alone at every corner, with the other two at the
bench values:

| time | range (ps) | step (ps) | points per corner |
|---|---|---|---|
| `precharge_ps` | 60 to 550 | 10 | 50 |
| `setup_ps` | -540 to 100 | 10 | 65 |
| `hold_ps` | -500 to 250 | 10 | 76 |

`precharge_ps` starts at 60 because a 50 ps edge pair needs at least 50 ps between its 50 %
points. `setup_ps` stops at -540 because below -550 WLEN would rise before PRE_B falls.

```
runs/2026-12-24-column-timing/sweep.sh build/helper-timing/sweep
```

### Results

| minimum time (ps) | tt | ss | ff | sf | fs | longest |
|---|---|---|---|---|---|---|
| PRE_B low width after a full write | 220 | **290** | 170 | 200 | 240 | ss |
| PRE_B rise to WLEN rise | <= -540 | <= -540 | <= -540 | <= -540 | <= -540 | no failure on the grid |
| WLEN fall to PRE_B fall | -390 | **-320** | -330 | -420 | -360 | ss |

At tt, the hold points at -490, -480 and -470 ps pass again below a failing stretch. The rule
above ignores them.

**PRE_B low width.** Near the limit, the read that fails at every corner is cycle 3. Row 4's read
of 0 returns 1 because BLB, which the write of 1 left at 0 V, is not back above the read
buffer's trip point when WLEN falls. The cell can raise BLB only through its NMOS access device,
so a short precharge is never made up during the read. No cell flips until the width is down
to 80 to 130 ps, depending on the corner. Row 4 is the first to flip, upset by the low BLB it is
read against, and at still shorter widths row 2 is upset by the low BL as well. ss is the
longest corner, not fs, even though the precharge devices are PMOS.

**PRE_B rise to WLEN rise.** Every point passes at every corner, down to WLEN rising 10 ps after
PRE_B falls. The word line is then up while the bit lines are still being precharged, and
neither cell disturbed by the low bit lines flips. The read finishes inside the remaining
WLEN pulse, which at -540 ps is 1060 ps after PRE_B rises. This time is therefore no constraint
while the WLEN pulse is 1.6 ns. Note that a shorter WLEN pulse would bring a limit back,
because the bit-line discharge only starts when PRE_B rises.

**WLEN fall to PRE_B fall.** With PRE_B low for 550 ps, two different reads set the limit. At tt,
ss, sf and fs it is again cycle 3. When PRE_B falls before WLEN, the precharge fights the write
driver until WLEN falls, so only about `precharge_ps + hold_ps` of the precharge is left to
restore BLB after the write of 1. At ff it is cycle 1: the early precharge raises BLB past the
read buffer's trip point before the latch closes, so Q loses the 1 just read. To separate the
two, we swept `hold_ps` once more with PRE_B low for 800 ps, which leaves only the latch limit:

```
signoff sim runs/2026-12-24-column-timing/precharge.toml precharge --corner tt,ss,ff,sf,fs -j 3 \
    --out build/helper-timing/hold-long-precharge --at precharge_ps=800 --at hold_ps=$(seq -s, -500 10 -300)
.venv/bin/python runs/2026-12-24-column-timing/summary.py build/helper-timing/hold-long-precharge
```

| `hold_ps` minimum with PRE_B low 800 ps (ps) | tt | ss | ff | sf | fs | longest |
|---|---|---|---|---|---|---|
| latch limit, failing read is cycle 1 | -450 | <= -500 | **-320** | -420 | -480 | ff |

The Liberty hold from WLEN fall to PRE_B fall can be quoted as -320 ps, but only together with a
PRE_B low width of at least 550 ps. For shorter precharges the write-recovery limit applies.
None of these figures includes a margin for mismatch.

### Time step

The deck limits the transient step to 40 ps. A first pass with 50 ps, as in the slice bench,
stopped with "timestep too small" at a PRE_B breakpoint for `setup_ps` = -460 at tt, ss and sf.
It gave the same minima as above for the two sweeps it finished (the hold sweep did not run).
All figures here are from the 40 ps deck. We then reran the boundary points with a 10 ps step,
using a scratch copy of the deck under `build/helper-timing/step/`. Every pass or fail was
unchanged: `precharge_ps` 280/290 at ss, `hold_ps` -340/-330/-320 at ss and ff, and `setup_ps`
-540 at ss and fs.

## CPU time

Each ngspice run uses one thread. signoff's `.spiceinit` sets `num_threads=1`, and one slice run
at tt took 9.7 s wall for 10.3 s of CPU, including the post script. A slice run costs about
8 CPU-s and a precharge run about 2.4 CPU-s. At most three simulations ran at once.

| runs | simulations | CPU (min) | wall (min) |
|---|---|---|---|
| mismatch (`-j 2`) | 85 | 11.1 | 5.6 |
| `sweep.sh` | 955 | 37.9 | 13.0 |
| hold with PRE_B low 800 ps | 105 | 4.1 | 1.4 |
| 10 ps step check | 10 | 0.8 | 0.4 |
| first pass with the 50 ps step, superseded | 575 | 23.0 | 7.9 |
| trials, coarse tt sweep and reproduction of the step error | about 50 | about 4 | |
| total | | about 81 | |

## Not run

- Mismatch on the precharge times. They are at the five process corners only.
- Mismatch at tt, ff and fs for the read and write times.
- Other supplies and temperatures, including the crossings of the ranges.
- The real WLEN-to-WL path of the row driver, and an "rc" extraction of the bit lines.
- `setup_ps` below -540 ps, where the order of the phases changes.

## Hand check of the precharge width

We checked the 290 ps at ss against the charge that the precharge devices have to move in the
failing cycle. After the write of 1 in cycle 2, BLB starts at VSS and BL at 0.68 V, because row 3
pulled BL down before it flipped. While PRE_B is low, BLB is charged by its own precharge device
and through the equalizer from BL. The width needed to bring it to the read inverter's trip
point is then about

```
t = t_edge + C_BLB * V_trip / I_pre
```

The numbers are from the extracted cells at ss, 1.08 V and 27 C, in the state of cycle 3 (D high,
WE low, every word line low). The scratch decks are in `build/helper-precharge/`.

| quantity | value | how it was found |
|---|---|---|
| V_trip | 0.590 V | DC sweep of BLB, R at VDD/2 |
| C_BLB, 0 to 0.59 V | 27.9 fF | charge drawn by a slow BLB ramp with PRE_B high |
| I_pre | 94 uA | DC with PRE_B low and BL held at 0.9 V, averaged as 1/I over BLB from 0 to 0.59 V |
| t_edge | 25 ps | half of the 50 ps PRE_B edge, before the devices reach full drive |

With D low, C_BLB is 21.0 fF, which matches the slice bench's hand estimate. The other 6.9 fF
is the write driver's node T, which follows BLB through the data device while D is high. BL sits
near 0.9 V for most of the charge. Holding it at VDD gives 132 uA, and BLB's own device alone
(BL at the level of BLB) gives 66 uA.

This gives t = 16.5 fC / 94 uA + 25 ps = 200 ps, or 150 to 275 ps between the two bounds of
I_pre. As a second check we simulated the column and its 18 cells with only PRE_B switching,
BLB starting at VSS and BL at 0.68 V. BLB reaches 0.59 V 203 ps after PRE_B's 50 % point (173 ps
with BL starting at VDD). In the study deck itself it takes 225 ps, for every width we looked at
between 270 and 550 ps.

The figure of 290 ps is 1.45 times the hand estimate, so the two agree within the factor of 2
that this check is meant to catch. The rest of the width is needed by the read, not by the
precharge:

- At 290 ps, BLB is at 0.78 V once PRE_B is high. During the read of row 4 it falls to 0.64 V,
  following BL as the cell discharges it. BL couples into BLB through node T and the bit-line
  wiring (1.3 and 0.8 fF). With BLB floating at 0.78 V and BL driven down as in the read, BLB
  fell by 0.11 V with D high and by 0.05 V with D low. The deck keeps D high after the write of
  1, which is the worse case.
- With BLB only about 0.05 V above its trip point, the 0.3 um NMOS of the read inverter pulls R
  and the latch node X down slowly. At 290 ps, Q flips 1.1 ns after WLEN rises. At 280 ps, BLB
  is at 0.61 V shortly before WLEN falls, X stays near 0.49 V and Q keeps the 1 of the write.

Taking V = 0.77 V, the level of BLB at PRE_B's rise at 290 ps, in place of V_trip (27.1 fF,
88 uA) gives 262 ps, within 10 % of the figure. The minimum width is therefore the time to charge
BLB to about 0.18 V above the trip point, and it will change with anything that changes how hard
the read pulls on BLB.
