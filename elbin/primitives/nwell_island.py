from dataclasses import dataclass

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.tech import rule


@dataclass
class Island:
    cell: object
    inner: object        # box free for devices, the ring's inner edge
    nwell: object
    ring: list           # met1 boxes of the tap ring


def nwell_island(layout, inner_width, inner_height, name=None):
    """Island whose free inner area runs from (0, 0) to the given size."""
    draw.check_finite(("inner width", inner_width), ("inner height", inner_height))
    for label, value in (("width", inner_width), ("height", inner_height)):
        if value <= 0:
            raise LayoutError(f"island inner {label} must be positive, got {value}")
    name = name or f"elbin_nwell_island_{inner_width:g}x{inner_height:g}".replace(".", "p")
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    ring = draw.tap_ring(cell, "n", 0, 0, inner_width, inner_height)
    outer = draw.ring_width() + rule("diff/tap.10")
    nwell = box(cell, "nwell", -outer, -outer, inner_width + outer, inner_height + outer)
    inner = box(cell, "nwell", 0, 0, inner_width, inner_height)
    return Island(cell, inner, nwell, ring)
