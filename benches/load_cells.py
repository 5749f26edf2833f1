"""Writes the load cells of the wlvm and decoder decks from the extracted bitcell, with its access devices as linear capacitors."""

import argparse
import difflib
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "planning"))
import spice  # noqa: E402
NETLIST = ROOT / "build" / "extracted" / "sram_bitcell.spice"
DECKS = (ROOT / "benches" / "wlvm.sp", ROOT / "benches" / "decoder.sp")

CELL = "sram_bitcell"
PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
BEGIN = "* load cells, written by benches/load_cells.py from the extracted bitcell"
END = "* end of the load cells"

# q stores 0 and qb stores 1, as in the cell under test before a 0-to-1 write
HELD = {"q": "VSS", "qb": "VDD"}

# The access devices are charged over the full swing at the corner of the wlvm row. Their
# charge at the other corners differs by a few percent of a device, which is well under 1% of
# a bit line or a word line.
CORNER = "sf"
VDD = 1.2

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)


class LoadError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    name: str
    nets: tuple
    quiet: dict
    about: str


# The far cells of row 0 have their bit lines at VDD and load the word line. The idle cells
# of the column have their word line low and load the bit lines.
LOADS = (
    Load("wl_load_cell", ("wl",), {"bl": "VDD", "blb": "VDD"},
         "a far cell of row 0, bit lines at VDD, as the load on WL"),
    Load("bl_load_cell", ("bl", "blb"), {"wl": "VSS"},
         "an idle cell of the column, word line low, as the load on BL and BLB"),
)


def statements(text):
    """(line number, words) of every statement, continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise LoadError(f"line {number}: a continuation with nothing to continue")
            found[-1][1].extend([words[0][1:], *words[1:]] if words[0] != "+" else words[1:])
        else:
            found.append((number, words))
    return found


def parse(text):
    """Ports, devices and capacitors of the extracted bitcell, each element as (line number, words)."""
    ports, devices, capacitors = None, [], []
    ended = False
    for number, words in statements(text):
        keyword = words[0].lower()
        if ended:
            raise LoadError(f"line {number}: '{' '.join(words)}' after .ends")
        if keyword == ".subckt":
            if ports is not None:
                raise LoadError(f"line {number}: a second .subckt")
            if len(words) < 2 or words[1].lower() != CELL:
                raise LoadError(f"line {number}: the netlist holds no {CELL}")
            ports = words[2:]
        elif ports is None:
            raise LoadError(f"line {number}: '{' '.join(words)}' before .subckt {CELL}")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            if len(words) < 6 or not all("=" in word for word in words[6:]):
                raise LoadError(f"line {number}: unparsed device '{' '.join(words)}'")
            devices.append((number, words))
        elif keyword.startswith("c"):
            if len(words) != 4 or not NUMBER.fullmatch(words[3]):
                raise LoadError(f"line {number}: unparsed capacitor '{' '.join(words)}'")
            capacitors.append((number, words))
        else:
            raise LoadError(f"line {number}: unparsed line '{' '.join(words)}'")
    if ports is None:
        raise LoadError(f"no .subckt {CELL}")
    if not ended:
        raise LoadError(f".subckt {CELL} has no .ends")
    names = {port.lower() for port in ports}
    missing = [port for port in PORTS if port.lower() not in names]
    if missing:
        raise LoadError(f".subckt {CELL} has no port {', '.join(missing)}")
    return devices, capacitors


def access_devices(devices, held):
    """The devices gated by WL, each of which must join one bit line and one storage node."""
    storage = {node.lower() for node in held}
    used = {word.lower() for _, words in devices for word in words[1:5]}
    for node in held:
        if node.lower() not in used:
            raise LoadError(f"the netlist has no storage node {node}")
    found, reached = [], set()
    for number, words in devices:
        name, drain, gate, source = words[:4]
        channel = {drain.lower(), source.lower()}
        on_bitline = channel & {"bl", "blb"}
        if gate.lower() != "wl":
            if on_bitline:
                raise LoadError(f"line {number}: {name} joins {'/'.join(sorted(on_bitline)).upper()} "
                                f"but is gated by {gate}, not WL")
            continue
        if len(on_bitline) != 1 or len(channel & storage) != 1:
            raise LoadError(f"line {number}: {name} is gated by WL but joins {drain} and {source}, "
                            "not a bit line and a storage node")
        reached |= on_bitline
        found.append((number, words))
    if not found:
        raise LoadError("no device of the netlist is gated by WL")
    if reached != {"bl", "blb"}:
        raise LoadError(f"WL gates an access device on {', '.join(sorted(reached)).upper()} only")
    return found


def levels(load, held):
    """Net of the bitcell to the supply it sits at while the cell is a load, for every net but the loaded ones."""
    nets = {"vdd": "VDD", "vss": "VSS", **{node.lower(): held[node] for node in held}, **load.quiet}
    return {net: level for net, level in nets.items() if net not in load.nets}


def charge_deck(models, points):
    """ngspice circuit that sweeps each (terminals, swept index) from 0 to VDD, and the commands that print its charges."""
    circuit = [f"access device charges for the load cells at {CORNER}", f".lib {models} mos_{CORNER}", ".temp 27",
               f"vhigh high 0 {VDD}"]
    commands = ["tran 1p 1n"]
    for index, (words, swept) in enumerate(points):
        terminals = ["high" if level == "VDD" else "0" for level in words[1:5]]
        terminals[swept] = f"sweep{index}"
        circuit += [" ".join([f"x{index}", *terminals, *words[5:]]), f"vsweep{index} sweep{index} 0 pwl(0 0 1n {VDD})"]
        commands += [f"meas tran charge{index} integ i(vsweep{index}) from=0 to=1n", f"print charge{index}"]
    return "\n".join([*circuit, ".end", ""]), commands


def charges(points):
    """Charge in coulombs that each swept terminal takes over the swing, from one ngspice run."""
    try:
        with tempfile.TemporaryDirectory() as folder:
            circuit, commands = charge_deck(spice.model_file(), points)
            stdout = spice.run(folder, "charge", circuit, commands, includes=())
        found = [abs(spice.printed(stdout, f"charge{index}")) for index in range(len(points))]
    except spice.SimulationError as error:
        raise LoadError(f"charge run: {error}") from None
    for index, value in enumerate(found):
        if not math.isfinite(value) or value == 0:
            raise LoadError(f"ngspice printed a charge of {value} for device {index + 1} of the charge run")
    return found


def load_cells(text, held=HELD, measure=charges):
    """Lines of the deck's block: every load cell with its capacitors and its access devices as capacitors."""
    devices, capacitors = parse(text)
    access = access_devices(devices, held)

    # one charge run for the access devices of every load
    points, owners = [], []
    for load in LOADS:
        swing = levels(load, held)
        for number, words in access:
            loaded = [position for position, net in enumerate(words[1:4]) if net.lower() in load.nets]
            if len(loaded) != 1:
                raise LoadError(f"line {number}: {words[0]} touches {len(loaded)} nets of {load.name}'s load")
            terminals = []
            for position, net in enumerate(words[1:5]):
                if position == loaded[0]:
                    terminals.append(net)
                elif net.lower() in swing:
                    terminals.append(swing[net.lower()])
                else:
                    raise LoadError(f"line {number}: {words[0]} reaches net {net}, which is neither a port "
                                    "nor a storage node")
            points.append(([words[0], *terminals, *words[5:]], loaded[0]))
            owners.append((load, words[0], words[1 + loaded[0]]))
    values = measure(points)
    if len(values) != len(points):
        raise LoadError(f"{len(values)} charges for {len(points)} devices")

    held_words = " and ".join(f"{node} at {held[node]}" for node in held)
    block = [BEGIN, f"* storage nodes held, {held_words}; each access device is the capacitor that takes",
             f"* its charge over a 0 to {VDD:g} V swing at {CORNER}"]
    nets = {port.lower(): port for port in PORTS} | {node.lower(): held[node] for node in held}
    for load in LOADS:
        lines = []
        for (owner, name, net), value in zip(owners, values):
            if owner is load:
                lines.append(f"C{name.lower()} {net.upper()} VSS {value / VDD:.4g}")
        count = len(lines)
        for number, words in capacitors:
            name, first, second, value = words
            ends = [first.lower(), second.lower()]
            if not set(ends) & set(load.nets):
                continue
            if ends[0] == ends[1]:
                raise LoadError(f"line {number}: {name} has {first} at both ends")
            for end in ends:
                if end not in nets:
                    raise LoadError(f"line {number}: the load of {load.name} reaches net {end}, "
                                    "which is neither a port nor a storage node")
            lines.append(" ".join([name, nets[ends[0]], nets[ends[1]], value]))
        if len(lines) == count:
            raise LoadError(f"no capacitor of the netlist touches {' or '.join(load.nets).upper()}")
        block += [f"* {load.about}", f".subckt {load.name} {' '.join(PORTS)}", *lines, f".ends {load.name}"]
    return block + [END]


def split_deck(text):
    """The deck's lines before the block, in it (markers included) and after it."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise LoadError(f"the deck must hold the line '{BEGIN}' once and later the line '{END}' once")
    block = [line.rstrip() for line in lines[begins[0]:ends[0] + 1]]
    return lines[:begins[0]], block, lines[ends[0] + 1:]


def read(path, what):
    if not path.is_file():
        raise LoadError(f"no {what} {path}")
    return path.read_text()


def split_file(path):
    text = read(path, "deck")
    try:
        return split_deck(text)
    except LoadError as error:
        raise LoadError(f"{path}: {error}") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="only compare the decks' blocks with the extraction")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--deck", type=Path, action="append", dest="decks",
                        help="a deck to write or check, repeated for more (default: the wlvm and decoder decks)")
    options = parser.parse_args(arguments)
    decks = options.decks or list(DECKS)

    # Every deck is read and split before anything is written, so a deck without its markers
    # leaves the others as they were.
    try:
        netlist = read(options.netlist, "extracted netlist")
        parts = [split_file(deck) for deck in decks]
        block = load_cells(netlist)
    except LoadError as error:
        print(f"load_cells: {error}", file=sys.stderr)
        return 1

    if options.check:
        stale = [(deck, present) for deck, (_, present, _) in zip(decks, parts) if present != block]
        for deck, present in stale:
            print(f"load_cells: the load cells of {deck} differ from {options.netlist}; "
                  "run benches/load_cells.py to rewrite them", file=sys.stderr)
            sys.stderr.writelines(difflib.unified_diff(
                [line + "\n" for line in present], [line + "\n" for line in block], str(deck), "extracted"))
        return 1 if stale else 0

    for deck, (before, present, after) in zip(decks, parts):
        if present != block:
            deck.write_text("\n".join([*before, *block, *after]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
