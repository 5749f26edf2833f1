"""Writes wl_load_cell, the word-line load of one far cell, into the wlvm deck from the extracted bitcell."""

import argparse
import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "sram_bitcell.spice"
DECK = ROOT / "benches" / "wlvm.sp"

CELL = "sram_bitcell"
NAME = "wl_load_cell"
PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
BEGIN = f"* {NAME}, written by benches/wl_load.py from the extracted bitcell"
END = f"* end of {NAME}"

# q stores 0 and qb stores 1, as in the cell under test before a 0-to-1 write
HELD = {"q": "VSS", "qb": "VDD"}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)


class LoadError(Exception):
    pass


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
    return ports, devices, capacitors


def load_cell(text, held=HELD):
    """Lines of the wl_load_cell subcircuit: the WL-gated devices and WL capacitors with the storage nodes held."""
    ports, devices, capacitors = parse(text)
    names = {port.lower() for port in ports}
    missing = [port for port in PORTS if port.lower() not in names]
    if missing:
        raise LoadError(f".subckt {CELL} has no port {', '.join(missing)}")

    # storage nodes and supplies, all other nets refused
    used = {word.lower() for _, words in devices for word in words[1:5]}
    used |= {word.lower() for _, words in capacitors for word in words[1:3]}
    for node in held:
        if node.lower() not in used:
            raise LoadError(f"the netlist has no storage node {node}")
    nets = {port.lower(): port for port in PORTS}
    nets.update({node.lower(): held[node] for node in held})
    bitlines = {"bl", "blb"}

    def rename(number, node):
        if node.lower() not in nets:
            raise LoadError(f"line {number}: the word line's load reaches net {node}, "
                            "which is neither a port nor a storage node")
        return nets[node.lower()]

    lines = []
    reached = set()
    for number, words in devices:
        name, drain, gate, source, bulk = words[:5]
        if gate.lower() != "wl":
            continue
        channel = {drain.lower(), source.lower()}
        if len(channel & bitlines) != 1 or len(channel & {node.lower() for node in held}) != 1:
            raise LoadError(f"line {number}: {name} is gated by WL but joins {drain} and {source}, "
                            "not a bit line and a storage node")
        reached |= channel & bitlines
        terminals = [rename(number, node) for node in (drain, gate, source, bulk)]
        lines.append(" ".join([name, *terminals, *words[5:]]))
    if not lines:
        raise LoadError("no device of the netlist is gated by WL")
    if reached != bitlines:
        raise LoadError(f"WL gates an access device on {', '.join(sorted(reached)).upper()} only")

    count = len(lines)
    for number, words in capacitors:
        name, first, second, value = words
        ends = [first.lower(), second.lower()]
        if "wl" not in ends:
            continue
        if ends == ["wl", "wl"]:
            raise LoadError(f"line {number}: {name} has WL at both ends")
        lines.append(" ".join([name, rename(number, first), rename(number, second), value]))
    if len(lines) == count:
        raise LoadError("no capacitor of the netlist touches WL")

    held_words = " and ".join(f"{node} at {held[node]}" for node in held)
    return [BEGIN, f"* storage nodes held, {held_words}", f".subckt {NAME} {' '.join(PORTS)}", *lines,
            f".ends {NAME}", END]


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


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="only compare the deck's block with the extraction")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--deck", type=Path, default=DECK)
    options = parser.parse_args(arguments)

    try:
        block = load_cell(read(options.netlist, "extracted netlist"))
        deck = read(options.deck, "deck")
        before, present, after = split_deck(deck)
    except LoadError as error:
        print(f"wl_load: {error}", file=sys.stderr)
        return 1

    if options.check:
        if present == block:
            return 0
        print(f"wl_load: the {NAME} block of {options.deck} differs from {options.netlist}; "
              "run benches/wl_load.py to rewrite it", file=sys.stderr)
        sys.stderr.writelines(difflib.unified_diff(
            [line + "\n" for line in present], [line + "\n" for line in block], "deck", "extracted"))
        return 1

    if present != block:
        options.deck.write_text("\n".join([*before, *block, *after]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
