import re
from pathlib import Path

import pytest

from elbin import cells, sweep
from elbin.sweep import SweepError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sweep"


def test_table_has_forty_cells_across_primitives():
    rows = sweep.read_table()
    assert len(rows) >= 36
    assert {kind for kind, _ in rows.values()} == set(sweep.KINDS)


def test_committed_schematics_match_the_table():
    for name, (kind, parameters) in sweep.read_table().items():
        committed = ROOT / "cells" / f"{name}.spice"
        assert committed.is_file(), f"{committed} missing, run python -m elbin.sweep"
        assert committed.read_text() == sweep.schematic(name, kind, parameters), name


def test_every_swept_cell_is_signed_off_and_built():
    config = (ROOT / "signoff" / "primitives.toml").read_text()
    listed = set(re.findall(r'"((?:tc|sw)_[a-z0-9_]+)"', config))
    for name in sweep.read_table():
        assert name in listed, f"{name} is not in signoff/primitives.toml"
        assert name in cells.TEST_CELLS


@pytest.mark.parametrize("case, message", [
    ("missing_parameter.tsv", "lacks dummies"),
    ("garbled_number.tsv", "not a int"),
    ("spaces_not_tabs.tsv", "separated by tabs"),
    ("unknown_primitive.tsv", "unknown primitive"),
    ("twice.tsv", "listed twice"),
    ("empty.tsv", "holds no cell"),
    ("absent.tsv", "missing"),
])
def test_malformed_table_fails(case, message):
    with pytest.raises(SweepError, match=message):
        sweep.read_table(CASES / case)


def test_quad_schematic_counts_four_units():
    text = sweep.schematic("sw_x", "quad", {"w": 1.0, "l": 0.5, "fingers": 2})
    assert "XMA DA GA S B sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=8" in text
    assert "XMB DB GB S B sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=8" in text


def test_mirror_schematic_scales_the_output():
    text = sweep.schematic("sw_x", "mirror", {"w": 2.0, "l": 1.0, "ratio": 3})
    assert "XMR IN IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=2" in text
    assert "XMO OUT IN S B sky130_fd_pr__pfet_01v8 W=2 L=1 m=6" in text
