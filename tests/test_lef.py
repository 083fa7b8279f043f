from pathlib import Path

import klayout.db as db
import pytest

from elbin import lef, tech
from elbin.layout.synapse import NAME
from elbin.primitives import draw

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / f"{NAME}.lef"
GDS = ROOT / "build" / "gds" / f"{NAME}.gds"


@pytest.fixture
def small():
    """An L of met1 with a labelled pin at its left end, and a met2 strap."""
    layout = draw.new_layout()
    cell = layout.create_cell("small")
    draw.box(cell, "met1", 0, 0, 4, 0.5)
    draw.box(cell, "met1", 3.5, 0, 4, 3)
    draw.box(cell, "met2", 1, 2, 3, 2.5)
    draw.label(cell, "met1", "A", 0.25, 0.25, db.DBox(0, 0, 0.5, 0.5))
    yield cell


def region(boxes):
    return db.Region([b.to_itype(tech.DBU) for b in boxes]).merged()


def test_pins_and_obstructions_cover_the_metal_once(small):
    cell = small
    macro = lef.macro_of(cell, {"A": ("INPUT", "SIGNAL")})
    (metal, pin), = macro.pins[0].shapes
    assert metal == "met1" and pin == db.DBox(0, 0, 0.5, 0.5)
    met1 = [b for m, b in macro.obstructions if m == "met1"]
    assert (region(met1) & region([pin])).is_empty()
    assert (region(met1 + [pin]) ^ db.Region(cell.begin_shapes_rec(draw.index(cell.layout(), "met1")))
            .merged()).is_empty()
    assert [b for m, b in macro.obstructions if m == "met2"] == [db.DBox(1, 2, 3, 2.5)]
    assert (macro.width, macro.height) == (4, 3)


def test_written_lef_reads_back_the_same(small):
    macro = lef.macro_of(small, {"A": ("INPUT", "SIGNAL")})
    text = lef.text_of(macro, "a test")
    again = lef.read(text)["small"]
    assert lef.text_of(again, "a test") == text


def test_unlabelled_and_doubly_labelled_pins_fail(small):
    cell = small
    with pytest.raises(lef.LefError, match="pin table names"):
        lef.macro_of(cell, {"A": ("INPUT", "SIGNAL"), "B": ("OUTPUT", "SIGNAL")})
    draw.label(cell, "met1", "A", 0.3, 0.3)
    with pytest.raises(lef.LefError, match="labelled twice"):
        lef.ports_of(cell)


def test_label_off_its_pin_fails(small):
    cell = small
    draw.label(cell, "met2", "B", 2, 2.25)
    with pytest.raises(lef.LefError, match="lies on 0 pin shapes"):
        lef.ports_of(cell)


def test_committed_lef_is_the_one_built_from_the_gds(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing, run make gds"
    assert lef.main(["elbin.lef", str(GDS), str(tmp_path)]) == 0
    assert (tmp_path / f"{NAME}.lef").read_text() == COMMITTED.read_text()
