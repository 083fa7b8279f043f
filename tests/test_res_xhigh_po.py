import pytest

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.primitives.res_xhigh_po import minimum_length, res_xhigh_po, widths
from elbin.tech import rule


def test_kit_widths():
    assert sorted(widths()) == [0.35, 0.69, 1.41, 2.85, 5.73]
    assert widths()[0.69] == "sky130_fd_pr__res_xhigh_po_0p69"


@pytest.mark.parametrize("w", sorted(widths()))
def test_every_width_draws(w):
    device = res_xhigh_po(draw.new_layout(), w, 2.0)
    assert device.spice_name == widths()[w]
    assert device.implant.height() >= rule("urpm.1a") - 1e-9


def test_shortest_length_draws():
    res_xhigh_po(draw.new_layout(), 0.35, minimum_length())


@pytest.mark.parametrize("w, l, message", [
    (0.5, 10.0, "not a width"),
    (0.352, 10.0, "not a width"),
    (0.35, round(minimum_length() - 0.005, 4), "under the"),
    (0.35, 10.003, "off the"),
])
def test_illegal_parameters(w, l, message):
    with pytest.raises(LayoutError, match=message):
        res_xhigh_po(draw.new_layout(), w, l)


def test_drawn_twice():
    layout = draw.new_layout()
    res_xhigh_po(layout, 0.35, 10.0)
    with pytest.raises(LayoutError, match="drawn twice"):
        res_xhigh_po(layout, 0.35, 10.0)
