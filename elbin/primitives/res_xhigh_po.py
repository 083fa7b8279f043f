from dataclasses import dataclass, field

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.tech import rule

DEVICE = "res_xhigh_po"


@dataclass
class Resistor:
    cell: object
    spice_name: str
    w: float
    l: float
    poly: object = None
    implant: object = None                      # URPM box, the widest layer
    heads: dict = field(default_factory=dict)   # terminal -> met1 box


def widths():
    """Allowed widths in um, each with the kit's subcircuit of that width."""
    return {w: name for name, w in tech.resistor_widths(DEVICE).items()}


def minimum_length():
    """Shortest body that Magic still sees as a resistor of P+ poly.1a width.

    Magic reads the head contact region 'xpc' as the poly outside the
    POLYRES marker grown by the slot border, so the body it measures is the
    marker length less one border at each end."""
    return round(rule("P+ poly.1a") + 2 * rule("xpc slot border"), 4)


def check_parameters(w, l):
    draw.check_finite(("W", w), ("L", l))
    allowed = widths()
    if not any(abs(w - value) < 1e-9 for value in allowed):
        raise LayoutError(f"W = {w} um is not a width of {DEVICE}, expected one of {sorted(allowed)}")
    for name, value in (("W", w), ("L", l)):
        if not tech.on_grid(value):
            raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")
    if l < minimum_length() - 1e-9:
        raise LayoutError(f"L = {l} um is under the {minimum_length()} um minimum of {DEVICE}")


def cell_name(w, l):
    return draw.cell_name(DEVICE, w, l)


def _head(cell, inner_x, outer_x, w):
    """Slot contacts from the body end at inner_x out to outer_x, with li and mcons over them.

    Returns the met1 pad."""
    border = rule("xpc slot border")
    left, right = min(inner_x, outer_x), max(inner_x, outer_x)
    rows = draw.cut_positions(border, w - border, rule("xpc slot width"), rule("xpc slot space"))
    for y in rows:
        box(cell, "licon1", left, y, right, y + rule("xpc slot width"))
    bottom = rows[0]
    top = rows[-1] + rule("xpc slot width")

    # LI OVER THE WHOLE CONTACT REGION
    # Magic's xpc region reaches one border into the body, so li does too.
    box(cell, "li1", left - border, bottom - border, right + border, top + border)

    placed = draw.mcons(cell, left, bottom, right, top)
    reach = rule("m1.5")
    return box(cell, "met1", placed[0].left - reach, placed[0].bottom - reach,
               placed[-1].right + reach, placed[-1].top + reach)


def res_xhigh_po(layout, w, l):
    """Draw the segment in its own cell, its POLYRES body from (0, 0) to (L, W).

    L is the length between the contact slots, which is what Magic reports
    and the model takes.  Terminal r0 is the left head, r1 the right."""
    check_parameters(w, l)
    name = cell_name(w, l)
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    spice_name = widths()[min(widths(), key=lambda value: abs(value - w))]
    result = Resistor(cell, spice_name, w, l)

    # BODY AND HEADS
    slot = rule("xpc slot length")
    border = rule("xpc slot border")
    head = round(max(slot + border, rule("licon.1c + li.5") - border), 4)
    box(cell, "poly.res", 0, 0, l, w)
    result.poly = box(cell, "poly", -head, 0, l + head, w)
    result.heads["r0"] = _head(cell, 0, -slot, w)
    result.heads["r1"] = _head(cell, l, l + slot, w)

    # IMPLANTS
    for implant, amount in (("npc", rule("NPC on xpc")), ("psdm", rule("PSDM on xpc"))):
        cover = draw.grow(result.poly, amount)
        box(cell, implant, cover.left, cover.bottom, cover.right, cover.top)
    cover = draw.grow(result.poly, rule("URPM"))
    widen = tech.snap(max(rule("urpm.1a") - cover.height(), 0) / 2)
    result.implant = box(cell, "urpm", cover.left, cover.bottom - widen, cover.right, cover.top + widen)
    return result
