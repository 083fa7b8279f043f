from pathlib import Path

import pytest

from elbin.check import sag_route

CASE = Path(__file__).parent / "cases" / "sag_route" / "cell.spice"


def test_only_the_follower_drains_move_to_the_held_port():
    held, count = sag_route.held_cell(CASE.read_text())
    lines = held.splitlines()
    assert count == 2
    assert ".subckt synapse_held VDD VPP VSS IN OUT IBIAS FD" in lines
    assert lines[2].startswith("X0 v1 IN FD VPP ")
    assert lines[3].startswith("X1 FD IN v1 VPP ")
    assert lines[4].startswith("X2 v0 IN v1 VPP ")
    assert lines[5].startswith("X3 v1 v1 v1 VPP ")
    assert "Cw1 VSS v1 7.6e-15" in lines


def test_a_cell_without_the_subcircuit_line_fails():
    with pytest.raises(sag_route.RouteError, match="no line"):
        sag_route.held_cell(CASE.read_text().replace("IBIAS\n", "IB\n", 1))


def test_a_cell_without_a_follower_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("X0", "X1")))
    with pytest.raises(sag_route.RouteError, match="no follower"):
        sag_route.held_cell(text)


def test_missing_bench_parameters_fail(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text(".param setting_a = 4.886e-09\n.param sink_w = 4\n")
    with pytest.raises(sag_route.RouteError, match="sink_l"):
        sag_route.setting(path)
    with pytest.raises(sag_route.RouteError):
        sag_route.setting(tmp_path / "none.spice")


def test_shift_keeps_its_sense():
    low, high = sag_route.SUPPLIES
    change = sag_route.shifts({("free", low): 100.0, ("free", high): 85.0,
                               ("held", low): 100.0, ("held", high): 101.0})
    assert change["free"] == pytest.approx(-15.0)
    assert change["held"] == pytest.approx(1.0)


def test_the_deck_holds_both_cells_and_the_held_drain():
    text = sag_route.deck("* free\n", "* held\n", {"setting_a": 4.886e-9, "sink_w": 4, "sink_l": 2})
    assert "Xheld vdd_held vpp_held 0 in_held out_held ibias_held fd_held synapse_held" in text
    assert "alter Vfd dc = 0.45" in text
    assert "benches/options.spice" in text
