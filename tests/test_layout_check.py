from pathlib import Path

import klayout.db as db
import pytest

from elbin import tech
from elbin.check import layout as check
from elbin.check.layout import CELLS, LayoutCheckError, check_layout

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
GRID = round(tech.GRID / tech.DBU)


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


def poly_of(layout, gate):
    return shapes(layout, "poly").merged().interacting(db.Region(gate))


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
    assert len(found) == 1 and found[0].endswith("is not tied to S")


def test_quad_dummy_joined_to_unit_gate_fails():
    # The bridge shorts S to GA, so every dummy of the cell is reported.
    layout = load("tc_quad_w2_l2")
    dummy, unit = quad_rows(layout)[0][-1], quad_rows(layout)[0][-2]
    add(layout, "poly", db.Box(unit.left, dummy.top + 20, dummy.right, dummy.top + 80))
    found = problems(layout, "tc_quad_w2_l2")
    assert len(found) == 4 and all(problem.endswith("is on GA,S") for problem in found)


def test_quad_dummy_joined_to_floating_unit_gate_fails():
    layout = load("tc_quad_w2_l2")
    dummy, unit = quad_rows(layout)[0][-1], quad_rows(layout)[0][-2]
    unit_contacts = shapes(layout, "licon1").inside(poly_of(layout, unit))
    replace(layout, "li1", shapes(layout, "li1").merged().not_interacting(unit_contacts))
    add(layout, "poly", db.Box(unit.left, dummy.top + 20, dummy.right, dummy.top + 80))
    found = problems(layout, "tc_quad_w2_l2")
    assert len(found) == 4 and all(problem.endswith("is joined to the unit gates") for problem in found)


def test_quad_without_gate_labels_fails():
    layout = load("tc_quad_w2_l2")
    rename_label(layout, "GA", "X1")
    rename_label(layout, "GB", "X2")
    assert problems(layout, "tc_quad_w2_l2") == ["no quad row, as no gate is joined to GA or GB"]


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
    assert len(found) == 1 and found[0].endswith("encloses no device")


def test_island_cell_without_nwell_cannot_be_checked():
    layout = load("tc_pfet_island")
    layout.delete_layer(layout.find_layer(*tech.layer("nwell")))
    with pytest.raises(LayoutCheckError, match="layer nwell"):
        problems(layout, "tc_pfet_island")


# FILES AND TABLE
def test_missing_gds_fails(tmp_path):
    assert check.run(tmp_path, {"tc_pfet_guard": ("guard_ring",)}) == [
        ("tc_pfet_guard", f"cannot check, {tmp_path / 'tc_pfet_guard.gds'} is missing")]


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
