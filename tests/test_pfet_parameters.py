import pytest

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.primitives.guard_ring import guard_ring
from elbin.primitives.nwell_island import nwell_island
from elbin.primitives.pfet import pfet
from elbin.tech import rule


def draw_pfet(w=1.0, l=0.5, fingers=1, device="pfet_01v8"):
    return pfet(draw.new_layout(), w, l, fingers, device)


# PFET
@pytest.mark.parametrize("parameters, message", [
    ({"l": 0.345}, "L = 0.345 um is under"),
    ({"l": 0.352}, "L = 0.352 um is off"),
    ({"w": 0.415}, "W = 0.415 um is under diff/tap.2"),
    ({"w": 1.003}, "W = 1.003 um is off"),
    ({"fingers": 0}, "fingers must be"),
    ({"fingers": -1}, "fingers must be"),
    ({"fingers": 1.5}, "fingers must be"),
    ({"fingers": True}, "fingers must be"),
    ({"device": "nokit_pfet"}, "unknown device 'nokit_pfet'"),
])
def test_illegal_pfet_raises(parameters, message):
    with pytest.raises(LayoutError, match=message):
        draw_pfet(**parameters)


@pytest.mark.parametrize("parameters", [
    {"l": 0.35},
    {"w": 0.42},
    {"w": 1.005},
    {"fingers": 1},
    {"device": "pfet_01v8_lvt"},
])
def test_pfet_at_limit_draws(parameters):
    device = draw_pfet(**parameters)
    assert device.rails.keys() == {"G", "S", "D"}


def test_pfet_drawn_twice_raises():
    layout = draw.new_layout()
    pfet(layout, 1.0, 0.5)
    with pytest.raises(LayoutError, match="drawn twice"):
        pfet(layout, 1.0, 0.5)


# ISLAND AND GUARD RING
RINGS = [nwell_island, guard_ring]


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("size, message", [
    ((0, 2.0), "inner width must be positive"),
    ((-1.0, 2.0), "inner width must be positive"),
    ((2.0, 0), "inner height must be positive"),
    ((2.0, -1.0), "inner height must be positive"),
    ((0.235, 2.0), "too small"),
    ((2.0, 0.405), "too small"),
])
def test_ring_inner_size_raises(ring, size, message):
    with pytest.raises(LayoutError, match=message):
        ring(draw.new_layout(), *size)


@pytest.mark.parametrize("ring", RINGS)
def test_ring_at_narrowest_draws(ring):
    width = round(2 * rule("licon.7"), 4)
    assert len(ring(draw.new_layout(), width, 2.0).ring) == 4


@pytest.mark.parametrize("ring", RINGS)
def test_ring_at_lowest_draws(ring):
    height = round(2 * rule("licon.7") + rule("licon.3"), 4)
    assert len(ring(draw.new_layout(), 2.0, height).ring) == 4
