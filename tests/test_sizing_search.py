import math

import pytest

from elbin.sizing import evaluate, judge, search
from elbin.sizing.candidate import Candidate, mim_capacitance, subcircuit
from elbin.sizing.search import SearchError

POINT = Candidate(5.0, 1.0, 2, "pfet_01v8_lvt", 1.0, 2.0, "vpp", "pfet_01v8_lvt", 10.0, 1.0, 8, 10.0, 10)


# RATED RANGE
def test_range_rounds_outward():
    assert search._round_down(9.27e-11) == pytest.approx(9.2e-11)
    assert search._round_up(5.21e-8) == pytest.approx(5.3e-8)
    assert search._round_up(5.3e-8) == pytest.approx(5.3e-8)


def power_law_sweep(scale):
    """Sweep points of a cell whose corner is scale * I_BIAS / 1 nA * 100 Hz."""
    return [(bias, scale * bias / 1e-9 * 100, 1.0, 0.5) for bias in evaluate.SWEEP_BIASES]


def sweeps_with(scales):
    """Sweeps of one candidate whose corner scale differs from point to point."""
    found = {}
    for corner in judge.CORNERS:
        found[corner] = {}
        for temp in judge.TEMPS:
            for vdd in evaluate.VDDS:
                found[corner][(evaluate.tag(0, vdd), temp)] = power_law_sweep(
                    scales.get((corner, temp, vdd), 1.0))
    return found


def test_range_takes_the_fastest_point_for_the_lowest_and_the_slowest_for_the_highest():
    settings, rated = search.settings_from_sweep(
        sweeps_with({("ff", 70, 1.5): 2.0, ("ss", 0, 1.95): 0.5}), 0)
    assert rated[0] == pytest.approx(search._round_down(search.LOWEST_TARGET / 100 * 1e-9 / 2.0))
    assert rated[1] == pytest.approx(search._round_up(search.HIGHEST_TARGET / 100 * 1e-9 / 0.5))
    assert settings[("tt", "c0v150", 27)]["setting"] == pytest.approx(1e-9)


def test_range_ignores_the_stretch_supply():
    _, plain = search.settings_from_sweep(sweeps_with({}), 0)
    _, stretched = search.settings_from_sweep(sweeps_with({("ss", 0, 1.4): 0.1}), 0)
    assert plain == stretched


def test_target_outside_the_sweep_fails():
    with pytest.raises(SearchError, match="ss 0 C 1.5 V"):
        search.settings_from_sweep(sweeps_with({("ss", 0, 1.5): 1e-4}), 0)


def test_unresolved_corners_are_left_out_of_the_bias():
    points = power_law_sweep(1.0)
    points[3] = (points[3][0], math.nan, 1.0, 0.5)
    assert evaluate.bias_for(points, 100.0) == pytest.approx(1e-9)


# CHOSEN FILE
def test_chosen_file_round_trip(tmp_path):
    result = {"candidate": POINT, "rated": (9.2e-11, 5.3e-8)}
    path = tmp_path / "chosen.toml"
    path.write_text(search.chosen_text(result))
    assert search.read_chosen(path) == (POINT, (9.2e-11, 5.3e-8))


def test_chosen_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SearchError, match="no chosen sizing file"):
        search.read_chosen(tmp_path / "none.toml")
    path = tmp_path / "chosen.toml"
    path.write_text(search.chosen_text({"candidate": POINT, "rated": (1e-11, 1e-8)})
                    .replace("[follower]", "[follow]"))
    with pytest.raises(SearchError, match="follower"):
        search.read_chosen(path)


# NETLIST
def test_candidate_netlist_has_no_ideal_capacitor_and_per_finger_devices():
    text = subcircuit(POINT, "cell")
    assert "cap_mim_m3_1 W=10 L=10 m=10" in text
    assert "\nC" not in text
    assert "W=5 L=1 m=8" in text and "W=10 L=1 m=8" in text


def test_mim_capacitance_against_hand_calculation():
    assert mim_capacitance(10.0, 10) == pytest.approx(10 * 2e-15 * 10.15 ** 2, rel=1e-6)


# RANKING AND THE INFEASIBLE SEARCH
def fake_result(candidate, value):
    """A judged result whose figures all sit at value times the limits' inside point."""
    figures = {}
    for corner in judge.CORNERS:
        for temp in judge.TEMPS:
            for vdd in evaluate.VDDS:
                figures[(corner, temp, vdd)] = {
                    b.figure: b.limit * (value if b.sense == "max" else 1 / value) for b in judge.BOUNDS}
    return {"candidate": candidate, "figures": figures, "error": None, "rated": (1e-11, 1e-8)}


def test_infeasible_point_ranks_below_a_feasible_one(monkeypatch):
    monkeypatch.setattr(search, "estimated_area", lambda candidate: 1000.0)
    good, bad = fake_result(POINT, 0.9), fake_result(POINT, 1.1)
    for order in ([good, bad], [bad, good]):
        assert sorted(order, key=search.rank_key)[0] is good


def test_smaller_area_wins_among_equals(monkeypatch):
    small = Candidate.from_dict(dict(POINT.as_dict(), mim_units=8))
    monkeypatch.setattr(search, "estimated_area", lambda c: 800.0 if c is small else 1000.0)
    first, second = fake_result(POINT, 0.9), fake_result(small, 0.9)
    for order in ([first, second], [second, first]):
        assert sorted(order, key=search.rank_key)[0]["candidate"] is small


def test_search_with_no_feasible_point_writes_no_chosen_file(monkeypatch, tmp_path, capsys):
    chosen = tmp_path / "chosen.toml"
    monkeypatch.setattr(search, "CHOSEN", chosen)
    monkeypatch.setattr(search, "FIGURES", tmp_path / "figures.csv")
    monkeypatch.setattr(search, "REPORT", tmp_path / "report.md")
    monkeypatch.setattr(search, "estimated_area", lambda candidate: 1000.0)
    monkeypatch.setattr(search, "search", lambda build, workers: ([fake_result(POINT, 1.1)], 1))
    assert search.main(["--build", str(tmp_path / "build")]) == 1
    assert "no feasible point" in capsys.readouterr().err
    assert not chosen.exists()


@pytest.mark.parametrize("candidate", [POINT, Candidate(2.5, 0.35, 4, "pfet_01v8", 0.42, 4.0, "vdd",
                                                        "pfet_01v8", 1.5, 2.0, 1, 7.5, 3, 2)])
def test_candidate_name_round_trip(candidate):
    assert Candidate.from_name(candidate.name) == candidate


def test_garbled_candidate_name_fails():
    with pytest.raises(ValueError, match="not a candidate name"):
        Candidate.from_name("q5x1f8_rl1x2vpp_fl10x1")
