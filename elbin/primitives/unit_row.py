from dataclasses import dataclass, field

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.primitives.pfet import (check_parameters, draw_body, draw_dummy, draw_gate_group,
                                   draw_npc, draw_strip_contacts, draw_strip_via, draw_via_rail,
                                   finger_frame, source_rail_top)
from elbin.tech import rule


@dataclass
class Row:
    cell: object
    order: str
    length: float
    diff: object = None
    nwell: object = None
    gate_rails: dict = field(default_factory=dict)    # net -> met2 box above the diffusion
    drain_rails: dict = field(default_factory=dict)   # net -> met2 box over the diffusion
    source_rail: object = None                        # met1 box below the diffusion
    units: list = field(default_factory=list)         # (letter, first gate x, last gate x)


def check_units(fingers):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise LayoutError(
            f"fingers per unit must be even and at least 2, got {fingers!r}, "
            "because units share only source strips with their neighbours")


def unit_row(layout, name, device, w, l, fingers, order, gate_of, drain_of, gate_order):
    """Draw the row; gate_order lists the gate nets from the nearest rail outward.

    Units follow `order` (one letter a unit).  Every unit begins and ends on a
    source strip, so neighbours of different nets share only the source.  The
    drain nets get one met2 rail each over the diffusion, lowest first in the
    order they appear in drain_of, and a dummy finger at each end is tied to
    the source."""
    check_parameters(device, w, l, fingers)
    check_units(fingers)
    drains = list(dict.fromkeys(drain_of[letter] for letter in order))
    if len(drains) > 2:
        raise LayoutError(f"a row carries at most two drain nets, got {drains}")
    if len(drains) == 2 and w < 1.0:
        raise LayoutError(f"W = {w} um leaves no room for two drain rails, the least is 1 um")
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)

    # GATES AND STRIPS
    owner = [None]
    for unit, letter in enumerate(order):
        owner += [unit] * fingers
    owner.append(None)
    strip_x, gate_x, length = finger_frame(l, len(owner))
    row = Row(cell, order, length)
    nets = ["S"] * len(strip_x)
    for k in range(1, len(strip_x) - 1):
        left, right = owner[k - 1], owner[k]
        if left is not None and left == right:
            first = owner.index(left)
            if (k - first) % 2:
                nets[k] = drain_of[order[left]]
    row.diff, row.nwell = draw_body(cell, device, w, l, length)
    windows = draw_strip_contacts(cell, strip_x, w)

    # DUMMIES
    draw_dummy(cell, gate_x[0], strip_x[0], l, w)
    draw_dummy(cell, gate_x[-1], strip_x[-1], l, w)

    # GATE PADS AND RAILS ABOVE
    strap = draw.strap_width()
    size = rule("via.1a_a")
    pads = []
    contacts = []
    for unit, letter in enumerate(order):
        xs = [gate_x[k] for k in range(len(owner)) if owner[k] == unit]
        pad, placed = draw_gate_group(cell, xs, l, w, with_npc=False)
        pads.append((letter, pad))
        contacts += placed
        row.units.append((letter, xs[0], xs[-1] + l))
    draw_npc(cell, contacts)
    near = (pads[0][1].bottom + pads[0][1].top) / 2
    pitch = strap + rule("m2.2")
    rail_vias = {net: [] for net in gate_order}
    for letter, pad in pads:
        net = gate_of[letter]
        level = gate_order.index(net)
        middle = round(near + level * pitch, 4)
        via_low = round(middle - size / 2, 4)
        vx = round(tech.snap_down((pad.left + pad.right) / 2 - size / 2), 4)
        if level:
            box(cell, "met1", vx - rule("via.4a"), pad.bottom,
                vx + size + rule("via.4a"), via_low + size + rule("via.5a"))
        rail_vias[net].append(box(cell, "via", vx, via_low, vx + size, via_low + size))
    for net, vias in rail_vias.items():
        if vias:
            row.gate_rails[net] = draw_via_rail(cell, "met2", vias)

    # SOURCE RAIL BELOW, DRAIN RAILS OVER THE DIFFUSION
    rail_top = source_rail_top(windows)
    row.source_rail = box(cell, "met1", 0, rail_top - strap, length, rail_top)
    if len(drains) == 1:
        levels = {drains[0]: w / 2}
    else:
        offset = (strap + rule("m2.2")) / 2 + 0.005
        levels = {drains[0]: w / 2 - offset, drains[1]: w / 2 + offset}
    drain_vias = {net: [] for net in drains}
    for net, window in zip(nets, windows):
        if net == "S":
            box(cell, "met1", window[0], row.source_rail.bottom, window[2], window[3])
        else:
            via_low = round(tech.snap(levels[net] - size / 2), 4)
            drain_vias[net].append(draw_strip_via(cell, window, via_low))
    for net, vias in drain_vias.items():
        row.drain_rails[net] = draw_via_rail(cell, "met2", vias)
    row.nets = nets
    return row
