"""The well strap: a row of ntaps under the n-well strips of an array's columns, on a VDD rail along its top edge."""

import hashlib

from ..tech import RULES, on_grid
from ..tech.rules import AREAS
from .base import Primitive, Shapes, whole

EAR = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
VIA = RULES["V1.a"]
RAIL = RULES["M1.a"]


def _span(value, what):
    if not (isinstance(value, (list, tuple)) and len(value) == 2):
        raise ValueError(f"{what} must be [left, right] in nm, not {value!r}")
    left, right = (on_grid(edge, what) for edge in value)
    if right <= left:
        raise ValueError(f"{what} runs from {left} to {right} nm and has no width")
    return left, right


class WellStrap(Primitive):
    """One piece of the strap row under one column of an array, drawn for the row above it.

    The row above shares the rail on the top edge and reaches down past that edge with its own
    implant by reach; the ntaps keep pSD.d below that. Each well span gets an n-well up to the top
    edge, where the column's own well strip carries on, and a contacted ntap joined to the rail.
    Metal2 lines (the column's bit lines) run through from edge to edge, and a tied line drops
    onto the rail through a Via1.
    """

    parameters = {"width": None, "reach": None, "wells": [], "lines": [], "tied": [], "net": "VDD"}
    ports = ("VDD",)

    def validate(self, params):
        width = whole(params["width"], "well strap width")
        on_grid(width, "well strap width")
        reach = on_grid(whole(params["reach"], "well strap reach", 0), "well strap reach")
        wells = [_span(span, f"well {index}") for index, span in enumerate(params["wells"])]
        for index, (left, right) in enumerate(wells):
            if left < 0 or right > width:
                raise ValueError(f"well {index} ({left} to {right} nm) runs past the strap's width of {width} nm")
            if right - left < RULES["NW.a"]:
                raise ValueError(f"well {index} is {right - left} nm wide, under NW.a")
        lines = []
        for index, line in enumerate(params["lines"]):
            if not (isinstance(line, (list, tuple)) and len(line) == 3 and isinstance(line[2], str)):
                raise ValueError(f"line {index} must be [left, right, net], not {line!r}")
            left, right = _span(line[:2], f"line {index}")
            if left < 0 or right > width or right - left < VIA + 2 * RULES["M2.c"]:
                raise ValueError(f"line {index} ({left} to {right} nm) is off the strap or too narrow for a Via1")
            lines.append((left, right, line[2]))
        nets = [net for _, _, net in lines]
        tied = list(params["tied"])
        missing = sorted(set(tied) - set(nets))
        if missing:
            raise ValueError(f"tied line {missing[0]!r} is not one of the lines ({', '.join(nets) or 'none'})")
        if not isinstance(params["net"], str) or not params["net"]:
            raise ValueError(f"the rail's net must be a name, not {params['net']!r}")
        checked = {"width": width, "reach": reach, "wells": wells, "lines": lines, "tied": tied, "net": params["net"]}
        self.draw(checked)
        return checked

    def height(self, params):
        # pSD.d under the row above's implant, the tap, NW.e below it, and NW.d to the bottom edge
        return on_grid(-(-(params["reach"] + RULES["pSD.d"] + EAR + RULES["NW.e"] + RULES["NW.d"]) // 5) * 5,
                       "well strap height")

    def cellname(self, params):
        digest = hashlib.sha1(repr(sorted(params.items())).encode()).hexdigest()[:6]
        return f"well_strap_{params['width']}_{digest}"

    def draw(self, params):
        width, height, net = params["width"], self.height(params), params["net"]
        shapes = Shapes(width, height)
        shapes.pin(f"{net}_rail", "Metal1", (0, height - RAIL // 2, width, height + RAIL // 2), net)

        # ntaps
        top = height - params["reach"] - RULES["pSD.d"]
        bottom = top - EAR
        taps = []
        for index, (left, right) in enumerate(params["wells"]):
            active = (left + RULES["NW.e"], right - RULES["NW.e"])
            pitch = RULES["Cnt.a"] + RULES["Cnt.b"]
            count = (active[1] - active[0] - 2 * RULES["Cnt.c"] + RULES["Cnt.b"]) // pitch
            if count < 1 or (active[1] - active[0]) * EAR < AREAS["Act.d"]:
                raise ValueError(f"well {index} is too narrow for a contacted ntap of Act.d area")
            shapes.rect("NWell", left, bottom - RULES["NW.e"], right, height)
            shapes.rect("Activ", active[0], bottom, active[1], top)
            first = (active[0] + active[1] - count * pitch + RULES["Cnt.b"]) // 2 // 5 * 5
            for contact in range(count):
                x = first + contact * pitch
                shapes.rect("Cont", x, bottom + RULES["Cnt.c"], x + RULES["Cnt.a"], top - RULES["Cnt.c"])
            bar = (first - RULES["M1.c1"], bottom + RULES["Cnt.c"], first + (count - 1) * pitch + RULES["Cnt.a"] + RULES["M1.c1"],
                   top - RULES["Cnt.c"])
            centre = (left + right) // 2 // 5 * 5
            link = (centre - RAIL // 2, bar[1], centre + RAIL // 2, height)
            taps += [shapes.rect("Metal1", *bar), shapes.rect("Metal1", *link)]

        # bit lines through, tied ones onto the rail
        for left, right, line in params["lines"]:
            tied = line in params["tied"]
            shapes.pin(line, "Metal2", (left, 0, right, height), net if tied else line)
            if not tied:
                continue
            x = (left + right) // 2 // 5 * 5
            # half of V1.b from the edge, as the vias of the row above keep
            via = (x - VIA // 2, height - RULES["V1.b"] // 2 - VIA, x + VIA // 2, height - RULES["V1.b"] // 2)
            shapes.rect("Via1", *via)
            pad = shapes.rect("Metal1", via[0] - RULES["V1.c"], via[1] - RULES["V1.c1"], via[2] + RULES["V1.c"], height)
            for tap in taps:
                if _gap(pad, tap) < RULES["M1.b"]:
                    raise ValueError(f"line {line}'s tie is closer than M1.b to an ntap's metal")
        shapes.boundary()
        return shapes


def _gap(one, other):
    dx = max(other[0] - one[2], one[0] - other[2], 0)
    dy = max(other[1] - one[3], one[1] - other[3], 0)
    return (dx * dx + dy * dy) ** 0.5


WELL_STRAP = WellStrap("well_strap")
