"""Contacted MOS rows: nf fingers of one width sharing their diffusion, gates tied by a Metal1 bar."""

from ..tech import GRID_NM, RULES
from ..tech.rules import AREAS
from ..tech.grids import (
    ACTIVE_TOP, DIFFUSION_END, GATE_BAR, GATE_CONTACT, GATE_LENGTH, GATE_PAD, GATE_PAD_WIDTH, GATE_PITCH,
    HALF_PITCH, MOS_HEIGHT, NWELL_OVERHANG, PSD_OVERHANG, STRIP_FLOOR, STRIP_TOP, VIA1_LANDING, WIDTH_MAX,
    WIDTH_MIN,
)
from .base import Primitive, Shapes, microns, nm, whole

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def finger_lines(name, kind, gate, strips, body, width, length):
    """A subcircuit instance line per finger of a row, left to right; width and length in um."""
    return [f"X{name}_{index} {left} {gate} {right} {body} {MODELS[kind]} w={width:g}u l={length:g}u"
            for index, (left, right) in enumerate(zip(strips, strips[1:]))]


def contact_column(bottom, top):
    """(bottom, top) of each contact in a diffusion column, as many as fit, centred on the manufacturing grid."""
    size, space, inset = RULES["Cnt.a"], RULES["Cnt.b"], RULES["Cnt.c"]
    room = top - bottom - 2 * inset
    count = (room + space) // (size + space)
    stack = count * size + (count - 1) * space
    start = bottom + inset + on_grid_floor((room - stack) // 2)
    return [(start + i * (size + space), start + i * (size + space) + size) for i in range(count)]


def on_grid_floor(value):
    return value - value % GRID_NM


class MosRow(Primitive):
    """nmos or pmos row; gates sit on the even Metal1 tracks, S/D columns on the odd ones.

    Column c is a source for even c and a drain for odd c, so fingers alternate their
    orientation and the S strips, like the D strips, belong to one net. The strips of a
    narrow row reach below its active down to the source track, so the S, D and G tracks
    are the same for every width. B has no layout pin: the body is tied by the tap rows.
    """

    parameters = {"nf": None, "w": None}
    ports = ("D", "G", "S", "B")

    def __init__(self, kind):
        if kind not in MODELS:
            raise ValueError(f"MOS kind {kind!r} is not one of {', '.join(MODELS)}")
        self.kind = kind
        super().__init__(kind)

    def validate(self, params):
        nf = whole(params["nf"], f"{self.name} nf (fingers)")
        w = nm(params["w"], f"{self.name} finger width w")
        if not WIDTH_MIN <= w <= WIDTH_MAX:
            raise ValueError(
                f"{self.name} finger width {w} nm is outside {WIDTH_MIN} to {WIDTH_MAX} nm; "
                "widths are in nm, and a wider device takes more fingers")
        return {"nf": nf, "w": w}

    def cellname(self, params):
        return f"{self.name}_nf{params['nf']}_w{params['w']}"

    def gate_x(self, params):
        """Centre of each gate in template coordinates."""
        return [finger * GATE_PITCH for finger in range(1, params["nf"] + 1)]

    def draw(self, params):
        nf, w = params["nf"], params["w"]
        width = (nf + 1) * GATE_PITCH
        shapes = Shapes(width, MOS_HEIGHT)
        top, bottom = ACTIVE_TOP, ACTIVE_TOP - w

        # diffusion
        shapes.rect("Activ", HALF_PITCH - DIFFUSION_END, bottom, width - HALF_PITCH + DIFFUSION_END, top)

        # gates with their contact pads
        half_gate, half_pad, half_contact = GATE_LENGTH // 2, GATE_PAD_WIDTH // 2, RULES["Cnt.a"] // 2
        for x in self.gate_x(params):
            shapes.rect("GatPoly", x - half_gate, bottom - RULES["Gat.c"], x + half_gate, top + GATE_PAD[0])
            shapes.rect("GatPoly", x - half_pad, top + GATE_PAD[0], x + half_pad, top + GATE_PAD[1])
            shapes.rect("Cont", x - half_contact, top + GATE_CONTACT[0], x + half_contact, top + GATE_CONTACT[1])

        # gate bar, stretched to the M1.d area on short rows
        left = GATE_PITCH - half_contact - RULES["M1.c1"]
        right = nf * GATE_PITCH + half_contact + RULES["M1.c1"]
        height = GATE_BAR[1] - GATE_BAR[0]
        shortfall = -(-AREAS["M1.d"] // height) - (right - left)
        if shortfall > 0:
            stretch = on_grid_floor(shortfall // 2 + GRID_NM)
            left, right = left - stretch, right + stretch
        shapes.pin("G", "Metal1", (left, top + GATE_BAR[0], right, top + GATE_BAR[1]), "G")

        # source and drain columns
        strip_top = top + STRIP_TOP
        strip_bottom = min(bottom - STRIP_TOP, STRIP_FLOOR)
        contacts = contact_column(bottom, top)
        half_strip = VIA1_LANDING // 2
        for column in range(nf + 1):
            x = column * GATE_PITCH + HALF_PITCH
            for low, high in contacts:
                shapes.rect("Cont", x - half_contact, low, x + half_contact, high)
            net = "S" if column % 2 == 0 else "D"
            shapes.pin(f"{net}{column // 2}", "Metal1", (x - half_strip, strip_bottom, x + half_strip, strip_top), net)

        # well and implant of the PMOS
        if self.kind == "pmos":
            shapes.rect("NWell", -NWELL_OVERHANG, 0, width + NWELL_OVERHANG, MOS_HEIGHT)
            shapes.rect("pSD", -PSD_OVERHANG, 0, width + PSD_OVERHANG, MOS_HEIGHT)

        shapes.boundary()
        return shapes

    def devices(self, params, nets=None, name="XM0"):
        params = self.checked(params)
        drain, gate, source, body = self._nets(nets)
        total = params["nf"] * params["w"]
        # one multi-finger device, total width and ng, as in the kit's own netlists
        return [
            f"{name} {drain} {gate} {source} {body} {MODELS[self.kind]} "
            f"w={microns(total)} l={microns(GATE_LENGTH)} ng={params['nf']}"
        ]


NMOS = MosRow("nmos")
PMOS = MosRow("pmos")
