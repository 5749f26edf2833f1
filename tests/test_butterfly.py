import numpy as np
import pytest

from heavel import butterfly
from heavel.butterfly import ButterflyError

VDD = 1.2
POINTS = 1201
EDGE = 0.001  # width of each step's ramp in V


def step(threshold, high=VDD, low=0.0):
    """An inverter curve that falls from high to low over EDGE around threshold."""
    forced = np.linspace(0.0, VDD, POINTS)
    output = high - (high - low) * np.clip((forced - threshold) / EDGE + 0.5, 0.0, 1.0)
    return forced, output


def margins(curve_a, curve_b):
    return butterfly.margins(*curve_a, *curve_b, VDD)


# hand-known squares

def test_step_curves_give_the_squares_known_by_hand():
    # QB = VDD below Q = 0.5, Q = VDD below QB = 0.4: the Q = 0 lobe is [0, 0.5] x [0.4, 1.2]
    # and the Q = VDD lobe is [0.5, 1.2] x [0, 0.4]
    margin = margins(step(0.5), step(0.4))
    assert margin.q_low == pytest.approx(0.5, abs=0.002)
    assert margin.q_high == pytest.approx(0.4, abs=0.002)
    assert margin.snm == pytest.approx(0.4, abs=0.002)


def test_symmetric_steps_give_half_the_supply():
    margin = margins(step(0.6), step(0.6))
    assert margin.q_low == pytest.approx(0.6, abs=0.002)
    assert margin.q_high == pytest.approx(0.6, abs=0.002)


def test_a_low_level_above_ground_shrinks_one_lobe():
    # Q only falls to 0.1 when QB is high, as in a read: the Q = 0 lobe is [0.1, 0.6] x [0.6, 1.2]
    margin = margins(step(0.6), step(0.6, low=0.1))
    assert margin.q_low == pytest.approx(0.5, abs=0.002)
    assert margin.q_high == pytest.approx(0.6, abs=0.002)


# lesser lobe in both orders

def test_the_lesser_lobe_is_returned_in_both_orders():
    first = margins(step(0.5), step(0.4))
    second = margins(step(0.4), step(0.5))
    assert (first.q_low, first.q_high) == pytest.approx((0.5, 0.4), abs=0.002)
    assert (second.q_low, second.q_high) == pytest.approx((0.4, 0.5), abs=0.002)
    assert first.snm == pytest.approx(0.4, abs=0.002)
    assert second.snm == pytest.approx(0.4, abs=0.002)
    assert butterfly.snm(*step(0.4), *step(0.5), VDD) == pytest.approx(0.4, abs=0.002)


# a lobe that does not exist

def test_a_monostable_pair_gives_no_lobe_for_the_lost_state():
    # Q only falls to 0.4 while the other inverter trips at 0.3, so Q = 0 can't hold; Q = VDD
    # keeps the lobe [0.3, 1.2] x [0, 0.6]
    margin = margins(step(0.3), step(0.6, low=0.4))
    assert margin.q_low <= 0
    assert margin.q_high == pytest.approx(0.6, abs=0.002)
    assert margin.snm <= 0


def test_a_monostable_pair_the_other_way_round():
    margin = margins(step(0.6, low=0.4), step(0.3))
    assert margin.q_high <= 0
    assert margin.q_low == pytest.approx(0.6, abs=0.002)


def test_curves_that_cross_once_in_the_middle_give_no_lobe():
    # two gentle inverters with a gain below 1 cross once, at the metastable point only
    forced = np.linspace(0.0, VDD, POINTS)
    output = 0.75 - 0.5 * forced  # crossing at 0.5 V on both nodes
    margin = margins((forced, output), (forced, output))
    assert margin.q_low <= 0
    assert margin.q_high <= 0


# garbled input

@pytest.mark.parametrize("change, message", [
    (lambda f, o: (f, o[:-1]), "swept values against"),
    (lambda f, o: (f[:10], o[:10]), "fewer than"),
    (lambda f, o: (f, np.where(np.arange(len(o)) == 50, np.nan, o)), "NaN"),
    (lambda f, o: (f, o[::-1].copy()), "rises"),
    (lambda f, o: (f * 0.9, o), "does not span"),
    (lambda f, o: (f + 0.05, o), "does not span"),
    (lambda f, o: (f[::-1].copy(), o), "does not rise"),
    (lambda f, o: (np.stack([f, f]), np.stack([o, o])), "flat lists"),
])
def test_garbled_curves_raise(change, message):
    good = step(0.6)
    bad = change(*good)
    with pytest.raises(ButterflyError, match=message):
        margins(bad, good)
    with pytest.raises(ButterflyError, match=message):
        margins(good, bad)


def test_a_curve_with_a_bump_raises():
    forced, output = step(0.6)
    output = output.copy()
    output[100:110] += 0.3
    with pytest.raises(ButterflyError, match="rises somewhere"):
        margins((forced, output), step(0.6))


def test_a_supply_of_zero_raises():
    with pytest.raises(ButterflyError, match="supply"):
        butterfly.margins(*step(0.6), *step(0.6), 0.0)
