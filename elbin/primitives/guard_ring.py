from dataclasses import dataclass

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.tech import rule


@dataclass
class GuardRing:
    cell: object
    ring: list           # met1 boxes of the tap ring


def least_margin():
    """Least space in um from an n-well to the ring's inner edge."""
    return round(rule("psdm.1") + rule("psd.5a"), 4)


def guard_ring(layout, inner_width, inner_height, name=None):
    """Ring whose inner edge runs from (0, 0) to the given size."""
    draw.check_finite(("inner width", inner_width), ("inner height", inner_height))
    for label, value in (("width", inner_width), ("height", inner_height)):
        if value <= 0:
            raise LayoutError(f"guard ring inner {label} must be positive, got {value}")
    name = name or f"elbin_guard_ring_{inner_width:g}x{inner_height:g}".replace(".", "p")
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    return GuardRing(cell, draw.tap_ring(cell, "p", 0, 0, inner_width, inner_height))
