from pathlib import Path

import klayout.db as db
import pytest

from elbin import sweep, tech
from elbin.cells import MIM_CELLS, draw_mim_cell
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.primitives.mim_array import mim_array

GDS = Path(__file__).resolve().parents[1] / "build" / "gds"
ARRAYS = {name: (w, l, rows, columns) for name, (w, l, rows, columns, _) in MIM_CELLS.items()}
ARRAYS.update({name: (p["w"], p["l"], p["rows"], p["columns"])
               for name, (kind, p) in sweep.read_table().items() if kind == "mim"})


def regions(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, run make gds"
    layout = db.Layout()
    layout.read(str(path))
    result = {}
    for layer in ("capm", "via3", "met3", "met4", "met4.label", "met3.label"):
        index = layout.find_layer(*tech.layer(layer))
        assert index is not None or layer.endswith("label"), f"{name} has no {layer}"
        top = layout.top_cell()
        if layer.endswith("label"):
            texts = db.Texts(top.begin_shapes_rec(index)) if index is not None else db.Texts()
            result[layer] = {t.string: t for t in texts.each()}
        else:
            result[layer] = db.Region(top.begin_shapes_rec(index)).merged()
    return result


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_unit_count_size_and_contacts(name):
    w, l, rows, columns = ARRAYS[name]
    shapes = regions(name)
    units = list(shapes["capm"].each())
    assert len(units) == rows * columns
    for unit in units:
        box = unit.bbox()
        assert (box.width(), box.height()) == (round(w / tech.DBU), round(l / tech.DBU))
        assert not (shapes["via3"] & db.Region(unit)).is_empty(), "a unit has no top contact"
    assert (shapes["capm"] - shapes["met3"]).is_empty(), "capm outside the bottom plate"


def stranded_units(capm, via3, met4, label):
    """Units whose top-plate contacts are not all on the met4 piece under the label."""
    pieces = [piece for piece in met4.merged().each() if piece.bbox().contains(label.position())]
    assert len(pieces) == 1, "TOP label is not on met4"
    net = db.Region(pieces[0])
    return [unit for unit in capm.each() if not ((via3 & db.Region(unit)) - net).is_empty()]


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_top_plates_strapped_to_one_met4_net(name):
    shapes = regions(name)
    assert not stranded_units(shapes["capm"], shapes["via3"], shapes["met4"],
                              shapes["met4.label"]["TOP"])


@pytest.mark.parametrize("rows, columns, message", [
    (0, 1, "rows"), (1, 0, "columns"), (-1, 2, "rows"), (1.5, 1, "rows"), (True, 1, "rows"),
])
def test_illegal_counts_raise(rows, columns, message):
    with pytest.raises(LayoutError, match=message):
        mim_array(draw.new_layout(), 5.0, 5.0, rows, columns)


@pytest.mark.parametrize("width, length", [(0.995, 2.0), (2.0, 0.995)])
def test_unit_under_capm_minimum_raises(width, length):
    with pytest.raises(LayoutError, match="capm.1"):
        mim_array(draw.new_layout(), width, length, 1, 1)


def test_unit_at_capm_minimum_draws():
    mim_array(draw.new_layout(), tech.rule("capm.1"), tech.rule("capm.1"), 1, 1)


def test_off_grid_unit_raises():
    with pytest.raises(LayoutError, match="grid"):
        mim_array(draw.new_layout(), 2.003, 2.0, 1, 1)


def test_cut_strap_is_caught():
    shapes = regions("tc_mim_2x2")
    top = shapes["capm"].bbox().top
    band = db.Region(db.Box(-10**7, top + 200, 10**7, top + 250))
    assert stranded_units(shapes["capm"], shapes["via3"], shapes["met4"] - band,
                          shapes["met4.label"]["TOP"])
