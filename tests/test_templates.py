import klayout.db as db
import laygo2.object.database as ldb
import numpy as np
import pytest

from heavel.cells import bitcell, strap, templates
from heavel.export import write_gds, write_laygo2

TRANSFORMS = ("R0", "MX", "MY", "R180")
KLAYOUT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


@pytest.fixture(scope="module")
def drawn():
    return templates.drawn()


@pytest.fixture(scope="module")
def cells():
    return templates.fixed_cells()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def flat(layout, cell_name, trans=db.Trans()):
    """Shapes by (layer, datatype) as merged regions, and labels as a set, of one cell flattened."""
    cell = layout.cell(cell_name)
    shapes, texts = {}, set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(index)).transformed(trans).merged()
        if not region.is_empty():
            shapes[key] = region
        for text in db.Texts(cell.begin_shapes_rec(index)).transformed(trans).each():
            texts.add((key, text.string, text.x, text.y))
    return shapes, texts


def assert_same(one, other):
    shapes_one, texts_one = one
    shapes_other, texts_other = other
    assert set(shapes_one) == set(shapes_other)
    for key in shapes_one:
        assert (shapes_one[key] ^ shapes_other[key]).is_empty(), f"layer {key} differs"
    assert texts_one == texts_other


def placed(cells, name, transform="R0", mn=(0, 0), grid=None):
    design = ldb.Design(name="top", libname="tests")
    instance = cells[name].template.generate(name="I0", transform=transform)
    templates.place(design, instance, grid or templates.grid(cells, name), list(mn))
    return design, instance


def sorted_box(xy):
    xy = np.asarray(xy)
    return tuple(int(v) for v in (xy[:, 0].min(), xy[:, 1].min(), xy[:, 0].max(), xy[:, 1].max()))


@pytest.mark.parametrize("name, ports", [(bitcell.NAME, bitcell.PORTS), (strap.NAME, strap.PORTS)])
def test_pins_and_outline_match_the_drawing(drawn, cells, name, ports):
    generator, drawing = drawn[name]
    fixed = cells[name]
    assert fixed.template.bbox().tolist() == [[0, 0], [generator.width, generator.height]]
    assert (fixed.width, fixed.height) == (generator.width, generator.height)

    pins = fixed.template.pins()
    assert {pin.netname for pin in pins.values()} == set(ports)
    wanted = sorted((net, layer, tuple(edges)) for net, shapes in generator.ports.items() for layer, edges in shapes)
    got = sorted((pin.netname, str(pin.layer[0]), sorted_box(pin.xy)) for pin in pins.values())
    assert got == wanted

    # the bare net name is the pin on the net's top metal
    assert str(pins["BL" if name == bitcell.NAME else "WL"].layer[0]) == ("Metal2" if name == bitcell.NAME else "Metal3")
    assert str(pins["WL"].layer[0]) == "Metal3"


@pytest.mark.parametrize("transform", TRANSFORMS)
@pytest.mark.parametrize("name", [bitcell.NAME, strap.NAME])
def test_mirrored_cell_fills_its_own_slot(cells, name, transform):
    fixed = cells[name]
    _, instance = placed(cells, name, transform, mn=(2, 3))
    slot = [[2 * fixed.width, 3 * fixed.height], [3 * fixed.width, 4 * fixed.height]]
    assert instance.bbox.tolist() == slot


@pytest.mark.parametrize("transform", TRANSFORMS)
def test_mirrored_bitcell_fills_its_slot_between_straps(cells, transform):
    grid = templates.tile_grid(cells, [strap.NAME, bitcell.NAME, strap.NAME])
    fixed_strap, fixed_bit = cells[strap.NAME], cells[bitcell.NAME]
    _, instance = placed(cells, bitcell.NAME, transform, mn=(4, 1), grid=grid)

    # the grid repeats every strap, bitcell, strap, so column 4 is the second bitcell
    left = 2 * fixed_strap.width + fixed_bit.width + fixed_strap.width
    bottom = fixed_bit.height
    assert instance.bbox.tolist() == [[left, bottom], [left + fixed_bit.width, bottom + fixed_bit.height]]

    # pins move with the cell: BL on the left unless mirrored about Y
    line = sorted_box(instance.pins["BL"].xy)
    local = sorted_box(fixed_bit.template.pins()["BL"].xy)
    if transform in ("MY", "R180"):
        assert (line[0], line[2]) == (left + fixed_bit.width - local[2], left + fixed_bit.width - local[0])
    else:
        assert (line[0], line[2]) == (left + local[0], left + local[2])
    assert (line[1], line[3]) == (bottom, bottom + fixed_bit.height)


@pytest.mark.parametrize("name", [bitcell.NAME, strap.NAME])
def test_written_cell_matches_its_own_gds(drawn, cells, tmp_path, name):
    _, drawing = drawn[name]
    own = read(write_gds(drawing, tmp_path / "own.gds"))
    design, _ = placed(cells, name)
    written = read(write_laygo2(design, tmp_path / "written.gds", templates.references(cells)))

    assert_same(flat(written, name), flat(own, name))
    assert_same(flat(written, "top"), flat(own, name))


@pytest.mark.parametrize("transform", ["MX", "MY", "R180"])
def test_written_mirrored_bitcell_matches_its_own_gds_mirrored(drawn, cells, tmp_path, transform):
    _, drawing = drawn[bitcell.NAME]
    fixed = cells[bitcell.NAME]
    own = read(write_gds(drawing, tmp_path / "own.gds"))
    design, _ = placed(cells, bitcell.NAME, transform)
    written = read(write_laygo2(design, tmp_path / "written.gds", templates.references(cells)))

    # mirror the cell's own GDS in place, then shift it back onto slot (0, 0)
    turned = db.Trans(KLAYOUT[transform], 0, 0)
    box = turned * db.Box(0, 0, fixed.width, fixed.height)
    assert_same(flat(written, "top"), flat(own, bitcell.NAME, db.Trans(-box.left, -box.bottom) * turned))


def test_unknown_cell_name_fails(cells):
    with pytest.raises(KeyError, match="sram_bitcel'.*sram_bitcell, sram_strap"):
        templates.grid(cells, "sram_bitcel")
    with pytest.raises(KeyError, match="sram_column"):
        templates.tile_grid(cells, [strap.NAME, "sram_column"])


def test_missing_layout_fails(cells, tmp_path):
    design, _ = placed(cells, bitcell.NAME)
    with pytest.raises(KeyError, match="no layout of 'sram_bitcell'"):
        write_laygo2(design, tmp_path / "missing.gds")
    references = templates.references(cells)
    del references[bitcell.NAME]
    with pytest.raises(KeyError, match="no layout of 'sram_bitcell'"):
        write_laygo2(design, tmp_path / "missing.gds", references)


def test_cell_outside_its_slot_fails(cells):
    grid = templates.tile_grid(cells, [strap.NAME, bitcell.NAME])
    with pytest.raises(ValueError, match="not its slot"):
        placed(cells, bitcell.NAME, mn=(0, 0), grid=grid)
    with pytest.raises(ValueError, match="R90"):
        placed(cells, bitcell.NAME, "R90")
