"""Devices of one CMOS stack (ptap row, NMOS row, mirrored PMOS row, ntap row) on the library's grids."""

from ..tech import cut_box
from ..tech.grids import (
    ACTIVE_TOP, CMOS_HEIGHT, CMOS_TRACKS, GATE_PITCH, STRIP_FLOOR, STRIP_TOP, TAP_HEIGHT, TRACK_RAIL, VIA1_LANDING,
)
from .mos import NMOS, PMOS

# routing tracks of a stack, bottom to top
BOTTOM_RAIL, SOURCE, DRAIN, NMOS_BAR, PMOS_BAR, PMOS_DRAIN, PMOS_SOURCE, TOP_RAIL = range(len(CMOS_TRACKS))
TOP_ROW = CMOS_HEIGHT // TAP_HEIGHT - 1
TOP_RAIL_Y = TOP_ROW * TAP_HEIGHT + TRACK_RAIL

# Strips take their Via1s on the NMOS source and PMOS drain tracks, which leaves the drain, the
# PMOS source and both rail tracks free from end to end for lanes.
STRIP_TRACK = {"nmos": SOURCE, "pmos": PMOS_DRAIN}
LANE_TRACKS = (BOTTOM_RAIL, DRAIN, PMOS_SOURCE, TOP_RAIL)
RAIL_TRACKS = {"nmos": (BOTTOM_RAIL, SOURCE), "pmos": (PMOS_SOURCE, TOP_RAIL)}


def place_device(design, grids, name, kind, column, strips, width, rails):
    """A MOS row of one finger per pair of strips from column, with the strips on a net of rails tied to its tap row."""
    template = NMOS if kind == "nmos" else PMOS
    design.place(template.generate(name=name, params={"nf": len(strips) - 1, "w": width},
                                   transform="R0" if kind == "nmos" else "MX"),
                 grids["placement_basic"], [column, 1 if kind == "nmos" else TOP_ROW])
    low, high = RAIL_TRACKS[kind]
    for index, net in enumerate(strips):
        if net in rails:
            m = 2 * (column + index) + 1
            design.route(grid=grids["routing_12_cmos"], mn=[[m, low], [m, high]])


def link_gates(design, grids, column):
    """Metal1 from the NMOS gate bar up to the PMOS gate bar at a gate column."""
    m = 2 * column
    design.route(grid=grids["routing_12_cmos"], mn=[[m, NMOS_BAR], [m, PMOS_BAR]])


def jumper(x, width):
    """Metal1 box across the lower ends of the NMOS strip at x and the next one, for a series node."""
    bottom = TAP_HEIGHT + min(ACTIVE_TOP - width - STRIP_TOP, STRIP_FLOOR)
    half = VIA1_LANDING // 2
    return (x - half, bottom, x + GATE_PITCH + half, bottom + VIA1_LANDING)


def draw_plan(design, grids, plan, rect):
    """A routing plan's wires and vias; a Via2 off the Metal2-Metal3 grid is drawn as a bare cut."""
    for wire in plan.wires:
        rect(wire.layer, *wire.box, wire.net if wire.pin else None)
    for x, track, _ in plan.via1:
        design.via(grid=grids["routing_12_cmos"], mn=[2 * x // GATE_PITCH, track])
    for x, y, _ in plan.via2:
        if y in CMOS_TRACKS and x % GATE_PITCH == 0:
            design.via(grid=grids["routing_23_cmos"], mn=[x // GATE_PITCH, CMOS_TRACKS.index(y)])
        else:
            rect("Via2", *cut_box("Via2", x, y))
