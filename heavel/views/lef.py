"""LEF abstracts of drawn cells, and the site they sit on."""

USES = {"VDD": "POWER", "VDD_WL": "POWER", "VSS": "GROUND"}


def _um(value_nm):
    return f"{value_nm / 1000:.3f}"


def _rect(layer, edges):
    return f"      LAYER {layer} ;\n        RECT {' '.join(_um(value) for value in edges)} ;\n"


def site(name, width_nm, height_nm):
    return (f"SITE {name}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {_um(width_nm)} BY {_um(height_nm)} ;\nEND {name}\n")


def macro(name, width_nm, height_nm, ports, obstructions, site_name=None, directions=None, supply_shapes=None):
    """A MACRO with a PIN per port in ports ({net: [(layer, box)]}) and OBS shapes [(layer, box)].

    A macro on a site is a row cell (CLASS CORE), one without is a block. Supply pins are SHAPE
    ABUTMENT, as rails that join by abutment, unless supply_shapes ({net: shape or None}) says otherwise.
    """
    directions = directions or {}
    lines = [f"MACRO {name}\n", f"  CLASS {'CORE' if site_name else 'BLOCK'} ;\n", f"  FOREIGN {name} 0 0 ;\n", "  ORIGIN 0 0 ;\n",
             f"  SIZE {_um(width_nm)} BY {_um(height_nm)} ;\n"]
    if site_name:
        lines += ["  SYMMETRY X Y ;\n", f"  SITE {site_name} ;\n"]
    for net, shapes in ports.items():
        if not shapes:
            raise ValueError(f"{name}: port {net} has no shape")
        use = USES.get(net, "SIGNAL")
        lines += [f"  PIN {net}\n", f"    DIRECTION {directions.get(net, 'INOUT')} ;\n", f"    USE {use} ;\n"]
        shape = (supply_shapes or {}).get(net, "ABUTMENT" if use != "SIGNAL" else None)
        if shape:
            lines.append(f"    SHAPE {shape} ;\n")
        lines.append("    PORT\n")
        lines += [_rect(layer, edges) for layer, edges in shapes]
        lines += ["    END\n", f"  END {net}\n"]
    if obstructions:
        lines.append("  OBS\n")
        lines += [_rect(layer, edges) for layer, edges in obstructions]
        lines.append("  END\n")
    lines.append(f"END {name}\n")
    return "".join(lines)


def obstructions(cell, ports, layers=("Metal1", "Metal2", "Metal3")):
    """Every metal box of a Drawing that is no pin shape."""
    pinned = {(layer, edges) for shapes in ports.values() for layer, edges in shapes}
    return [(layer, edges) for layer, purpose, edges in cell.boxes if layer in layers and purpose == "drawing" and (layer, edges) not in pinned]


def library(*bodies):
    return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + "\n".join(bodies) + "\nEND LIBRARY\n"
