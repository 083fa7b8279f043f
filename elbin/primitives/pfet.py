from dataclasses import dataclass, field

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.tech import rule

# device: (diffusion type, threshold layer)
DEVICES = {
    "pfet_01v8": ("p", None),
    "pfet_01v8_lvt": ("p", "lvtn"),
    "nfet_01v8": ("n", None),
}
MIN_LENGTH = 0.35           # um, the pfets' least L (poly.1b for the lvt one) kept for both
CONTACT_ROW_MARGIN = 0.02   # um past the poly contact's spacing rules, off their limit
LI_END_MARGIN = tech.GRID   # a strip with one contact then has li over the li.6 area, not at it
SOURCE_RAIL_GAP = 0.2       # um of met1 added to m1.2 between the strips and the source rail
DUMMY_RAIL_GAP = 0.1        # um added to li.3 between the dummy contacts and the source rail
RAIL_LENGTH_MARGIN = 0.1    # um over the m2.6 length, so the shortest met2 rail is off the area limit


@dataclass
class Pfet:
    cell: object
    device: str
    w: float
    l: float
    fingers: int
    dummies: bool
    diff: object = None
    nwell: object = None
    rails: dict = field(default_factory=dict)   # net -> (metal, box)
    nets: list = field(default_factory=list)    # net of each diffusion strip

    @property
    def spice_name(self):
        return f"sky130_fd_pr__{self.device}"


def check_parameters(device, w, l, fingers):
    draw.check_finite(("W", w), ("L", l))
    if device not in DEVICES:
        raise LayoutError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    if polarity(device) == "n":
        if l < rule("poly.1a") - 1e-9:
            raise LayoutError(f"L = {l} um is under poly.1a ({rule('poly.1a')} um)")
    elif l < MIN_LENGTH - 1e-9:
        raise LayoutError(f"L = {l} um is under the {MIN_LENGTH} um minimum")
    if w < rule("diff/tap.2") - 1e-9:
        raise LayoutError(f"W = {w} um is under diff/tap.2 ({rule('diff/tap.2')} um)")
    for name, value in (("W", w), ("L", l)):
        if not tech.on_grid(value):
            raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")


def polarity(device):
    return DEVICES[device][0]


def cell_name(device, w, l, fingers, dummies):
    return draw.cell_name(device, w, l, f"f{fingers}" + ("_d" if dummies else ""))


# SHARED PIECES
# The quad and the mirror draw their rows from the same pieces.

def strip_width():
    return tech.snap(rule("licon.3") + 2 * rule("licon.11"))


def poly_contact_gap():
    return max(rule("licon.14"), rule("licon.9 + psdm.5a")) + CONTACT_ROW_MARGIN


def finger_frame(l, gates):
    """x of every diffusion strip and gate, and the diffusion length."""
    strip = strip_width()
    pitch = round(l + strip, 4)
    strip_x = [round(k * pitch, 4) for k in range(gates + 1)]
    gate_x = [round(k * pitch + strip, 4) for k in range(gates)]
    return strip_x, gate_x, round((gates + 1) * strip + gates * l, 4)


def draw_body(cell, device, w, l, length):
    """Diffusion with its implant, n-well and threshold layer; returns (diff, nwell).

    An nfet sits in the substrate, so it has no n-well and nwell is None."""
    diff = box(cell, "diff", 0, 0, length, w)
    kind, threshold = DEVICES[device]
    implant = rule("psd.5a" if kind == "p" else "nsd.5a")
    box(cell, f"{kind}sdm", -implant, -implant, length + implant, w + implant)
    nwell = None
    if kind == "p":
        well = rule("diff/tap.8")
        nwell = box(cell, "nwell", -well, -well, length + well, w + well)
    if threshold:
        grow = max(rule("LVTN"), (rule("lvtn.1a") - l) / 2)
        box(cell, threshold, -grow, -grow, length + grow, w + grow)
    return diff, nwell


def draw_strip_contacts(cell, strip_x, w):
    """Contacts, li and mcons of every strip; returns the met1 window of each."""
    contact = rule("licon.3")
    strip = strip_width()
    strap = draw.strap_width()
    enclosure = rule("licon.5c")
    windows = []
    for x in strip_x:
        cx = round(x + (strip - contact) / 2, 4)
        placed = draw.licons(cell, cx, enclosure, cx + contact, w - enclosure)
        li_low = round(placed[0].bottom - rule("li.5") - LI_END_MARGIN, 4)
        li_high = round(placed[-1].top + rule("li.5") + LI_END_MARGIN, 4)
        box(cell, "li1", cx, li_low, cx + contact, li_high)
        mc = draw.mcons(cell, cx, placed[0].bottom, cx + contact, placed[-1].top)
        middle = round(x + strip / 2, 4)
        windows.append((round(middle - strap / 2, 4), round(mc[0].bottom - rule("m1.5"), 4),
                        round(middle + strap / 2, 4), round(mc[-1].top + rule("m1.5"), 4)))
    return windows


def gate_contact_row(w):
    """Bottom of the gate contacts above the diffusion."""
    return round(w + poly_contact_gap(), 4)


def draw_gate_group(cell, xs, l, w, with_npc=True):
    """Gates at xs joined by a poly strap above the diffusion, contacted up to met1.

    Returns the met1 pad over the gate contacts and the contacts."""
    contact = rule("licon.3")
    contact_low = gate_contact_row(w)
    strap_low = round(contact_low - rule("licon.8a"), 4)
    strap_high = round(contact_low + contact + rule("licon.8a"), 4)
    for x in xs:
        box(cell, "poly", x, -rule("poly.8"), x + l, strap_high)
    contacts = []
    for x in xs:
        cx = round(x + tech.snap_down((l - contact) / 2), 4)
        contacts.append(box(cell, "licon1", cx, contact_low, cx + contact, contact_low + contact))

    # A gate shorter than a contact and its licon.8 enclosure gets a strap that
    # reaches past the outer contacts.
    enclosure = rule("licon.8")
    box(cell, "poly", min(xs[0], round(contacts[0].left - enclosure, 4)), strap_low,
        max(xs[-1] + l, round(contacts[-1].right + enclosure, 4)), strap_high)
    if with_npc:
        draw_npc(cell, contacts)
    li_left = contacts[0].left - rule("li.5")
    li_right = contacts[-1].right + rule("li.5")
    min_length = tech.snap(rule("li.6") / contact) + tech.GRID
    if li_right - li_left < min_length:
        centre = (li_left + li_right) / 2
        li_left = tech.snap_down(centre - min_length / 2)
        li_right = tech.snap(centre + min_length / 2)
    box(cell, "li1", li_left, contact_low, li_right, contact_low + contact)
    for c in contacts:
        box(cell, "mcon", c.left, c.bottom, c.right, c.top)
    strap = draw.strap_width()
    middle = contact_low + contact / 2
    pad = box(cell, "met1", contacts[0].left - rule("m1.5"), round(middle - strap / 2, 4),
              contacts[-1].right + rule("m1.5"), round(middle + strap / 2, 4))
    return pad, contacts


def draw_npc(cell, contacts):
    npc = rule("NPC")
    low = min(c.bottom for c in contacts) - npc
    high = max(c.top for c in contacts) + npc
    left = min(contacts[0].left - npc, (contacts[0].left + contacts[-1].right - rule("npc.1")) / 2)
    right = max(contacts[-1].right + npc, left + rule("npc.1"))
    box(cell, "npc", tech.snap(left) - tech.GRID, low, tech.snap(right), high)


def dummy_contact_row():
    """Bottom and top of the dummy gate contacts below the diffusion."""
    top = round(-poly_contact_gap(), 4)
    return round(top - rule("licon.3"), 4), top


def draw_dummy(cell, x, outer_strip_x, l, w):
    """Dummy gate contacted below the diffusion and tied by li to its outer strip."""
    contact = rule("licon.3")
    low, top = dummy_contact_row()
    box(cell, "poly", x, low - rule("licon.8a"), x + l, w + rule("poly.8"))
    cx = round(x + tech.snap_down((l - contact) / 2), 4)
    box(cell, "licon1", cx, low, cx + contact, top)
    enclosure = rule("licon.8")
    if l < contact + 2 * enclosure - 1e-9:
        box(cell, "poly", round(cx - enclosure, 4), low - rule("licon.8a"),
            round(cx + contact + enclosure, 4), round(top + rule("licon.8a"), 4))
    npc = rule("NPC")
    box(cell, "npc", cx - npc, low - npc, cx + contact + npc, top + npc)
    outer_cx = round(outer_strip_x + (strip_width() - contact) / 2, 4)
    reach = rule("li.5")
    box(cell, "li1", min(cx - reach, outer_cx), low, max(cx + reach, outer_cx) + contact, top)
    box(cell, "li1", outer_cx, low, outer_cx + contact, tech.snap(w / 2))


def draw_strip_via(cell, window, via_low):
    """met1 over a strip, stretched to enclose a via1 whose bottom is via_low."""
    x1, y1, x2, y2 = window
    size = rule("via.1a_a")
    low = min(y1, via_low - rule("via.5a"))
    high = max(y2, via_low + size + rule("via.5a"))
    box(cell, "met1", x1, low, x2, high)
    vx = round((x1 + x2) / 2 - size / 2, 4)
    return box(cell, "via", vx, via_low, vx + size, via_low + size)


def source_rail_top(windows):
    """Top of the met1 source rail below the strips and dummy contacts."""
    low, _ = dummy_contact_row()
    top = min(min(m[1] for m in windows) - rule("m1.2") - SOURCE_RAIL_GAP,
              low - rule("li.3") - DUMMY_RAIL_GAP)
    return round(tech.snap(-top) * -1, 4)


def pfet(layout, w, l, fingers=1, device="pfet_01v8", dummies=True):
    """Draw the device in its own cell, diffusion from (0, 0) to (length, W).

    W is the width of one finger.  Strips alternate source and drain from the
    left; the sources join a met1 rail below, the drains a met2 rail over the
    diffusion, and the gates a poly strap above with its met1 rail.  A dummy
    finger at each end has its gate and outer strip tied to the net of the
    strip next to it, so it is shorted."""
    check_parameters(device, w, l, fingers)
    name = cell_name(device, w, l, fingers, dummies)
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    result = Pfet(cell, device, w, l, fingers, dummies)
    strap = draw.strap_width()

    # DIFFUSION AND STRIP CONTACTS
    extra = 1 if dummies else 0
    gates = fingers + 2 * extra
    strip_x, gate_x, length = finger_frame(l, gates)
    nets = ["S" if (k - extra) % 2 == 0 else "D" for k in range(len(strip_x))]
    if dummies:
        nets[0], nets[-1] = nets[1], nets[-2]
    result.diff, result.nwell = draw_body(cell, device, w, l, length)
    windows = draw_strip_contacts(cell, strip_x, w)

    # GATES
    pad, _ = draw_gate_group(cell, gate_x[extra:extra + fingers], l, w)
    gate_rail = box(cell, "met1", min(pad.left, 0), pad.bottom, max(pad.right, length), pad.top)
    result.rails["G"] = ("met1", gate_rail)
    if dummies:
        draw_dummy(cell, gate_x[0], strip_x[0], l, w)
        draw_dummy(cell, gate_x[-1], strip_x[-1], l, w)

    # SOURCE RAIL ON MET1 BELOW, DRAIN RAIL ON MET2 OVER THE DIFFUSION
    rail_top = source_rail_top(windows)
    source_rail = box(cell, "met1", 0, rail_top - strap, length, rail_top)
    result.rails["S"] = ("met1", source_rail)
    via_low = round(tech.snap(w / 2 - rule("via.1a_a") / 2), 4)
    vias = []
    for net, window in zip(nets, windows):
        if net == "S":
            box(cell, "met1", window[0], source_rail.bottom, window[2], window[3])
        else:
            vias.append(draw_strip_via(cell, window, via_low))
    result.rails["D"] = ("met2", draw_via_rail(cell, "met2", vias))
    result.nets = nets
    return result


def draw_via_rail(cell, metal, vias, minimum_length=None):
    """Horizontal met2 rail over a row of via1 cuts, with the end enclosure of m2.5."""
    strap = draw.strap_width()
    middle = (vias[0].bottom + vias[0].top) / 2
    left = round(vias[0].left - rule("m2.5"), 4)
    right = round(vias[-1].right + rule("m2.5"), 4)
    shortest = minimum_length or round(tech.snap(rule("m2.6") / strap) + RAIL_LENGTH_MARGIN, 4)
    right = max(right, round(left + shortest, 4))
    return box(cell, metal, left, round(middle - strap / 2, 4), right, round(middle + strap / 2, 4))
