from dataclasses import dataclass, field

import klayout.db as db

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.primitives.unit_row import unit_row
from elbin.tech import rule

NETS = {"A": ("GA", "DA"), "B": ("GB", "DB")}
ORDERS = ("ABBA", "BAAB")


@dataclass
class Quad:
    cell: object
    rows: list
    nwell: object = None
    rails: dict = field(default_factory=dict)   # net -> (metal, box)


def side_line(cell, x, rails):
    """Vertical met1 line at x joining met2 rails through a via1 on each, every rail stretched to it."""
    size = rule("via.1a_a")
    half = draw.strap_width() / 2
    centres = []
    for rail in rails:
        middle = round((rail.bottom + rail.top) / 2, 4)
        left = min(rail.left, round(x - size / 2 - rule("m2.5"), 4))
        right = max(rail.right, round(x + size / 2 + rule("m2.5"), 4))
        box(cell, "met2", left, rail.bottom, right, rail.top)
        box(cell, "via", round(x - size / 2, 4), round(middle - size / 2, 4),
            round(x + size / 2, 4), round(middle + size / 2, 4))
        centres.append(middle)
    low = round(min(centres) - size / 2 - rule("via.5a"), 4)
    high = round(max(centres) + size / 2 + rule("via.5a"), 4)
    return box(cell, "met1", round(x - half, 4), low, round(x + half, 4), high)


def quad(layout, w, l, fingers=2):
    """Two rows of units, the lower one mirrored so both share one source rail over an n-tap.

    Device A has gate GA and drain DA, device B has GB and DB, and both share
    the source S.  Each device has four units of `fingers` fingers.  GA and DA
    are joined between the rows by met1 lines on the left, GB and DB on the
    right."""
    draw.check_finite(("W", w), ("L", l))
    name = draw.cell_name("quad", w, l, f"f{fingers}")
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    gate_of = {letter: nets[0] for letter, nets in NETS.items()}
    drain_of = {letter: nets[1] for letter, nets in NETS.items()}
    rows = [unit_row(layout, f"{name}_row{k}", "pfet_01v8", w, l, fingers, order,
                     gate_of, drain_of, ["GA", "GB"])
            for k, order in enumerate(ORDERS)]
    cell = layout.create_cell(name)
    result = Quad(cell, rows)

    # ROWS
    # The lower row sits low enough for an n-tap to fit under the shared
    # source rail, so the rows' inner halves meet LU.3 whatever the width.
    upper, lower = rows
    rail = upper.source_rail
    tap_height = draw.tap_width()
    drop = max(0.0, tech.snap(tap_height - (rail.top - rail.bottom)))
    shift = round(rail.bottom + rail.top - drop, 4)
    flip = db.DTrans(db.DTrans.M0, db.DVector(0, shift))
    cell.insert(db.DCellInstArray(upper.cell.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(lower.cell.cell_index(), flip))

    def moved(shape, row):
        return shape if row is upper else flip * shape

    # SIDE LINES
    length = upper.length
    gap = rule("m1.2") + draw.strap_width()
    left_inner = round(-gap - 0.3, 4)
    left_outer = round(left_inner - gap - 0.2, 4)
    right_inner = round(length + gap + 0.3, 4)
    right_outer = round(right_inner + gap + 0.2, 4)
    places = {"GA": left_inner, "DA": left_outer, "GB": right_inner, "DB": right_outer}
    for net, x in places.items():
        ends = []
        for row in rows:
            rails = row.gate_rails if net.startswith("G") else row.drain_rails
            ends.append(moved(rails[net], row))
        result.rails[net] = ("met1", side_line(cell, tech.snap(x) if x > 0 else -tech.snap(-x), ends))

    # BODY TAP UNDER THE SOURCE RAIL
    # Contacted to li only, because the widened met1 rail passes over it.
    draw.tap_strip(cell, "n", 0, round(rail.top - tap_height, 4), upper.length, rail.top,
                   metal=False)
    result.rails["S"] = ("met1", box(cell, "met1", 0, round(rail.bottom - drop, 4),
                                     upper.length, rail.top))
    well = upper.nwell
    bottom = moved(lower.nwell, lower)
    result.nwell = box(cell, "nwell", well.left, bottom.bottom, well.right, well.top)
    return result
