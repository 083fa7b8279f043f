import pytest

from elbin.sizing import table_point
from elbin.sizing.table_point import PointError, measured_current
from elbin.sizing.tables import TableError


def test_point_of_the_committed_tables():
    v1, vsg = table_point.table_point("tt", 27)
    assert v1 == pytest.approx(0.73499)
    assert vsg == pytest.approx(0.04642)


@pytest.mark.parametrize("corner, temperature", [("nokit", 27), ("tt", 25)])
def test_point_not_in_the_tables_fails(corner, temperature):
    with pytest.raises(TableError):
        table_point.table_point(corner, temperature)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError):
        table_point.table_point("tt", 27, folder=tmp_path)


def test_current_is_read_from_the_run():
    assert measured_current("Circuit: x\ndrain_current = 9.9941E-12\n") == pytest.approx(9.9941e-12)


@pytest.mark.parametrize("text", ["", "drain_current = \n", "drain_current = 1e-11\ndrain_current = 2e-11\n",
                                  "drain_current = nan?\n"])
def test_garbled_run_fails(text):
    with pytest.raises((PointError, ValueError)):
        measured_current(text)


def test_deck_sets_the_follower_bias():
    text = table_point.deck("h.spice", "n.spice", 0.735, 0.05, 1.5)
    assert "Vs s 0 0.73500" in text and "Vg g 0 0.68500" in text and "Vpp vpp 0 1.0000" in text
    assert "options.spice" in text


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert table_point.main() == 2
