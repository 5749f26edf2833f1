"""Metal2 and Metal3 wires of a cell laid out on its own tracks, checked before anything is drawn."""

from dataclasses import dataclass

import klayout.db as db

from ..tech import RULES
from ..tech.grids import M2_REACH, M2_WIDTH
from ..tech.rules import AREAS

REACH = M2_REACH
SPACE = max(RULES["M2.b"], RULES["M3.b"])
MIN_LENGTH = -(-AREAS["M2.d"] // M2_WIDTH)
HALF = M2_WIDTH // 2


class RouteError(ValueError):
    pass


@dataclass(frozen=True)
class Wire:
    layer: str  # Metal2 or Metal3
    net: str
    box: tuple  # left, bottom, right, top in nm
    pin: bool = False


def separation(one, other):
    dx = max(0, other[0] - one[2], one[0] - other[2])
    dy = max(0, other[1] - one[3], one[1] - other[3])
    return max(dx, dy)


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


class Plan:
    """The Metal2 and Metal3 wires of every net and the vias between them.

    The frame gives the cell's width and height in nm and y(track), the height of a Metal2 track.
    """

    def __init__(self, frame):
        self.frame = frame
        self.wires = []
        self.via1 = []  # (x, track, net)
        self.via2 = []  # (x, y, net)

    def widen(self, low, high):
        """Via centres at the ends of a wire, moved apart about their middle to M2.d and M3.d."""
        shortfall = MIN_LENGTH - 2 * REACH - (high - low)
        if shortfall > 0:
            low -= shortfall // 2 // 5 * 5
            high = low + MIN_LENGTH - 2 * REACH
        return low, high

    def metal2(self, net, track, xs, left=None, pin=False):
        y = self.frame.y(track)
        low, high = self.widen(min(xs), max(xs))
        self.add(Wire("Metal2", net, (low - REACH if left is None else left, y - HALF, high + REACH, y + HALF), pin))

    def metal3(self, net, x, ys):
        low, high = self.widen(min(ys), max(ys))
        self.add(Wire("Metal3", net, (x - HALF, low - REACH, x + HALF, high + REACH)))

    def add(self, wire):
        self.wires.append(wire)

    def trunk(self, net, x, tracks):
        """A Metal3 trunk at x with a Via2 on each track."""
        self.metal3(net, x, [self.frame.y(n) for n in tracks])
        self.via2 += [(x, self.frame.y(n), net) for n in tracks]

    def check(self):
        """Raises RouteError on wires closer than SPACE, outside the outline, too small, or vias not covered."""
        frame = self.frame
        for index, wire in enumerate(self.wires):
            left, bottom, right, top = wire.box
            if left < 0 or bottom < 0 or right > frame.width or top > frame.height:
                raise RouteError(f"{wire.net} on {wire.layer} leaves the outline: {wire.box}")
            if min(right - left, top - bottom) < M2_WIDTH:
                raise RouteError(f"{wire.net} on {wire.layer} is narrower than {M2_WIDTH} nm: {wire.box}")
            for other in self.wires[index + 1:]:
                if other.layer == wire.layer and other.net != wire.net and separation(wire.box, other.box) < SPACE:
                    raise RouteError(f"{wire.net} and {other.net} on {wire.layer} are closer than {SPACE} nm: "
                                     f"{wire.box} and {other.box}")
        pieces = {}
        for wire in self.wires:
            pieces.setdefault((wire.layer, wire.net), db.Region()).insert(db.Box(*wire.box))
        for (layer, net), region in pieces.items():
            for polygon in region.merged().each():
                if polygon.area() < AREAS["M2.d"]:
                    raise RouteError(f"{net} on {layer} is under the {AREAS['M2.d']} nm2 area at {polygon.bbox()}")
        for x, track, net in self.via1:
            self._covered(net, "Metal2", (x - REACH, frame.y(track) - HALF, x + REACH, frame.y(track) + HALF))
        for x, y, net in self.via2:
            self._covered(net, "Metal2", (x - REACH, y - HALF, x + REACH, y + HALF))
            self._covered(net, "Metal3", (x - HALF, y - REACH, x + HALF, y + REACH))

    def _covered(self, net, layer, pad):
        if not any(wire.layer == layer and wire.net == net and inside(pad, wire.box) for wire in self.wires):
            raise RouteError(f"a via of {net} at {pad} has no {layer} wire of its net around it")
