"""The array tiler: a cell in rows and columns, mirrored, with strap columns, edge dummies and strap rows."""

from dataclasses import dataclass

import laygo2.object
import laygo2.object.database
import laygo2.object.grid
import numpy as np
from laygo2.object.template import Template

from ..tech import LIBRARY

# the slot corner, in slot widths and heights, that a template's origin lands on
SLOT_CORNER = {"R0": (0, 0), "MX": (0, 1), "MY": (1, 0), "R180": (1, 1)}
MIRRORED = {(False, False): "R0", (True, False): "MX", (False, True): "MY", (True, True): "R180"}
KINDS = ("cell", "dummy", "strap")


@dataclass(frozen=True)
class Part:
    """A template and the parameters it is generated with."""

    template: Template
    params: dict = None

    def generate(self, name, transform):
        return self.template.generate(name=name, params=self.params, transform=transform)

    @property
    def size(self):
        bbox = np.asarray(self.template.bbox(params=self.params))
        if bbox[0].tolist() != [0, 0]:
            raise ValueError(f"{self.template.name}: its outline starts at {bbox[0].tolist()}, not at the origin")
        return [int(value) for value in bbox[1]]


@dataclass(frozen=True)
class Slot:
    """One placed part. row and column count the array's cells from 0; the dummies are -1 and rows
    (or columns), and strap rows and columns have None."""

    row: int
    column: int
    row_kind: str
    column_kind: str
    part: Part
    transform: str
    mn: tuple

    @property
    def name(self):
        return f"r{self.mn[1]}c{self.mn[0]}"


def part(value, what):
    if isinstance(value, Part):
        return value
    if isinstance(value, Template):
        return Part(value)
    if isinstance(value, tuple) and len(value) == 2 and isinstance(value[0], Template) and isinstance(value[1], dict):
        return Part(*value)
    raise TypeError(f"{what} must be a laygo2 template or a (template, params) pair, not {type(value).__name__}")


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{what} must be a whole number of at least 1, not {value!r}")
    return int(value)


class Tiling:
    """What the tiler places, left to right and bottom to top.

    Columns: a strap, a dummy column, then the cell columns with a strap after every period of
    them, a dummy column and a strap. Rows: a strap row, a dummy row, the cell rows, a dummy row
    and a strap row. Cells and dummies mirror about X on odd rows and about Y on odd columns (the
    dummies count as row or column -1 and rows or columns); straps mirror about X with their row.
    The top strap row is the bottom one mirrored about X, so both face the same edge of the cell,
    which holds when rows is even.

    column_nets and row_nets are the cell's pins that run along a column or a row; each becomes
    NET<column> or NET<row> on the design. ties gives the net that a dummy's own line of each of
    them is tied to, for the schematic.
    """

    def __init__(self, cell, rows, columns, strap, period, dummy=None, dummy_strap=None, strap_rows=None,
                 column_nets=(), row_nets=(), shared_nets=(), ties=None):
        self.cell = part(cell, "cell")
        self.rows = count(rows, "rows")
        self.columns = count(columns, "columns")
        if self.rows % 2:
            raise ValueError(f"rows must be even, so that both strap rows face the same edge of the cell, not {rows}")
        self.strap = part(strap, "strap")
        self.period = count(period, "period")
        if self.columns % self.period:
            raise ValueError(f"a strap every {self.period} columns does not divide {self.columns} columns")
        self.dummy = part(dummy, "dummy") if dummy is not None else self.cell
        self.dummy_strap = part(dummy_strap, "dummy strap") if dummy_strap is not None else self.strap
        self.strap_rows = None
        if strap_rows is not None:
            if not isinstance(strap_rows, dict) or sorted(strap_rows) != sorted(KINDS):
                raise ValueError(f"strap_rows must give the piece under each kind of column ({', '.join(KINDS)})")
            self.strap_rows = {kind: part(value, f"strap row piece under a {kind} column") for kind, value in strap_rows.items()}
        self.column_nets, self.row_nets, self.shared_nets = tuple(column_nets), tuple(row_nets), tuple(shared_nets)
        self.ties = dict(ties or {})
        missing = sorted(set(self.column_nets + self.row_nets) - set(self.ties))
        if missing:
            raise ValueError(f"no tie for the dummies' {missing[0]}")

    def column_order(self):
        order = [("strap", None), ("dummy", -1)]
        for column in range(self.columns):
            if column and column % self.period == 0:
                order.append(("strap", None))
            order.append(("cell", column))
        return order + [("dummy", self.columns), ("strap", None)]

    def row_order(self):
        order = [("dummy", -1)] + [("cell", row) for row in range(self.rows)] + [("dummy", self.rows)]
        if self.strap_rows is not None:
            order = [("strap", None)] + order + [("strap", None)]
        return order

    def choose(self, row_kind, column_kind):
        if row_kind == "strap":
            return self.strap_rows[column_kind]
        if column_kind == "strap":
            return self.dummy_strap if row_kind == "dummy" else self.strap
        return self.dummy if "dummy" in (row_kind, column_kind) else self.cell

    def slots(self):
        rows = self.row_order()
        result = []
        for n, (row_kind, row) in enumerate(rows):
            for m, (column_kind, column) in enumerate(self.column_order()):
                if row_kind == "strap":
                    mirror_x = n == len(rows) - 1
                else:
                    mirror_x = row % 2 == 1
                mirror_y = column_kind != "strap" and column % 2 == 1
                result.append(Slot(row, column, row_kind, column_kind, self.choose(row_kind, column_kind),
                                   MIRRORED[(mirror_x, mirror_y)], (m, n)))
        return result

    def grid(self, name="placement_array"):
        """The placement grid: a slot per part, each column as wide and each row as tall as its parts."""
        widths, heights = {}, {}
        for slot in self.slots():
            width, height = slot.part.size
            for sizes, key, value, what in ((widths, slot.mn[0], width, "wide"), (heights, slot.mn[1], height, "tall")):
                if sizes.setdefault(key, value) != value:
                    raise ValueError(f"{slot.part.template.name} is {value} nm {what}, where the other parts of its "
                                     f"{'column' if what == 'wide' else 'row'} are {sizes[key]} nm")
        return slot_grid([widths[m] for m in sorted(widths)], [heights[n] for n in sorted(heights)], name)

    def nets(self, slot, ports):
        """The net of each of a part's ports in the schematic: a dummy's own lines take their ties."""
        result = {}
        for port in ports:
            if port in self.column_nets:
                result[port] = f"{port}{slot.column}" if slot.column_kind == "cell" else self.ties[port]
            elif port in self.row_nets:
                result[port] = f"{port}{slot.row}" if slot.row_kind == "cell" else self.ties[port]
            else:
                result[port] = port
        return result


def slot_grid(widths, heights, name):
    """A placement grid whose columns are widths wide and rows heights tall, from the origin."""
    columns, rows = np.cumsum([0, *widths]).tolist(), np.cumsum([0, *heights]).tolist()
    vertical = laygo2.object.grid.OneDimGrid(name=f"{name}_v", scope=[0, columns[-1]], elements=columns[:-1])
    horizontal = laygo2.object.grid.OneDimGrid(name=f"{name}_h", scope=[0, rows[-1]], elements=rows[:-1])
    return laygo2.object.grid.PlacementGrid(name=name, vgrid=vertical, hgrid=horizontal)


def place(design, instance, grid, mn):
    """Place instance so that its outline fills slot mn of grid (or shape slots from mn), whatever its transform.

    laygo2 puts the template origin on the grid point, so a cell mirrored about X would hang below
    its slot and one mirrored about Y would sit left of it. The origin goes to the slot corner that
    the transform carries it to instead, and the outline is then checked against the slot.
    """
    if instance.transform not in SLOT_CORNER:
        raise ValueError(f"{instance.name}: transform {instance.transform!r} is none of {', '.join(SLOT_CORNER)}")
    mn = np.asarray(mn)
    shape = np.array([1, 1]) if instance.shape is None else np.asarray(instance.shape)
    design.place(instance, grid, mn + np.asarray(SLOT_CORNER[instance.transform]) * shape)

    slot = np.array([grid[mn], grid[mn + shape]])
    if not np.array_equal(instance.bbox, slot):
        raise ValueError(f"{instance.name} ({instance.cellname}) covers {instance.bbox.tolist()} nm, "
                         f"not its slot {slot.tolist()} on {grid.name}")
    return instance


def _pin(instance, net):
    pin = instance.pins.get(net) if instance.pins else None
    return pin if pin is not None and pin.netname == net else None


def tile(tiling, name, libname=LIBRARY):
    """The tiling as a laygo2 design, with a pin NET<column> for each column net at the lowest part that
    carries it, NET<row> for each row net at the leftmost, and each shared net at the first part, from
    the bottom left, that carries it."""
    if not isinstance(tiling, Tiling):
        raise TypeError(f"tile takes a Tiling, not {type(tiling).__name__}")
    design = laygo2.object.database.Design(name=name, libname=libname)
    grid = tiling.grid()
    placed = []
    for slot in tiling.slots():
        instance = slot.part.generate(slot.name, slot.transform)
        placed.append((slot, place(design, instance, grid, slot.mn)))

    def add(net, pin):
        layer = [str(part) for part in pin.layer]
        design.append(laygo2.object.Pin(xy=np.asarray(pin.xy), layer=[layer[0], "pin"], name=net, netname=net))

    for key, nets, label in (("column", tiling.column_nets, lambda slot: slot.column),
                             ("row", tiling.row_nets, lambda slot: slot.row)):
        for net in nets:
            found = {}
            for slot, instance in placed:
                kind = slot.column_kind if key == "column" else slot.row_kind
                if kind == "cell" and label(slot) not in found and _pin(instance, net) is not None:
                    found[label(slot)] = _pin(instance, net)
            total = tiling.columns if key == "column" else tiling.rows
            missing = sorted(set(range(total)) - set(found))
            if missing:
                raise ValueError(f"no part of {key} {missing[0]} has a pin {net}")
            for index in range(total):
                add(f"{net}{index}", found[index])
    for net in tiling.shared_nets:
        pins = [_pin(instance, net) for _, instance in placed if _pin(instance, net) is not None]
        if not pins:
            raise ValueError(f"no part has a pin {net}")
        add(net, pins[0])

    width, height = grid.vgrid.range[1], grid.hgrid.range[1]
    design.append(laygo2.object.Rect(xy=[[0, 0], [int(width), int(height)]], layer=["prBoundary", "boundary"]))
    return design
