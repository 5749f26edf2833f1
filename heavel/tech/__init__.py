"""The SG13G2 technology setup: layers, the rules we draw to, grids and vias."""

from .layers import LAYERS, PURPOSES, LayerError, gds_layer
from .rules import GRID_NM, RULES, OffGridError, on_grid
from .grids import LIBRARY, TECH_PARAMS, load_grids, native_designs, via_templates
from .vias import VIAS, cut_box

__all__ = ["LAYERS", "PURPOSES", "cut_box", "LayerError", "gds_layer", "GRID_NM", "RULES", "OffGridError", "on_grid",
           "LIBRARY", "load_grids", "via_templates", "native_designs", "VIAS", "layermap", "TECH_PARAMS"]


def layermap():
    """The layer map in laygo2's layermap format: name, purpose, GDS layer, datatype."""
    lines = ["#layername layerpurpose stream# datatype"]
    for name in LAYERS:
        for purpose in PURPOSES:
            try:
                layer, datatype = gds_layer(name, purpose)
            except LayerError:
                continue
            lines.append(f"{name} {purpose} {layer} {datatype}")
    return "\n".join(lines) + "\n"
