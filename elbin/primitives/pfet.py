"""Multi-finger pfet with shared source and drain and gate contacts on one side."""

from dataclasses import dataclass, field

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.tech import rule

DEVICES = {
    "pfet_01v8": None,
    "pfet_01v8_lvt": "lvtn",
}
MIN_LENGTH = 0.35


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
    if device not in DEVICES:
        raise LayoutError(f"unknown device {device!r}, expected one of {sorted(DEVICES)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    if l < MIN_LENGTH - 1e-9:
        raise LayoutError(f"L = {l} um is under the {MIN_LENGTH} um minimum")
    if w < rule("diff/tap.2") - 1e-9:
        raise LayoutError(f"W = {w} um is under diff/tap.2 ({rule('diff/tap.2')} um)")
    for name, value in (("W", w), ("L", l)):
        if not tech.on_grid(value):
            raise LayoutError(f"{name} = {value} um is off the {tech.GRID} um grid")


def cell_name(device, w, l, fingers, dummies):
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"elbin_{device}_w{text(w)}_l{text(l)}_f{fingers}" + ("_d" if dummies else "")


def pfet(layout, w, l, fingers=1, device="pfet_01v8", dummies=True):
    """Draw the device in its own cell, diffusion from (0, 0) to (length, W).

    W is the width of one finger.  Strips alternate source and drain from the
    left; the sources join a met1 rail below, the drains a met2 rail over the
    diffusion, and the gates a poly strap above with its met1 rail.  A dummy
    finger at each end has its gate and outer strip tied to the net of the
    strip next to it, so it is shorted."""
    check_parameters(device, w, l, fingers)
    name = cell_name(device, w, l, fingers, dummies)
    existing = layout.cell(name)
    if existing is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    result = Pfet(cell, device, w, l, fingers, dummies)

    contact = rule("licon.3")
    strip = tech.snap(contact + 2 * rule("licon.11"))
    pitch = round(l + strip, 4)
    strap = draw.strap_width()

    # STRIPS AND GATES
    extra = 1 if dummies else 0
    strips = fingers + 1 + 2 * extra
    gates = fingers + 2 * extra
    length = round(strips * strip + gates * l, 4)
    strip_x = [round(k * pitch, 4) for k in range(strips)]
    gate_x = [round(k * pitch + strip, 4) for k in range(gates)]
    nets = ["S" if (k - extra) % 2 == 0 else "D" for k in range(strips)]
    if dummies:
        nets[0], nets[-1] = nets[1], nets[-2]
    result.diff = box(cell, "diff", 0, 0, length, w)

    # IMPLANT, WELL AND THRESHOLD
    implant = rule("psd.5a")
    box(cell, "psdm", -implant, -implant, length + implant, w + implant)
    well = rule("diff/tap.8")
    result.nwell = box(cell, "nwell", -well, -well, length + well, w + well)
    if DEVICES[device]:
        grow = max(rule("LVTN"), (rule("lvtn.1a") - l) / 2)
        box(cell, DEVICES[device], -grow, -grow, length + grow, w + grow)

    # SOURCE AND DRAIN CONTACTS
    enclosure = rule("licon.5c")
    strip_m1 = {}
    for k, x in enumerate(strip_x):
        cx = round(x + (strip - contact) / 2, 4)
        placed = draw.licons(cell, cx, enclosure, cx + contact, w - enclosure)
        li_low = round(placed[0].bottom - rule("li.5") - 0.005, 4)
        li_high = round(placed[-1].top + rule("li.5") + 0.005, 4)
        box(cell, "li1", cx, li_low, cx + contact, li_high)
        mc = draw.mcons(cell, cx, placed[0].bottom, cx + contact, placed[-1].top)
        middle = round(x + strip / 2, 4)
        strip_m1[k] = (middle - strap / 2, mc[0].bottom - rule("m1.5"),
                       middle + strap / 2, mc[-1].top + rule("m1.5"))

    # GATE STRAP ABOVE THE DIFFUSION
    real = range(extra, extra + fingers)
    poly_bottom = -rule("poly.8")
    poly_contact_gap = max(rule("licon.14"), rule("licon.9 + psdm.5a")) + 0.02
    contact_low = round(w + poly_contact_gap, 4)
    strap_low = round(contact_low - rule("licon.8a"), 4)
    strap_high = round(contact_low + contact + rule("licon.8a"), 4)
    for k in real:
        box(cell, "poly", gate_x[k], poly_bottom, gate_x[k] + l, strap_high)
    first, last = gate_x[extra], gate_x[extra + fingers - 1] + l
    box(cell, "poly", first, strap_low, last, strap_high)
    gate_contacts = []
    for k in real:
        cx = round(gate_x[k] + (l - contact) / 2, 4)
        gate_contacts.append(box(cell, "licon1", cx, contact_low, cx + contact, contact_low + contact))
    npc = rule("NPC")
    npc_low = contact_low - npc
    npc_high = contact_low + contact + npc
    npc_left = min(gate_contacts[0].left - npc, (gate_contacts[0].left + gate_contacts[-1].right - rule("npc.1")) / 2)
    npc_right = max(gate_contacts[-1].right + npc, npc_left + rule("npc.1"))
    box(cell, "npc", tech.snap(npc_left) - tech.GRID, npc_low, tech.snap(npc_right), npc_high)
    li_left = gate_contacts[0].left - rule("li.5")
    li_right = gate_contacts[-1].right + rule("li.5")
    min_length = tech.snap(rule("li.6") / contact) + tech.GRID
    if li_right - li_left < min_length:
        centre = (li_left + li_right) / 2
        li_left = tech.snap(centre - min_length / 2) - tech.GRID
        li_right = li_left + min_length
    box(cell, "li1", li_left, contact_low, li_right, contact_low + contact)
    for c in gate_contacts:
        box(cell, "mcon", c.left, c.bottom, c.right, c.top)
    gate_middle = contact_low + contact / 2
    gate_rail = box(cell, "met1", min(gate_contacts[0].left - rule("m1.5"), 0),
                    round(gate_middle - strap / 2, 4),
                    max(gate_contacts[-1].right + rule("m1.5"), length),
                    round(gate_middle + strap / 2, 4))
    result.rails["G"] = ("met1", gate_rail)

    # DUMMY GATES, CONTACTED BELOW THE DIFFUSION TO THEIR OUTER STRIP
    if dummies:
        dummy_top = round(-poly_contact_gap, 4)
        dummy_low = round(dummy_top - contact, 4)
        for k, outer in ((0, 0), (gates - 1, strips - 1)):
            x = gate_x[k]
            box(cell, "poly", x, dummy_low - rule("licon.8a"), x + l, w + rule("poly.8"))
            cx = round(x + (l - contact) / 2, 4)
            box(cell, "licon1", cx, dummy_low, cx + contact, dummy_top)
            box(cell, "npc", cx - npc, dummy_low - npc, cx + contact + npc, dummy_top + npc)
            outer_cx = round(strip_x[outer] + (strip - contact) / 2, 4)
            reach = rule("li.5")
            box(cell, "li1", min(cx - reach, outer_cx), dummy_low,
                max(cx + reach, outer_cx) + contact, dummy_top)
            box(cell, "li1", outer_cx, dummy_low, outer_cx + contact, round(w / 2, 4))

    # SOURCE RAIL ON MET1 BELOW, DRAIN RAIL ON MET2 OVER THE DIFFUSION
    rail_top = round(min(m[1] for m in strip_m1.values()) - rule("m1.2") - 0.2, 4)
    if dummies:
        rail_top = round(min(rail_top, dummy_low - rule("li.3") - 0.1), 4)
    source_rail = box(cell, "met1", 0, rail_top - strap, length, rail_top)
    result.rails["S"] = ("met1", source_rail)
    drain_strips = [k for k, net in enumerate(nets) if net == "D"]
    via_low = round(w / 2 - rule("via.1a_a") / 2, 4)
    for k, (x1, y1, x2, y2) in strip_m1.items():
        if nets[k] == "S":
            box(cell, "met1", x1, source_rail.bottom, x2, y2)
        else:
            low = min(y1, via_low - rule("via.5a"))
            high = max(y2, via_low + rule("via.1a_a") + rule("via.5a"))
            box(cell, "met1", x1, low, x2, high)
            vx = round((x1 + x2) / 2 - rule("via.1a_a") / 2, 4)
            box(cell, "via", vx, via_low, vx + rule("via.1a_a"), via_low + rule("via.1a_a"))
    drain_middle = round(via_low + rule("via.1a_a") / 2, 4)
    drain_left = round(strip_m1[drain_strips[0]][0] + strap / 2 - rule("via.1a_a") / 2 - rule("m2.5"), 4)
    drain_right = round(strip_m1[drain_strips[-1]][2] - strap / 2 + rule("via.1a_a") / 2 + rule("m2.5"), 4)
    drain_right = max(drain_right, round(drain_left + tech.snap(rule("m2.6") / strap) + 0.1, 4))
    drain_rail = box(cell, "met2", drain_left, drain_middle - strap / 2,
                     drain_right, drain_middle + strap / 2)
    result.rails["D"] = ("met2", drain_rail)
    result.nets = nets
    return result
