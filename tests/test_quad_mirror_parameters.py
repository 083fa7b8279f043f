import pytest

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.primitives.mirror import mirror
from elbin.primitives.quad import quad
from elbin.primitives.unit_row import unit_row


# COMMON-CENTROID SPLIT
@pytest.mark.parametrize("fingers", [1, 3])
def test_quad_odd_fingers_raise(fingers):
    with pytest.raises(LayoutError, match=f"fingers per unit must be even and at least 2, got {fingers}"):
        quad(draw.new_layout(), 2.0, 1.0, fingers)


@pytest.mark.parametrize("fingers", [2, 4])
def test_quad_even_fingers_draw(fingers):
    device = quad(draw.new_layout(), 2.0, 1.0, fingers)
    assert [row.order for row in device.rows] == ["ABBA", "BAAB"]


# MIRROR RATIO
@pytest.mark.parametrize("ratio", [0, -1, 1.5, True])
def test_mirror_illegal_ratio_raises(ratio):
    with pytest.raises(LayoutError, match=f"mirror ratio must be a whole number of at least 1, got {ratio!r}"):
        mirror(draw.new_layout(), 2.0, 1.0, ratio)


@pytest.mark.parametrize("ratio", [1, 2])
def test_mirror_whole_ratio_draws(ratio):
    assert mirror(draw.new_layout(), 2.0, 1.0, ratio).row.order.count("O") == ratio


# WIDTH OF A TWO-DRAIN ROW
@pytest.mark.parametrize("build", [
    lambda w: quad(draw.new_layout(), w, 1.0, 2),
    lambda w: mirror(draw.new_layout(), w, 1.0, 1),
], ids=["quad", "mirror"])
def test_two_drain_row_under_1um_raises(build):
    with pytest.raises(LayoutError, match="W = 0.995 um leaves no room for two drain rails"):
        build(0.995)
    assert build(1.0).cell is not None


def test_one_drain_row_under_1um_draws():
    row = unit_row(draw.new_layout(), "row", "pfet_01v8", 0.42, 1.0, 2, "AA",
                   {"A": "G"}, {"A": "D"}, ["G"])
    assert row.drain_rails.keys() == {"D"}
