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
from elbin.sizing.candidate import BIAS_MIRROR
from elbin.sizing.geometry import array_shape
from elbin.sizing.search import read_chosen
from elbin.tech import rule

NAME = "synapse"
PORTS = ("VDD", "VPP", "VSS", "IN", "OUT", "IBIAS")

WELL_MARGIN = 0.4    # um from the devices to a well's tap ring, as in the test cells
ROW_GAP = 0.5        # um between the quad and the mirror above it
ROUTE_GAP = 0.5      # um from the V0 stack to the IN line and on to M_R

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

def synapse(layout, candidate=None):
    """The synapse drawn with the chosen sizes, its lower left corner at the origin."""
    if candidate is None:
        candidate, _ = read_chosen()
    c = candidate
    if c.resistor_well != "vpp":
        raise LayoutError(f"the floorplan holds M_R in the VPP island, the chosen well is "
                          f"{c.resistor_well!r}")
    if layout.cell(NAME) is not None:
        raise LayoutError(f"cell {NAME} drawn twice")
    top = layout.create_cell(NAME)
    half = draw.strap_width() / 2
    pins = {}

    # QUAD
    four = quad(layout, c.quad_w, c.quad_l, c.quad_fingers)
    _place(top, four.cell, db.DTrans())
    upper, lower = four.rows
    flip = _instance_trans(four.cell, lower.cell)
    line_x = {net: _centre_x(four.rails[net][1]) for net in ("GA", "DA", "GB", "DB")}
    quad_box = four.cell.dbbox()

    # BIAS MIRROR
    # Flipped so that its output faces V1 on the left and its diode IBIAS on the right.
    kind, w, l = BIAS_MIRROR
    bias = mirror(layout, w, l, c.k_b, kind)
    extent = bias.cell.dbbox()
    bias_trans = _place(top, bias.cell, db.DTrans(db.DTrans.M90, db.DVector(
        round(extent.right + four.rails["S"][1].left, 4),
        round(quad_box.top + ROW_GAP - extent.bottom, 4))))
    bias_rails = {net: bias_trans * shape for net, (_, shape) in bias.rails.items()}
    bias_box = bias_trans * extent

    # VDD WELL
    inner = (quad_box + bias_box).enlarged(WELL_MARGIN, WELL_MARGIN)
    well = nwell_island(layout, round(inner.width(), 4), round(inner.height(), 4),
                        name=f"{NAME}_vdd_well")
    move = db.DVector(inner.left, inner.bottom)
    _place(top, well.cell, db.DTrans(move))
    vdd_bottom, vdd_left = well.ring[0].moved(move), well.ring[2].moved(move)
    outer = round(draw.ring_width() + rule("diff/tap.10"), 4)

    # FOLLOWER AND M_R
    follower = pfet(layout, c.follower_w, c.follower_l, c.follower_fingers, c.follower_kind)
    resistor = pfet(layout, c.resistor_w, c.resistor_l, 1, c.resistor_kind)
    follower_box = follower.cell.dbbox()
    resistor_box = resistor.cell.dbbox()
    island_bottom = tech.snap(inner.top + 2 * outer + rule("nwell.2a"))
    follower_y = round(island_bottom + WELL_MARGIN - follower_box.bottom, 4)
    follower_trans = _place(top, follower.cell, _shifted(four.rails["S"][1].left, follower_y))

    # MIM ARRAY
    # The bottom rail lies over the VDD ring's lower side, so the plate covers both quad rows.
    rows, columns = array_shape(c.mim_units)
    array = mim_array(layout, c.mim_unit, c.mim_unit, rows, columns)
    array_box = array.cell.dbbox()
    bottom_rail, top_rail = array.rails["BOT"][1], array.rails["TOP"][1]
    array_trans = _place(top, array.cell, _shifted(
        round(quad_box.left - array_box.left, 4),
        round(_centre_y(vdd_bottom) - _centre_y(bottom_rail), 4)))
    array_box = array_trans * array_box
    top_rail = array_trans * top_rail
    via_stack(top, tech.snap(array_box.center().x), _centre_y(vdd_bottom), "met1", "met3")
    sides = pad_sides("met2", "met4")
    stack_x = tech.snap(array_box.right + rule("capm.2b_a") + sides["met3"] / 2)
    stack_y = _centre_y(top_rail)
    box(top, "met4", _centre_x(top_rail), top_rail.bottom, stack_x, top_rail.top)
    via_stack(top, stack_x, stack_y, "met2", "met4")

    # M_R BESIDE THE V0 STACK
    # Its source rail lines up with the follower's, so V1 joins them in one straight line.
    in_x = tech.snap(stack_x + sides["met2"] / 2 + ROUTE_GAP)
    resistor_x = tech.snap(in_x + half + ROUTE_GAP - resistor_box.left)
    resistor_trans = _place(top, resistor.cell, _shifted(
        resistor_x, round(follower_y + follower_box.bottom - resistor_box.bottom, 4)))
    follower_rails = {net: follower_trans * shape for net, (_, shape) in follower.rails.items()}
    resistor_rails = {net: resistor_trans * shape for net, (_, shape) in resistor.rails.items()}
    if (resistor_trans * resistor_box).right >= line_x["GB"] - half - rule("m2.2"):
        raise LayoutError("M_R reaches the V0 line on the right")

    # VPP ISLAND
    island_top = max((follower_trans * follower_box).top, (resistor_trans * resistor_box).top)
    island_inner = db.DBox(inner.left, island_bottom, inner.right,
                           tech.snap(island_top + WELL_MARGIN))
    island = nwell_island(layout, round(island_inner.width(), 4), round(island_inner.height(), 4),
                          name=f"{NAME}_vpp_island")
    move = db.DVector(island_inner.left, island_inner.bottom)
    _place(top, island.cell, db.DTrans(move))
    vpp_left = island.ring[2].moved(move)

    # V1
    v1_top = _centre_y(follower_rails["S"])
    strap(top, "met2", line_x["GA"], _centre_y(upper.gate_rails["GA"]), line_x["GA"], v1_top)
    via_stack(top, line_x["GA"], v1_top, "met1", "met2")
    box(top, "met1", line_x["GA"], follower_rails["S"].bottom, follower_rails["S"].left,
        follower_rails["S"].top)
    box(top, "met1", follower_rails["S"].right, follower_rails["S"].bottom,
        resistor_rails["S"].left, follower_rails["S"].top)
    output = bias_rails["OUT"]
    strap(top, "met2", line_x["GA"], _centre_y(output), _centre_x(output), _centre_y(output))

    # IN
    gate_y = _centre_y(follower_rails["G"])
    strap(top, "met2", line_x["DA"], _centre_y(upper.drain_rails["DA"]), line_x["DA"], gate_y)
    via_stack(top, line_x["DA"], gate_y, "met1", "met2")
    box(top, "met1", line_x["DA"], follower_rails["G"].bottom, follower_rails["G"].left,
        follower_rails["G"].top)
    resistor_gate_y = _centre_y(resistor_rails["G"])
    strap(top, "met1", follower_rails["G"].right - half, gate_y, in_x, gate_y)
    strap(top, "met1", in_x, gate_y, in_x, resistor_gate_y)
    strap(top, "met1", in_x, resistor_gate_y, resistor_rails["G"].left + half, resistor_gate_y)

    # V0
    trunk_y = _centre_y(resistor_rails["D"])
    strap(top, "met2", stack_x, stack_y, stack_x, trunk_y)
    strap(top, "met2", stack_x, trunk_y, line_x["GB"], trunk_y)
    strap(top, "met2", line_x["GB"], _centre_y(upper.gate_rails["GB"]), line_x["GB"], trunk_y)

    # VDD
    source = four.rails["S"][1]
    source_y = _centre_y(source)
    source_x = round(source.left + pad_sides("met1", "met2")["met1"] / 2, 4)
    via_stack(top, source_x, source_y, "met1", "met2")
    via_stack(top, _centre_x(vdd_left), source_y, "met1", "met2")
    bias_source = bias_rails["S"]
    box(top, "met1", vdd_left.left, bias_source.bottom, bias_source.right, bias_source.top)

    # GUARD RING
    inside = top.dbbox()
    margin = least_margin()
    guard_inner = db.DBox(tech.snap_down(inside.left - margin), tech.snap_down(inside.bottom - margin),
                          tech.snap(inside.right + margin), tech.snap(inside.top + margin))
    guard = guard_ring(layout, round(guard_inner.width(), 4), round(guard_inner.height(), 4),
                       name=f"{NAME}_guard_ring")
    move = db.DVector(guard_inner.left, guard_inner.bottom)
    _place(top, guard.cell, db.DTrans(move))
    guard_bottom, guard_top = guard.ring[0].moved(move), guard.ring[1].moved(move)

    # VSS FROM THE FOLLOWER'S DRAIN
    drain = follower_rails["D"]
    guard_x = _centre_x(drain)
    strap(top, "met2", guard_x, _centre_y(drain), guard_x, _centre_y(guard_top))
    via_stack(top, guard_x, _centre_y(guard_top), "met1", "met2")
    edge = top.dbbox()

    # PORTS ON THE CELL'S EDGE
    # Supplies and IN leave on the left, OUT and IBIAS on the right, each at a height
    # of its own so that cells abutted side by side join no two nets.
    pins["VDD"] = ("met2", box(top, "met2", edge.left, source_y - half, source_x, source_y + half))
    in_rail = upper.drain_rails["DA"]
    pins["IN"] = ("met2", box(top, "met2", edge.left, in_rail.bottom, line_x["DA"], in_rail.top))
    vpp_y = tech.snap(island_inner.center().y)
    via_stack(top, _centre_x(vpp_left), vpp_y, "met1", "met2")
    pins["VPP"] = ("met2", box(top, "met2", edge.left, vpp_y - half, _centre_x(vpp_left),
                               vpp_y + half))
    out_rail = flip * lower.drain_rails["DB"]
    pins["OUT"] = ("met2", box(top, "met2", line_x["DB"], out_rail.bottom, edge.right,
                               out_rail.top))
    pins["VSS"] = ("met1", box(top, "met1", guard_bottom.left, edge.bottom, guard_bottom.right,
                               guard_bottom.top))

    # IBIAS PASSES UNDER V0 ON MET1
    bias_y = _centre_y(bias_rails["IN"])
    step = round(half + rule("m2.2") + pad_sides("met1", "met2")["met2"] / 2, 4)
    before, after = round(line_x["GB"] - step, 4), round(line_x["GB"] + step, 4)
    strap(top, "met2", _centre_x(bias_rails["IN"]), bias_y, before, bias_y)
    via_stack(top, before, bias_y, "met1", "met2")
    strap(top, "met1", before, bias_y, after, bias_y)
    via_stack(top, after, bias_y, "met1", "met2")
    pins["IBIAS"] = ("met2", box(top, "met2", after, bias_y - half, edge.right, bias_y + half))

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


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    layout = draw.new_layout()
    cell = synapse(layout)
    layout.write(str(out / f"{NAME}.gds"))
    print(f"{NAME}: {cell.width:g} um x {cell.height:g} um, {cell.area:g} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
