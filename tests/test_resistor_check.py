from pathlib import Path

import pytest

from elbin.cells import RESISTOR_SIZES as RESISTOR_CELLS
from elbin.check import CheckError, resistor, spice

CASES = Path(__file__).parent / "cases"
CELL = "tc_res_xhigh_w0p35_l10"


@pytest.fixture(scope="module")
def netlists():
    return spice.extract(list(RESISTOR_CELLS))


@pytest.mark.parametrize("cell", sorted(RESISTOR_CELLS))
def test_built_cell(cell, netlists, tmp_path):
    comparison = resistor.compare(cell, netlists[cell], tmp_path)
    assert comparison.passed, resistor.table([comparison])


@pytest.mark.parametrize("case, passes", [
    ("near", True),     # 9 nm longer, +0.090%
    ("long", False),    # 11 nm longer, +0.110%
    ("short", False),   # 11 nm shorter, -0.110%
])
def test_limit(case, passes, tmp_path):
    comparison = resistor.compare(CELL, CASES / f"{CELL}_{case}.spice", tmp_path)
    assert comparison.passed == passes, resistor.table([comparison])


@pytest.mark.parametrize("case", ["open", "garbled", "missing"])
def test_bad_netlist_fails(case, tmp_path):
    with pytest.raises(CheckError):
        resistor.compare(CELL, CASES / f"{CELL}_{case}.spice", tmp_path)


def test_unknown_cell_fails(netlists, tmp_path):
    with pytest.raises(CheckError):
        resistor.compare("tc_pfet_f1", netlists[CELL], tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(Exception, match="nokit"):
        resistor.hand_resistance(0.35, 10.0)
