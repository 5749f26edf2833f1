"""Guard rings: a closed annulus of contacted tap diffusion around a box that is left free for a design."""

import numpy as np

from ..tech import GRID_NM, RULES
from ..tech.rules import AREAS
from .base import Primitive, Shapes, nm

# kind: net of the ring
NETS = {"ptap": "VSS", "ntap": "VDD"}

# one contact across the diffusion, Metal1 on the same band
ACTIVE_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]

# implant or well beyond the diffusion, on both edges of the band
REACH = {"ptap": RULES["pSD.c"], "ntap": RULES["NW.e"]}
IMPLANT = {"ptap": "pSD", "ntap": "NWell"}

# the hole of the pSD or n-well is the enclosed box, so the box meets that layer's notch rule
SMALLEST = {"ptap": ("pSD.b", RULES["pSD.b"]), "ntap": ("NW.b", RULES["NW.b"])}

# p-substrate between a ptap ring's pSD and an ntap ring's n-well around it. NW.f keeps the well
# clear of the P+ diffusion, which sits pSD.c inside the pSD. The kit has no pSD to NWell rule,
# and we keep the pSD out of the well anyway.
RING_GAP = max(RULES["NW.f"] - RULES["pSD.c"], 0)


def chain(start, stop):
    """Contact centres from start to stop, both included, as even as the grid allows and CONTACT_PITCH apart or more."""
    steps = (stop - start) // GRID_NM
    gaps = (stop - start) // CONTACT_PITCH
    return [start + GRID_NM * (steps * index // gaps) for index in range(gaps + 1)]


class GuardRing(Primitive):
    """ptap ring (P+ diffusion in pSD, on VSS) or ntap ring (N+ diffusion in an n-well annulus, on VDD).

    The parameters are the width and height of the enclosed box in nm. The origin is the outer
    bottom-left corner and no ring shape enters the box, so the box runs from (ring_width,
    ring_width) to (ring_width + width, ring_width + height), as enclosed() gives it. Every layer is
    drawn as a bottom and a top bar across the whole ring with the two side bars between them, and
    merges into one annulus. The cell has no prBoundary, because it would cover the box.

    Metal1 is four pins on the ring's net, one a side (VSS_left, VSS_bottom, ...), so a route can
    land on any side. A design in the box keeps its own space to the ring, for example pSD.d from
    its N+ diffusion to the pSD of a ptap ring and NW.d to the n-well of an ntap ring.
    """

    parameters = {"width": None, "height": None}

    def __init__(self, kind):
        if kind not in NETS:
            raise ValueError(f"guard ring kind {kind!r} is not one of {', '.join(NETS)}")
        self.kind = kind
        self.net = NETS[kind]
        self.ports = (self.net,)
        self.reach = REACH[kind]
        self.ring_width = ACTIVE_WIDTH + 2 * self.reach
        super().__init__(f"{kind}_ring")

    def validate(self, params):
        rule, smallest = SMALLEST[self.kind]
        sizes = {}
        for key in self.parameters:
            value = nm(params[key], f"{self.name} {key}")
            if value <= 0:
                raise ValueError(f"{self.name} {key} must be positive, not {value} nm")
            if value < smallest:
                raise ValueError(f"{self.name} {key} {value} nm is under the {smallest} nm that {rule} needs")
            sizes[key] = value
        area = sizes["width"] * sizes["height"]
        if self.kind == "ptap" and area < AREAS["pSD.l"]:
            raise ValueError(
                f"{self.name} width x height {sizes['width']} x {sizes['height']} nm is under the "
                f"{AREAS['pSD.l']} nm2 that pSD.l needs in the hole of the pSD")
        return sizes

    def cellname(self, params):
        return f"{self.name}_w{params['width']}_h{params['height']}"

    def enclosed(self, params):
        """The enclosed box as [[left, bottom], [right, top]] in template coordinates."""
        params = self.checked(params)
        ring = self.ring_width
        return np.array([[ring, ring], [ring + params["width"], ring + params["height"]]])

    def bars(self, shapes, outer, inner):
        """Boxes of one annulus whose edges lie outer and inner nm in from the template outline."""
        width, height = shapes.width, shapes.height
        return {
            "bottom": (outer, outer, width - outer, inner),
            "top": (outer, height - inner, width - outer, height - outer),
            "left": (outer, inner, inner, height - inner),
            "right": (width - inner, inner, width - outer, height - inner),
        }

    def draw(self, params):
        ring = self.ring_width
        shapes = Shapes(params["width"] + 2 * ring, params["height"] + 2 * ring)

        # implant or well
        for box in self.bars(shapes, 0, ring).values():
            shapes.rect(IMPLANT[self.kind], *box)

        # diffusion and the Metal1 pins over it
        for side, box in self.bars(shapes, self.reach, ring - self.reach).items():
            shapes.rect("Activ", *box)
            shapes.pin(f"{self.net}_{side}", "Metal1", box, self.net)

        # contacts on the centre line, corners included
        centre, half = ring // 2, RULES["Cnt.a"] // 2
        across = chain(centre, shapes.width - centre)
        up = chain(centre, shapes.height - centre)[1:-1]
        points = [(x, y) for x in across for y in (centre, shapes.height - centre)]
        points += [(x, y) for y in up for x in (centre, shapes.width - centre)]
        for x, y in points:
            shapes.rect("Cont", x - half, y - half, x + half, y + half)
        return shapes


PTAP_RING = GuardRing("ptap")
NTAP_RING = GuardRing("ntap")


def ntap_around(ptap_params, margin=RING_GAP):
    """Parameters of the ntap ring that holds the ptap ring of ptap_params with margin nm to spare on every side.

    The margin is the p-substrate between the ptap ring's pSD and the ntap ring's n-well, at least
    RING_GAP. It can be an (x, y) pair, so that the inner ring lands on a placement grid. In the
    ntap ring the ptap ring's origin goes at (NTAP_RING.ring_width + x, NTAP_RING.ring_width + y).
    With the ntap ring at mn [0, 0] on placement_basic (510 x 900 nm), a margin of (240, 120)
    puts the ptap ring at mn [2, 1].
    """
    inner = PTAP_RING.checked(ptap_params)
    pair = tuple(margin) if isinstance(margin, (tuple, list)) else (margin, margin)
    if len(pair) != 2:
        raise ValueError(f"ring margin must be one number or an (x, y) pair, not {margin!r}")
    spare = {}
    for axis, value in zip("xy", pair):
        value = nm(value, f"ring margin {axis}")
        if value < RING_GAP:
            raise ValueError(f"ring margin {axis} {value} nm is under the {RING_GAP} nm that NW.f needs")
        spare[axis] = value
    outline = 2 * PTAP_RING.ring_width
    return NTAP_RING.checked({
        "width": inner["width"] + outline + 2 * spare["x"],
        "height": inner["height"] + outline + 2 * spare["y"],
    })
