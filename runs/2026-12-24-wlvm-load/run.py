"""Word-line delay of the whole row against the carried row, from the extracted cells; needs make extracted first."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("sram_bitcell", "sram_strap", "sram_wldriver")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VDD = 1.2
LEVELS = (1.2, 0.95)
FIGURES = ("delay_rise", "delay_fall", "rise", "fall", "charge")

# (folder, deck, far-cell state); None runs the whole row without .ic, as the wlvm deck does
CASES = [
    ("row_q0", "row.sp", 0),
    ("carried_q0", "carried.sp", 0),
    ("row_q1", "row.sp", 1),
    ("carried_q1", "carried.sp", 1),
    ("row_free", "row.sp", None),
]


def generator():
    spec = importlib.util.spec_from_file_location("wl_load", ROOT / "benches" / "wl_load.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def control(deck, state):
    lines = [f"{deck} control", ".control", "set num_threads=1", f"source {deck}"]
    for level in LEVELS:
        lines += [
            f"alterparam vwl={level}", f"alterparam state={state or 0}", "reset", "tran 1p 2n",
            f"meas tran delay_rise trig v(wlen) val={VDD / 2} rise=1 targ v(wl) val={level / 2} rise=1",
            f"meas tran delay_fall trig v(wlen) val={VDD / 2} fall=1 targ v(wl) val={level / 2} fall=1",
            f"meas tran rise trig v(wl) val={0.1 * level} rise=1 targ v(wl) val={0.9 * level} rise=1",
            f"meas tran fall trig v(wl) val={0.9 * level} fall=1 targ v(wl) val={0.1 * level} fall=1",
            "meas tran charge integ i(vsense) from=0.2n to=1.2n",
            *(f'echo "figure {level} {name} $&{name}"' for name in FIGURES),
        ]
    return "\n".join([*lines, "quit", ".endc", ".end", ""])


def run(work, name, deck, state):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "cells.spice").write_text("".join(f".include {EXTRACTED / cell}.spice\n" for cell in CELLS))

    # The far cells hold the cell under test's state, so one state runs everything as 0 and the other as 1.
    wl_load = generator()
    held = {"q": "VSS", "qb": "VDD"} if state != 1 else {"q": "VDD", "qb": "VSS"}
    netlist = (EXTRACTED / "sram_bitcell.spice").read_text()
    (folder / "wl_load.spice").write_text("\n".join(wl_load.load_cell(netlist, held)) + "\n")

    text = (HERE / deck).read_text()
    if state is None:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(".ic ")) + "\n"
    (folder / deck).write_text(text)
    (folder / "run.sp").write_text(control(deck, state))

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    figures = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "figure":
            figures[(float(words[1]), words[2])] = float(words[3])
    missing = [(level, figure) for level in LEVELS for figure in FIGURES if (level, figure) not in figures]
    if missing:
        raise SystemExit(f"{folder}: no {missing}")
    return figures


def main():
    work = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build" / "runs" / "wlvm-load"
    for cell in CELLS:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            raise SystemExit(f"no {EXTRACTED / cell}.spice; run make extracted")
    results = {name: run(work, name, deck, state) for name, deck, state in CASES}

    rows = ["| case | VDD_WL (V) | WLEN to WL0 rise (ps) | WLEN to WL0 fall (ps) | rise (ps) | fall (ps) | load (fF) |",
            "|---|---|---|---|---|---|---|"]
    for name, _, _ in CASES:
        for level in LEVELS:
            figures = results[name]
            rows.append(f"| {name} | {level} | " + " | ".join(
                f"{figures[(level, figure)] * 1e12:.1f}" for figure in FIGURES[:4])
                + f" | {figures[(level, 'charge')] / level * 1e15:.2f} |")
    rows += ["", "| carried against row | VDD_WL (V) | " + " | ".join(FIGURES[:4]) + " | load |",
             "|---|---|---|---|---|---|---|"]
    for state in ("q0", "q1"):
        for level in LEVELS:
            row, carried = results[f"row_{state}"], results[f"carried_{state}"]
            rows.append(f"| {state} | {level} | " + " | ".join(
                f"{(carried[(level, figure)] / row[(level, figure)] - 1) * 100:+.2f}%" for figure in FIGURES) + " |")
    table = "\n".join(rows) + "\n"
    (work / "figures.md").write_text(table)
    print(table, end="")


if __name__ == "__main__":
    main()
