from pathlib import Path

import pytest

from elbin.cells import PNP_CELLS
from elbin.check import CheckError, pnp, spice

CASES = Path(__file__).parent / "cases"
CELL = "tc_pnp_w3p4"


@pytest.fixture(scope="module")
def netlists():
    return spice.extract(list(PNP_CELLS))


def test_built_cell(netlists, tmp_path):
    comparison = pnp.compare(CELL, netlists[CELL], tmp_path)
    assert comparison.passed, pnp.table([comparison])
    assert comparison.points >= pnp.FEWEST_POINTS


@pytest.mark.parametrize("case, passes", [
    ("near", True),       # +0.95%
    ("steep", False),     # +1.05%
    ("shallow", False),   # -1.05%
])
def test_limit(case, passes):
    comparison = pnp.compare_output(CELL, (CASES / f"pnp_gummel_{case}.txt").read_text())
    assert comparison.passed == passes, pnp.table([comparison])


@pytest.mark.parametrize("case", ["short", "garbled"])
def test_bad_output_fails(case):
    with pytest.raises(CheckError):
        pnp.compare_output(CELL, (CASES / f"pnp_gummel_{case}.txt").read_text())


def test_empty_output_fails():
    with pytest.raises(CheckError):
        pnp.compare_output(CELL, "")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError):
        pnp.compare(CELL, CASES / "tc_pnp_w3p4_missing.spice", tmp_path)
