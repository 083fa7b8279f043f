import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.primitives.guard_ring import guard_ring, least_margin
from elbin.primitives.mim_array import mim_array
from elbin.primitives.mirror import mirror
from elbin.primitives.nwell_island import nwell_island
from elbin.primitives.pfet import pfet
from elbin.primitives.quad import quad
from elbin.sizing.candidate import BIAS_MIRROR, FOLLOWER_DUMMIES, RESISTOR_DUMMIES
from elbin.sizing.geometry import array_shape
from elbin.sizing.search import read_chosen
from elbin.tech import rule

NAME = "synapse"
TILE_NAME = "synapse_nodiode"   # the tile's cell: M_BR left out, IBIAS is the M_B gate line
PORTS = ("VDD", "VPP", "VSS", "IN", "OUT", "IBIAS")

WELL_MARGIN = 0.4    # um from the devices to a well's tap ring, as in the test cells
ROW_GAP = 0.5        # um between the quad and the mirror above it

METALS = ("met1", "met2", "met3", "met4")
LEAST_AREA = {"met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}


@dataclass
class Synapse:
    cell: object
    width: float
    height: float
    ports: dict = field(default_factory=dict)   # net -> (metal, pin box)

    @property
    def area(self):
        return round(self.width * self.height, 4)


# VIAS AND STRAPS

def cut_rules():
    """Each cut above a metal: layer, size, and the enclosure the metals below and above need."""
    return [
        ("via", rule("via.1a_a"), rule("via.5a"), rule("m2.5")),
        ("via2", rule("via2.1a_a"), rule("via2.4") + rule("via2.4a - via2.4"), rule("via2.5")),
        ("via3", rule("via3.1_a"), rule("via3.5"), rule("m4.3")),
    ]


def pad_sides(low, high):
    """Side in um of the square pad on each metal of a stack from low to high."""
    sides = {}
    for k in range(METALS.index(low), METALS.index(high)):
        _, size, below, above = cut_rules()[k]
        for metal, enclosure in ((METALS[k], below), (METALS[k + 1], above)):
            sides[metal] = max(sides.get(metal, 0.0), size + 2 * enclosure)
    step = 2 * tech.GRID
    return {metal: round(math.ceil(round(max(side, math.sqrt(rule(LEAST_AREA[metal]))) / step, 6))
                         * step, 4)
            for metal, side in sides.items()}


def via_stack(cell, x, y, low, high):
    """Cuts from metal low up to metal high centred on (x, y); returns the pad of each metal."""
    for k in range(METALS.index(low), METALS.index(high)):
        name, size, _, _ = cut_rules()[k]
        box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return {metal: box(cell, metal, x - side / 2, y - side / 2, x + side / 2, y + side / 2)
            for metal, side in pad_sides(low, high).items()}


def strap(cell, metal, x1, y1, x2, y2):
    """Strap of the routing width between two centre points on one horizontal or vertical line."""
    half = draw.strap_width() / 2
    if x1 != x2 and y1 != y2:
        raise LayoutError(f"{metal} strap from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    return box(cell, metal, min(x1, x2) - half, min(y1, y2) - half,
               max(x1, x2) + half, max(y1, y2) + half)


# PLACEMENT

def _place(top, child, trans):
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def _shifted(dx, dy):
    return db.DTrans(db.DVector(dx, dy))


def _instance_trans(parent, child):
    for instance in parent.each_inst():
        if instance.cell_index == child.cell_index():
            return instance.dtrans
    raise LayoutError(f"{child.name} is not placed in {parent.name}")


def _centre_y(shape):
    return round((shape.bottom + shape.top) / 2, 4)


def _centre_x(shape):
    return round((shape.left + shape.right) / 2, 4)


# SYNAPSE

def synapse(layout, candidate=None, bias_diode=True):
    """The synapse drawn with the chosen sizes, its lower left corner at the origin.

    Without bias_diode the bias mirror is M_B alone and IBIAS is its gate line, which a
    diode outside the cell drives, as in the tile (design review S2)."""
    if candidate is None:
        candidate, _ = read_chosen()
    c = candidate
    if c.resistor_well != "vpp":
        raise LayoutError(f"the floorplan holds M_R in the VPP island, the chosen well is "
                          f"{c.resistor_well!r}")
    name = NAME if bias_diode else TILE_NAME
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    top = layout.create_cell(name)
    half = draw.strap_width() / 2
    pins = {}

    # QUAD
    four = quad(layout, c.quad_w, c.quad_l, c.quad_fingers)
    _place(top, four.cell, db.DTrans())
    upper, lower = four.rows
    flip = _instance_trans(four.cell, lower.cell)
    line_x = {net: _centre_x(four.rails[net][1]) for net in ("GA", "DA", "GB", "DB")}
    quad_box = four.cell.dbbox()

    # BIAS MIRROR BELOW THE QUAD
    # Flipped so that its output faces V1 on the left and its diode IBIAS on the right.
    kind, w, l = BIAS_MIRROR
    bias = mirror(layout, w, l, c.k_b, kind, diode=bias_diode)
    extent = bias.cell.dbbox()
    bias_trans = _place(top, bias.cell, db.DTrans(db.DTrans.M90, db.DVector(
        round(extent.right + four.rails["S"][1].left, 4),
        round(quad_box.bottom - ROW_GAP - extent.top, 4))))
    bias_rails = {net: bias_trans * shape for net, (_, shape) in bias.rails.items()}
    bias_box = bias_trans * extent

    # VDD WELL
    inner = (quad_box + bias_box).enlarged(WELL_MARGIN, WELL_MARGIN)
    well = nwell_island(layout, round(inner.width(), 4), round(inner.height(), 4),
                        name=f"{name}_vdd_well")
    move = db.DVector(inner.left, inner.bottom)
    _place(top, well.cell, db.DTrans(move))
    vdd_bottom, _, vdd_left, vdd_right = (side.moved(move) for side in well.ring)
    outer = round(draw.ring_width() + rule("diff/tap.10"), 4)

    # FOLLOWER AND M_R IN THE VPP ISLAND LEFT OF THE VDD WELL
    # M_R stands on the follower. IN joins their gate rails on a met1 line on the left
    # and V1 their source rails on a met1 line on the right.
    follower = pfet(layout, c.follower_w, c.follower_l, c.follower_fingers, c.follower_kind,
                    FOLLOWER_DUMMIES)
    resistor = pfet(layout, c.resistor_w, c.resistor_l, 1, c.resistor_kind, RESISTOR_DUMMIES)
    follower_box = follower.cell.dbbox()
    resistor_box = resistor.cell.dbbox()
    line_gap = round(rule("m1.2") + half, 4)
    devices_left = min(follower_box.left, resistor_box.left)
    devices_right = max(follower_box.right, resistor_box.right)
    island_width = tech.snap(devices_right - devices_left + 2 * (line_gap + half) + 2 * WELL_MARGIN)
    island_height = tech.snap(follower_box.height() + ROW_GAP + resistor_box.height() + 2 * WELL_MARGIN)
    island_right = tech.snap_down(inner.left - 2 * outer - rule("nwell.2a"))
    island_inner = db.DBox(round(island_right - island_width, 4), round(inner.top - island_height, 4),
                           island_right, inner.top)
    device_x = round(island_inner.left + WELL_MARGIN + 2 * half + line_gap - devices_left, 4)
    follower_trans = _place(top, follower.cell, _shifted(
        device_x, round(island_inner.bottom + WELL_MARGIN - follower_box.bottom, 4)))
    resistor_trans = _place(top, resistor.cell, _shifted(
        device_x, round((follower_trans * follower_box).top + ROW_GAP - resistor_box.bottom, 4)))
    follower_rails = {net: follower_trans * shape for net, (_, shape) in follower.rails.items()}
    resistor_rails = {net: resistor_trans * shape for net, (_, shape) in resistor.rails.items()}
    island = nwell_island(layout, round(island_inner.width(), 4), round(island_inner.height(), 4),
                          name=f"{name}_vpp_island")
    move = db.DVector(island_inner.left, island_inner.bottom)
    _place(top, island.cell, db.DTrans(move))
    vpp_left = island.ring[2].moved(move)

    # IN AND V1 LINES IN THE ISLAND
    in_x = round(device_x + devices_left - line_gap, 4)
    v1_x = round(device_x + devices_right + line_gap, 4)
    follower_gate, resistor_gate = follower_rails["G"], resistor_rails["G"]
    strap(top, "met1", in_x, _centre_y(follower_gate), in_x, _centre_y(resistor_gate))
    for gate in (follower_gate, resistor_gate):
        box(top, "met1", in_x - half, gate.bottom, gate.left, gate.top)
    follower_source, resistor_source = follower_rails["S"], resistor_rails["S"]
    strap(top, "met1", v1_x, _centre_y(follower_source), v1_x, _centre_y(resistor_source))
    for source in (follower_source, resistor_source):
        box(top, "met1", source.right, source.bottom, v1_x + half, source.top)

    # V1 TO THE QUAD AND THE MIRROR
    # The link runs under the quad, where no quad rail crosses the GA line, so the
    # line is carried down to it.
    link_y = _centre_y(follower_source)
    if link_y + pad_sides("met1", "met2")["met2"] / 2 + rule("m2.2") > quad_box.bottom:
        raise LayoutError("the follower's source lies beside the quad, the V1 link has no free height")
    via_stack(top, v1_x, link_y, "met1", "met2")
    strap(top, "met2", v1_x, link_y, line_x["GA"], link_y)
    via_stack(top, line_x["GA"], link_y, "met1", "met2")
    ga_line = four.rails["GA"][1]
    box(top, "met1", ga_line.left, link_y - half, ga_line.right, ga_line.bottom)
    output = bias_rails["OUT"]
    strap(top, "met2", line_x["GA"], link_y, line_x["GA"], _centre_y(output))
    strap(top, "met2", line_x["GA"], _centre_y(output), _centre_x(output), _centre_y(output))

    # IN TO THE QUAD
    gate_y = _centre_y(follower_gate)
    via_stack(top, round(follower_gate.right - pad_sides("met1", "met2")["met1"] / 2, 4), gate_y,
              "met1", "met2")
    strap(top, "met2", follower_gate.right - pad_sides("met1", "met2")["met1"] / 2, gate_y,
          line_x["DA"], gate_y)
    via_stack(top, line_x["DA"], gate_y, "met1", "met2")
    da_line = four.rails["DA"][1]
    box(top, "met1", da_line.left, min(da_line.bottom, gate_y - half), da_line.right,
        max(da_line.top, gate_y + half))

    # VSS FROM THE FOLLOWER'S DRAIN
    # Drawn once the guard ring is placed, straight down to its lower side.
    drain = follower_rails["D"]

    # VDD
    source = four.rails["S"][1]
    source_y = _centre_y(source)
    source_x = round(source.right - pad_sides("met1", "met2")["met1"] / 2, 4)
    via_stack(top, source_x, source_y, "met1", "met2")
    via_stack(top, _centre_x(vdd_right), source_y, "met1", "met2")
    bias_source = bias_rails["S"]
    box(top, "met1", bias_source.left, bias_source.bottom, vdd_right.right, bias_source.top)

    # MIM ARRAY
    # The bottom rail lies over the VDD ring's lower side, which carries it to VDD.
    rows, columns = array_shape(c.mim_units)
    array = mim_array(layout, c.mim_unit, c.mim_unit, rows, columns)
    array_box = array.cell.dbbox()
    bottom_rail = array.rails["BOT"][1]
    span = island_inner + inner
    array_trans = _place(top, array.cell, _shifted(
        tech.snap(span.center().x - array_box.center().x),
        round(_centre_y(vdd_bottom) - _centre_y(bottom_rail), 4)))
    array_box = array_trans * array_box
    top_rail = array_trans * array.rails["TOP"][1]
    via_stack(top, _centre_x(vdd_bottom), _centre_y(vdd_bottom), "met1", "met3")

    # V0 ABOVE THE ARRAY
    # M_R's drain and the GB line each rise to met4 clear of the bottom plate and
    # drop onto the top rail, since all met4 over the array is V0. A stack beside the
    # array reaches the rail's end on the same met4 block.
    plate_top = round(top_rail.bottom, 4)
    slots = column_slots(array, array_trans)
    sides = pad_sides("met1", "met4")
    resistor_drain = resistor_rails["D"]
    upper_gb = upper.gate_rails["GB"]
    for low, x, y in (("met2", _centre_x(resistor_drain), _centre_y(resistor_drain)),
                      ("met1", line_x["GB"], _centre_y(upper_gb))):
        if y - sides["met3"] / 2 - max(rule("m3.2"), rule("capm.2b_a")) < plate_top:
            raise LayoutError(f"a V0 stack at {y:g} um would touch the MiM plate below {plate_top:g} um")
        pad = via_stack(top, x, y, low, "met4")["met4"]
        width = round(pad.right - pad.left, 4)
        drop = min(max(pad.left, array_box.left), round(array_box.right - width, 4))
        left, right = clear_of_slots(min(pad.left, drop), max(pad.right, round(drop + width, 4)), slots)
        box(top, "met4", left, top_rail.bottom, right, pad.top)

    # GUARD RING
    inside = top.dbbox()
    margin = least_margin()
    guard_inner = db.DBox(tech.snap_down(inside.left - margin), tech.snap_down(inside.bottom - margin),
                          tech.snap(inside.right + margin), tech.snap(inside.top + margin))
    guard = guard_ring(layout, round(guard_inner.width(), 4), round(guard_inner.height(), 4),
                       name=f"{name}_guard_ring")
    move = db.DVector(guard_inner.left, guard_inner.bottom)
    _place(top, guard.cell, db.DTrans(move))
    guard_bottom = guard.ring[0].moved(move)
    guard_x = _centre_x(drain)
    strap(top, "met2", guard_x, _centre_y(drain), guard_x, _centre_y(guard_bottom))
    via_stack(top, guard_x, _centre_y(guard_bottom), "met1", "met2")
    edge = top.dbbox()

    # PORTS ON THE CELL'S EDGE
    # IN and VPP leave on the left, VDD, OUT and IBIAS on the right, each at a height
    # of its own so that cells abutted side by side join no two nets.
    pins["IN"] = ("met2", box(top, "met2", edge.left, gate_y - half, in_x, gate_y + half))
    via_stack(top, in_x, gate_y, "met1", "met2")
    pins["VDD"] = ("met2", box(top, "met2", source_x, source_y - half, edge.right, source_y + half))
    out_rail = flip * lower.drain_rails["DB"]
    pins["OUT"] = ("met2", box(top, "met2", line_x["DB"], out_rail.bottom, edge.right, out_rail.top))
    bias_rail = bias_rails["IN"]
    bias_y = _centre_y(bias_rail)
    pins["IBIAS"] = ("met2", box(top, "met2", _centre_x(bias_rail), bias_y - half, edge.right,
                                 bias_y + half))
    right_pins = [pins[net][1] for net in ("VDD", "OUT", "IBIAS")]
    vpp_y = vpp_height(vpp_left, [pins["IN"][1], *right_pins])
    via_stack(top, _centre_x(vpp_left), vpp_y, "met1", "met2")
    pins["VPP"] = ("met2", box(top, "met2", edge.left, vpp_y - half, _centre_x(vpp_left),
                               vpp_y + half))
    pins["VSS"] = ("met1", box(top, "met1", guard_bottom.left, edge.bottom, guard_bottom.right,
                               guard_bottom.top))

    # LABELS AND ORIGIN
    for net, (metal, pin) in pins.items():
        centre = pin.center()
        draw.label(top, metal, net, tech.snap(centre.x), tech.snap(centre.y), pin)
    draw.check_tap_reach(top)
    origin = db.DTrans(db.DVector(-edge.left, -edge.bottom))
    top.transform(origin)
    ports = {net: (metal, origin * pin) for net, (metal, pin) in pins.items()}
    outline = top.dbbox()
    return Synapse(top, round(outline.width(), 4), round(outline.height(), 4), ports)


def column_slots(array, trans):
    """(left, right) of each gap between the array's met4 column straps, in the top cell."""
    space = tech.snap(rule("capm.2a"))
    enclosure = rule("capm.3")
    pitch = round(array.unit_width + space, 4)
    shift = trans.disp.x
    return [(round(shift + column * pitch + array.unit_width + enclosure, 4),
             round(shift + (column + 1) * pitch - enclosure, 4)) for column in range(array.columns - 1)]


def clear_of_slots(left, right, slots):
    """The span widened until each end lies m4.5ab or more from every slot between straps.

    A drop onto the top rail whose edge stops near a slot leaves a notch in the one
    piece of met4, which Magic's met4.5a halo check flags."""
    halo = rule("m4.5ab")
    for low, high in sorted(slots, reverse=True):
        if round(low - halo, 4) < left < round(high + halo, 4):
            left = round(low - halo, 4)
    for low, high in sorted(slots):
        if round(low - halo, 4) < right < round(high + halo, 4):
            right = round(high + halo, 4)
    return left, right


def vpp_height(ring_side, others):
    """Height of the VPP pin on the island's left ring, clear of every other side pin."""
    half = draw.strap_width() / 2
    clear = round(half + rule("m2.2") + pad_sides("met1", "met2")["met2"] / 2, 4)
    step = 2 * tech.GRID
    low = round(ring_side.bottom + clear, 4)
    high = round(ring_side.top - clear, 4)
    middle = tech.snap((low + high) / 2)
    for offset in range(0, int((high - low) / step) + 1):
        for y in (round(middle - offset * step, 4), round(middle + offset * step, 4)):
            if low <= y <= high and all(y + clear <= pin.bottom or y - clear >= pin.top
                                        for pin in others):
                return y
    raise LayoutError("the VPP ring has no height clear of the other side pins")


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for name, bias_diode in ((NAME, True), (TILE_NAME, False)):
        layout = draw.new_layout()
        cell = synapse(layout, bias_diode=bias_diode)
        layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {cell.width:g} um x {cell.height:g} um, {cell.area:g} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
