#!/bin/sh
# Runs the two decks at sf from build/runs/wldriver-sizing; needs make extracted first.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
work="$root/build/runs/wldriver-sizing"
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cp "$root/runs/2026-12-24-wldriver-sizing/load.sp" "$root/runs/2026-12-24-wldriver-sizing/drive.sp" "$work/"
cd "$work"
for deck in load drive; do
    PDK=ihp-sg13g2 ngspice -b "$deck.sp" > "$deck.log" 2>&1
    grep -E '^(cwl|d50|tr|tf) ' "$deck.log"
done
