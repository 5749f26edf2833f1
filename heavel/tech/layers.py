"""SG13G2 layer map: (GDS layer, datatype) for each layer and purpose we draw."""

PURPOSES = {"drawing": 0, "pin": 2, "label": 25, "boundary": 4}

LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "Via3": 49,
    "Metal4": 50,
    "Via4": 66,
    "Metal5": 67,
    "TopVia1": 125,
    "TopMetal1": 126,
    "TopVia2": 133,
    "TopMetal2": 134,
    "prBoundary": 189,
}

# layers that our cells draw pins and labels on, and the cut below each; the upper metals carry
# labels only, in layouts from elsewhere that our checks read
METALS = ("Metal1", "Metal2", "Metal3")
UPPER_METALS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_BELOW = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2"}


class LayerError(ValueError):
    pass


def gds_layer(name, purpose="drawing"):
    """(layer, datatype) of a layer name and purpose; raises LayerError for a name or purpose not in the map."""
    if name not in LAYERS:
        raise LayerError(f"unknown layer {name!r}; the SG13G2 map has {', '.join(LAYERS)}")
    if purpose not in PURPOSES:
        raise LayerError(f"unknown purpose {purpose!r} on {name}; use one of {', '.join(PURPOSES)}")
    if purpose == "pin" and name not in METALS:
        raise LayerError(f"{name} carries no pin: pins go on {', '.join(METALS)}")
    if purpose == "label" and name not in METALS + UPPER_METALS:
        raise LayerError(f"{name} carries no label: labels go on {', '.join(METALS + UPPER_METALS)}")
    if purpose == "boundary" and name != "prBoundary":
        raise LayerError(f"the cell boundary is drawn on prBoundary, not {name}")
    return LAYERS[name], PURPOSES[purpose]
