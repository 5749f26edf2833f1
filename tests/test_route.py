from dataclasses import dataclass

import pytest

from heavel.primitives import route

TRACKS = (450, 1620, 2030)


@dataclass
class Frame:
    width: int = 10000
    height: int = 6000

    def y(self, track):
        return TRACKS[track]


def test_metal2_spacing_just_past_the_rule():
    y = Frame().y(1)
    for gap, fits in ((route.SPACE - 5, False), (route.SPACE, True)):
        for first, second in (("A", "B"), ("B", "A")):
            plan = route.Plan(Frame())
            boxes = {"A": (1000, y - 100, 2000, y + 100), "B": (2000 + gap, y - 100, 3000 + gap, y + 100)}
            plan.add(route.Wire("Metal2", first, boxes[first]))
            plan.add(route.Wire("Metal2", second, boxes[second]))
            if fits:
                plan.check()
            else:
                with pytest.raises(route.RouteError, match="closer than"):
                    plan.check()


def test_metal3_of_one_net_may_touch():
    plan = route.Plan(Frame())
    plan.add(route.Wire("Metal3", "A", (1000, 1000, 1200, 2000)))
    plan.add(route.Wire("Metal3", "A", (1000, 1500, 3000, 1720)))
    plan.check()


def test_wires_stay_inside_the_outline():
    frame = Frame()
    plan = route.Plan(frame)
    plan.add(route.Wire("Metal2", "A", (frame.width - 500, 1000, frame.width + 5, 1200)))
    with pytest.raises(route.RouteError, match="leaves the outline"):
        plan.check()


def test_a_short_wire_fails_alone_or_joined():
    plan = route.Plan(Frame())
    plan.metal2("A", 1, [2000])
    plan.check()
    plan.add(route.Wire("Metal2", "B", (5000, 1000, 5000 + route.MIN_LENGTH - 5, 1200)))
    with pytest.raises(route.RouteError, match="area"):
        plan.check()


@pytest.mark.parametrize("top, fits", [(1600, False), (1800, True)])
def test_joined_pieces_are_judged_by_their_merged_area(top, fits):
    plan = route.Plan(Frame())
    plan.add(route.Wire("Metal3", "C", (5000, 1000, 5200, 1300)))
    plan.add(route.Wire("Metal3", "C", (5000, 1300, 5200, top)))
    if fits:
        plan.check()
    else:
        with pytest.raises(route.RouteError, match="area"):
            plan.check()


def test_a_via_off_its_wire_fails():
    plan = route.Plan(Frame())
    plan.metal2("A", 1, [2000, 3000])
    plan.via1.append((3000, 1, "A"))
    plan.check()
    plan.via1.append((3000, 1, "B"))
    with pytest.raises(route.RouteError, match="no Metal2 wire"):
        plan.check()
