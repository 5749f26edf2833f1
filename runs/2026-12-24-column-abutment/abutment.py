"""One bitcell column between two strap columns, four rows high, over the column slice, for the kit's DRC decks."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import laygo2.object.database
import numpy as np

from heavel.cells import bitcell, strap, templates
from heavel.export import Drawing, write_laygo2
from heavel.tech.layers import LAYERS, METALS, PURPOSES

ROWS = 4
SLICE = "sram_column"
COLUMNS = (strap.NAME, bitcell.NAME, strap.NAME)


def slice_cell(path):
    """The slice GDS flattened into a Drawing with its outline moved to the origin, as a fixed cell."""
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(SLICE):
        raise ValueError(f"{path} has no cell {SLICE}")
    source = layout.cell(SLICE)
    names = {(number, PURPOSES[purpose]): (layer, purpose) for layer, number in LAYERS.items() for purpose in PURPOSES}

    # outline first, so every shape can be shifted onto it
    boundary = [shape.box for shape in source.shapes(layout.layer(LAYERS["prBoundary"], PURPOSES["boundary"])).each()]
    if len(boundary) != 1:
        raise ValueError(f"{SLICE} has {len(boundary)} prBoundary boxes, not one")
    shift = db.Trans(-boundary[0].left, -boundary[0].bottom)

    drawing = Drawing(SLICE)
    pins, labels = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in names:
            raise ValueError(f"{SLICE} draws on {info.layer}/{info.datatype}, which is not in the layer map")
        layer, purpose = names[(info.layer, info.datatype)]
        for polygon in db.Region(source.begin_shapes_rec(index)).transformed(shift).each():
            if polygon.is_box():
                box = polygon.bbox()
                edges = drawing.box(layer, box.left, box.bottom, box.right, box.top, purpose)
                if purpose == "pin":
                    pins.append((layer, edges))
            else:
                drawing.polygon(layer, [(point.x, point.y) for point in polygon.each_point_hull()], purpose)
        for text in db.Texts(source.begin_shapes_rec(index)).transformed(shift).each():
            drawing.label(layer, text.string, text.x, text.y)
            labels.append((layer, text.string, text.x, text.y))

    # a pin takes its net from the label inside it on the same metal
    ports = {}
    for layer, (left, bottom, right, top) in pins:
        nets = {net for label_layer, net, x, y in labels
                if label_layer == layer and left <= x <= right and bottom <= y <= top}
        if len(nets) != 1:
            raise ValueError(f"{SLICE} pin on {layer} at ({left}, {bottom}) has labels {sorted(nets)}, not one")
        ports.setdefault(nets.pop(), []).append((layer, (left, bottom, right, top)))
    return templates.fixed_cell(drawing, ports)


def build(cells, name, bit_columns, slice_fixed=None):
    """Straps on both sides of bit_columns, one transform each ("R0" or "MY"), with a slice under each."""
    design = laygo2.object.database.Design(name=name, libname="abutment")
    names = (strap.NAME, *[bitcell.NAME] * len(bit_columns), strap.NAME)
    transforms = ("R0", *bit_columns, "MY")
    tile = templates.tile_grid(cells, names)

    # rows mirror about X from row 0, whose VSS rail faces the slice
    flipped = {"R0": "MX", "MY": "R180"}
    instances = {}
    for row in range(ROWS):
        for index, (cell_name, transform) in enumerate(zip(names, transforms)):
            if row % 2:
                transform = flipped[transform]
            instance = cells[cell_name].template.generate(name=f"{cell_name}_{row}_{index}", transform=transform)
            instances[(row, index)] = templates.place(design, instance, tile, [index, row])

    if slice_fixed is not None:
        # each slice takes its bitcell column's slot one row down; the strap slots stay empty
        periphery = templates.placement_grid([cells[cell_name].width for cell_name in names], slice_fixed.height,
                                             "placement_slice")
        for index, transform in enumerate(bit_columns, start=1):
            instance = slice_fixed.template.generate(name=f"slice_{index}", transform=transform)
            instances[("slice", index)] = templates.place(design, instance, periphery, [index, -1])
    return design, instances


def bit_lines_meet(instances):
    """Problems with each slice's Metal2 BL and BLB where they meet the bitcell's, as lines of text."""
    problems = []
    for key, periphery in instances.items():
        if key[0] != "slice":
            continue
        cell = instances[(0, key[1])]
        for net in ("BL", "BLB"):
            line = np.sort(cell.pins[net].xy, axis=0)
            ends = [np.sort(pin.xy, axis=0) for pin in periphery.pins.values()
                    if pin.netname == net and str(pin.layer[0]) == "Metal2" and np.sort(pin.xy, axis=0)[1][1] == 0]
            if not ends:
                problems.append(f"column {key[1]}, {net}: the slice has no Metal2 {net} pin on its top edge")
            elif not any(end[0][0] == line[0][0] and end[1][0] == line[1][0] for end in ends):
                spans = ", ".join(f"{end[0][0]} to {end[1][0]}" for end in ends)
                problems.append(f"column {key[1]}, {net}: the bitcell's line spans x {line[0][0]} to {line[1][0]} nm, "
                                f"the slice's {spans} nm")
    return problems


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder for the GDS files")
    parser.add_argument("--slice", type=Path, default=Path("build/gds/sram_column.gds"),
                        help="GDS of the column slice; without it the array part is written alone")
    args = parser.parse_args(argv)

    cells = templates.fixed_cells()
    references = templates.references(cells)
    slice_fixed = None
    if args.slice.exists():
        slice_fixed = slice_cell(args.slice)
        if slice_fixed.width != cells[bitcell.NAME].width:
            raise SystemExit(f"the slice is {slice_fixed.width} nm wide, the bitcell {cells[bitcell.NAME].width} nm")
        references[SLICE] = slice_fixed.design
    else:
        print(f"no {args.slice}: writing the array part alone")

    stem = "column_abutment" if slice_fixed else "column_array"
    failed = False
    # a lone column as drawn and mirrored, and three columns abutting as the array alternates them
    for suffix, bit_columns in (("", ("R0",)), ("_my", ("MY",)), ("_group", ("R0", "MY", "R0"))):
        design, instances = build(cells, stem + suffix, bit_columns, slice_fixed)
        path = write_laygo2(design, args.out / f"{stem}{suffix}.gds", references)
        print(f"{path}: top cell {design.name}")
        if slice_fixed:
            for problem in bit_lines_meet(instances):
                print(f"  {problem}")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
