from functools import lru_cache

import klayout.db as db

from elbin import cells
from elbin.primitives import draw
from elbin.primitives.mim_array import check_parameters, mim_array
from elbin.primitives.mirror import mirror
from elbin.primitives.pfet import finger_frame, pfet
from elbin.primitives.quad import quad

SCRATCH = "elbin_sizing_scratch"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TERMINALS = ("AD", "AS", "PD", "PS")
DIGITS = 6


# JUNCTIONS
# Magic hands each diffusion strip's area and whole perimeter, the gate edges
# included, in equal shares to the gates on either side, dummy gates among
# them: a strip between two gates counts half to each, an end strip wholly to
# its one gate.  The kit's BSIM4 cards take perimeters with the gate edge
# (permod = 1).  Magic also writes a whole net's area on one shorted dummy;
# the totals here are those of the gated fingers only.

def _strip_widths(l, gates):
    strip_x, gate_x, length = finger_frame(l, gates)
    ends = gate_x + [length]
    return [round(end - start, 4) for start, end in zip(strip_x, ends)]


def _finger_totals(nets, owners, w, l):
    """AD, AS, PD, PS summed over the fingers of each device, from the strip nets and the gate owners."""
    gates = len(owners)
    if len(nets) != gates + 1:
        raise ValueError(f"{len(nets)} strips for {gates} gates")
    widths = _strip_widths(l, gates)
    totals = {}
    for gate, owner in enumerate(owners):
        if owner is None:
            continue
        sides = [nets[gate], nets[gate + 1]]
        if sides.count("S") != 1:
            raise ValueError(f"gate {gate} of {owner} lies between strips {sides}, not one source")
        sums = totals.setdefault(owner, dict.fromkeys(TERMINALS, 0.0))
        for strip in (gate, gate + 1):
            sharing = (strip > 0) + (strip < gates)
            side = "S" if nets[strip] == "S" else "D"
            sums["A" + side] += w * widths[strip] / sharing
            sums["P" + side] += 2 * (w + widths[strip]) / sharing
    return {owner: {key: round(value, DIGITS) for key, value in sums.items()}
            for owner, sums in totals.items()}


def pfet_junctions(w, l, fingers, dummies=True):
    """AD, AS, PD, PS in um2 and um of the pfet primitive's one device of W = fingers * w."""
    device = pfet(draw.new_layout(), w, l, fingers, dummies=dummies)
    extra = [None] if dummies else []
    owners = extra + ["M"] * fingers + extra
    return _finger_totals(device.nets, owners, w, l)["M"]


def _row_owners(row, l):
    _, gate_x, _ = finger_frame(l, len(row.nets) - 1)
    owners = []
    for x in gate_x:
        found = [letter for letter, first, last in row.units if first <= x <= round(last - l, 4)]
        owners.append(found[0] if found else None)
    return owners


def row_junctions(arrangement, w, l, fingers=2, ratio=1, device="pfet_01v8"):
    """Totals of each device of a quad (A, B) or a mirror (R, O), as the unit rows draw them.

    fingers is the quad's fingers per unit; ratio and device are the mirror's."""
    layout = draw.new_layout()
    if arrangement == "quad":
        rows = quad(layout, w, l, fingers).rows
    elif arrangement == "mirror":
        rows = [mirror(layout, w, l, ratio, device).row]
    else:
        raise ValueError(f"unknown row arrangement {arrangement!r}, expected quad or mirror")
    totals = {}
    for row in rows:
        for owner, sums in _finger_totals(row.nets, _row_owners(row, l), w, l).items():
            into = totals.setdefault(owner, dict.fromkeys(TERMINALS, 0.0))
            for key, value in sums.items():
                into[key] = round(into[key] + value, DIGITS)
    return totals


def per_finger(totals, fingers):
    """Junction values of one finger, for an instance of W = w with the kit's m = fingers."""
    return {key: round(value / fingers, DIGITS) for key, value in totals.items()}


# MIM CAPACITOR
# ngspice scales the kit's cap_mim_m3_1 by m exactly, as it does four repeated
# instances, so one line carries the whole array.  mult repeats the count so
# that the kit's mismatch term sees the area of all the units.

def mim_lines(name, top, bottom, unit_w, unit_l, count):
    """SPICE lines of C made of count kit MiM units, top plate first as LVS wants."""
    check_parameters(unit_w, unit_l, 1, 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ValueError(f"MiM unit count must be a whole number of at least 1, got {count!r}")
    return [f"X{name} {top} {bottom} {MIM_MODEL} W={unit_w:g} L={unit_l:g} m={count} mult={count}"]


# DRAWN EXTENT

def _size(box):
    return round(box.width(), 4), round(box.height(), 4)


@lru_cache(maxsize=None)
def array_size(unit_w, unit_l, rows, columns):
    """Width and height in um of the drawn MiM array with its rails."""
    layout = draw.new_layout()
    array = mim_array(layout, unit_w, unit_l, rows, columns)
    return _size(array.cell.dbbox())


def _placed_extent(top):
    """Box of the placed device and its ring; the test cell's substrate tap is left out."""
    extent = db.DBox()
    for instance in top.each_inst():
        extent += instance.dbbox()
    if extent.empty():
        raise ValueError(f"{top.name} places no cell")
    return extent


@lru_cache(maxsize=None)
def pfet_area(w, l, fingers, device="pfet_01v8", dummies=True, margin=None):
    """Area in um2 of the pfet primitive in its own n-well island with a tap ring."""
    layout = draw.new_layout()
    top = cells.draw_pfet_cell(layout, SCRATCH, "island", device, w, l, fingers, dummies, margin)
    width, height = _size(_placed_extent(top))
    return round(width * height, 4)


@lru_cache(maxsize=None)
def quad_area(w, l, fingers=2):
    """Area in um2 of the quad in its n-well tap ring."""
    layout = draw.new_layout()
    top = cells.draw_quad_cell(layout, SCRATCH, w, l, fingers)
    width, height = _size(_placed_extent(top))
    return round(width * height, 4)


@lru_cache(maxsize=None)
def mirror_area(w, l, ratio, device="pfet_01v8"):
    """Area in um2 of the mirror in its n-well tap ring."""
    layout = draw.new_layout()
    top = cells.draw_mirror_cell(layout, SCRATCH, w, l, ratio, device)
    width, height = _size(_placed_extent(top))
    return round(width * height, 4)


def array_shape(units):
    """Rows and columns of exactly the given number of units, as near square as its factors allow."""
    rows = max(r for r in range(1, int(units ** 0.5) + 1) if units % r == 0)
    return rows, units // rows

