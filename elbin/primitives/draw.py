import math

import klayout.db as db

from elbin import tech
from elbin.tech import rule


class LayoutError(ValueError):
    pass


def check_finite(*named):
    """Refuse a NaN, an infinite or a non-numeric size by its name, given as (name, value) pairs."""
    for name, value in named:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"{name} = {value!r} is not a finite number of um")


def cell_name(kind, w, l, tail=""):
    """elbin_KIND_wW_lL_TAIL, with the decimal point of each size written as p."""
    def text(value):
        return f"{value:g}".replace(".", "p")
    name = f"elbin_{kind}_w{text(w)}_l{text(l)}"
    return f"{name}_{tail}" if tail else name


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def index(layout, name):
    number, datatype = tech.layer(name)
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    if x2 <= x1 or y2 <= y1:
        raise LayoutError(f"empty {name} box ({x1}, {y1}, {x2}, {y2})")
    shape = db.DBox(round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4))
    cell.shapes(index(cell.layout(), name)).insert(shape)
    return shape


def cut_positions(low, high, size, space):
    """Start of each cut of a row centred in [low, high]."""
    span = round(high - low, 6)
    if span < size - 1e-9:
        raise LayoutError(f"no room for a {size} um cut in {span} um")
    count = int((span - size) // (size + space) + 1e-9) + 1
    used = count * size + (count - 1) * space
    start = low + round((span - used) / 2 / tech.GRID) * tech.GRID
    return [round(start + k * (size + space), 4) for k in range(count)]


def cuts(cell, name, x1, y1, x2, y2, size, space):
    """Fill a window with a centred array of square cuts, return their boxes."""
    placed = []
    for x in cut_positions(x1, x2, size, space):
        for y in cut_positions(y1, y2, size, space):
            placed.append(box(cell, name, x, y, x + size, y + size))
    return placed


def licons(cell, x1, y1, x2, y2):
    return cuts(cell, "licon1", x1, y1, x2, y2, rule("licon.3"), rule("licon.2"))


def mcons(cell, x1, y1, x2, y2):
    return cuts(cell, "mcon", x1, y1, x2, y2, rule("ct.1_a"), rule("ct.2"))


def vias(cell, x1, y1, x2, y2):
    return cuts(cell, "via", x1, y1, x2, y2, rule("via.1a_a"), rule("via.2"))


def label(cell, metal, text, x, y, pin_box=None):
    """Port label on a metal, with a pin shape over the given box."""
    cell.shapes(index(cell.layout(), f"{metal}.label")).insert(
        db.DText(text, db.DTrans(db.DVector(round(x, 4), round(y, 4)))))
    if pin_box is not None:
        cell.shapes(index(cell.layout(), f"{metal}.pin")).insert(pin_box)


def grow(shape, amount):
    return db.DBox(shape.left - amount, shape.bottom - amount,
                   shape.right + amount, shape.top + amount)


def strap_width():
    """Width of a met1 or met2 strap that can take a via1 anywhere along it."""
    return tech.snap(rule("via.1a_a") + 2 * max(rule("via.4a"), rule("m2.4")))


def tap_width():
    return tech.snap(rule("licon.3") + 2 * rule("licon.5c"))


def ring_width():
    """Tap ring width that keeps the contacts of two sides apart at a corner.

    The side strips stop at the inner edge of the top and bottom strips, so
    their first contact sits licon.7 further in, and the gap to the corner
    contact of the other strip must reach ct.2."""
    contact = rule("licon.3")
    gap = 2 * (rule("ct.2") + contact / 2 - rule("licon.7"))
    return max(tap_width(), tech.snap(gap) + 0.03)


def tap_ring(cell, kind, x1, y1, x2, y2):
    """Closed tap ring whose inner edge is the box (x1, y1, x2, y2); returns its met1 boxes."""
    width = ring_width()
    if (x2 - x1 < 2 * rule("licon.7") - 1e-9
            or y2 - y1 < 2 * rule("licon.7") + rule("licon.3") - 1e-9):
        raise LayoutError(f"ring inner size {x2 - x1:.3f} x {y2 - y1:.3f} um is too small")
    strips = [
        tap_strip(cell, kind, x1 - width, y1 - width, x2 + width, y1),
        tap_strip(cell, kind, x1 - width, y2, x2 + width, y2 + width),
        tap_strip(cell, kind, x1 - width, y1, x1, y2),
        tap_strip(cell, kind, x2, y1, x2 + width, y2),
    ]

    # CORNERS
    # Each side stops its li and met1 short of the corner, so a frame along the
    # ring's centre line joins them into one closed ring on both layers.
    for metal, half in (("li1", rule("licon.3") / 2), ("met1", strap_width() / 2)):
        left, right = x1 - width / 2, x2 + width / 2
        low, high = y1 - width / 2, y2 + width / 2
        box(cell, metal, left - half, low - half, right + half, low + half)
        box(cell, metal, left - half, high - half, right + half, high + half)
        box(cell, metal, left - half, low - half, left + half, high + half)
        box(cell, metal, right - half, low - half, right + half, high + half)
    return strips


def tap_strip(cell, kind, x1, y1, x2, y2, metal=True):
    """Contacted tap from diffusion to met1, returns the met1 box (the li box without metal).

    kind 'n' is an n-tap (nsdm), 'p' a p-tap (psdm).  The contacts run along
    the long side, so the tap overlaps them by licon.7 at both ends."""
    contact = rule("licon.3")
    tap_end = rule("licon.7")
    side = rule("licon.5a")
    horizontal = (x2 - x1) >= (y2 - y1)
    if min(x2 - x1, y2 - y1) < contact + 2 * side - 1e-9:
        raise LayoutError("tap strip narrower than a contact and its enclosure")
    box(cell, "tap", x1, y1, x2, y2)
    implant = "nsdm" if kind == "n" else "psdm"
    enclosure = rule("nsd.5a") if kind == "n" else rule("psd.5a")
    box(cell, implant, x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure)

    if horizontal:
        middle = (y1 + y2) / 2
        cy1 = round(middle - contact / 2, 4)
        placed = licons(cell, x1 + tap_end, cy1, x2 - tap_end, cy1 + contact)
        li_box = box(cell, "li1", placed[0].left - rule("li.5"), cy1,
                     placed[-1].right + rule("li.5"), cy1 + contact)
        if not metal:
            return li_box
        mc = mcons(cell, placed[0].left, cy1, placed[-1].right, cy1 + contact)
        half = strap_width() / 2
        m1 = box(cell, "met1", min(x1, mc[0].left - rule("m1.5")), middle - half,
                 max(x2, mc[-1].right + rule("m1.5")), middle + half)
    else:
        middle = (x1 + x2) / 2
        cx1 = round(middle - contact / 2, 4)
        placed = licons(cell, cx1, y1 + tap_end, cx1 + contact, y2 - tap_end)
        li_box = box(cell, "li1", cx1, placed[0].bottom - rule("li.5"),
                     cx1 + contact, placed[-1].top + rule("li.5"))
        if not metal:
            return li_box
        mc = mcons(cell, cx1, placed[0].bottom, cx1 + contact, placed[-1].top)
        half = strap_width() / 2
        m1 = box(cell, "met1", middle - half, min(y1, mc[0].bottom - rule("m1.5")),
                 middle + half, max(y2, mc[-1].top + rule("m1.5")))
    return m1


# LATCH-UP REACH

def _flat(cell, name):
    return db.Region(cell.begin_shapes_rec(index(cell.layout(), name)))


def unreached_pdiff(cell):
    """p-diffusion of the cell farther than LU.3 from every n-tap contact in its well.

    The reach is measured from the contact cuts, as Magic's rule grows it from
    the tap contacts and keeps it inside the n-well."""
    pdiff = _flat(cell, "diff") & _flat(cell, "psdm")
    contacts = _flat(cell, "licon1") & _flat(cell, "tap") & _flat(cell, "nsdm")
    reach = int(round(rule("LU.3") / cell.layout().dbu))
    return pdiff - (contacts.sized(reach) & _flat(cell, "nwell"))


def check_tap_reach(cell):
    missed = unreached_pdiff(cell)
    if not missed.is_empty():
        where = missed.bbox().to_dtype(cell.layout().dbu)
        raise LayoutError(
            f"{cell.name}: p-diffusion at {where} lies more than LU.3 ({rule('LU.3')} um) "
            "from every n-tap contact")
