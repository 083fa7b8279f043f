import pytest

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.primitives.pnp_05v5 import pnp_05v5


def test_emitter_and_marker():
    device = pnp_05v5(draw.new_layout())
    assert device.emitter.area() == pytest.approx(3.4 * 3.4)
    assert device.marker.contains(device.nwell.p1) and device.marker.contains(device.nwell.p2)
    assert set(device.rails) == {"C", "B", "E"}


def test_unknown_device():
    with pytest.raises(LayoutError, match="unknown device"):
        pnp_05v5(draw.new_layout(), "sky130_fd_pr__pnp_05v5_W1p00L1p00")
