from collections import Counter

import klayout.db as db
import pytest

from heavel.cells import array, bitcell, strap
from heavel.primitives import WELL_STRAP
from heavel.tech import gds_layer


@pytest.fixture(scope="module")
def core():
    return array.Array()


@pytest.fixture(scope="module")
def layout(core):
    return core.layout()


def region(layout, name, purpose="drawing"):
    top = layout.cell(array.NAME)
    return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name, purpose)))).merged()


def instances(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def test_schematic_holds_every_drawn_cell_with_devices(core):
    lines = instances(core.netlist())
    kinds = Counter(line[-1] for line in lines)
    assert kinds == {bitcell.NAME: 18 * 18, strap.NAME: 3 * 18}
    assert 6 * kinds[bitcell.NAME] + kinds[strap.NAME] == 1998
    header = core.netlist().splitlines()[0].split()
    assert header[2:] == array.ports()
    assert header[2] == "BL0" and header[18] == "BLB0" and header[34] == "WL0" and header[-2:] == ["VDD", "VSS"]


def test_dummies_are_tied_only_on_their_own_lines(core):
    lines = {line[0]: line[1:-1] for line in instances(core.netlist())}
    # grid (m, n): column 1 and row 1 are the left and bottom dummies, column 2 and row 2 the first live ones
    assert lines["Xr2c2"] == ["BL0", "BLB0", "WL0", "VDD", "VSS"]
    assert lines["Xr1c2"] == ["BL0", "BLB0", "VSS", "VDD", "VSS"]
    assert lines["Xr2c1"] == ["VDD", "VDD", "WL0", "VDD", "VSS"]
    assert lines["Xr1c1"] == ["VDD", "VDD", "VSS", "VDD", "VSS"]
    assert lines["Xr18c19"] == ["VDD", "VDD", "VSS", "VDD", "VSS"]
    assert lines["Xr2c0"] == ["WL0", "VDD", "VSS"] and lines["Xr1c0"] == ["VSS", "VDD", "VSS"]
    assert lines["Xr17c10"] == ["WL15", "VDD", "VSS"] and lines["Xr17c11"][:3] == ["BL8", "BLB8", "WL15"]
    every = {net for nets in lines.values() for net in nets}
    assert every == set(array.ports())


def test_outline_and_labels(core, layout):
    top = layout.cell(array.NAME)
    assert (top.bbox().width(), top.bbox().height()) == (core.width, core.height) == (72180, 28730)
    assert region(layout, "prBoundary", "boundary").bbox() == db.Box(0, 0, core.width, core.height)

    labels = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        pins = region(layout, metal, "pin")
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*gds_layer(metal, "label")))).each():
            assert pins.interacting(db.Region(db.Box(text.x, text.y, text.x + 1, text.y + 1))).count() == 1
            labels.setdefault(text.string, []).append((metal, text.x, text.y))
    assert sorted(labels) == sorted(array.ports())
    assert all(len(places) == 1 for places in labels.values())
    assert {labels[f"BL{column}"][0][0] for column in range(16)} == {"Metal2"}
    assert {labels[f"WL{row}"][0][0] for row in range(16)} == {"Metal3"}
    # bit lines leave on the bottom edge's strap row, word lines on the left edge's strap column
    assert max(labels[f"BL{column}"][0][2] for column in range(16)) < WELL_STRAP.height(core.tiling.strap_rows["cell"].params)
    assert max(labels[f"WL{row}"][0][1] for row in range(16)) < 1260


def test_every_column_well_is_one_strip_with_an_ntap_at_each_end(core, layout):
    wells = region(layout, "NWell")
    assert wells.count() == 18
    ntaps = region(layout, "Activ") - region(layout, "pSD")
    for well in wells.each():
        box = well.bbox()
        assert box.bottom < 1000 and box.top > core.height - 1000
        # an ntap inside the strap rows at the bottom and the top
        inside = ntaps & db.Region(well)
        assert inside.interacting(db.Region(db.Box(box.left, 0, box.right, 1360))).count() >= 1
        assert inside.interacting(db.Region(db.Box(box.left, core.height - 1360, box.right, core.height))).count() >= 1


def test_dummy_word_lines_meet_the_vss_line_in_every_strap(layout):
    via2 = region(layout, "Via2")
    row_height = 1445
    for low in (1360, 1360 + 17 * row_height):
        band = db.Region(db.Box(0, low, 72180, low + row_height))
        # three tied straps, and the word-line contacts on the 10 cell edges of each group of 9 columns
        assert (via2 & band).count() == 3 + 2 * 10


def test_well_strap_rejects_bad_parameters():
    good = {"width": 3800, "reach": 330, "wells": [[880, 2920]], "lines": [[320, 520, "BL"]]}
    assert WELL_STRAP.checked(good)["width"] == 3800
    for change, message in ((dict(wells=[[880, 1400]]), "NW.a"), (dict(wells=[[880, 4000]]), "past"),
                            (dict(tied=["BLB"]), "not one of"), (dict(lines=[[320, 400, "BL"]]), "too narrow"),
                            (dict(lines=[[320, 520]]), "left, right, net"), (dict(width=0), "at least"),
                            (dict(width=3803), "grid"), (dict(wells=[[880, 1550]]), "too narrow")):
        with pytest.raises(ValueError, match=message):
            WELL_STRAP.checked({**good, **change})
    with pytest.raises(ValueError, match="needs"):
        WELL_STRAP.checked({"width": 3800})


def test_strap_lines_and_tie():
    cell = bitcell.Bitcell()
    plain, tied = strap.Strap(cell), strap.Strap(cell, tied=True)
    for generator in (plain, tied):
        drawing = generator.layout()
        lines = [edges for layer, purpose, edges in drawing.boxes if (layer, purpose) == ("Metal2", "drawing")]
        assert sorted(lines) == [(320, 0, 520, 1445), (740, 0, 940, 1445)]
    via2 = lambda generator: [edges for layer, _, edges in generator.layout().boxes if layer == "Via2"]
    assert via2(plain) == [] and len(via2(tied)) == 1
    assert "WL" in plain.layout().labels[-1] and tied.layout().labels[-1][1] == "VSS"
    assert "WL" not in tied.ports and "WL" in plain.ports
