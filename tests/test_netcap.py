import subprocess
import sys
from pathlib import Path

import pytest

from heavel import netcap

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netcap"


def cli(*arguments):
    return subprocess.run([sys.executable, "-m", "heavel.netcap", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# known sums

def test_sums_by_hand():
    netlist = netcap.read(CASES / "sums.spice")
    assert netlist.name == "sums"
    assert netlist.ports == ("A", "B", "C", "D", "VSS")
    assert len(netlist.capacitors) == 6
    expected = {"A": 1.375e-15, "B": 1.75e-15, "C": 1.0e-15, "VSS": 0.875e-15}
    for net, farads in expected.items():
        assert netlist.total(net) == pytest.approx(farads, rel=1e-12)
    assert netlist.wiring == pytest.approx(2.5e-15, rel=1e-12)


def test_continued_capacitor_and_scale_suffixes():
    capacitors = {capacitor.name: capacitor for capacitor in netcap.read(CASES / "sums.spice").capacitors}
    assert capacitors["Cw3"].farads == pytest.approx(125e-18)
    assert capacitors["Cw3"].line == 10
    assert capacitors["Cw2"].farads == pytest.approx(0.5e-15)
    assert capacitors["cw4"].farads == pytest.approx(3.75e-16)


@pytest.mark.parametrize("text, farads", [("4.4258e-16", 4.4258e-16), ("0.44f", 0.44e-15), ("12a", 12e-18),
                                          (".5p", 0.5e-12), ("1E-15", 1e-15)])
def test_values(text, farads):
    assert netcap.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["4.4O58e-16", "1fF", "fF", "1f5", "", "nan", "inf", "1e999"])
def test_bad_values(text):
    assert netcap.value(text) is None


# largest and smallest

@pytest.mark.parametrize("nets", [["P", "Q", "R"], ["R", "Q", "P"], ["Q", "P", "R"], ["P", "R"], ["R", "P"]])
def test_extremes_in_any_order(nets):
    largest, smallest = netcap.read(CASES / "order.spice").extremes(nets)
    assert largest == ("P", pytest.approx(3.1e-15))
    assert smallest == ("R", pytest.approx(1.0e-15))


@pytest.mark.parametrize("nets, largest, smallest", [(["Q", "R"], "Q", "R"), (["R", "Q"], "Q", "R"),
                                                     (["P", "Q"], "P", "Q"), (["Q", "P"], "P", "Q")])
def test_extremes_of_two(nets, largest, smallest):
    found = netcap.read(CASES / "order.spice").extremes(nets)
    assert (found[0][0], found[1][0]) == (largest, smallest)


def test_tie_goes_to_the_first_net():
    netlist = netcap.read(CASES / "order.spice")
    assert netlist.extremes(["R", "S"])[1][0] == "R"
    assert netlist.extremes(["S", "R"])[1][0] == "S"


def test_no_nets_to_compare():
    with pytest.raises(netcap.NetcapError, match="no nets"):
        netcap.read(CASES / "order.spice").extremes([])


# nets without wiring

@pytest.mark.parametrize("net", ["D", "E", "a"])
def test_missing_net_raises(net):
    with pytest.raises(netcap.NetcapError, match=f"no capacitor of sums touches {net}$"):
        netcap.read(CASES / "sums.spice").total(net)


def test_missing_net_fails_extremes():
    with pytest.raises(netcap.NetcapError, match="touches D"):
        netcap.read(CASES / "sums.spice").extremes(["A", "D"])


# bad netlists

@pytest.mark.parametrize("case, line, message", [
    ("garbled.spice", 4, "'4.4O58e-16' is not a positive capacitance"),
    ("negative.spice", 4, "'-2e-16' is not a positive capacitance"),
    ("fields.spice", 4, "5 fields"),
    ("short.spice", 4, "3 fields"),
    ("self.spice", 4, "capacitor from B to itself"),
    ("continuation.spice", 5, "continuation of nothing"),
    ("resistor.spice", 4, "no reading for this line"),
    ("no_subckt.spice", 2, "outside any subcircuit"),
    ("two.spice", 5, "a second subcircuit"),
])
def test_bad_line_raises_naming_it(case, line, message):
    path = CASES / case
    text = path.read_text().splitlines()[line - 1]
    with pytest.raises(netcap.NetcapError) as raised:
        netcap.read(path)
    assert str(raised.value).startswith(f"{path}:{line}: ")
    assert text.strip().lstrip("+ ") in str(raised.value)
    assert message in str(raised.value)


@pytest.mark.parametrize("text, message", [
    ("", "empty netlist"),
    ("\n\n   \n", "empty netlist"),
    ("* only a title\n", "no .subckt"),
    (".subckt a X Y\n.ends b\n", "ends b, but the subcircuit is a"),
    (".subckt a X Y\nC1 X Y 1f\nc1 Y X 1f\n.ends a\n", "named twice"),
    (".subckt a X Y\n.param w=1\n.ends a\n", "no reading"),
    ("X0 A B sg13_lv_nmos\n.subckt a X Y\n.ends a\n", "outside any subcircuit"),
    ("+ C1 X Y 1f\n.subckt a X Y\n.ends a\n", "continuation of nothing"),
])
def test_bad_text_raises(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.read(path)


def test_empty_file_raises():
    assert (CASES / "empty.spice").stat().st_size == 0
    with pytest.raises(netcap.NetcapError, match="empty netlist"):
        netcap.read(CASES / "empty.spice")


def test_missing_ends_raises():
    with pytest.raises(netcap.NetcapError, match="no_ends has no .ends"):
        netcap.read(CASES / "no_ends.spice")


def test_missing_file_raises(tmp_path):
    with pytest.raises(netcap.NetcapError, match="No such file"):
        netcap.read(tmp_path / "none.spice")


# command line

def test_command_line_prints_each_net_and_the_extremes():
    result = cli(CASES / "order.spice", "Q", "P", "R")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "Q            2.1000 fF",
        "P            3.1000 fF",
        "R            1.0000 fF",
        "largest      3.1000 fF  P",
        "smallest     1.0000 fF  R",
    ]


@pytest.mark.parametrize("case, nets", [("garbled.spice", ["A"]), ("empty.spice", ["A"]), ("sums.spice", ["A", "D"])])
def test_command_line_fails_without_output(case, nets):
    result = cli(CASES / case, *nets)
    assert result.returncode == 1
    assert result.stderr.startswith("netcap: ")
    assert result.stdout == ""
