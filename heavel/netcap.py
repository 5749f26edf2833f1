"""Wiring capacitance of the nets of an extracted subcircuit, from its capacitor lines.

    python -m heavel.netcap build/signoff/sram16x16/netlists/sram_array16x16.spice WL0 WL1 WL2
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SCALES = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetcapError(ValueError):
    """The netlist cannot be read, or a net has no wiring in it."""


@dataclass(frozen=True)
class Capacitor:
    name: str
    one: str
    other: str
    farads: float
    line: int


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple
    capacitors: tuple

    @property
    def wiring(self):
        """Sum of every capacitor in the subcircuit, in farads."""
        return math.fsum(capacitor.farads for capacitor in self.capacitors)

    def total(self, net):
        """Every capacitor between net and another net, in farads."""
        touching = [capacitor.farads for capacitor in self.capacitors if net in (capacitor.one, capacitor.other)]
        if not touching:
            raise NetcapError(f"{self.path}: no capacitor of {self.name} touches {net}")
        return math.fsum(touching)

    def extremes(self, nets):
        """((net, farads), (net, farads)) of the largest and the smallest total; on a tie the first net listed wins."""
        if not nets:
            raise NetcapError(f"{self.path}: no nets to compare")
        totals = [(net, self.total(net)) for net in nets]
        return max(totals, key=lambda item: item[1]), min(totals, key=lambda item: item[1])


def value(text):
    """A SPICE number such as 4.4258e-16 or 0.44f, in farads."""
    match = VALUE.fullmatch(text)
    if match is None:
        return None
    number = float(match[1]) * SCALES[match[2] and match[2].lower()]
    return number if math.isfinite(number) else None


def statements(path, text):
    """(line number, text) of each statement, with its continuation lines joined on."""
    result = []
    continuable = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            # A continuation after a comment or a blank line is refused rather than joined to the
            # statement further up, because we cannot tell which one it was meant for.
            if not continuable:
                raise NetcapError(f"{path}:{number}: continuation of nothing: {raw!r}")
            first, joined = result[-1]
            result[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        continuable = bool(line) and not line.startswith("*")
        if line:
            result.append((number, line))
    return result


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetcapError(f"{path}: {error.strerror}") from None
    lines = statements(path, text)
    if not lines:
        raise NetcapError(f"{path}: empty netlist")

    name, ports, capacitors, names, closed = None, (), [], set(), False
    for number, line in lines:
        fields = line.split()
        card = fields[0].lower()
        where = f"{path}:{number}: {line!r}"

        # Comments, and X lines (devices) inside the subcircuit, carry no wiring and are skipped unread.
        inside = name is not None and not closed
        if card.startswith("*") or (inside and card.startswith("x")):
            continue

        # outside the subcircuit
        if not inside:
            if card == ".subckt" and closed:
                raise NetcapError(f"{where}: a second subcircuit, one is expected")
            if card == ".subckt":
                if len(fields) < 2:
                    raise NetcapError(f"{where}: .subckt without a name")
                name, ports = fields[1], tuple(fields[2:])
            elif card != ".end":
                raise NetcapError(f"{where}: outside any subcircuit")
            continue

        # inside it
        if card == ".ends":
            if len(fields) > 1 and fields[1] != name:
                raise NetcapError(f"{where}: ends {fields[1]}, but the subcircuit is {name}")
            closed = True
        elif card.startswith("c"):
            if len(fields) != 4:
                raise NetcapError(f"{where}: {len(fields)} fields, a capacitor has name, two nets and a value")
            farads = value(fields[3])
            if farads is None or farads <= 0:
                raise NetcapError(f"{where}: {fields[3]!r} is not a positive capacitance")
            if fields[1] == fields[2]:
                raise NetcapError(f"{where}: capacitor from {fields[1]} to itself")
            if card in names:
                raise NetcapError(f"{where}: {fields[0]} is named twice")
            names.add(card)
            capacitors.append(Capacitor(fields[0], fields[1], fields[2], farads, number))
        else:
            # An R line in particular must stop us: with resistors a net is split into nodes, and the
            # total under its name would miss most of it.
            raise NetcapError(f"{where}: no reading for this line")

    if name is None:
        raise NetcapError(f"{path}: no .subckt")
    if not closed:
        raise NetcapError(f"{path}: {name} has no .ends")
    return Netlist(path, name, ports, tuple(capacitors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    options = parser.parse_args(argv)
    try:
        netlist = read(options.netlist)
        totals = [(net, netlist.total(net)) for net in options.nets]
        largest, smallest = netlist.extremes(options.nets)
    except NetcapError as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1

    width = max(len(net) for net in options.nets + ["smallest"])
    for net, farads in totals:
        print(f"{net:<{width}}  {farads * 1e15:9.4f} fF")
    for label, (net, farads) in (("largest", largest), ("smallest", smallest)):
        print(f"{label:<{width}}  {farads * 1e15:9.4f} fF  {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
