import math

import klayout.db as db
import pytest

from elbin import cells, tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.primitives.guard_ring import guard_ring
from elbin.primitives.mim_array import mim_array
from elbin.primitives.mirror import mirror
from elbin.primitives.nwell_island import nwell_island
from elbin.primitives.pfet import pfet
from elbin.primitives.quad import quad
from elbin.primitives.res_xhigh_po import res_xhigh_po
from elbin.tech import rule

GRID_DBU = round(tech.GRID / tech.DBU)


def off_grid_points(layout):
    """Corners of every drawn shape of the top cell that miss the manufacturing grid."""
    top = layout.top_cell()
    missed = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                for point in shape.polygon.transformed(shapes.trans()).each_point_hull():
                    if point.x % GRID_DBU or point.y % GRID_DBU:
                        missed.append((str(layout.get_info(index)), point.x, point.y))
            shapes.next()
    return missed


# OFF-GRID GATE CONTACTS
# Lengths that are odd multiples of 5 nm put a centred contact on a half-grid point.
ODD_CELLS = [
    ("pfet", ("plain", "pfet_01v8", 3.735, 0.355, 1, False)),
    ("pfet", ("plain", "pfet_01v8_lvt", 7.42, 5.005, 2, False)),
    ("pfet", ("plain", "pfet_01v8", 2.005, 0.465, 3, True)),
    ("pfet", ("island", "pfet_01v8", 0.445, 5.835, 9, True, 0.25)),
    ("pfet", ("guard", "pfet_01v8_lvt", 8.215, 6.945, 1, True, 1.895)),
    ("quad", (19.63, 0.825, 4)),
    ("quad", (3.345, 0.665, 2)),
    ("mirror", (1.0, 0.985, 4)),
    ("mirror", (2.5, 1.155, 2)),
]


@pytest.mark.parametrize("kind, parameters", ODD_CELLS)
def test_odd_lengths_stay_on_grid(kind, parameters):
    layout = draw.new_layout()
    builder = {"pfet": cells.draw_pfet_cell, "quad": cells.draw_quad_cell,
               "mirror": cells.draw_mirror_cell}[kind]
    builder(layout, "odd", *parameters)
    assert off_grid_points(layout) == []


def test_grid_check_sees_a_half_grid_box():
    layout = draw.new_layout()
    cell = layout.create_cell("half")
    box(cell, "li1", 0, 0, 0.1725, 0.17)
    assert sorted(off_grid_points(layout)) == [("67/20", 173, 0), ("67/20", 173, 170)]


def test_snap_down():
    assert tech.snap_down(0.0925) == pytest.approx(0.09)
    assert tech.snap_down(0.09) == pytest.approx(0.09)
    assert tech.snap_down(-0.0025) == pytest.approx(-0.005)


# LATCH-UP REACH
def test_reach_is_read_from_magic():
    assert rule("LU.3") == pytest.approx(14.915)


def reach_cell(gap):
    """p-diffusion 1 um wide whose far edge lies gap um beyond an n-tap contact, in one n-well.

    The layout is returned beside the cell, which does not keep it alive."""
    layout = draw.new_layout()
    cell = layout.create_cell("reach")
    contact = rule("licon.3")
    box(cell, "tap", -0.5, -0.5, contact + 0.5, contact + 0.5)
    box(cell, "nsdm", -0.6, -0.6, contact + 0.6, contact + 0.6)
    box(cell, "licon1", 0, 0, contact, contact)
    right = contact + gap
    box(cell, "diff", right - 1, 0, right, 1)
    box(cell, "psdm", right - 1.1, -0.1, right + 0.1, 1.1)
    box(cell, "nwell", -2, -2, right + 2, 3)
    return layout, cell


def test_diffusion_at_reach_passes():
    layout, cell = reach_cell(rule("LU.3"))
    draw.check_tap_reach(cell)


def test_diffusion_just_past_reach_fails():
    layout, cell = reach_cell(rule("LU.3") + tech.GRID)
    with pytest.raises(LayoutError, match="LU.3"):
        draw.check_tap_reach(cell)


def test_reach_stops_at_the_well_edge():
    layout, cell = reach_cell(5.0)
    cell.shapes(layout.layer(*tech.layer("nwell"))).clear()
    box(cell, "nwell", -2, -2, 2, 3)
    assert not draw.unreached_pdiff(cell).is_empty()


def ntap_count(layout):
    taps = draw._flat(layout.top_cell(), "tap") & draw._flat(layout.top_cell(), "nsdm")
    return taps.merged().count()


@pytest.mark.parametrize("w, taps", [(4.0, 1), (14.5, 2), (20.0, 2)])
def test_plain_pfet_gets_a_second_tap_only_when_needed(w, taps):
    layout = draw.new_layout()
    cells.draw_pfet_cell(layout, "wide", "plain", "pfet_01v8", w, 1.0, 2, True)
    assert ntap_count(layout) == taps
    assert draw.unreached_pdiff(layout.top_cell()).is_empty()


@pytest.mark.parametrize("build", [
    lambda layout: cells.draw_pfet_cell(layout, "x", "plain", "pfet_01v8", 30.0, 1.0, 2, True),
    lambda layout: cells.draw_pfet_cell(layout, "x", "guard", "pfet_01v8", 30.0, 1.0, 1, True),
    lambda layout: cells.draw_quad_cell(layout, "x", 30.0, 1.84, 4),
    lambda layout: cells.draw_mirror_cell(layout, "x", 30.0, 2.0, 8),
])
def test_size_that_cannot_be_tapped_is_refused(build):
    with pytest.raises(LayoutError, match=r"more than LU\.3"):
        build(draw.new_layout())


def test_tall_long_quad_is_tapped_between_rows():
    layout = draw.new_layout()
    cells.draw_quad_cell(layout, "q", 13.83, 1.84, 4)
    assert draw.unreached_pdiff(layout.top_cell()).is_empty()


# GUARD MARGIN
def test_guard_margin_under_least_is_refused():
    least = rule("psdm.1") + rule("psd.5a")
    with pytest.raises(LayoutError, match=r"psdm\.1 \+ psd\.5a"):
        cells.draw_pfet_cell(draw.new_layout(), "g", "guard", "pfet_01v8", 1.0, 1.0, 1, True,
                             round(least - tech.GRID, 4))


def test_guard_margin_at_least_draws():
    least = round(rule("psdm.1") + rule("psd.5a"), 4)
    cells.draw_pfet_cell(draw.new_layout(), "g", "guard", "pfet_01v8", 1.0, 1.0, 1, True, least)


def test_negative_island_margin_is_refused():
    with pytest.raises(LayoutError, match="island margin"):
        cells.draw_pfet_cell(draw.new_layout(), "i", "island", "pfet_01v8", 1.0, 1.0, 1, True,
                             -0.1)


# SIZES THAT ARE NO NUMBER
BAD = [math.nan, math.inf, -math.inf, "1"]
GENERATORS = [
    ("W", lambda v: pfet(draw.new_layout(), v, 1.0)),
    ("L", lambda v: pfet(draw.new_layout(), 1.0, v)),
    ("W", lambda v: quad(draw.new_layout(), v, 1.0)),
    ("L", lambda v: quad(draw.new_layout(), 2.0, v)),
    ("W", lambda v: mirror(draw.new_layout(), v, 1.0, 2)),
    ("L", lambda v: mirror(draw.new_layout(), 2.0, v, 2)),
    ("unit width", lambda v: mim_array(draw.new_layout(), v, 5.0, 1, 1)),
    ("unit length", lambda v: mim_array(draw.new_layout(), 5.0, v, 1, 1)),
    ("W", lambda v: res_xhigh_po(draw.new_layout(), v, 10.0)),
    ("L", lambda v: res_xhigh_po(draw.new_layout(), 0.35, v)),
    ("inner width", lambda v: nwell_island(draw.new_layout(), v, 5.0)),
    ("inner height", lambda v: guard_ring(draw.new_layout(), 5.0, v)),
    ("guard margin", lambda v: cells.draw_pfet_cell(draw.new_layout(), "g", "guard", "pfet_01v8",
                                                   1.0, 1.0, 1, True, v)),
    ("island margin", lambda v: cells.draw_pfet_cell(draw.new_layout(), "i", "island",
                                                     "pfet_01v8", 1.0, 1.0, 1, True, v)),
]


@pytest.mark.parametrize("value", BAD, ids=repr)
@pytest.mark.parametrize("name, build", GENERATORS, ids=[g[0] for g in GENERATORS])
def test_non_finite_size_is_refused_by_name(name, build, value):
    with pytest.raises(LayoutError, match=f"^{name} = "):
        build(value)


def test_db_units_match_the_grid():
    assert db.DBox(0, 0, tech.GRID, tech.GRID).to_itype(tech.DBU).width() == GRID_DBU
