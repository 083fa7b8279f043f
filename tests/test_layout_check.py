from pathlib import Path

import klayout.db as db
import pytest

from elbin import cells, tech
from elbin.check import layout as check
from elbin.check.layout import CELLS, LayoutCheckError, check_layout
from elbin.primitives import draw
from elbin.primitives.guard_ring import guard_ring

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
GRID = round(tech.GRID / tech.DBU)
SYNAPSE_CHECKS = ("guard_ring", "vpp_tap", "quad_dummies")


def load(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, run make gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().flatten(True)
    return layout


def shapes(layout, name):
    index = layout.find_layer(*tech.layer(name))
    return db.Region() if index is None else db.Region(layout.top_cell().shapes(index))


def replace(layout, name, region):
    shapes_of_layer = layout.top_cell().shapes(layout.layer(*tech.layer(name)))
    shapes_of_layer.clear()
    shapes_of_layer.insert(region)


def erase(layout, name, box):
    replace(layout, name, shapes(layout, name) - db.Region(box))


def add(layout, name, box):
    replace(layout, name, shapes(layout, name) + db.Region(box))


def texts(layout, metal):
    return layout.top_cell().shapes(layout.layer(*tech.layer(f"{metal}.label")))


def rename_label(layout, old, new):
    for metal in ("li1", "met1", "met2"):
        for shape in texts(layout, metal).each():
            if shape.is_text() and shape.text_string == old:
                shape.text_string = new


def problems(layout, name):
    return check_layout(layout, name, CELLS[name])


def at(box):
    return f"({box.left * tech.DBU:.3f}, {box.bottom * tech.DBU:.3f}) um"


def um(value):
    return f"{value * tech.DBU:.3f} um"


def frame(outer, width):
    return db.Region(outer) - db.Region(outer.enlarged(-width, -width))


def add_tap(layout, implant, region):
    replace(layout, "tap", shapes(layout, "tap") + region)
    replace(layout, implant, shapes(layout, implant) + region.sized(125))


def remove_labels(layout, keep=()):
    for metal in ("li1", "met1", "met2", "met3"):
        for shape in list(texts(layout, metal).each()):
            if shape.is_text() and shape.text_string not in keep:
                shape.delete()


def ring_of(layout, implant):
    """The tap polygon of the given implant that has a hole, and the box of that hole."""
    taps = (shapes(layout, "tap") & shapes(layout, implant)).merged()
    rings = [ring for ring in taps.each() if ring.holes()]
    assert len(rings) == 1
    return rings[0].bbox(), db.Region(rings[0]).holes().bbox()


def top_side(ring, hole):
    middle = ring.center().x
    return db.Box(middle - 100, hole.top, middle + 100, ring.top)


def left_side(ring, hole):
    middle = ring.center().y
    return db.Box(ring.left, middle - 100, hole.left, middle + 100)


# BUILT CELLS
def test_built_cells_pass():
    assert check.run(GDS) == []


def test_main_passes_on_built_cells(capsys):
    assert check.main(["layout", str(GDS)]) == 0
    assert f"layout-check: PASS, {len(check.CELLS)} cells" in capsys.readouterr().out


@pytest.mark.parametrize("name", sorted(CELLS))
def test_listed_cell_is_built(name):
    assert (GDS / f"{name}.gds").is_file()


# GUARD RING
@pytest.mark.parametrize("side", [top_side, left_side])
def test_guard_ring_cut_fails(side):
    layout = load("tc_pfet_guard")
    erase(layout, "tap", side(*ring_of(layout, "psdm")))
    found = problems(layout, "tc_pfet_guard")
    assert len(found) == 1 and found[0].startswith("guard ring not closed")


def test_guard_ring_without_implant_on_a_side_fails():
    layout = load("tc_pfet_guard")
    erase(layout, "psdm", top_side(*ring_of(layout, "psdm")))
    assert problems(layout, "tc_pfet_guard")[0].startswith("guard ring not closed")


def test_nwell_reaching_the_ring_passes():
    layout = load("tc_pfet_guard")
    _, hole = ring_of(layout, "psdm")
    well = shapes(layout, "nwell").bbox()
    add(layout, "nwell", db.Box(well.left, well.bottom, well.right, hole.top))
    assert problems(layout, "tc_pfet_guard") == []


def test_nwell_one_grid_past_the_ring_fails():
    layout = load("tc_pfet_guard")
    _, hole = ring_of(layout, "psdm")
    well = shapes(layout, "nwell").bbox()
    add(layout, "nwell", db.Box(well.left, well.bottom, well.right, hole.top + GRID))
    assert problems(layout, "tc_pfet_guard")[0].startswith("guard ring not closed")


def test_second_nwell_outside_the_ring_fails():
    layout = load("tc_pfet_guard")
    ring, _ = ring_of(layout, "psdm")
    add(layout, "nwell", db.Box(ring.right + 2000, 0, ring.right + 4000, 2000))
    found = problems(layout, "tc_pfet_guard")
    assert len(found) == 1 and found[0].startswith("guard ring not closed")


@pytest.mark.parametrize("layer, kind", [("diff", "diffusion"), ("tap", "tap")])
def test_shape_outside_the_guard_ring_fails(layer, kind):
    layout = load("tc_pfet_guard")
    ring, _ = ring_of(layout, "psdm")
    stray = db.Box(ring.right + 2000, ring.bottom, ring.right + 3000, ring.bottom + 1000)
    add(layout, layer, stray)
    assert problems(layout, "tc_pfet_guard") == [
        f"guard ring at {at(ring)} does not enclose the {kind} at {at(stray)}"]


@pytest.mark.parametrize("past, failing", [(0, False), (GRID, True)])
def test_diffusion_at_the_guard_ring_inner_edge(past, failing):
    layout = load("tc_pfet_guard")
    ring, hole = ring_of(layout, "psdm")
    stray = db.Box(hole.right - 400, hole.bottom + 100, hole.right + past, hole.bottom + 300)
    add(layout, "diff", stray)
    expected = [f"guard ring at {at(ring)} does not enclose the diffusion at {at(stray)}"]
    assert problems(layout, "tc_pfet_guard") == (expected if failing else [])


def test_diffusion_across_the_guard_ring_fails():
    layout = load("tc_pfet_guard")
    ring, hole = ring_of(layout, "psdm")
    stray = db.Box(hole.right - 400, hole.bottom + 100, ring.right + 400, hole.bottom + 300)
    add(layout, "diff", stray)
    assert problems(layout, "tc_pfet_guard") == [
        f"guard ring at {at(ring)} does not enclose the diffusion at {at(stray)}"]


@pytest.mark.parametrize("side", ["left", "right"])
def test_smaller_ptap_ring_beside_the_guard_ring_fails(side):
    layout = load("tc_pfet_guard")
    ring, _ = ring_of(layout, "psdm")
    x = ring.right + 2000 if side == "right" else ring.left - 5000
    small = db.Box(x, ring.bottom, x + 3000, ring.bottom + 3000)
    add_tap(layout, "psdm", frame(small, 300))
    assert problems(layout, "tc_pfet_guard") == [
        f"guard ring at {at(ring)} does not enclose the tap at {at(small)}"]


def test_larger_ptap_ring_around_the_guard_ring_is_taken_for_it():
    layout = load("tc_pfet_guard")
    ring, _ = ring_of(layout, "psdm")
    large = ring.enlarged(2000, 2000)
    add_tap(layout, "psdm", frame(large, 300))
    assert problems(layout, "tc_pfet_guard") == [f"guard ring at {at(large)} is not joined to VSS"]


@pytest.mark.parametrize("sizes", [(5000, 3000), (3000, 5000)])
def test_outermost_ring_is_the_larger_in_either_place(sizes):
    boxes = [db.Box(x, 0, x + size, size) for x, size in zip((0, 8000), sizes)]
    taps = frame(boxes[0], 300) + frame(boxes[1], 300)
    assert check.outermost_ring(taps).bbox() == boxes[sizes.index(5000)]


def test_outermost_ring_of_equal_rings_is_the_leftmost():
    ring = db.Box(0, 0, 3000, 3000)
    taps = frame(ring.moved(8000, 0), 300) + frame(ring, 300)
    assert check.outermost_ring(taps).bbox() == ring


def test_outermost_ring_of_strips_is_none():
    assert check.outermost_ring(db.Region(db.Box(0, 0, 3000, 300))) is None


def test_cell_without_ptap_fails():
    layout = load("tc_pfet_guard")
    replace(layout, "psdm", db.Region())
    assert problems(layout, "tc_pfet_guard")[0].startswith("guard ring not closed")


def test_guard_ring_without_ground_label_fails():
    layout = load("tc_pfet_guard")
    rename_label(layout, "VSS", "GND")
    found = problems(layout, "tc_pfet_guard")
    assert len(found) == 1 and found[0].endswith("is not joined to VSS")


def test_guard_ring_without_mcons_fails():
    layout = load("tc_pfet_guard")
    ptap = shapes(layout, "tap") & shapes(layout, "psdm")
    replace(layout, "mcon", shapes(layout, "mcon").not_interacting(ptap))
    found = problems(layout, "tc_pfet_guard")
    assert len(found) == 1 and found[0].endswith("is not joined to VSS")


def test_guard_cell_without_nwell_cannot_be_checked():
    layout = load("tc_pfet_guard")
    layout.delete_layer(layout.find_layer(*tech.layer("nwell")))
    with pytest.raises(LayoutCheckError, match="layer nwell"):
        problems(layout, "tc_pfet_guard")


# QUAD DUMMIES
def quad_rows(layout):
    """Gate boxes of each diffusion row, upper row first, left to right."""
    diff = shapes(layout, "diff").merged()
    gates = shapes(layout, "poly") & diff
    rows = []
    for strip in sorted(diff.each(), key=lambda strip: -strip.bbox().top):
        row = gates.interacting(db.Region(strip))
        rows.append(sorted((gate.bbox() for gate in row.each()), key=lambda box: box.left))
    return rows


def quad_strips(layout):
    """Diffusion box of each row, upper row first."""
    diff = shapes(layout, "diff").merged()
    return sorted((strip.bbox() for strip in diff.each()), key=lambda box: -box.top)


def poly_of(layout, gate):
    return shapes(layout, "poly").merged().interacting(db.Region(gate))


def move_dummy(layout, gate, dx):
    """Shift a dummy's poly and its gate contact along the row."""
    poly = poly_of(layout, gate)
    contacts = shapes(layout, "licon1").inside(poly)
    replace(layout, "poly", shapes(layout, "poly").merged() - poly + poly.moved(dx, 0))
    replace(layout, "licon1", shapes(layout, "licon1") - contacts + contacts.moved(dx, 0))


def outer_strip(strip, gate, end):
    if end == 0:
        return db.Box(strip.left, strip.bottom, gate.left, strip.top)
    return db.Box(gate.right, strip.bottom, strip.right, strip.top)


@pytest.mark.parametrize("row", [0, 1])
@pytest.mark.parametrize("side, end", [("left", 0), ("right", -1)])
def test_quad_row_without_one_dummy_fails(row, side, end):
    layout = load("tc_quad_w2_l2")
    dummy = quad_rows(layout)[row][end]
    replace(layout, "poly", shapes(layout, "poly").merged() - poly_of(layout, dummy))
    found = problems(layout, "tc_quad_w2_l2")
    assert len(found) == 1 and found[0].startswith(f"no dummy at the {side} end")


def test_quad_dummy_left_floating_fails():
    layout = load("tc_quad_w2_l2")
    dummy = quad_rows(layout)[0][0]
    contacts = shapes(layout, "licon1")
    replace(layout, "licon1", contacts.not_inside(poly_of(layout, dummy)))
    found = problems(layout, "tc_quad_w2_l2")
    assert len(found) == 1 and found[0].endswith("is not tied to the strips on both sides of it")


@pytest.mark.parametrize("row", [0, 1])
@pytest.mark.parametrize("side, end, inward", [("left", 0, 1), ("right", -1, -1)])
@pytest.mark.parametrize("step", [1, -1])
def test_quad_dummy_off_the_row_pitch_fails(row, side, end, inward, step):
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[row], quad_strips(layout)[row]
    gap = gates[2].left - gates[1].right
    move_dummy(layout, gates[end], inward * step * GRID)
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the {side} end of the row at {at(strip)}, its outermost gate is "
        f"{um(gap - step * GRID)} from the next gate, the row's gates {um(gap)} apart"]


@pytest.mark.parametrize("side, end", [("left", 0), ("right", -1)])
@pytest.mark.parametrize("change", [GRID, -GRID])
def test_quad_dummy_of_other_length_fails(side, end, change):
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[0], quad_strips(layout)[0]
    dummy, length = gates[end], gates[1].width()
    outer = dummy.left if end == 0 else dummy.right
    edge = outer - change if end == 0 else outer + change
    piece = db.Box(min(outer, edge), strip.bottom, max(outer, edge), strip.top)
    (add if change > 0 else erase)(layout, "poly", piece)
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the {side} end of the row at {at(strip)}, its outermost gate is "
        f"{um(length + change)} long, the row's gates {um(length)}"]


@pytest.mark.parametrize("side, end", [("left", 0), ("right", -1)])
def test_quad_dummy_grown_inward_is_reported_by_its_length(side, end):
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[0], quad_strips(layout)[0]
    dummy, length = gates[end], gates[1].width()
    inner = dummy.right if end == 0 else dummy.left - GRID
    add(layout, "poly", db.Box(inner, strip.bottom, inner + GRID, strip.top))
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the {side} end of the row at {at(strip)}, its outermost gate is "
        f"{um(length + GRID)} long, the row's gates {um(length)}"]


@pytest.mark.parametrize("change", [GRID, -GRID])
def test_quad_unit_gate_of_other_length_fails_at_both_dummies(change):
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[0], quad_strips(layout)[0]
    unit, length = gates[3], gates[3].width()
    piece = db.Box(unit.right, strip.bottom, unit.right + abs(change), strip.top)
    (add if change > 0 else erase)(layout, "poly", piece.moved(min(change, 0), 0))
    both = " and ".join(um(value) for value in sorted({length, length + change}))
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the {side} end of the row at {at(strip)}, its outermost gate is "
        f"{um(length)} long, the row's gates {both}" for side in ("left", "right")]


@pytest.mark.parametrize("side, end", [("left", 0), ("right", -1)])
def test_quad_dummy_over_the_end_of_the_diffusion_fails(side, end):
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[0], quad_strips(layout)[0]
    add(layout, "poly", outer_strip(strip, gates[end], end))
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the {side} end of the row at {at(strip)}, its outermost gate has no "
        "diffusion outside it"]


@pytest.mark.parametrize("row", [0, 1])
@pytest.mark.parametrize("side, end", [("left", 0), ("right", -1)])
def test_quad_dummy_beside_a_floating_strip_fails(row, side, end):
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[row], quad_strips(layout)[row]
    outer = db.Region(outer_strip(strip, gates[end], end))
    replace(layout, "licon1", shapes(layout, "licon1").not_inside(outer))
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the {side} end of the row at {at(strip)}, its outermost gate is "
        "not tied to the strips on both sides of it"]


def test_quad_dummy_across_part_of_the_diffusion_fails():
    layout = load("tc_quad_w2_l2")
    gates, strip = quad_rows(layout)[0], quad_strips(layout)[0]
    dummy = gates[-1]
    erase(layout, "poly", db.Box(dummy.left, strip.top - 500, dummy.right, strip.top + 1000))
    assert problems(layout, "tc_quad_w2_l2") == [
        f"no dummy at the right end of the row at {at(strip)}, its outermost gate does not "
        "cross the diffusion"]


def test_quad_turned_a_quarter_passes():
    layout = load("tc_quad_w2_l2")
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    assert problems(layout, "tc_quad_w2_l2") == []


def test_quad_turned_a_quarter_with_a_dummy_moved_inward_fails():
    layout = load("tc_quad_w2_l2")
    gates = quad_rows(layout)[0]
    move_dummy(layout, gates[0], GRID)
    layout.top_cell().transform(db.Trans(db.Trans.R90))
    found = problems(layout, "tc_quad_w2_l2")
    assert len(found) == 1 and found[0].startswith("no dummy at the bottom end")
    assert found[0].endswith("from the next gate, the row's gates 0.280 um apart")


@pytest.mark.parametrize("row, other", [(0, 1), (1, 0)])
def test_quad_row_with_a_floating_unit_gate_fails(row, other):
    layout = load("tc_quad_w2_l2")
    unit, strip = quad_rows(layout)[row][1], quad_strips(layout)
    edge = strip[row].top if row == 0 else strip[row].bottom - 100
    erase(layout, "poly", db.Box(unit.left, edge, unit.right, edge + 100))
    found = {row: f"the quad row at {at(strip[row])} has its unit gates on 3 nets, "
                  "a quad row has two",
             other: f"the quad row at {at(strip[other])} has no second row on its two gate nets"}
    lower_first = [found[1], found[0]]
    assert problems(layout, "tc_quad_w2_l2") == lower_first


def test_quad_dummy_joined_to_unit_gate_fails():
    # The bridge shorts S to GA, so every dummy of the cell is reported.
    layout = load("tc_quad_w2_l2")
    dummy, unit = quad_rows(layout)[0][-1], quad_rows(layout)[0][-2]
    add(layout, "poly", db.Box(unit.left, dummy.top + 20, dummy.right, dummy.top + 80))
    found = problems(layout, "tc_quad_w2_l2")
    assert len(found) == 4
    assert all(problem.endswith("is joined to the unit gates, on GA,S") for problem in found)


def test_quad_dummy_joined_to_floating_unit_gate_fails():
    layout = load("tc_quad_w2_l2")
    dummy, unit = quad_rows(layout)[0][-1], quad_rows(layout)[0][-2]
    unit_contacts = shapes(layout, "licon1").inside(poly_of(layout, unit))
    replace(layout, "li1", shapes(layout, "li1").merged().not_interacting(unit_contacts))
    add(layout, "poly", db.Box(unit.left, dummy.top + 20, dummy.right, dummy.top + 80))
    upper, lower = (at(strip) for strip in quad_strips(layout))
    assert problems(layout, "tc_quad_w2_l2") == [
        f"the quad row at {lower} has no second row on its two gate nets",
        f"the quad row at {upper} has its unit gates on 3 nets, a quad row has two"] + [
        f"no dummy at the {side} end of the row at {row}, its outermost gate is joined to the "
        "unit gates, on S" for row in (lower, upper) for side in ("left", "right")]


def test_quad_without_labels_passes():
    layout = load("tc_quad_w2_l2")
    remove_labels(layout)
    assert problems(layout, "tc_quad_w2_l2") == []


@pytest.mark.parametrize("name", ["tc_pfet_guard", "tc_mirror_1to4"])
def test_cell_without_quad_has_no_quad_row(name):
    assert check_layout(load(name), name, ("quad_dummies",)) == [
        "no quad row, as no diffusion row has its unit gates on two nets"]


def test_quad_cell_without_poly_cannot_be_checked():
    layout = load("tc_quad_w2_l2")
    layout.delete_layer(layout.find_layer(*tech.layer("poly")))
    with pytest.raises(LayoutCheckError, match="layer poly"):
        problems(layout, "tc_quad_w2_l2")


# VPP ISLAND
def test_island_without_supply_label_fails():
    layout = load("tc_pfet_island")
    rename_label(layout, "VPP", "VDD")
    assert problems(layout, "tc_pfet_island") == [
        "no n-tap joined to VPP, as no net carries the label VPP"]


def test_supply_label_on_the_ptap_fails():
    layout = load("tc_pfet_island")
    rename_label(layout, "VPP", "VDD")
    rename_label(layout, "VSS", "VPP")
    assert problems(layout, "tc_pfet_island") == ["no n-tap joined to VPP"]


def test_island_ring_without_mcons_fails():
    layout = load("tc_pfet_island")
    ntap = shapes(layout, "tap") & shapes(layout, "nsdm")
    replace(layout, "mcon", shapes(layout, "mcon").not_interacting(ntap))
    assert problems(layout, "tc_pfet_island") == ["no n-tap joined to VPP"]


def test_island_without_nsdm_fails():
    layout = load("tc_pfet_island")
    replace(layout, "nsdm", db.Region())
    assert problems(layout, "tc_pfet_island") == ["no n-tap joined to VPP"]


def test_island_ring_cut_fails():
    layout = load("tc_pfet_island")
    erase(layout, "tap", top_side(*ring_of(layout, "nsdm")))
    found = problems(layout, "tc_pfet_island")
    assert len(found) == 1 and found[0].endswith("is no closed ring")


def test_island_nwell_at_the_ring_edge_passes():
    layout = load("tc_pfet_island")
    ring, _ = ring_of(layout, "nsdm")
    replace(layout, "nwell", db.Region(ring))
    assert problems(layout, "tc_pfet_island") == []


def test_island_nwell_one_grid_inside_the_ring_edge_fails():
    layout = load("tc_pfet_island")
    ring, _ = ring_of(layout, "nsdm")
    replace(layout, "nwell", db.Region(db.Box(ring.left, ring.bottom, ring.right, ring.top - GRID)))
    found = problems(layout, "tc_pfet_island")
    assert len(found) == 1 and found[0].endswith("lies outside the n-well")


def test_island_without_device_fails():
    layout = load("tc_pfet_island")
    replace(layout, "diff", db.Region())
    found = problems(layout, "tc_pfet_island")
    assert len(found) == 1 and found[0].endswith("encloses no p-diffusion in its n-well")


def test_island_nwell_with_a_hole_under_the_device_fails():
    layout = load("tc_pfet_island")
    ring, hole = ring_of(layout, "nsdm")
    replace(layout, "nwell", db.Region(ring) - db.Region(hole))
    assert problems(layout, "tc_pfet_island") == [
        f"the n-tap ring joined to VPP at {at(ring)} encloses no p-diffusion in its n-well"]


def test_island_around_n_diffusion_fails():
    layout = load("tc_pfet_island")
    ring, _ = ring_of(layout, "nsdm")
    device = shapes(layout, "diff")
    replace(layout, "psdm", shapes(layout, "psdm").not_interacting(device))
    add(layout, "nsdm", device.bbox().enlarged(125, 125))
    assert problems(layout, "tc_pfet_island") == [
        f"the n-tap ring joined to VPP at {at(ring)} encloses no p-diffusion in its n-well"]


@pytest.mark.parametrize("layer, kind", [("diff", "diffusion"), ("tap", "tap")])
@pytest.mark.parametrize("gap, failing", [(0, True), (GRID, False)])
def test_island_well_merged_with_a_second_well_fails(layer, kind, gap, failing):
    layout = load("tc_pfet_island")
    well = shapes(layout, "nwell").merged().bbox()
    add(layout, "nwell", db.Box(well.right + gap, well.bottom, well.right + gap + 3000, well.top))
    device = db.Box(well.right + 1000, well.bottom + 1000, well.right + 2000, well.bottom + 2000)
    add(layout, layer, device)
    add(layout, "psdm" if layer == "diff" else "nsdm", device.enlarged(125, 125))
    expected = [f"the n-well of the VPP island at {at(well)} is merged with another well, as it "
                f"holds the {kind} at {at(device)} outside the n-tap ring"]
    assert problems(layout, "tc_pfet_island") == (expected if failing else [])


def test_supply_label_on_a_well_without_a_ring_fails():
    layout = load("tc_pfet_guard")
    rename_label(layout, "B", "VPP")
    strip = (shapes(layout, "tap") & shapes(layout, "nsdm")).merged()
    assert check_layout(layout, "tc_pfet_guard", ("vpp_tap",)) == [
        f"the n-tap joined to VPP at {at(strip.bbox())} is no closed ring"]


def test_island_cell_without_nwell_cannot_be_checked():
    layout = load("tc_pfet_island")
    layout.delete_layer(layout.find_layer(*tech.layer("nwell")))
    with pytest.raises(LayoutCheckError, match="layer nwell"):
        problems(layout, "tc_pfet_island")


# THREE PARTS IN ONE CELL
def three_parts():
    """A quad and an island pfet side by side in a p-tap guard ring, labelled VPP and VSS only."""
    layout = draw.new_layout()
    quad = cells.draw_quad_cell(layout, "quad_part", 2.0, 2.0, 2)
    island = cells.draw_pfet_cell(layout, "island_part", "island", "pfet_01v8_lvt", 4.0, 1.0, 1,
                                  True)
    top = layout.create_cell("tc_three_parts")
    top.insert(db.CellInstArray(quad.cell_index(), db.Trans()))
    shift = db.Vector(quad.bbox().right - island.bbox().left + 3000,
                      quad.bbox().bottom - island.bbox().bottom)
    top.insert(db.CellInstArray(island.cell_index(), db.Trans(shift)))
    inside = top.dbbox().enlarged(1.0, 1.0)
    ring = guard_ring(layout, round(inside.width(), 3), round(inside.height(), 3))
    top.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans(inside.p1 - db.DPoint())))
    side = ring.ring[0].moved(inside.p1 - db.DPoint())
    draw.label(top, "met1", "VSS", side.center().x, side.center().y)
    top.flatten(True)
    remove_labels(layout, keep=("VPP", "VSS"))
    return layout


def test_three_parts_pass_every_check():
    assert check_layout(three_parts(), "tc_three_parts", SYNAPSE_CHECKS) == []


def test_three_parts_with_their_wells_merged_fail():
    layout = three_parts()
    wells = sorted(shapes(layout, "nwell").merged().each(), key=lambda well: well.bbox().left)
    quad_well, island_well = wells[0].bbox(), wells[1].bbox()
    add(layout, "nwell", db.Box(quad_well.right, island_well.bottom, island_well.left,
                                island_well.bottom + 1000))
    found = check_layout(layout, "tc_three_parts", SYNAPSE_CHECKS)
    merged = shapes(layout, "nwell").merged().bbox()
    start = f"the n-well of the VPP island at {at(merged)} is merged with another well"
    rows = [strip for strip in quad_strips(layout) if strip.right < island_well.left]
    assert len(rows) == 2
    assert found and all(problem.startswith(start) for problem in found)
    assert all(any(f"holds the diffusion at {at(row)}" in problem for problem in found)
               for row in rows)


# FILES AND TABLE
def test_missing_gds_fails(tmp_path):
    assert check.run(tmp_path, {"tc_pfet_guard": ("guard_ring",)}) == [
        ("tc_pfet_guard", f"cannot check, {tmp_path / 'tc_pfet_guard.gds'} is missing")]


def test_synapse_listed_before_its_gds_exists_fails(tmp_path):
    assert check.run(tmp_path, {"synapse": SYNAPSE_CHECKS}) == [
        ("synapse", f"cannot check, {tmp_path / 'synapse.gds'} is missing")]


@pytest.mark.parametrize("content", [b"", b"not a stream file\n", b"\x00\x06\x00\x02\x02"])
def test_garbled_gds_fails(tmp_path, content):
    (tmp_path / "tc_pfet_guard.gds").write_bytes(content)
    failures = check.run(tmp_path, {"tc_pfet_guard": ("guard_ring",)})
    assert len(failures) == 1 and failures[0][1].startswith("cannot check, cannot read")


def test_second_top_cell_fails(tmp_path):
    layout = load("tc_pfet_guard")
    layout.create_cell("stray")
    layout.write(str(tmp_path / "tc_pfet_guard.gds"))
    failures = check.run(tmp_path, {"tc_pfet_guard": ("guard_ring",)})
    assert len(failures) == 1 and "expected the single top cell tc_pfet_guard" in failures[0][1]


def test_wrong_top_cell_fails(tmp_path):
    layout = load("tc_pfet_guard")
    layout.write(str(tmp_path / "tc_pfet_island.gds"))
    failures = check.run(tmp_path, {"tc_pfet_island": ("vpp_tap",)})
    assert len(failures) == 1 and "expected the single top cell tc_pfet_island" in failures[0][1]


@pytest.mark.parametrize("checks", [(), ("guard",), ("guard_ring", "nokit_rule")])
def test_unknown_or_no_check_fails(checks):
    with pytest.raises(LayoutCheckError, match="unknown or no checks"):
        check_layout(load("tc_pfet_guard"), "tc_pfet_guard", checks)


def test_cell_with_only_an_nwell_cannot_be_checked():
    layout = db.Layout()
    top = layout.create_cell("tc_pfet_guard")
    top.shapes(layout.layer(*tech.layer("nwell"))).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(LayoutCheckError, match="no nets could be extracted"):
        check_layout(layout, "tc_pfet_guard", ("guard_ring",))


def test_empty_table_fails():
    assert check.run(GDS, {}) == [("-", "no cells are listed")]


def test_main_fails_on_missing_folder(tmp_path, capsys):
    assert check.main(["layout", str(tmp_path / "none")]) == 1
    out = capsys.readouterr().out
    assert "layout-check: tc_pfet_guard: cannot check" in out
    assert f"layout-check: FAIL, {len(check.CELLS)} of {len(check.CELLS)} cells" in out
