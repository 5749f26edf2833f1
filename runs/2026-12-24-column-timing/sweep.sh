#!/bin/sh
# Precharge sweeps of the column slice, one time at a time, at every corner. Run from the project root.

config=runs/2026-12-24-column-timing/precharge.toml
out=${1:-build/helper-timing}
corners=tt,ss,ff,sf,fs

# 10 ps grids
# setup_ps stops at -540 because below -550 WLEN would rise before PRE_B falls.
signoff sim $config precharge --corner $corners -j 3 --out $out/precharge_ps \
    --at precharge_ps=$(seq -s, 60 10 550)
signoff sim $config precharge --corner $corners -j 3 --out $out/setup_ps \
    --at setup_ps=$(seq -s, -540 10 100)
signoff sim $config precharge --corner $corners -j 3 --out $out/hold_ps \
    --at hold_ps=$(seq -s, -500 10 250)

.venv/bin/python runs/2026-12-24-column-timing/summary.py $out/precharge_ps $out/setup_ps $out/hold_ps
