import string
from pathlib import Path

import numpy as np
import pytest
import simulator

from heavel import butterfly, model, wrdata
from heavel.cells import bitcell, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "butterfly"
CORNER = "tt"
VDD = model.VDD
WORD_LINE = {"read": VDD, "hold": 0.0}
PULL_DOWN_Q = {"nominal": sizes.BITCELL["pd"], "narrow": 0.20}
STEP = 0.001
BUTTERFLY_POINTS = 401  # dc vsweep 0 1 0.0025 in benches/butterfly.inc

# The noise-source lobe is the last step before the flip, up to one step (1 mV) below the fold,
# and the butterfly from the bench's 2.5 mV sweep reads under 0.1 mV above a ten times finer one.
# 3 mV covers both and a step of continuation lost early, and is a quarter of the smallest lobe
# difference that a swap must show (12 mV, narrow cell in hold).
TOLERANCE = 0.003


def run(folder, name, fields):
    template = string.Template((CASES / name).read_text())
    (folder / name).write_text(template.substitute(fields, models=simulator.models(), corner=CORNER, vdd=VDD))
    simulator.run(folder, name)


# noise-source bench

def held_lobe(folder, wl, pull_down_q, sense):
    stop = VDD / 2
    run(folder, "seevinck.cir", dict(
        wl=wl, stop=stop, step=STEP, sense=sense, q=VDD * (sense > 0), qb=VDD * (sense < 0),
        wpd0=pull_down_q, wpd1=sizes.BITCELL["pd"], wpg=sizes.BITCELL["pg"], wpu=sizes.BITCELL["pu"],
        length=sizes.LENGTH))
    table = wrdata.read(folder / "seevinck.txt", ["v(q)", "v(qb)"], round(stop / STEP) + 1)

    # the flip is the one large step of the swing, from the held state to the other one
    swing = sense * (table["v(q)"] - table["v(qb)"])
    flip = int(np.argmin(np.diff(swing)))
    if swing[0] < VDD / 2 or swing[flip + 1] > -VDD / 2 or swing[-1] > -VDD / 2:
        pytest.fail(f"{folder}: the cell does not hold its state at Vn = 0 and flip once, swing {swing[0]:.3f} "
                    f"to {swing[flip + 1]:.3f} V at step {flip}")
    return float(table["scale"][flip])


# butterfly through the sign-off sweeps

def forced_lobes(folder, wl, pull_down_q):
    netlist = bitcell.Bitcell().netlist()
    nominal = f"XPD0 Q QB VSS VSS sg13_lv_nmos w={sizes.BITCELL['pd']:g}u"
    assert nominal in netlist
    (folder / "sram_bitcell.spice").write_text(netlist.replace(nominal, nominal.replace(
        f"w={sizes.BITCELL['pd']:g}u", f"w={pull_down_q:g}u")))
    run(folder, "forced.cir", dict(wl=wl, bench=ROOT / "benches"))
    q_swept = wrdata.read(folder / "vtc_q.txt", ["v(xcell.q)", "v(xcell.qb)"], BUTTERFLY_POINTS)
    qb_swept = wrdata.read(folder / "vtc_qb.txt", ["v(xcell.qb)", "v(xcell.q)"], BUTTERFLY_POINTS)
    return butterfly.margins(q_swept["v(xcell.q)"], q_swept["v(xcell.qb)"],
                             qb_swept["v(xcell.qb)"], qb_swept["v(xcell.q)"], VDD)


def simulate(factory, cell, mode):
    wl, pull_down_q = WORD_LINE[mode], PULL_DOWN_Q[cell]
    high = held_lobe(factory.mktemp(f"{cell}-{mode}-q1"), wl, pull_down_q, +1)
    low = held_lobe(factory.mktemp(f"{cell}-{mode}-q0"), wl, pull_down_q, -1)
    forced = forced_lobes(factory.mktemp(f"{cell}-{mode}-forced"), wl, pull_down_q)
    return butterfly.Margin(q_low=low, q_high=high), forced


@pytest.fixture(scope="module")
def lobes(tmp_path_factory):
    """Simulations shared by the tests, run inside the first test that asks, so a missing kit fails it."""
    found = {}

    def get(cell, mode):
        if (cell, mode) not in found:
            found[cell, mode] = simulate(tmp_path_factory, cell, mode)
        return found[cell, mode]

    return get


@pytest.mark.parametrize("mode", WORD_LINE)
@pytest.mark.parametrize("cell", PULL_DOWN_Q)
def test_noise_sources_match_butterfly(lobes, cell, mode):
    noise, forced = lobes(cell, mode)
    for lobe in ("q_low", "q_high"):
        assert abs(getattr(noise, lobe) - getattr(forced, lobe)) <= TOLERANCE, (lobe, noise, forced)


@pytest.mark.parametrize("mode", WORD_LINE)
def test_narrow_pull_down_tells_the_lobes_apart(lobes, mode):
    noise, forced = lobes("narrow", mode)
    assert noise.q_low < noise.q_high - 2 * TOLERANCE
    assert abs(noise.q_low - forced.q_high) > TOLERANCE
    assert abs(noise.q_high - forced.q_low) > TOLERANCE


@pytest.mark.parametrize("cell", PULL_DOWN_Q)
def test_tolerance_catches_factor_two_and_mode(lobes, cell):
    for mode in WORD_LINE:
        noise, forced = lobes(cell, mode)
        for lobe in ("q_low", "q_high"):
            for wrong in (2 * getattr(forced, lobe), 0.5 * getattr(forced, lobe)):
                assert abs(wrong - getattr(noise, lobe)) > TOLERANCE
    assert lobes(cell, "hold")[0].snm - lobes(cell, "read")[0].snm > 20 * TOLERANCE
