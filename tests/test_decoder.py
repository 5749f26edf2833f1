import pytest

from heavel.cells import bitcell, decoder, macro, wldriver
from heavel.primitives.route import RouteError, Wire


@pytest.fixture(scope="module")
def floorplan():
    return macro.Floorplan()


def selected(prefix, address):
    """Outputs whose NAND2 pulls down for a 2-bit address: both of its series NMOS gates high."""
    low, high = decoder.PREDECODERS[prefix]
    level = {low: address & 1, high: address >> 1 & 1}
    level.update({f"{low}B": 1 - level[low], f"{high}B": 1 - level[high]})
    found = []
    for output in range(4):
        series = [device for device in decoder.devices(prefix)
                  if device.kind == "nmos" and f"{prefix}{output}S" in device.strips]
        assert len(series) == 2
        if all(level[device.gate] for device in series):
            found.append(output)
    return found


@pytest.mark.parametrize("prefix", ["PA", "PB"])
def test_each_address_selects_exactly_its_own_output(prefix):
    assert [selected(prefix, address) for address in range(4)] == [[0], [1], [2], [3]]


@pytest.mark.parametrize("prefix", ["PA", "PB"])
def test_input_inverters_give_the_complements(prefix):
    for pin in decoder.PREDECODERS[prefix]:
        inverter = {device.kind: device for device in decoder.devices(prefix) if device.gate == pin
                    and f"{pin}B" in device.strips}
        assert inverter["nmos"].strips == ("VSS", f"{pin}B") and inverter["pmos"].strips == ("VDD", f"{pin}B")


def test_group_k_takes_pb_k_and_its_four_word_lines():
    for group in range(decoder.GROUPS):
        nets = dict(zip(wldriver.PORTS, decoder.group_nets(group)))
        assert nets["PB"] == f"PB{group}"
        assert [nets[f"WL{row}"] for row in range(4)] == [f"WL{4 * group + row}" for row in range(4)]
        assert [nets[f"PA{row}"] for row in range(4)] == [f"PA{row}" for row in range(4)]


def test_netlist_has_the_predecoders_and_four_groups():
    text = decoder.netlist()
    lines = text.splitlines()
    assert lines[0] == f".subckt {decoder.NAME} {' '.join(decoder.PORTS)}"
    assert sum(line.endswith(wldriver.NAME) for line in lines) == 4
    assert sum("sg13_lv_" in line for line in lines) == 2 * len(decoder.devices("PA"))


def test_predecoder_routes_and_pins():
    for prefix in decoder.PREDECODERS:
        predecoder = decoder.Predecoder(prefix)
        low, high = decoder.PREDECODERS[prefix]
        for net in (low, high):
            assert predecoder.pin(net)[1] == 0
        for output in range(4):
            assert predecoder.pin(f"{prefix}{output}")[3] == predecoder.height


def test_word_lines_leave_at_the_core_rows(floorplan):
    floorplan.decoder.design()
    core = floorplan.core_design
    for row in range(16):
        (layer, (left, bottom, right, up)), = floorplan.decoder.ports[f"WL{row}"]
        assert layer == "Metal3" and right == floorplan.decoder.width
        core_pin = core.pins[f"WL{row}"].xy
        core_centre = floorplan.core_origin[1] + (int(core_pin[0][1]) + int(core_pin[1][1])) // 2
        assert floorplan.decoder_origin[1] + (bottom + up) // 2 == core_centre


def test_a_stack_too_low_for_the_predecoders_fails():
    with pytest.raises(ValueError, match="no room"):
        decoder.Decoder(bitcell.Bitcell(), 12000)


def test_decoder_routes_check_clean(floorplan):
    plan = floorplan.decoder.route()
    plan.check()
    wire = plan.wires[0]
    plan.add(Wire("Metal3", "intruder", (wire.box[2] + 100, wire.box[1], wire.box[2] + 300, wire.box[3])))
    with pytest.raises(RouteError, match="closer than"):
        plan.check()
