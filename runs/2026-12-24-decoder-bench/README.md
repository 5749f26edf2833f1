# 2026-12-24-decoder-bench

The decoder bench (benches/decoder.sp with the post script benches/decoder.py) steps A through
the 16 addresses with a WLEN pulse each, at 1.08 V with VDD_WL = VDD, and puts a full row's
word-line load on every output: 18 `wl_load_cell` (16 columns and the 2 dummy columns) and the
row's 3 straps. A row is wrong when its word line stays under 90% of VDD_WL or another word line
rises over 10% of VDD. The delay is WLEN rising through VDD/2 to the addressed word line rising
through VDD_WL/2, worst over the 16 addresses.

Each corner was run once with

    taskset -c N signoff sim signoff/sram16x16.toml decoder --corner C -j 1 --at vdd=1.08 [--schematic]

on main after commit 308e38d (decoder layout), with the deck's final stimulus: A changes 0.1 ns
after WLEN falls, 0.65 ns before the next WLEN rise.

| corner | extracted: wrong rows | extracted: delay (address) | schematic: wrong rows | schematic: delay (address) |
|---|---|---|---|---|
| tt | 0 | 222.8 ps (7) | 0 | 194.9 ps (4) |
| ss | 0 | 275.1 ps (7) | 0 | 241.8 ps (0) |
| ff | 0 | 182.6 ps (7) | 0 | 159.8 ps (4) |
| sf | 0 | 225.8 ps (7) | 0 | 196.2 ps (0) |
| fs | 0 | 221.3 ps (7) | 0 | 195.7 ps (4) |

The extracted decoder is 13 to 15% slower than its schematic. Address 7 (the top row of group 1)
is the slowest after extraction at every corner; which wire makes it so was not looked into.

A first version of the stimulus changed A at the start of each period, only 0.3 ns before WLEN
rose. On the extracted decoder it gave 0 wrong rows at every corner but a delay of 529.2 ps at ss
(347.3 at tt, 208.7 at ff, 312.8 at sf, 377.6 at fs), each at address 8, where all four address
bits change. The predecoders had not settled when WLEN rose, so the figure held their delay as
well. The deck was changed to give A its time during precharge, as the macro's cycle does.

CPU per run, from /usr/bin/time around signoff sim (one ngspice thread, user time): 5.9 to 7.0 s
extracted and 6.7 to 8.0 s on the schematic. Repeats on this machine differ by up to about 20%.

Not run: mismatch samples, supplies other than 1.08 V, a lowered VDD_WL, and a word line with
wire resistance (the load is lumped, as the extraction is C only).

## Address setup at ss

The deck's `hold` parameter sets how long after WLEN falls A changes, so the setup of A before
the next WLEN rise is 0.75 ns less `hold`. The ss run folder of `signoff sim` was copied and its
`run.sp` run again by hand with `hold` changed (ngspice -b with the kit's `.spiceinit`, one
thread), and the post script read each table.

| setup of A before WLEN (ns) | wrong rows | worst WLEN-to-WL delay (address) |
|---|---|---|
| 0.65 (the deck) | 0 | 275.1 ps (7) |
| 0.55 | 0 | 305.3 ps (8) |
| 0.45 | 0 | 376.1 ps (8) |
| 0.35 | 0 | 478.0 ps (8) |

Below about 0.6 ns the predecoders are still settling when WLEN rises at ss and 1.08 V, and
the delay grows with the shortfall. The first write and read of the macro (run
2026-12-24-macro-first-access) gave A 0.55 ns, and some of its word lines rose up to 340 ps
after WLEN at ss. The setup is the likely cause, but the macro was not run again with a longer
one. The address setup of the datasheet must cover this.
