from dataclasses import dataclass, field

from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.primitives.unit_row import unit_row
from elbin.tech import rule

FINGERS = 2


@dataclass
class Mirror:
    cell: object
    row: object
    ratio: int
    nwell: object = None
    rails: dict = field(default_factory=dict)   # net -> (metal, box)


def unit_order(ratio):
    """Reference unit R in the middle of the k output units O."""
    return "O" * (ratio // 2) + "R" + "O" * (ratio - ratio // 2)


def mirror(layout, w, l, ratio, device="pfet_01v8", diode=True):
    """Reference diode and k output units of two fingers on one row, or the outputs alone.

    Without the diode, IN is the gate line alone, to be driven by a diode elsewhere."""
    draw.check_finite(("W", w), ("L", l))
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise LayoutError(f"mirror ratio must be a whole number of at least 1, got {ratio!r}")
    name = draw.cell_name(f"mirror_{device}", w, l, f"r{ratio}" if diode else f"r{ratio}_nodiode")
    order = unit_order(ratio) if diode else "O" * ratio
    row = unit_row(layout, name, device, w, l, FINGERS, order,
                   {"R": "IN", "O": "IN"}, {"R": "IN", "O": "OUT"}, ["IN"])
    result = Mirror(row.cell, row, ratio, row.nwell)
    result.rails["OUT"] = ("met2", row.drain_rails["OUT"])
    result.rails["S"] = ("met1", row.source_rail)
    if not diode:
        result.rails["IN"] = ("met2", row.gate_rails["IN"])
        return result

    # DIODE CONNECTION
    # The reference drain rail is joined to the gate rail on met2 left of the row.
    gate = row.gate_rails["IN"]
    drain = row.drain_rails["IN"]
    strap = draw.strap_width()
    x = round(-rule("m2.2") - strap - 0.1, 4)
    box(row.cell, "met2", x, drain.bottom, drain.right, drain.top)
    box(row.cell, "met2", x, gate.bottom, gate.right, gate.top)
    box(row.cell, "met2", x, drain.bottom, x + strap, gate.top)
    result.rails["IN"] = ("met2", gate)
    return result
