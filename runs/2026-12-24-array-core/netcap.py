"""Word and bit line wiring of the extracted array core, against the sum of its parts' own extractions."""

import argparse
import hashlib
import json
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

from heavel import netcap
from heavel.tech.layers import LAYERS, PURPOSES

ARRAY = "sram_array16x16"
BITCELL = "sram_bitcell"
STRAP = "sram_strap"
ROWS = COLUMNS = 16
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# what one line crosses: live cells, the two dummies, and the strap columns or the well-strap rows
WL_BITCELLS, WL_STRAPS = COLUMNS + 2, 3
BL_BITCELLS, BL_PIECES = ROWS + 2, 2
STRAP_COLUMNS = 3
GROUPS = ("word lines", "bit lines", "VDD", "VSS", "cell nodes")
SAMPLES = ("WL8", "BL3")

# Metal2 defaults of the PDK's Magic extraction rules, to ground, in aF/um2 and aF/um. The well-strap
# piece of a bit line is a bare 0.20 um Metal2 line, so we price it by hand from these.
METAL2_AREA = 18.180
METAL2_PERIMETER = 34.798
LINE_WIDTH = 0.20

# A factor of 2 either way must fail, so the band is well inside 0.5 to 2.
TOLERANCE = 0.20


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def outline(path, cell):
    """Width and height in um of the cell's prBoundary."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.cell(cell).begin_shapes_rec(layout.layer(LAYERS["prBoundary"], PURPOSES["boundary"])))
    box = region.bbox()
    return box.width() * layout.dbu, box.height() * layout.dbu


def devices(path):
    """Lines per device model; the extractions have no continuation lines, which is checked."""
    counts = dict.fromkeys(MODELS, 0)
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            raise SystemExit(f"{path}:{number}: continuation line, the device count would be wrong")
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        for model in MODELS:
            if model in fields[1:]:
                counts[model] += 1
    return counts


def group(net):
    if re.fullmatch(r"WL\d*", net):
        return "word lines"
    if re.fullmatch(r"BLB?\d*", net):
        return "bit lines"
    return net if net in ("VDD", "VSS") else "cell nodes"


def counterparts(netlist, net, times=1):
    """The net's wiring in fF by what is on the capacitor's other side."""
    groups = dict.fromkeys(GROUPS, 0.0)
    for capacitor in netlist.capacitors:
        if net in (capacitor.one, capacitor.other):
            other = capacitor.other if capacitor.one == net else capacitor.one
            groups[group(other)] += times * capacitor.farads * 1e15
    return groups


def within(figure, reference):
    return abs(figure / reference - 1) <= TOLERANCE


def percent(figure, reference):
    return f"{100 * (figure / reference - 1):+.1f} %"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/sram16x16"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/helper-netcap"),
                        help="folder for the copies that are read")
    options = parser.parse_args(argv)

    # The sign-off run rewrites its folder in place, so we read copies and tie them together by
    # the array's wiring total and the layout's hash in the report.
    copies = options.out / "inputs"
    copies.mkdir(parents=True, exist_ok=True)
    sources = [options.signoff / "report.json"] + [options.signoff / "netlists" / f"{cell}.spice"
                                                   for cell in (ARRAY, BITCELL, STRAP)]
    sources += [options.gds / f"{cell}.gds" for cell in (ARRAY, BITCELL)]
    for source in sources:
        shutil.copyfile(source, copies / source.name)
    report = json.loads((copies / "report.json").read_text())
    array = netcap.read(copies / f"{ARRAY}.spice")
    bitcell = netcap.read(copies / f"{BITCELL}.spice")
    strap = netcap.read(copies / f"{STRAP}.spice")

    failures = []
    recorded = report["figures"][f"{ARRAY}.wiring_fF"]
    if abs(array.wiring * 1e15 - recorded) > 1e-6 * recorded:
        failures.append(f"the netlist holds {array.wiring * 1e15:.4f} fF, the report {recorded:.4f} fF")
    layout = f"{options.gds}/{ARRAY}.gds"
    if report["inputs"].get(layout) != sha256(copies / f"{ARRAY}.gds"):
        failures.append(f"{layout} is not the layout that the report was made from")

    # well-strap piece, from the outlines
    _, array_height = outline(copies / f"{ARRAY}.gds", ARRAY)
    _, cell_height = outline(copies / f"{BITCELL}.gds", BITCELL)
    piece_length = (array_height - BL_BITCELLS * cell_height) / BL_PIECES
    piece = (METAL2_AREA * LINE_WIDTH * piece_length + METAL2_PERIMETER * 2 * piece_length) * 1e-18

    # per-cell sums
    expected = {
        "WL": WL_BITCELLS * bitcell.total("WL") + WL_STRAPS * strap.total("WL"),
        "BL": BL_BITCELLS * bitcell.total("BL") + BL_PIECES * piece,
        "BLB": BL_BITCELLS * bitcell.total("BLB") + BL_PIECES * piece,
    }
    bare = {"WL": expected["WL"], "BL": expected["BL"] - BL_PIECES * piece, "BLB": expected["BLB"] - BL_PIECES * piece}
    counts = {"WL": ROWS, "BL": COLUMNS, "BLB": COLUMNS}

    print(f"# {ARRAY}: wiring per line\n")
    print(f"Read from {copies}: " + ", ".join(f"{path.name} ({sha256(copies / path.name)[:12]})" for path in sources)
          + ".\n")
    print(f"Well-strap piece: {piece_length:.3f} um of Metal2, {piece * 1e15:.4f} fF by hand.\n")
    print("| lines | largest (fF) | smallest (fF) | spread (aF) | per-cell sum (fF) | largest vs sum "
          "| smallest vs sum | sum without pieces (fF) |")
    print("|---|---|---|---|---|---|---|---|")
    for kind, count in counts.items():
        nets = [f"{kind}{index}" for index in range(count)]
        (high_net, high), (low_net, low) = array.extremes(nets)
        reference = expected[kind]
        print(f"| {kind}0..{kind}{count - 1} | {high * 1e15:.4f} ({high_net}) | {low * 1e15:.4f} ({low_net}) "
              f"| {(high - low) * 1e18:.1f} | {reference * 1e15:.4f} | {percent(high, reference)} | {percent(low, reference)} "
              f"| {bare[kind] * 1e15:.4f} |")
        for net in nets:
            if not within(array.total(net), reference):
                failures.append(f"{net} is {array.total(net) * 1e15:.4f} fF, {percent(array.total(net), reference)} "
                                f"off the per-cell sum")
        for wrong in (2 * high, low / 2):
            if within(wrong, reference):
                failures.append(f"{kind}: a figure of {wrong * 1e15:.4f} fF would pass, the band is too wide")

    # where the difference sits, on one inner line of each kind; the pieces go under VSS
    word = {name: WL_BITCELLS * cell + WL_STRAPS * band for (name, cell), band in
            zip(counterparts(bitcell, "WL").items(), counterparts(strap, "WL").values())}
    bit = counterparts(bitcell, "BL", BL_BITCELLS)
    bit["VSS"] += BL_PIECES * piece * 1e15
    print(f"\n| other side (fF) | {SAMPLES[0]} | per-cell WL | {SAMPLES[1]} | per-cell BL |")
    print("|---|---|---|---|---|")
    sampled = [counterparts(array, net) for net in SAMPLES]
    for name in GROUPS:
        print(f"| {name} | {sampled[0][name]:.4f} | {word[name]:.4f} | {sampled[1][name]:.4f} | {bit[name]:.4f} |")

    # devices
    found = devices(copies / f"{ARRAY}.spice")
    cell_devices, strap_devices = devices(copies / f"{BITCELL}.spice"), devices(copies / f"{STRAP}.spice")
    slots = BL_BITCELLS * WL_BITCELLS, BL_BITCELLS * STRAP_COLUMNS
    wanted = {model: slots[0] * cell_devices[model] + slots[1] * strap_devices[model] for model in MODELS}
    lvs = next((item["text"] for item in report["checks"]["lvs"]["items"] if item["name"] == ARRAY), "no LVS item")
    print("\n| model | lines in the extraction | bitcells and straps times their own |")
    print("|---|---|---|")
    for model in MODELS:
        print(f"| {model} | {found[model]} | {wanted[model]} |")
        if found[model] != wanted[model]:
            failures.append(f"{found[model]} {model} lines, {wanted[model]} expected")
    print(f"| both | {sum(found.values())} | {sum(wanted.values())} |")
    print(f"\nLVS in the report: {lvs}.")
    print(f"Whole array wiring: {recorded:.4f} fF in the report, {array.wiring * 1e15:.4f} fF summed here "
          f"from {len(array.capacitors)} capacitors.")

    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
