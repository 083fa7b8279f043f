from dataclasses import dataclass, field

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.tech import rule

DEVICE = "pnp_05v5"


@dataclass
class Pnp:
    cell: object
    spice_name: str
    emitter: object = None
    nwell: object = None
    marker: object = None
    rails: dict = field(default_factory=dict)   # terminal -> (metal, box)


def sizes():
    """Emitter width and length of each kit size, by subcircuit name."""
    return tech.bipolar_emitters(DEVICE)


def _emitter_gap():
    """Space from the emitter to the base tap ring, wide enough that their implants stay apart."""
    return tech.snap(max(rule("diff/tap.3"), rule("psd.5a") + rule("nsd.5a")))


def pnp_05v5(layout, device="sky130_fd_pr__pnp_05v5_W3p40L3p40"):
    """Draw the device in its own cell, emitter from (0, 0) to its kit size.

    The base is an n-well closed by an n-tap ring, the collector a p-tap ring
    just outside the well.  The pnp marker covers the well and the collector
    ring, so Magic reads the well as the base of a pnp."""
    if device not in sizes():
        raise LayoutError(f"unknown device {device!r}, expected one of {sorted(sizes())}")
    name = f"elbin_{device.removeprefix('sky130_fd_pr__')}"
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    result = Pnp(cell, device)
    w, l = sizes()[device]

    # EMITTER
    result.emitter = box(cell, "diff", 0, 0, w, l)
    implant = rule("psd.5a")
    box(cell, "psdm", -implant, -implant, w + implant, l + implant)
    enclosure = rule("licon.5c")
    placed = draw.licons(cell, enclosure, enclosure, w - enclosure, l - enclosure)
    first, last = placed[0], placed[-1]
    reach = rule("li.5")
    box(cell, "li1", first.left - reach, first.bottom - reach, last.right + reach, last.top + reach)
    cuts = draw.mcons(cell, first.left, first.bottom, last.right, last.top)
    reach = rule("m1.5")
    emitter = box(cell, "met1", cuts[0].left - reach, cuts[0].bottom - reach,
                  cuts[-1].right + reach, cuts[-1].top + reach)
    result.rails["E"] = ("met1", emitter)

    # BASE WELL AND ITS TAP RING
    gap = _emitter_gap()
    base = draw.tap_ring(cell, "n", -gap, -gap, w + gap, l + gap)
    result.rails["B"] = ("met1", base[0])
    outer = round(gap + draw.ring_width() + rule("diff/tap.10"), 4)
    result.nwell = box(cell, "nwell", -outer, -outer, w + outer, l + outer)

    # COLLECTOR RING
    inner = round(outer + rule("diff/tap.11"), 4)
    collector = draw.tap_ring(cell, "p", -inner, -inner, w + inner, l + inner)
    result.rails["C"] = ("met1", collector[0])

    # PNP MARKER
    # Magic grows its own marker over the well by pnparea and takes in the
    # p-tap that touches it, so ours covers the whole collector ring.
    cover = max(round(inner + draw.ring_width(), 4), round(outer + rule("pnparea"), 4))
    result.marker = box(cell, "pnp", -cover, -cover, w + cover, l + cover)
    return result
