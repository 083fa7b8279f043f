import sys
from pathlib import Path

import klayout.db as db

from elbin import sweep, tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.primitives.guard_ring import guard_ring, least_margin
from elbin.primitives.mim_array import mim_array
from elbin.primitives.nwell_island import nwell_island
from elbin.primitives.mirror import mirror
from elbin.primitives.nfet import nfet
from elbin.primitives.pfet import pfet
from elbin.primitives.pnp_05v5 import pnp_05v5
from elbin.primitives.quad import quad
from elbin.primitives.res_xhigh_po import res_xhigh_po
from elbin.tech import rule

# name: (arrangement, device, W, L, fingers, dummies)
PFET_CELLS = {
    "tc_pfet_f1": ("plain", "pfet_01v8", 1.0, 0.5, 1, False),
    "tc_pfet_f4_dummy": ("plain", "pfet_01v8", 2.0, 1.0, 4, True),
    "tc_pfet_lvt_f2_dummy": ("plain", "pfet_01v8_lvt", 2.0, 0.5, 2, True),
    "tc_pfet_island": ("island", "pfet_01v8_lvt", 4.0, 1.0, 1, True),
    "tc_pfet_guard": ("guard", "pfet_01v8", 2.0, 2.0, 2, True),
    "tc_pfet_w0p42_l0p35_f1": ("plain", "pfet_01v8", 0.42, 0.35, 1, True),
    "tc_pfet_w10_l4_f8": ("plain", "pfet_01v8", 10.0, 4.0, 8, True),
    "tc_pfet_w5_l1_f3": ("plain", "pfet_01v8", 5.0, 1.0, 3, True),
    "tc_pfet_lvt_w0p42_l0p35_f8": ("plain", "pfet_01v8_lvt", 0.42, 0.35, 8, True),
    "tc_pfet_lvt_w10_l4_f1": ("plain", "pfet_01v8_lvt", 10.0, 4.0, 1, False),
    "tc_pfet_lvt_w1_l1_f5": ("plain", "pfet_01v8_lvt", 1.0, 1.0, 5, False),
}

# name: (W, L, fingers, dummies), each inside a p-tap guard ring on VSS, its body
NFET_CELLS = {
    "tc_nfet_f1": (1.0, 0.5, 1, False),
    "tc_nfet_f4_dummy": (2.0, 1.0, 4, True),
    "tc_nfet_w0p42_l0p15_f1": (0.42, 0.15, 1, True),
    "tc_nfet_w5_l0p5_f3": (5.0, 0.5, 3, True),
    "tc_nfet_w10_l4_f8": (10.0, 4.0, 8, True),
    "tc_nfet_w2_l0p155_f2": (2.0, 0.155, 2, False),
}

# name: (unit W, unit L, rows, columns, pfet test cell drawn under the array)
MIM_CELLS = {
    "tc_mim_1x1": (5.0, 5.0, 1, 1, None),
    "tc_mim_2x2": (5.0, 5.0, 2, 2, None),
    "tc_mim_4x4": (5.0, 5.0, 4, 4, None),
    "tc_mim_w1_l1_2x3": (1.0, 1.0, 2, 3, None),
    "tc_mim_w6_l4_3x2": (6.0, 4.0, 3, 2, None),
    "tc_mim_over_pfet": (5.0, 5.0, 2, 2, "tc_pfet_w5_l1_f3"),
}


TAP_GAP = 0.2          # met1 space added between a rail and a tap strip
ISLAND_MARGIN = 0.4    # um from the device to the island's tap ring

PORTS = {"plain": "D G S B VSS", "island": "D G S VPP VSS", "guard": "D G S B VSS"}


def _label_rail(cell, net, rail):
    metal, shape = rail
    centre = shape.center()
    draw.label(cell, metal, net, centre.x, centre.y, shape)


def _extent(cell):
    return cell.dbbox()


def _place(top, child, dx=0.0, dy=0.0):
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))


def _ptap_below(top, bottom_of_layout, left, right):
    """Substrate tap under everything drawn so far, labelled VSS."""
    width = draw.tap_width()
    y2 = round(tech.snap(bottom_of_layout) - 0.4, 4)
    m1 = draw.tap_strip(top, "p", left, y2 - width, right, y2)
    _label_rail(top, "VSS", ("met1", m1))


def _body_taps(top, device):
    """n-tap above the gate rail, and one below the source rail where LU.3 needs it.

    Both sit in one n-well with the device, which is returned."""
    width = draw.tap_width()
    tap_right = max(device.diff.right, 1.0)
    well = rule("diff/tap.10")
    tap_low = round(device.rails["G"][1].top + rule("m1.2") + TAP_GAP, 4)
    m1 = draw.tap_strip(top, "n", 0, tap_low, tap_right, tap_low + width)
    _label_rail(top, "B", ("met1", m1))
    right = max(device.nwell.right, tap_right + well)
    top_edge = tap_low + width + well
    nwell = box(top, "nwell", -well, device.nwell.bottom, right, top_edge)
    if draw.unreached_pdiff(top).is_empty():
        return nwell

    # SECOND TAP BELOW
    tap_high = round(tech.snap_down(_extent(device.cell).bottom - rule("m1.2") - TAP_GAP), 4)
    draw.tap_strip(top, "n", 0, tap_high - width, tap_right, tap_high)
    nwell = box(top, "nwell", -well, tap_high - width - well, right, top_edge)
    draw.check_tap_reach(top)
    return nwell


def _plain(top, device):
    """pfet with its n-taps in the same well, a p-tap below."""
    nwell = _body_taps(top, device)
    bottom = min(_extent(top).bottom, nwell.bottom - rule("diff/tap.11"))
    _ptap_below(top, bottom, 0, nwell.right - rule("diff/tap.10"))


def _island(top, device, layout, port="VPP", margin=None):
    """The device inside an n-well with its own tap ring, a p-tap below."""
    margin = ISLAND_MARGIN if margin is None else margin
    draw.check_finite(("island margin", margin))
    if margin < 0:
        raise LayoutError(f"island margin {margin} um is negative")
    extent = _extent(device.cell)
    inner_w = tech.snap(extent.width() + 2 * margin)
    inner_h = tech.snap(extent.height() + 2 * margin)
    island = nwell_island(layout, inner_w, inner_h)
    dx = round(tech.snap(extent.left - margin), 4)
    dy = round(tech.snap(extent.bottom - margin), 4)
    _place(top, island.cell, dx, dy)
    bottom = island.ring[0]
    _label_rail(top, port, ("met1", db.DBox(bottom.left + dx, bottom.bottom + dy,
                                               bottom.right + dx, bottom.top + dy)))
    _ptap_below(top, island.nwell.bottom + dy - rule("diff/tap.11"),
                island.nwell.left + dx, island.nwell.right + dx)
    draw.check_tap_reach(top)


def _guard(top, device, layout, margin=None):
    """pfet with its n-taps in one well, inside a p-tap guard ring on VSS."""
    _body_taps(top, device)
    _substrate_ring(top, layout, margin)


def build_pfet_cell(layout, name):
    return draw_pfet_cell(layout, name, *PFET_CELLS[name])


def draw_pfet_cell(layout, name, *parameters):
    top = layout.create_cell(name)
    _draw_pfet(layout, top, *parameters)
    return top


def _draw_pfet(layout, top, arrangement, device_name, w, l, fingers, dummies, margin=None):
    device = pfet(layout, w, l, fingers, device_name, dummies)
    _place(top, device.cell)
    for net in ("D", "G", "S"):
        _label_rail(top, net, device.rails[net])
    if arrangement == "plain":
        _plain(top, device)
    elif arrangement == "island":
        _island(top, device, layout, margin=margin)
    else:
        _guard(top, device, layout, margin)
    return device


def build_nfet_cell(layout, name):
    return draw_nfet_cell(layout, name, *NFET_CELLS[name])


def draw_nfet_cell(layout, name, w, l, fingers, dummies, margin=None):
    top = layout.create_cell(name)
    device = nfet(layout, w, l, fingers, dummies=dummies)
    _place(top, device.cell)
    for net in ("D", "G", "S"):
        _label_rail(top, net, device.rails[net])
    _substrate_ring(top, layout, margin)
    return top


def _substrate_ring(top, layout, margin=None):
    """p-tap guard ring round everything drawn so far, labelled VSS, which is an nfet's body."""
    least = least_margin()
    if margin is None:
        margin = least
    draw.check_finite(("guard margin", margin))
    if margin < least - 1e-9:
        raise LayoutError(f"guard margin {margin} um is under psdm.1 + psd.5a ({least} um)")
    inside = top.dbbox()
    x1, y1 = tech.snap(inside.left - margin), tech.snap(inside.bottom - margin)
    x2, y2 = tech.snap(inside.right + margin), tech.snap(inside.top + margin)
    ring = guard_ring(layout, round(x2 - x1, 4), round(y2 - y1, 4))
    _place(top, ring.cell, x1, y1)
    bottom = ring.ring[0]
    _label_rail(top, "VSS", ("met1", db.DBox(bottom.left + x1, bottom.bottom + y1,
                                               bottom.right + x1, bottom.top + y1)))


# name: (unit W, L, fingers per unit)
QUAD_CELLS = {
    "tc_quad_w2_l2": (2.0, 2.0, 2),
    "tc_quad_w20_l1": (20.0, 1.0, 2),
}

# name: (unit W, L, ratio)
MIRROR_CELLS = {
    "tc_mirror_1to1": (2.0, 1.0, 1),
    "tc_mirror_1to4": (2.0, 1.0, 4),
}


def build_quad_cell(layout, name):
    return draw_quad_cell(layout, name, *QUAD_CELLS[name])


def draw_quad_cell(layout, name, w, l, fingers):
    return _ringed(layout, name, quad(layout, w, l, fingers))


def _ringed(layout, name, device):
    """Labelled device in its ring, a pfet's in an n-well whose tap ring is the body B,
    an nfet's in a p-tap guard ring on VSS."""
    top = layout.create_cell(name)
    _place(top, device.cell)
    for net, rail in device.rails.items():
        _label_rail(top, net, rail)
    if device.nwell is None:
        _substrate_ring(top, layout)
    else:
        _island(top, device, layout, port="B")
    return top


def build_mirror_cell(layout, name):
    return draw_mirror_cell(layout, name, *MIRROR_CELLS[name])


def draw_mirror_cell(layout, name, w, l, ratio, device="pfet_01v8"):
    return _ringed(layout, name, mirror(layout, w, l, ratio, device))


# name: (unit W, L, ratio), inside a p-tap guard ring on VSS, the body
NMIRROR_CELLS = {
    "tc_nmirror_1to1": (2.0, 1.0, 1),
    "tc_nmirror_1to4": (2.0, 1.0, 4),
}


def build_nmirror_cell(layout, name):
    return draw_nmirror_cell(layout, name, *NMIRROR_CELLS[name])


def draw_nmirror_cell(layout, name, w, l, ratio):
    return _ringed(layout, name, mirror(layout, w, l, ratio, "nfet_01v8"))


def build_mim_cell(layout, name):
    return draw_mim_cell(layout, name, *MIM_CELLS[name])


def draw_mim_cell(layout, name, unit_width, unit_length, rows, columns, under=None):
    """MiM array with a p-tap below, or centred over a pfet test cell's device."""
    top = layout.create_cell(name)
    array = mim_array(layout, unit_width, unit_length, rows, columns)
    extent = _extent(array.cell)
    if under is None:
        dx = dy = 0.0
    else:
        device_box = _draw_pfet(layout, top, *PFET_CELLS[under]).cell.dbbox()
        dx = tech.snap(device_box.center().x - extent.center().x)
        dy = tech.snap(device_box.center().y - extent.center().y)
    _place(top, array.cell, dx, dy)
    for net in ("TOP", "BOT"):
        metal, shape = array.rails[net]
        _label_rail(top, net, (metal, shape.moved(db.DVector(dx, dy))))
    if under is None:
        _ptap_below(top, extent.bottom, extent.left, extent.right)
    return top


# name: (W, L)
RESISTOR_CELLS = {
    "tc_res_xhigh_w0p35_l10": (0.35, 10.0),
    "tc_res_xhigh_w0p69_l20": (0.69, 20.0),
    "tc_res_xhigh_w1p41_l5": (1.41, 5.0),
}

# name: kit device
PNP_CELLS = {
    "tc_pnp_w3p4": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}


def build_resistor_cell(layout, name):
    return draw_resistor_cell(layout, name, *RESISTOR_CELLS[name])


def draw_resistor_cell(layout, name, w, l):
    """The segment with a p-tap for its substrate terminal below it."""
    top = layout.create_cell(name)
    device = res_xhigh_po(layout, w, l)
    _place(top, device.cell)
    for net, terminal in (("R0", "r0"), ("R1", "r1")):
        _label_rail(top, net, ("met1", device.heads[terminal]))

    # SUBSTRATE TAP
    # The tap keeps poly.9 from the resistor, and its psdm keeps psdm.1 from
    # the resistor's own psdm so the two need not be merged.
    gap = tech.snap(max(rule("poly.9"), rule("PSDM on xpc") + rule("psdm.1") + rule("psd.5a")))
    y2 = round(device.poly.bottom - gap, 4)
    m1 = draw.tap_strip(top, "p", device.poly.left, y2 - draw.tap_width(), device.poly.right, y2)
    _label_rail(top, "VSS", ("met1", m1))
    return top


def build_pnp_cell(layout, name):
    top = layout.create_cell(name)
    device = pnp_05v5(layout, PNP_CELLS[name])
    _place(top, device.cell)
    for net, rail in device.rails.items():
        _label_rail(top, net, rail)
    return top


# TABLE OF TEST CELLS
# Each builder draws the named top cell into the layout it is given.
TEST_CELLS = {name: build_pfet_cell for name in PFET_CELLS}
TEST_CELLS.update({name: build_nfet_cell for name in NFET_CELLS})
TEST_CELLS.update({name: build_quad_cell for name in QUAD_CELLS})
TEST_CELLS.update({name: build_nmirror_cell for name in NMIRROR_CELLS})
TEST_CELLS.update({name: build_mirror_cell for name in MIRROR_CELLS})
TEST_CELLS.update({name: build_mim_cell for name in MIM_CELLS})
TEST_CELLS.update({name: build_resistor_cell for name in RESISTOR_CELLS})
TEST_CELLS.update({name: build_pnp_cell for name in PNP_CELLS})


def build_swept_cell(layout, name):
    kind, p = sweep.read_table()[name]
    if kind in ("pfet", "island", "guard"):
        arrangement = "plain" if kind == "pfet" else kind
        return draw_pfet_cell(layout, name, arrangement, p["device"], p["w"], p["l"],
                              p["fingers"], bool(p["dummies"]), p.get("margin"))
    if kind == "nfet":
        return draw_nfet_cell(layout, name, p["w"], p["l"], p["fingers"], bool(p["dummies"]),
                              p["margin"])
    if kind == "nmirror":
        return draw_nmirror_cell(layout, name, p["w"], p["l"], p["ratio"])
    if kind == "quad":
        return draw_quad_cell(layout, name, p["w"], p["l"], p["fingers"])
    if kind == "mim":
        return draw_mim_cell(layout, name, p["w"], p["l"], p["rows"], p["columns"])
    if kind == "res":
        return draw_resistor_cell(layout, name, p["w"], p["l"])
    return draw_mirror_cell(layout, name, p["w"], p["l"], p["ratio"])


TEST_CELLS.update({name: build_swept_cell for name in sweep.read_table()})

# every resistor test cell, hand-written and swept: (W, L)
RESISTOR_SIZES = dict(RESISTOR_CELLS)
RESISTOR_SIZES.update({name: (p["w"], p["l"]) for name, (kind, p) in sweep.read_table().items()
                       if kind == "res"})


def build(name):
    if name not in TEST_CELLS:
        raise KeyError(f"no test cell named {name}")
    layout = draw.new_layout()
    TEST_CELLS[name](layout, name)
    return layout


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    names = argv[2:] or list(TEST_CELLS)
    for name in names:
        build(name).write(str(out / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
