import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from elbin import cells, tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.primitives.mirror import mirror
from elbin.primitives.nfet import nfet
from elbin.primitives.pfet import pfet
from elbin.tech import rule

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
GRID_DBU = round(tech.GRID / tech.DBU)


def region(layout, cell, name):
    index = layout.find_layer(*tech.layer(name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def drawn(w, l, fingers, dummies=True):
    layout = draw.new_layout()
    return layout, nfet(layout, w, l, fingers, dummies=dummies)


# IMPLANT AND WELL
def test_nfet_has_nsdm_and_no_well():
    layout, device = drawn(2.0, 0.5, 3)
    assert device.nwell is None
    assert region(layout, device.cell, "nwell").is_empty()
    assert region(layout, device.cell, "psdm").is_empty()
    assert region(layout, device.cell, "nsdm").covering(region(layout, device.cell, "diff")).count() == 1


def test_pfet_keeps_psdm_and_its_well():
    layout = draw.new_layout()
    device = pfet(layout, 2.0, 0.5, 3)
    assert not region(layout, device.cell, "nwell").is_empty()
    assert region(layout, device.cell, "nsdm").is_empty()


def test_nfet_mirror_has_no_well():
    layout = draw.new_layout()
    device = mirror(layout, 2.0, 1.0, 2, "nfet_01v8")
    assert region(layout, device.cell, "nwell").is_empty()
    assert not region(layout, device.cell, "nsdm").is_empty()


# LENGTH
def test_length_just_under_poly_1a_is_refused_by_the_rule():
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        drawn(1.0, round(rule("poly.1a") - tech.GRID, 4), 1)


def test_least_length_is_drawn():
    drawn(1.0, rule("poly.1a"), 1)


def test_pfet_name_is_not_an_nfet():
    with pytest.raises(LayoutError, match="unknown nfet 'pfet_01v8'"):
        nfet(draw.new_layout(), 1.0, 0.5, 1, device="pfet_01v8")


@pytest.mark.parametrize("l", [0.15, 0.155, 0.265, 0.27])
def test_short_gate_contacts_lie_inside_poly_by_licon_8(l):
    layout, device = drawn(1.0, l, 2)
    poly = region(layout, device.cell, "poly").merged()
    contacts = region(layout, device.cell, "licon1") & poly
    grown = contacts.sized(round(rule("licon.8") / tech.DBU))
    assert (grown - poly).is_empty()


@pytest.mark.parametrize("l", [0.155, 0.465, 5.005])
def test_odd_lengths_stay_on_the_grid(l):
    layout, device = drawn(3.735, l, 2)
    for index in layout.layer_indexes():
        for shape in device.cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                for point in shape.polygon.each_point_hull():
                    assert point.x % GRID_DBU == 0 and point.y % GRID_DBU == 0


# TEST CELLS
def test_substrate_ring_margin_just_under_the_least_is_refused():
    layout = draw.new_layout()
    least = round(rule("psdm.1") + rule("psd.5a"), 4)
    with pytest.raises(LayoutError, match="under psdm.1"):
        cells.draw_nfet_cell(layout, "tc_margin", 1.0, 0.5, 1, True, round(least - tech.GRID, 4))
    cells.draw_nfet_cell(draw.new_layout(), "tc_margin", 1.0, 0.5, 1, True, least)


def test_every_nfet_cell_has_a_schematic_of_its_ports():
    for name in [*cells.NFET_CELLS, *cells.NMIRROR_CELLS]:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        ports = "D G S VSS" if name in cells.NFET_CELLS else "IN OUT S VSS"
        assert f".subckt {name} {ports}\n" in text


# EXTRACTED AGAINST HAND VALUES
def extracted(tmp_path, name):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (GDS / f"{name}.gds").is_file():
        pytest.fail(f"{GDS / name}.gds is missing, run make gds")
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", name, "--to", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    return (tmp_path / f"{name}.spice").read_text()


def devices(text):
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(re.findall(r"(\w+)=([-\d.e]+)", line))
        found.append((words[1:5], {key: float(value) for key, value in values.items()}))
    return found


def test_extracted_gate_and_drain_areas_against_the_drawing(tmp_path):
    """Four fingers of W 2 um L 1 um have 8 um2 of gate, and the two drain strips,
    each the strip width by W, 2 x 0.28 x 2 = 1.12 um2 of drain."""
    w, l, fingers, _ = cells.NFET_CELLS["tc_nfet_f4_dummy"]
    found = devices(extracted(tmp_path, "tc_nfet_f4_dummy"))
    working = [(nets, values) for nets, values in found if nets[0] != nets[2]]
    assert len(working) == fingers and len(found) == fingers + 2
    assert sum(values["w"] * values["l"] for _, values in working) == pytest.approx(w * l * fingers, rel=1e-3)
    strip = tech.snap(rule("licon.3") + 2 * rule("licon.11"))
    drain = sum(values["ad"] if nets[0] == "D" else values["as"] if nets[2] == "D" else 0.0
                for nets, values in found)
    assert drain == pytest.approx(2 * strip * w, rel=1e-3)


# LAYOUT CHECK
def test_nfet_cell_passes_the_guard_ring_check():
    from elbin.check.layout import check_layout
    layout = cells.build("tc_nfet_f4_dummy")
    assert check_layout(layout, "tc_nfet_f4_dummy", ("guard_ring",)) == []


def test_nfet_cell_without_its_ring_fails_the_guard_ring_check():
    from elbin.check.layout import check_layout
    layout = cells.build("tc_nfet_f4_dummy")
    for cell in layout.each_cell():
        if "guard_ring" in cell.name:
            layout.prune_cell(cell.cell_index(), -1)
            break
    else:
        pytest.fail("the test cell has no guard ring cell")
    assert any("guard ring not closed" in problem
               for problem in check_layout(layout, "tc_nfet_f4_dummy", ("guard_ring",)))
