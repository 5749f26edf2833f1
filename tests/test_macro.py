import pytest

from heavel.cells import column, decoder, macro


@pytest.fixture(scope="module")
def top():
    built = macro.Macro()
    built.design()
    return built


def test_netlist_has_every_block_once():
    lines = macro.netlist().splitlines()
    assert lines[0] == f".subckt {macro.NAME} {' '.join(macro.PORTS)}"
    cells = [line.split()[-1] for line in lines[1:-1]]
    assert cells.count(column.NAME) == 16 and cells.count(decoder.NAME) == 1 and cells.count("sram_array16x16") == 1


def test_each_slice_takes_its_own_columns_bit_lines():
    nets = {block.name: block.nets for block in macro.blocks()}
    for bit in range(16):
        assert (nets[f"column{bit}"]["BL"], nets[f"column{bit}"]["BLB"]) == (f"BL{bit}", f"BLB{bit}")
        assert (nets[f"column{bit}"]["D"], nets[f"column{bit}"]["Q"]) == (f"D{bit}", f"Q{bit}")


def test_slices_sit_under_their_bit_lines(top):
    plan = top.floorplan
    for bit, (x, _) in enumerate(plan.slices):
        pin = plan.core_design.pins[f"BL{bit}"].xy
        core_centre = plan.core_origin[0] + (int(pin[0][0]) + int(pin[1][0])) // 2
        slice_centre = plan.bitcell.xn if bit % 2 == 0 else plan.column.width - plan.bitcell.xn
        assert x + slice_centre == core_centre


def test_signal_pins_are_on_the_bottom_edge_and_vdd_wl_on_the_top(top):
    for port in macro.PORTS:
        shapes = top.ports[port]
        assert shapes, port
        if port in ("VDD", "VSS"):
            assert {layer for layer, _ in shapes} == {"Metal1"} and len(shapes) == 4
        elif port == "VDD_WL":
            (layer, (_, _, _, up)), = shapes
            assert layer == "Metal3" and up == top.height
        else:
            (layer, (_, bottom, _, _)), = shapes
            assert layer == "Metal3" and bottom == 0


def test_rings_enclose_the_blocks(top):
    plan = top.floorplan
    ptap, ntap = plan.ring_bars("ptap"), plan.ring_bars("ntap")
    inner = (ptap["left"][2], ptap["bottom"][3], ptap["right"][0], ptap["top"][1])
    blocks = (plan.decoder_origin[0], plan.decoder_origin[1], plan.core_origin[0] + plan.core.width,
              plan.core_origin[1] + plan.core.height)
    assert inner[0] < blocks[0] and inner[1] < blocks[1] and blocks[2] < inner[2] and blocks[3] < inner[3]
    assert ntap["left"][2] < ptap["left"][0] and ptap["top"][3] < ntap["top"][1]
    assert (ntap["left"][0], ntap["bottom"][1]) == (macro.NTAP_RING.reach, macro.NTAP_RING.reach)
    assert (ntap["right"][2], ntap["top"][3]) == (top.width - macro.NTAP_RING.reach, top.height - macro.NTAP_RING.reach)


def test_lef_is_a_block_with_every_pin(top):
    text = top.lef()
    assert "CLASS BLOCK ;" in text
    assert "SHAPE RING" in text.split("PIN VSS")[1].split("END VSS")[0]
    assert "SHAPE" not in text.split("PIN VDD_WL")[1].split("END VDD_WL")[0]
    assert all(f"  PIN {port}\n" in text for port in macro.PORTS)
    assert "DIRECTION OUTPUT" in text.split("PIN Q0")[1].split("END Q0")[0]


def test_every_block_of_the_schematic_has_a_place(top):
    for block in macro.blocks():
        top.floorplan.place(block.name)
    for name in ("column16", "columnX", "ring"):
        with pytest.raises(KeyError, match="no place"):
            top.floorplan.place(name)
