"""Row frame, placement grid and routing grids of the SG13G2 setup, all in nm."""

import laygo2.object.database
import laygo2.object.grid

from .rules import AREAS, RULES, on_grid
from .vias import ROUTING_VIAS, via_design, via_template

LIBRARY = "heavel_sg13g2"

# gate pitch: a gate, a contact and the contact-to-gate space on both sides
GATE_PITCH = RULES["Gat.a"] + 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
HALF_PITCH = GATE_PITCH // 2
GATE_LENGTH = RULES["Gat.a"]

# diffusion reaches past the centre of its outer contact column by this much
DIFFUSION_END = RULES["Cnt.a"] // 2 + RULES["Cnt.c"]

# a landed Via1 needs V1.c on every side, so M1 routes and the gate bar are this wide
VIA1_LANDING = RULES["V1.a"] + 2 * RULES["V1.c"]

# row heights: a tap row holds a one-column tap active of Act.d area inside NW.e and NW.f
TAP_HEIGHT = 900
MOS_HEIGHT = 2 * TAP_HEIGHT

# gate contact stack above the diffusion, measured from the top of the active
STRIP_TOP = -(RULES["Cnt.c"] - RULES["M1.c1"])
GATE_BAR = (STRIP_TOP + RULES["M1.b"], STRIP_TOP + RULES["M1.b"] + VIA1_LANDING)
GATE_CONTACT = (
    (GATE_BAR[0] + GATE_BAR[1] - RULES["Cnt.a"]) // 2,
    (GATE_BAR[0] + GATE_BAR[1] + RULES["Cnt.a"]) // 2,
)
GATE_PAD = (GATE_CONTACT[0] - RULES["Cnt.d"], GATE_CONTACT[1] + RULES["Cnt.d"])
GATE_PAD_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]
GATE_STACK = GATE_PAD[1] + RULES["Gat.b"] // 2

# the active top is fixed, so the gate and drain tracks do not move with the width
ACTIVE_TOP = MOS_HEIGHT - GATE_STACK
WIDTH_MIN = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
WIDTH_MAX = ACTIVE_TOP - max(RULES["NW.c"], RULES["NW.d"], RULES["pSD.i"], RULES["pSD.j"])

# taps: active kept NW.e and NW.f inside the row so any row may abut
TAP_MARGIN = max(RULES["NW.e"], RULES["NW.f"])
TAP_ACTIVE = (TAP_MARGIN, TAP_HEIGHT - TAP_MARGIN)
# a rail no wider than M1.e_w keeps plain M1.b spacing to its neighbours
RAIL_WIDTH = RULES["M1.e_w"]
RAIL = ((TAP_HEIGHT - RAIL_WIDTH) // 2, (TAP_HEIGHT + RAIL_WIDTH) // 2)

# wells and implants reach past the row ends by their enclosure of the end diffusion
NWELL_OVERHANG = RULES["NW.c"] - (HALF_PITCH - DIFFUSION_END)
PSD_OVERHANG = RULES["pSD.c"] - (HALF_PITCH - DIFFUSION_END)

# routing
M2_WIDTH = RULES["M2.a"]
M2_PITCH = RULES["M2.a"] + RULES["M2.b"]
M3_WIDTH = RULES["M3.a"]
M3_PITCH = RULES["M3.a"] + RULES["M3.b"]
VIA1_REACH = RULES["V1.a"] // 2 + RULES["V1.c1"]
M2_REACH = RULES["V1.a"] // 2 + RULES["M2.c1"]
VIA2_REACH = RULES["V2.a"] // 2 + RULES["M3.c1"]

TRACK_GATE = ACTIVE_TOP + (GATE_BAR[0] + GATE_BAR[1]) // 2
TRACK_DRAIN = ACTIVE_TOP + STRIP_TOP - VIA1_REACH
TRACK_SOURCE = TRACK_DRAIN - M2_PITCH
TRACK_RAIL = TAP_HEIGHT // 2
# S/D strips always reach down to the source track, whatever the width
STRIP_FLOOR = TRACK_SOURCE - VIA1_REACH

MOS_TRACKS = (TRACK_SOURCE, TRACK_DRAIN, TRACK_GATE)
TAP_TRACKS = (TRACK_RAIL,)
# tracks over horizontal Metal1 (gate bars, rails) take vias whose M1 pad lies along the bar
BAR_TRACKS = (TRACK_GATE, TRACK_RAIL)
# ptap, NMOS, PMOS mirrored in X, ntap: the usual CMOS stack
CMOS_HEIGHT = 2 * TAP_HEIGHT + 2 * MOS_HEIGHT
CMOS_TRACKS = (
    TRACK_RAIL,
    *(TAP_HEIGHT + y for y in MOS_TRACKS),
    *sorted(TAP_HEIGHT + 2 * MOS_HEIGHT - y for y in MOS_TRACKS),
    CMOS_HEIGHT - TAP_HEIGHT + TRACK_RAIL,
)
CMOS_BAR_TRACKS = (TRACK_RAIL, TAP_HEIGHT + TRACK_GATE, TAP_HEIGHT + 2 * MOS_HEIGHT - TRACK_GATE,
                   CMOS_HEIGHT - TAP_HEIGHT + TRACK_RAIL)


def _check_frame():
    values = {name: value for name, value in globals().items() if name.isupper() and isinstance(value, int)}
    for name, value in values.items():
        on_grid(value, name)
    tracks = sorted(CMOS_TRACKS)
    for lower, upper in zip(tracks, tracks[1:]):
        if upper - lower < M2_PITCH:
            raise ValueError(f"M2 tracks at {lower} and {upper} nm are closer than the M2 pitch {M2_PITCH}")
    if STRIP_FLOOR < RULES["M1.b"] // 2:
        raise ValueError("source strips reach too close to the row edge")
    if ACTIVE_TOP - WIDTH_MAX - RULES["Gat.c"] < RULES["Gat.b"] // 2:
        raise ValueError("the gate end cap of the widest finger reaches too close to the row edge")
    if (TAP_ACTIVE[1] - TAP_ACTIVE[0]) * (GATE_PITCH - 2 * (HALF_PITCH - DIFFUSION_END)) < AREAS["Act.d"]:
        raise ValueError("a one-column tap is below the Act.d area")


_check_frame()


def _tracks(layer, elements, width, reach, scope, color):
    count = len(elements)
    return {
        "scope": [0, scope],
        "elements": list(elements),
        "layer": [[layer, "drawing"]] * count,
        "pin_layer": [[layer, "pin"]] * count,
        "width": [width] * count,
        "extension": [reach] * count,
        "extension0": [reach] * count,
        color: [None] * count,
    }


def _routing(layer_v, width_v, reach_v, elements_v, pitch_v, layer_h, tracks, height, vias):
    return {
        "type": "routing",
        "vertical": _tracks(layer_v, elements_v, width_v, reach_v, pitch_v, "xcolor"),
        "horizontal": _tracks(layer_h, tracks, M2_WIDTH, M2_REACH, height, "ycolor"),
        "primary_grid": "horizontal",
        "via": {"map": [list(vias) for _ in elements_v]},
    }


def _placement(height):
    return {
        "type": "placement",
        "vertical": {"scope": [0, GATE_PITCH], "elements": [0]},
        "horizontal": {"scope": [0, height], "elements": [0]},
    }


def _metal12(tracks, height, bars):
    # M1 routes end square; the via cells carry the V1.c1 endcap, so a route ending on a
    # gate bar stays inside it instead of reaching down towards the S/D strips
    vias = ["via_m1_m2_h" if y in bars else "via_m1_m2" for y in tracks]
    return _routing("Metal1", VIA1_LANDING, VIA1_LANDING // 2, (0, HALF_PITCH), GATE_PITCH,
                    "Metal2", tracks, height, vias)


def _metal23(tracks, height, pitch=GATE_PITCH):
    return _routing("Metal3", M3_WIDTH, VIA2_REACH, (0,), pitch,
                    "Metal2", tracks, height, ["via_m2_m3"] * len(tracks))


# the same layout as the grids section of a laygo2_tech.yaml
GRIDS = {
    LIBRARY: {
        "placement_basic": _placement(TAP_HEIGHT),
        "routing_12_mos": _metal12(MOS_TRACKS, MOS_HEIGHT, BAR_TRACKS),
        "routing_12_tap": _metal12(TAP_TRACKS, TAP_HEIGHT, BAR_TRACKS),
        "routing_12_cmos": _metal12(CMOS_TRACKS, CMOS_HEIGHT, CMOS_BAR_TRACKS),
        "routing_23_mos": _metal23(MOS_TRACKS, MOS_HEIGHT),
        "routing_23_cmos": _metal23(CMOS_TRACKS, CMOS_HEIGHT),
        # Metal3 on its minimum pitch, for cells whose vertical wires need not meet the gate columns
        "routing_23_cmos_dense": _metal23(CMOS_TRACKS, CMOS_HEIGHT, M3_PITCH),
    }
}

# templates are built in Python, so their section stays empty
TECH_PARAMS = {"templates": {LIBRARY: {}}, "grids": GRIDS}


def _mapping(values, dtype=int):
    return laygo2.object.grid.CircularMapping(elements=values, dtype=dtype)


def via_templates():
    """A template library holding the routing vias alone, which is all the grids need."""
    library = laygo2.object.database.TemplateLibrary(name=LIBRARY)
    for name in ROUTING_VIAS:
        library.append(via_template(name, LIBRARY))
    return library


def native_designs():
    """Layouts of the fixed cells that NativeInstanceTemplates refer to, by cell name."""
    return {name: via_design(name, LIBRARY) for name in ROUTING_VIAS}


def load_grids(templates=None, x_offset=0):
    """The grid library; templates must hold the via templates named in the via maps.

    x_offset moves every vertical grid line right, for a cell whose outline is wider than its
    columns (the column slice centres its gate-pitch columns in the bitcell's width).
    """
    if templates is None:
        templates = via_templates()
    x_offset = on_grid(x_offset, "grid x offset")
    library = laygo2.object.database.GridLibrary(name=LIBRARY)
    for name, spec in GRIDS[LIBRARY].items():
        vertical, horizontal = spec["vertical"], spec["horizontal"]
        elements = [element + x_offset for element in vertical["elements"]]
        vgrid = laygo2.object.grid.OneDimGrid(name=name + "_v", scope=vertical["scope"], elements=elements)
        hgrid = laygo2.object.grid.OneDimGrid(name=name + "_h", scope=horizontal["scope"], elements=horizontal["elements"])
        if spec["type"] == "placement":
            library.append(laygo2.object.grid.PlacementGrid(name=name, vgrid=vgrid, hgrid=hgrid))
            continue

        rows = []
        for row in spec["via"]["map"]:
            missing = [via for via in row if via not in templates.keys()]
            if missing:
                raise KeyError(f"grid {name} needs via template {missing[0]!r}, which the template library lacks")
            rows.append([templates[via] for via in row])
        library.append(laygo2.object.grid.RoutingGrid(
            name=name, vgrid=vgrid, hgrid=hgrid,
            vwidth=_mapping(vertical["width"]), hwidth=_mapping(horizontal["width"]),
            vextension=_mapping(vertical["extension"]), hextension=_mapping(horizontal["extension"]),
            vextension0=_mapping(vertical["extension0"]), hextension0=_mapping(horizontal["extension0"]),
            vlayer=_mapping(vertical["layer"], object), hlayer=_mapping(horizontal["layer"], object),
            pin_vlayer=_mapping(vertical["pin_layer"], object), pin_hlayer=_mapping(horizontal["pin_layer"], object),
            xcolor=_mapping(vertical["xcolor"], object), ycolor=_mapping(horizontal["ycolor"], object),
            viamap=laygo2.object.grid.CircularMappingArray(elements=rows, dtype=object),
            primary_grid=spec["primary_grid"],
        ))
    return library
