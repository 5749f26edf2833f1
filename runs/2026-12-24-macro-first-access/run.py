"""First write and read of the extracted sram16x16 through its pins, with the CPU time of each run."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from heavel import wrdata
from heavel.slice import crossings, pulses

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
NETLIST = ROOT / "build" / "extracted" / "sram16x16.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

BITS = 16
ROWS = 16
WORD = 0xA5C3
MASK = (1 << BITS) - 1

# timing of access.sp
CYCLE = 3e-9
CHANGE = 0.2e-9
EDGE = 50e-12
STEP = 5e-12
MAX_STEP = 50e-12

# Each read follows the write of the other row, so Q flips on every bit of every read.
PLAN = (
    ("write", 0, WORD),
    ("write", 15, ~WORD & MASK),
    ("read", 0, None),
    ("read", 15, None),
    ("write", 5, WORD),
    ("write", 10, ~WORD & MASK),
    ("read", 5, None),
    ("read", 10, None),
)

# name: (section of cornerMOSlv.lib, supply, cycles, KLU)
CASES = {
    "tt": ("mos_tt", 1.2, 4, False),
    "ss": ("mos_ss", 1.08, 8, False),
    "ss-klu": ("mos_ss", 1.08, 8, True),
    "ss4": ("mos_ss", 1.08, 4, False),
    "ss4-klu": ("mos_ss", 1.08, 4, True),
}

SIGNALS = (["v(wlen)", "v(pre_b)"] + [f"v(q{bit})" for bit in range(BITS)]
           + [f"v(xmacro.wl{row})" for row in range(ROWS)]
           + [f"v(xmacro.bl{bit})" for bit in range(BITS)] + [f"v(xmacro.blb{bit})" for bit in range(BITS)])


class AccessError(ValueError):
    """The netlist, the run or its table does not give what the run needs."""


# the macro

def initial_words(plan=PLAN):
    """Starting word of each row: each written row holds the complement of its first write, every other row a checkerboard."""
    words = [0x5555 if row % 2 == 0 else 0xAAAA for row in range(ROWS)]
    for operation, row, word in reversed(plan):
        if operation == "write":
            words[row] = ~word & MASK
    return words


def expected(plan=PLAN):
    """(Q word, stored words) after each cycle of plan."""
    stored = initial_words(plan)
    result = []
    for operation, row, word in plan:
        if operation == "write":
            stored[row] = word
        elif operation != "read":
            raise AccessError(f"unknown operation {operation!r}")
        result.append((stored[row], list(stored)))
    return result


def storage_nodes(netlist):
    """(q, qb) net of the bitcell at each (row, bit), found from the access devices between wl<row> and bl<bit> or blb<bit>."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = words[1:4]
        row = re.fullmatch(r"wl(\d+)", gate)
        if not row:
            continue
        for line_net, node in ((drain, source), (source, drain)):
            bit = re.fullmatch(r"(blb?)(\d+)", line_net)
            if bit:
                key = (int(row.group(1)), int(bit.group(2)), bit.group(1))
                found.setdefault(key, set()).add(node)
    nodes = {}
    for row in range(ROWS):
        for bit in range(BITS):
            pair = []
            for side in ("bl", "blb"):
                candidates = found.get((row, bit, side), set())
                if len(candidates) != 1:
                    raise AccessError(f"{len(candidates)} storage nets on the {side} side of row {row}, bit {bit}")
                pair.append(candidates.pop())
            nodes[(row, bit)] = tuple(pair)
    extra = sorted(key for key in found if key[0] >= ROWS or key[1] >= BITS)
    if extra:
        raise AccessError(f"access devices outside the 16 x 16 array: {extra[:4]}")
    return nodes


def latch_nodes(netlist):
    """(x, qn) of each column's output latch."""
    nets = set(netlist.split())
    nodes = []
    for bit in range(BITS):
        pair = (f"xcolumn{bit}_x", f"xcolumn{bit}_qn")
        missing = [net for net in pair if net not in nets]
        if missing:
            raise AccessError(f"no net {missing[0]} in the netlist")
        nodes.append(pair)
    return nodes


# the deck

def pwl(values, vdd):
    """PWL text of a pin that holds values[k] in cycle k and moves CHANGE into each cycle."""
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            start = cycle * CYCLE + CHANGE
            points += [(start, values[cycle - 1]), (start + EDGE, values[cycle])]
    return "pwl(" + " ".join(f"{time * 1e9:.4g}n {vdd if value else 0}" for time, value in points) + ")"


def continued(head, items, per_line=8):
    lines = [head + " " + " ".join(items[:per_line])]
    lines += ["+ " + " ".join(items[start:start + per_line]) for start in range(per_line, len(items), per_line)]
    return lines


def plan_text(plan, cells, latches):
    lines = ["* address"]
    for pin in range(4):
        lines.append(f"va{pin} a{pin} 0 " + pwl([(row >> pin) & 1 for _, row, _ in plan], "{vdd}"))

    # reads keep the last write's data on D, as a controller that changes nothing would
    writes, data, enable = None, [], []
    for operation, _, word in plan:
        writes = word if operation == "write" else writes
        data.append(writes if writes is not None else 0)
        enable.append(operation == "write")
    lines += ["", "* write enable and data", "vwe we 0 " + pwl(enable, "{vdd}")]
    for bit in range(BITS):
        lines.append(f"vd{bit} d{bit} 0 " + pwl([(word >> bit) & 1 for word in data], "{vdd}"))

    lines += ["", "* initial states", "* Every cell is set, since the operating point would leave it at its metastable point."]
    words = initial_words(plan)
    settings = []
    for (row, bit), (q, qb) in sorted(cells.items()):
        one = (words[row] >> bit) & 1
        settings += [f"v(xmacro.{q})={'{vdd}' if one else 0}", f"v(xmacro.{qb})={0 if one else '{vdd}'}"]
    for x, qn in latches:
        settings += [f"v(xmacro.{x})=0", f"v(xmacro.{qn})={{vdd}}"]
    lines += continued(".ic", settings, 4)

    lines += ["", "* saved vectors"]
    lines += continued(".save", SIGNALS + cell_vectors(cells))
    return "\n".join(lines) + "\n"


def cell_vectors(cells):
    return [f"v(xmacro.{node})" for key in sorted(cells) for node in cells[key]]


def deck_text(section, vdd, klu):
    text = (HERE / "access.sp").read_text()
    for old, new in ((".lib cornerMOSlv.lib mos_tt\n", f".lib cornerMOSlv.lib {section}\n"),
                     (".param vdd=1.2\n", f".param vdd={vdd}\n" + (".option klu\n" if klu else ""))):
        if text.count(old) != 1:
            raise AccessError(f"access.sp has {text.count(old)} lines {old.strip()!r}")
        text = text.replace(old, new)
    return text


def control_text(cycles, cells):
    stop = cycles * CYCLE
    lines = ["macro first access, control", ".control", "set num_threads=1", "source access.sp",
             "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP * 1e12:g}p {stop * 1e9:g}n 0 {MAX_STEP * 1e12:g}p",
             "rusage everything", "linearize"]
    lines += continued("wrdata signals.txt", SIGNALS)
    lines += continued("wrdata cells.txt", cell_vectors(cells))
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# the run

def simulate(folder):
    """Run ngspice in folder under /usr/bin/time; its times from cpu_time, and the log."""
    command = ["/usr/bin/time", "-f", "time %U %S %e %M", "-o", "time.txt", "ngspice", "-b", "run.sp"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2])))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise AccessError(f"ngspice failed in {folder} (exit {done.returncode})")
    return cpu_time((folder / "time.txt").read_text()), log


def cpu_time(text):
    """(user, system, wall, max RSS kB) from the time line that /usr/bin/time wrote."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "time":
            if len(words) != 5:
                raise AccessError(f"garbled time line {line!r}")
            try:
                user, system, wall = (float(word) for word in words[1:4])
                rss = int(words[4])
            except ValueError:
                raise AccessError(f"garbled time line {line!r}") from None
            return {"user": user, "system": system, "wall": wall, "rss_kb": rss}
    raise AccessError("no time line from /usr/bin/time")


STATISTICS = {
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
}


def statistics(log, klu):
    """ngspice's own counts and times from rusage, and a check of the solver it used."""
    solver = "KLU" if klu else "SPARSE 1.3"
    if f"Using {solver} as Direct Linear Solver" not in log:
        raise AccessError(f"the log does not say that ngspice used {solver}")
    result = {}
    for key, label in STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)} = (\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise AccessError(f"{len(found)} lines '{label}' in the log")
        result[key] = float(found[0])
    version = re.search(r"ngspice-(\S+)", log)
    result["version"] = version.group(1) if version else None
    return result


def commit():
    done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else None


# the waveforms

def read_tables(folder, cycles, cells):
    points = round(cycles * CYCLE / STEP) + 1
    signals = wrdata.read(folder / "signals.txt", SIGNALS, points)
    nodes = wrdata.read(folder / "cells.txt", cell_vectors(cells), points)
    if not np.array_equal(signals["scale"], nodes["scale"]):
        raise AccessError("the two tables have different time points")
    return signals, nodes


def word_at(waves, index, vdd):
    return sum(1 << bit for bit in range(BITS) if waves[f"v(q{bit})"][index] > vdd / 2)


def analyse(signals, nodes, cells, plan, vdd):
    """One record per cycle: the Q word it left, the read times, the word lines and the cells that hold a wrong bit."""
    time = signals["scale"]
    half = vdd / 2
    enables = pulses(time, signals["v(wlen)"], half, "WLEN")
    if len(enables) != len(plan):
        raise AccessError(f"WLEN has {len(enables)} pulses, the plan {len(plan)} cycles")
    lines = {row: pulses(time, signals[f"v(xmacro.wl{row})"], half, f"WL{row}") for row in range(ROWS)}

    records = []
    for index, ((operation, row, _), (want_q, want_stored), (rise, fall)) in enumerate(
            zip(plan, expected(plan), enables)):
        end = enables[index + 1][0] if index + 1 < len(plan) else float(time[-1])
        window = (time >= fall) & (time <= end)
        if np.count_nonzero(window) < 2:
            raise AccessError(f"no samples of Q after WLEN falls in cycle {index}")

        # Q and the cells are taken at the last point before the next cycle starts
        last = int(np.flatnonzero(window & (time < (index + 1) * CYCLE))[-1])

        # Q, and whether every bit stays put from WLEN falling to the next WLEN rising
        word = word_at(signals, last, vdd)
        unsteady = [bit for bit in range(BITS)
                    if len(set(signals[f"v(q{bit})"][window] > half)) != 1]

        times = {}
        for bit in range(BITS):
            wave = signals[f"v(q{bit})"]
            passes = np.concatenate([crossings(time, wave, half, rising) for rising in (True, False)])
            passes = passes[(passes > rise) & (passes <= fall)]
            if passes.size:
                times[bit] = float(passes.max() - rise)

        # word lines: the addressed one pulses once in the cycle, every other stays low
        risen = [(line, start) for line, found in lines.items() for start, _ in found if rise <= start < end]
        if [line for line, _ in risen] != [row]:
            raise AccessError(f"word lines {[line for line, _ in risen]} rise in cycle {index}, expected WL{row}")
        span = (time >= rise) & (time < end)
        others = max(float(signals[f"v(xmacro.wl{line})"][span].max()) for line in range(ROWS) if line != row)

        wrong = []
        for (cell_row, bit), (q, qb) in sorted(cells.items()):
            one = nodes[f"v(xmacro.{q})"][last] > nodes[f"v(xmacro.{qb})"][last]
            if one != bool((want_stored[cell_row] >> bit) & 1):
                wrong.append((cell_row, bit))

        slowest = max(times, key=times.get) if times else None
        records.append({
            "cycle": index, "operation": operation, "address": row,
            "q": word, "expected": want_q, "unsteady_bits": unsteady,
            "match": word == want_q and not unsteady,
            "wl_delay_ps": (risen[0][1] - rise) * 1e12, "other_wl_max_mv": others * 1e3,
            "q_times_ps": {bit: value * 1e12 for bit, value in times.items()},
            "slowest_bit": slowest, "slowest_ps": times[slowest] * 1e12 if times else None,
            "wrong_cells": wrong,
        })
    return records


# the report

def table(name, result):
    case = result["case"]
    rows = [f"{name}: {case['section']}, {case['vdd']} V, {case['cycles']} cycles, "
            f"{'KLU' if case['klu'] else 'Sparse'}",
            "| cycle | access | A | Q after the cycle | expected | match | WLEN to WL (ps) | "
            "WLEN to last Q bit (ps) | slowest bit | wrong cells |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for record in result["cycles"]:
        slowest = f"{record['slowest_ps']:.0f}" if record["slowest_ps"] is not None else "-"
        bit = f"Q{record['slowest_bit']}" if record["slowest_bit"] is not None else "-"
        rows.append(f"| {record['cycle']} | {record['operation']} | {record['address']} | "
                    f"0x{record['q']:04X} | 0x{record['expected']:04X} | "
                    f"{'yes' if record['match'] else 'NO'} | {record['wl_delay_ps']:.0f} | {slowest} | {bit} | "
                    f"{len(record['wrong_cells'])} |")
    cpu = result["cpu"]
    seconds = cpu["user"] + cpu["system"]
    rows.append(f"CPU {seconds:.1f} s (user {cpu['user']:.1f}, system {cpu['system']:.1f}), wall {cpu['wall']:.1f} s, "
                f"{seconds / case['cycles']:.1f} CPU s per cycle; ngspice analysis {result['ngspice']['analysis_s']:.1f} s, "
                f"{result['ngspice']['accepted']:.0f} accepted and {result['ngspice']['rejected']:.0f} rejected points")
    return "\n".join(rows) + "\n"


def summary(work):
    """CPU table of every case in work, and the cost of a cycle from the 4- and 8-cycle runs of one solver."""
    results = {name: json.loads((work / name / "result.json").read_text())
               for name in CASES if (work / name / "result.json").is_file()}
    rows = ["| case | corner | VDD (V) | solver | cycles | CPU s | CPU s per cycle | ngspice analysis s "
            "| transient s | transient s per cycle | accepted / rejected points | wall s |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        case, cpu, ngspice = result["case"], result["cpu"], result["ngspice"]
        seconds = cpu["user"] + cpu["system"]
        rows.append(f"| {name} | {case['section'][4:]} | {case['vdd']} | {'KLU' if case['klu'] else 'Sparse'} | "
                    f"{case['cycles']} | {seconds:.1f} | {seconds / case['cycles']:.1f} | {ngspice['analysis_s']:.1f} | "
                    f"{ngspice['transient_s']:.1f} | {ngspice['transient_s'] / case['cycles']:.1f} | "
                    f"{ngspice['accepted']:.0f} / {ngspice['rejected']:.0f} | {cpu['wall']:.1f} |")
    for long, short in (("ss", "ss4"), ("ss-klu", "ss4-klu")):
        if long in results and short in results:
            spent = [results[name]["cpu"]["user"] + results[name]["cpu"]["system"] for name in (long, short)]
            cycles = [results[name]["case"]["cycles"] for name in (long, short)]
            rows.append(f"\n{long} against {short}: {(spent[0] - spent[1]) / (cycles[0] - cycles[1]):.1f} CPU s "
                        f"for each cycle beyond the first {cycles[1]}")
    text = "\n".join(rows) + "\n"
    (work / "figures.md").write_text(text)
    return text


def run_case(work, name):
    section, vdd, cycles, klu = CASES[name]
    netlist = NETLIST.read_text()
    cells, latches = storage_nodes(netlist), latch_nodes(netlist)
    plan = PLAN[:cycles]

    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "macro.spice").write_text(f".include {NETLIST}\n")
    (folder / "access.sp").write_text(deck_text(section, vdd, klu))
    (folder / "plan.sp").write_text(plan_text(plan, cells, latches))
    (folder / "run.sp").write_text(control_text(cycles, cells))

    cpu, log = simulate(folder)
    signals, nodes = read_tables(folder, cycles, cells)
    result = {
        "case": {"name": name, "section": section, "vdd": vdd, "cycles": cycles, "klu": klu},
        "netlist_sha256": hashlib.sha256(netlist.encode()).hexdigest(),
        "commit": commit(),
        "cpu": cpu,
        "ngspice": statistics(log, klu),
        "cycles": analyse(signals, nodes, cells, plan, vdd),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for the runs")
    parser.add_argument("cases", nargs="*", default=["tt", "ss", "ss-klu"], choices=sorted(CASES))
    arguments = parser.parse_args(argv)
    if not NETLIST.is_file():
        raise SystemExit(f"no {NETLIST}; extract sram16x16 first")

    failed = False
    for name in arguments.cases:
        result = run_case(arguments.work.resolve(), name)
        text = table(name, result)
        (arguments.work / name / "figures.md").write_text(text)
        print(text, flush=True)
        failed |= not all(record["match"] and not record["wrong_cells"] for record in result["cycles"])
    print(summary(arguments.work.resolve()), end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
