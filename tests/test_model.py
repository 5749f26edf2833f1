import math
import shutil
import string
from pathlib import Path

import numpy as np
import pytest
import simulator

from heavel import model
from heavel.cells import sizes

CASES = Path(__file__).parent / "cases" / "model"
CORNER = "tt"


# ngspice comparison point

def run_comparison(folder):
    template = string.Template((CASES / "comparison.cir").read_text())
    cell = sizes.BITCELL
    (folder / "comparison.cir").write_text(template.substitute(
        corner=CORNER, vdd=model.VDD, wpd=cell["pd"], wpg=cell["pg"], wpu=cell["pu"]))
    stdout = simulator.run(folder, "comparison.cir", ["op", "print v(q) v(m)"])
    return {"read_disturb": simulator.printed(stdout, "v(q)"), "trip_point": simulator.printed(stdout, "v(m)")}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """One ngspice run shared by the tests that call it.

    The run happens inside the first test that asks for it, so a missing ngspice
    fails that test instead of erroring in setup.
    """
    figures = {}

    def get():
        if not figures:
            figures.update(run_comparison(tmp_path_factory.mktemp("comparison")))
        return figures

    return get


READ_DISTURB_TOLERANCE = 0.030
TRIP_POINT_TOLERANCE = 0.025


def test_read_disturb_matches_ngspice(simulated):
    predicted = model.bitcell(CORNER).read_disturb()
    assert abs(predicted - simulated()["read_disturb"]) < READ_DISTURB_TOLERANCE


def test_trip_point_matches_ngspice(simulated):
    predicted = model.bitcell(CORNER).trip_point()
    assert abs(predicted - simulated()["trip_point"]) < TRIP_POINT_TOLERANCE


def test_tolerances_catch_factor_two_and_swapped_devices(simulated):
    figures = simulated()
    cell = model.bitcell(CORNER)
    for wrong in (2 * cell.read_disturb(), 0.5 * cell.read_disturb(), model.VDD - cell.read_disturb()):
        assert abs(wrong - figures["read_disturb"]) > READ_DISTURB_TOLERANCE

    nmos = model.device("nmos", sizes.BITCELL["pd"], CORNER)
    pmos = model.device("pmos", sizes.BITCELL["pu"], CORNER)
    swapped = model.Cell((pmos, pmos), cell.pg, (nmos, nmos), CORNER)
    assert abs(swapped.trip_point() - figures["trip_point"]) > TRIP_POINT_TOLERANCE
    assert abs(model.VDD - cell.trip_point() - figures["trip_point"]) > TRIP_POINT_TOLERANCE


# least and worst picks, both orders

def test_write_margin_takes_the_lesser_transition_in_both_orders():
    cell = model.bitcell("sf")
    weak_bl_side = cell.with_shift("pg", 0, 0.04)
    weak_blb_side = cell.with_shift("pg", 1, 0.04)

    first = weak_bl_side.write_margins()
    second = weak_blb_side.write_margins()
    assert first["1to0"] < first["0to1"] - 0.01
    assert second["0to1"] < second["1to0"] - 0.01
    assert weak_bl_side.write_margin() == first["1to0"]
    assert weak_blb_side.write_margin() == second["0to1"]
    assert weak_bl_side.worst_write_trip() == pytest.approx(model.VDD - first["1to0"])
    assert weak_blb_side.worst_write_trip() == pytest.approx(model.VDD - second["0to1"])
    assert first["1to0"] == pytest.approx(second["0to1"], abs=1e-3)


def test_worst_corner_in_both_orders():
    assert model.worst_corner({"tt": 0.25, "ss": 0.20}) == "ss"
    assert model.worst_corner({"tt": 0.20, "ss": 0.25}) == "tt"
    assert model.worst_corner({"ss": 0.20, "tt": 0.25}) == "ss"


def step(threshold, vdd=1.0, gain=400.0):
    return lambda v: vdd / (1 + np.exp(gain * (np.asarray(v) - threshold)))


def test_butterfly_takes_the_smaller_lobe_in_both_orders():
    # step VTCs at 0.3 and 0.5 of a 1 V supply: lobes of 0.3 and 0.5 V
    assert model.butterfly_snm(step(0.3), step(0.5), 1.0) == pytest.approx(0.3, abs=0.01)
    assert model.butterfly_snm(step(0.5), step(0.3), 1.0) == pytest.approx(0.3, abs=0.01)


# Seevinck's closed form

def square_law_snm(vdd, vt, r, q):
    def current(beta, vgs, vds):
        vov = np.maximum(vgs, 0.0)
        vde = np.minimum(vds, vov)
        return beta * (vov * vde - 0.5 * vde * vde)

    def vtc(x):
        x = np.asarray(x, dtype=float)
        low, high = np.zeros_like(x), np.full_like(x, vdd)
        for _ in range(60):
            y = 0.5 * (low + high)
            rising = current(q, vdd - x - vt, vdd - y) + current(1.0, vdd - y - vt, vdd - y) > current(r, x - vt, y)
            low, high = np.where(rising, y, low), np.where(rising, high, y)
        return 0.5 * (low + high)

    return model.butterfly_snm(vtc, vtc, vdd, points=3001)


@pytest.mark.parametrize("vdd, vt, r, q", [(1.2, 0.30, 1.5, 0.5), (1.2, 0.35, 2.5, 0.7), (1.0, 0.30, 3.0, 1.0)])
def test_seevinck_matches_square_law_butterfly(vdd, vt, r, q):
    assert model.seevinck_read_snm(vdd, vt, r, q) == pytest.approx(square_law_snm(vdd, vt, r, q), abs=0.01)


def test_seevinck_outside_its_range_raises():
    with pytest.raises(model.OutOfRangeError):
        model.seevinck_read_snm(1.2, 0.55, 1.2, 0.5)


# fitted tables

@pytest.fixture
def table_copy(tmp_path):
    shutil.copyfile(model.table_path(CORNER), model.table_path(CORNER, tmp_path))
    return tmp_path


def test_shipped_tables_load_for_every_corner():
    for corner in model.CORNERS:
        devices = model.load_table(corner)
        for kind in model.KINDS:
            assert (kind, 150) in devices and (kind, 300) in devices


def test_missing_table_raises(tmp_path):
    with pytest.raises(model.FitTableError, match="no fit table"):
        model.load_table(CORNER, tmp_path)


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("# generated by", "# made by", "first line"),
    ("section mos_tt,", "section mos_ss,", "mos_tt"),
    ("vth0_v", "vth_v", "column header"),
    ("nmos,0.15,", "nmos,0.15,x", "could not convert"),
    ("nmos,0.15,", "nmos,", "expected"),
    ("nmos,0.20,", "nmos,0.15,", "appears twice"),
    ("nmos,0.15,", "nfet,0.15,", "unknown device kind"),
])
def test_garbled_table_raises(table_copy, old, new, message):
    garble(model.table_path(CORNER, table_copy), old, new)
    with pytest.raises(model.FitTableError, match=message):
        model.load_table(CORNER, table_copy)


def test_table_without_devices_raises(table_copy):
    path = model.table_path(CORNER, table_copy)
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    with pytest.raises(model.FitTableError, match="no devices"):
        model.load_table(CORNER, table_copy)


def test_unknown_width_and_corner_raise():
    with pytest.raises(model.UnknownDeviceError, match="fitted widths"):
        model.device("nmos", 0.33, CORNER)
    with pytest.raises(model.UnknownDeviceError, match="unknown corner"):
        model.device("nmos", 0.30, "snf")


def test_device_current_has_the_expected_sense():
    nmos = model.device("nmos", 0.30, CORNER)
    assert float(nmos.current(1.2, 1.2)) == pytest.approx(nmos.on_current())
    assert float(nmos.current(1.2, 0.6)) > float(nmos.current(0.8, 0.6)) > float(nmos.current(0.3, 0.6))
    assert float(nmos.current(1.2, 0.6, 0.4)) < float(nmos.current(1.2, 0.6))
    assert math.isclose(float(nmos.current(1.2, 0.0)), 0.0, abs_tol=1e-15)
