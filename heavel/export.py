"""GDS writer through klayout.db, for laygo2 databases and for cells drawn as shape lists."""

from pathlib import Path

import klayout.db as db
import laygo2.object
import laygo2.util.transform
import numpy as np

from .tech import GRID_NM, gds_layer, native_designs, on_grid


class Drawing:
    """Shapes of one cell in nm on the manufacturing grid, by (layer name, purpose)."""

    def __init__(self, name):
        self.name = name
        self.boxes = []
        self.polygons = []
        self.labels = []

    def box(self, layer, left, bottom, right, top, purpose="drawing"):
        gds_layer(layer, purpose)
        left, bottom, right, top = (on_grid(value, f"{layer} edge") for value in (left, bottom, right, top))
        if right <= left or top <= bottom:
            raise ValueError(f"{layer} box ({left}, {bottom}; {right}, {top}) has no area")
        self.boxes.append((layer, purpose, (left, bottom, right, top)))
        return (left, bottom, right, top)

    def polygon(self, layer, points, purpose="drawing"):
        gds_layer(layer, purpose)
        points = [(on_grid(x, f"{layer} vertex"), on_grid(y, f"{layer} vertex")) for x, y in points]
        if len(points) < 3:
            raise ValueError(f"{layer} polygon needs three points or more")
        self.polygons.append((layer, purpose, points))

    def pin(self, layer, net, left, bottom, right, top):
        """A pin shape with its drawing shape under it and the net label at its centre."""
        self.box(layer, left, bottom, right, top)
        self.box(layer, left, bottom, right, top, "pin")
        self.label(layer, net, (left + right) // 2, (bottom + top) // 2)

    def label(self, layer, net, x, y):
        gds_layer(layer, "label")
        self.labels.append((layer, net, on_grid(x, "label x"), on_grid(y, "label y")))

    def into(self, layout):
        cell = layout.create_cell(self.name)
        for layer, purpose, edges in self.boxes:
            cell.shapes(layout.layer(*gds_layer(layer, purpose))).insert(db.Box(*edges))
        for layer, purpose, points in self.polygons:
            cell.shapes(layout.layer(*gds_layer(layer, purpose))).insert(db.Polygon([db.Point(x, y) for x, y in points]))
        for layer, net, x, y in self.labels:
            cell.shapes(layout.layer(*gds_layer(layer, "label"))).insert(db.Text(net, x, y))
        return cell


def write_gds(drawings, path):
    """Write drawings (a Drawing or a list of them) into one GDS with 1 nm database units."""
    layout = db.Layout()
    layout.dbu = 0.001
    for drawing in drawings if isinstance(drawings, (list, tuple)) else [drawings]:
        drawing.into(layout)
    return save(layout, path)


def save(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return path


# laygo2 transform names and the klayout rotation codes they map to
TRANSFORMS = {
    "R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
    "MX": db.Trans.M0, "MY": db.Trans.M90, "MXY": db.Trans.M45,
}


def _nm(value, what):
    # laygo2 keeps coordinates in numpy arrays; on_grid takes plain numbers
    if isinstance(value, np.generic):
        value = value.item()
    return on_grid(value, what)


def _layer_of(obj, what):
    layer = [str(part) for part in obj.layer]
    if len(layer) != 2:
        raise ValueError(f"{what} has layer {layer}; laygo2 layers are [name, purpose]")
    return layer[0], layer[1]


def _points(xy, what):
    xy = [[_nm(value, f"{what} coordinate") for value in point] for point in xy]
    return sorted(point[0] for point in xy), sorted(point[1] for point in xy)


def _trans(obj, what):
    if obj.transform not in TRANSFORMS:
        raise ValueError(f"{what} has transform {obj.transform!r}; laygo2 transforms are {', '.join(TRANSFORMS)}")
    x, y = (_nm(value, f"{what} origin") for value in obj.xy)
    return db.Trans(TRANSFORMS[obj.transform], x, y)


class _Writer:
    def __init__(self, layout, references):
        self.layout = layout
        self.references = references
        self.signatures = {}

    def shapes(self, cell, layer, purpose):
        return cell.shapes(self.layout.layer(*gds_layer(layer, purpose)))

    def fill(self, cell, elements, owner):
        for key, obj in elements.items():
            what = f"{owner}/{key}"
            if isinstance(obj, laygo2.object.VirtualInstance):
                self.place(cell, self.virtual_cell(obj, what), obj, what)
            elif isinstance(obj, laygo2.object.Instance):
                self.place(cell, self.native_cell(obj, what), obj, what)
            elif isinstance(obj, laygo2.object.Rect):
                self.rect(cell, obj, what)
            elif isinstance(obj, laygo2.object.Pin):
                for _, element in np.ndenumerate(np.array([obj]) if obj.elements is None else obj.elements):
                    self.pin(cell, element, what)
            elif isinstance(obj, laygo2.object.Text):
                layer, purpose = _layer_of(obj, what)
                point = np.asarray(obj.xy).reshape(-1, 2)[0]
                x, y = (_nm(value, f"{what} text position") for value in point)
                self.shapes(cell, layer, purpose).insert(db.Text(str(obj.text), x, y))
            elif obj is None:
                continue
            else:
                raise ValueError(f"{what} is a {type(obj).__name__}; routes must be drawn as Rects to be written")

    def rect(self, cell, obj, what):
        layer, purpose = _layer_of(obj, what)
        xs, ys = _points(obj.xy, what)
        left = xs[0] - _nm(obj.hextension, f"{what} extension")
        right = xs[-1] + _nm(obj.hextension, f"{what} extension")
        bottom = ys[0] - _nm(obj.vextension, f"{what} extension")
        top = ys[-1] + _nm(obj.vextension, f"{what} extension")
        if right <= left or top <= bottom:
            raise ValueError(f"{what} on {layer} has no area")
        self.shapes(cell, layer, purpose).insert(db.Box(left, bottom, right, top))

    def pin(self, cell, obj, what):
        layer, purpose = _layer_of(obj, what)
        xs, ys = _points(obj.xy, what)
        self.shapes(cell, layer, purpose).insert(db.Box(xs[0], ys[0], xs[-1], ys[-1]))
        net = obj.netname if obj.netname is not None else obj.name
        if net is None:
            raise ValueError(f"{what} is a pin with no net name")
        # the label sits on the manufacturing grid, inside the pin
        x = (xs[0] + xs[-1]) // 2 // GRID_NM * GRID_NM
        y = (ys[0] + ys[-1]) // 2 // GRID_NM * GRID_NM
        self.shapes(cell, layer, "label").insert(db.Text(str(net), x, y))

    def place(self, cell, child, obj, what):
        trans = _trans(obj, what)
        if obj.shape is None:
            cell.insert(db.CellInstArray(child.cell_index(), trans))
            return
        columns, rows = (int(count) for count in obj.shape)
        pitch_x, pitch_y = (_nm(value, f"{what} pitch") for value in obj.pitch)
        matrix = laygo2.util.transform.Mt(obj.transform)
        step_x = matrix @ np.array([pitch_x, 0])
        step_y = matrix @ np.array([0, pitch_y])
        cell.insert(db.CellInstArray(child.cell_index(), trans, db.Vector(*(int(v) for v in step_x)),
                                     db.Vector(*(int(v) for v in step_y)), columns, rows))

    def virtual_cell(self, obj, what):
        name = obj.cellname or f"{what.replace('/', '_')}_cell"
        signature = _signature(obj.native_elements)
        if name in self.signatures:
            if self.signatures[name] != signature:
                raise ValueError(f"{what}: two different layouts are both named {name!r}")
            return self.layout.cell(name)
        if self.layout.has_cell(name):
            raise ValueError(f"{what}: cell name {name!r} is already taken by a design")
        self.signatures[name] = signature
        child = self.layout.create_cell(name)
        self.fill(child, obj.native_elements, name)
        return child

    def native_cell(self, obj, what):
        name = obj.cellname
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        if name not in self.references:
            raise KeyError(f"{what} is an instance of {obj.libname}/{name}, but no layout of {name!r} was given")
        design = self.references[name]
        child = self.layout.create_cell(name)
        self.fill(child, design.elements, name)
        return child


def _signature(elements):
    items = []
    for key, obj in sorted(elements.items()):
        layer = tuple(str(part) for part in getattr(obj, "layer", ()))
        xy = np.asarray(obj.xy).tolist()
        extension = (getattr(obj, "hextension", 0), getattr(obj, "vextension", 0))
        cellname = getattr(obj, "cellname", None)
        transform = getattr(obj, "transform", None)
        items.append((key, type(obj).__name__, layer, str(xy), extension, cellname, transform,
                      getattr(obj, "netname", None)))
    return tuple(items)


def _designs(source):
    if isinstance(source, laygo2.object.database.Design):
        return [source]
    if isinstance(source, laygo2.object.database.Library):
        return list(source.elements.values())
    if isinstance(source, (list, tuple)):
        designs = []
        for item in source:
            designs += _designs(item)
        return designs
    raise TypeError(f"expected a laygo2 Design, Library or a list of them, not {type(source).__name__}")


def laygo2_layout(source, references=None):
    """A klayout.db Layout in 1 nm units holding the laygo2 designs of source, one top cell each.

    VirtualInstances become cells named after their cellname. Native Instances refer to the
    designs of source by name, or else to references (the tech's via cells by default).
    """
    designs = _designs(source)
    layout = db.Layout()
    layout.dbu = 0.001
    writer = _Writer(layout, dict(native_designs() if references is None else references))

    # every design cell exists before any is filled, so designs may instantiate each other
    cells = []
    for design in designs:
        if not design.name:
            raise ValueError("a design without a name cannot become a GDS cell")
        if layout.has_cell(design.name):
            raise ValueError(f"design {design.name!r} would be written twice")
        cells.append(layout.create_cell(design.name))
    for design, cell in zip(designs, cells):
        writer.fill(cell, design.elements, design.name)
    return layout


def write_laygo2(source, path, references=None):
    """Write laygo2 designs to GDS through klayout.db; see laygo2_layout for what is written."""
    return save(laygo2_layout(source, references), path)


def add_rect(design, ports, layer, box, net=None):
    """A drawn rectangle on a laygo2 design; with a net it is a pin too, and is recorded in ports."""
    left, bottom, right, top = box
    design.append(laygo2.object.Rect(xy=[[left, bottom], [right, top]], layer=[layer, "drawing"]))
    if net is not None:
        design.append(laygo2.object.Pin(xy=[[left, bottom], [right, top]], layer=[layer, "pin"], netname=net,
                                        name=f"{net}_{len(ports[net])}"))
        ports[net].append((layer, (left, bottom, right, top)))


def placed(design, width, height, name, x, y, transform="R0"):
    """An instance of another design with its lower-left corner at (x, y), written out through references."""
    if transform not in ("R0", "MY"):
        raise ValueError(f"{name}: a placed design may be R0 or MY, not {transform}")
    template = laygo2.object.NativeInstanceTemplate(libname=design.libname, cellname=design.name,
                                                    bbox=[[0, 0], [width, height]], pins={})
    instance = template.generate(name=name, transform=transform)
    instance.xy = [x + (width if transform == "MY" else 0), y]
    return instance


def flat_layout(design, name, references=None):
    """A klayout.db Layout with a design flat in one top cell, labelled on its own ports only."""
    layout = laygo2_layout(design, references)
    top = layout.cell(name)
    # the primitives' own pins, labels and outlines would become stray ones once flat
    inner = [layout.layer(*gds_layer(layer, purpose)) for layer in ("Metal1", "Metal2", "Metal3")
             for purpose in ("pin", "label")]
    inner.append(layout.layer(*gds_layer("prBoundary", "boundary")))
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in inner:
                cell.shapes(index).clear()
    top.flatten(True)
    return layout
