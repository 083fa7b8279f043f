import math
import re
import shutil
import statistics

import numpy as np
import pytest

from elbin.sim import ngspice
from elbin.sizing import evaluate, judge, search
from elbin.sizing.candidate import Candidate, _device, mim_capacitance, subcircuit
from elbin.sizing.evaluate import EvaluationError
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
    assert "cap_mim_m3_1 W=10 L=10 m=10 mult=10" in text
    assert "\nC" not in text
    assert "W=5 L=1 m=8 mult=8" in text and "W=10 L=1 m=8 mult=8" in text


def test_every_kit_device_carries_its_finger_count_as_mult():
    for line in subcircuit(POINT, "cell").splitlines()[1:-1]:
        found = re.search(r" m=(\d+) mult=(\d+) ", line + " ")
        assert found and found.group(1) == found.group(2), line


def test_apart_netlist_has_one_line_a_finger():
    text = subcircuit(POINT, "cell", apart=True)
    assert len(re.findall(r"^XMF_\d+ VSS IN V1 VPP ", text, re.M)) == POINT.follower_fingers
    assert len(re.findall(r"^XMIN_\d+ ", text, re.M)) == 4 * POINT.quad_fingers
    assert len(re.findall(r"^XMB_\d+ ", text, re.M)) == 2 * POINT.k_b
    assert " m=" not in "\n".join(line for line in text.splitlines() if not line.startswith("XC "))


def test_a_twelve_finger_line_draws_the_mismatch_of_twelve_fingers(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    junctions = dict.fromkeys(("AD", "AS", "PD", "PS"), 0.0)
    model = "sky130_fd_pr__pfet_01v8_lvt"
    lines = ["Vs s 0 1", "Vg g 0 0.55"]
    for name, apart in (("one", False), ("apart", True)):
        lines += [f"V{name} d{name} 0 0", *_device(f"X{name}", f"d{name} g s s", model, 10, 1, 12,
                                                    junctions, apart)]
    lines += ["Vsingle dsingle 0 0", *_device("Xsingle", "dsingle g s s", model, 10, 1, 1, junctions, False)]
    seeds = range(1, 41)
    control = [f"foreach seed {' '.join(map(str, seeds))}", "  setseed $seed", "  reset", "  op",
               "  wrdata op_{$seed}.txt i(vone) i(vapart) i(vsingle)", "  destroy all", "end"]
    deck = evaluate._deck("mismatch of fingers", evaluate.spread_models(), [".temp 27", *lines], control)
    ngspice.run(deck, tmp_path / "fingers", [f"op_{seed}.txt" for seed in seeds])
    currents = {name: [] for name in ("one", "apart", "single")}
    for seed in seeds:
        table = ngspice.read_table(tmp_path / "fingers" / f"op_{seed}.txt")
        for name in currents:
            currents[name].append(math.log(abs(ngspice.column(table, f"i(v{name})")[0])))
    sigma = {name: statistics.stdev(values) for name, values in currents.items()}
    assert 0.75 < sigma["one"] / sigma["apart"] < 1.33
    assert 2.5 < sigma["single"] / sigma["one"] < 5.0


def test_mim_capacitance_against_hand_calculation():
    assert mim_capacitance(10.0, 10) == pytest.approx(10 * 2e-15 * 10.15 ** 2, rel=1e-6)


# SUPPLY SHIFT
def test_corner_between_sweep_points_is_interpolated_log_log():
    points = power_law_sweep(1.0)
    assert evaluate.corner_at(points, 2.2e-9) == pytest.approx(220.0)
    with pytest.raises(Exception, match="outside"):
        evaluate.corner_at(points, 1e-6)


def test_supply_shift_takes_the_largest_change_from_the_reference():
    sweeps = [power_law_sweep(1.0), power_law_sweep(1.08), power_law_sweep(0.95)]
    assert evaluate.supply_shift(sweeps, 1e-9) == pytest.approx(8.0)
    assert evaluate.supply_shift(sweeps[::2], 1e-9) == pytest.approx(5.0)


def test_supply_shift_is_taken_at_the_setting_of_the_reference_supply():
    sweeps = sweeps_with({("ss", 0, 1.95): 0.9, ("ss", 0, 1.4): 1.1})
    figures = {(c, t, v): {"setting_a": 1e-9} for c in judge.CORNERS for t in judge.TEMPS
               for v in evaluate.VDDS}
    search.add_supply_shift(figures, sweeps, 0)
    assert figures[("ss", 0, 1.5)]["supply_shift_pct"] == pytest.approx(10.0)
    assert figures[("ss", 0, 1.4)]["supply_shift_pct"] == pytest.approx(100 * (1 - 0.9 / 1.1))
    assert figures[("tt", 27, 1.5)]["supply_shift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert "supply_shift_pct" not in figures[("ss", 0, 1.95)]


# SPREAD
def test_spread_deck_draws_each_seed_in_one_process():
    text, outputs, t = evaluate.spread_deck("* models", POINT, 4.5e-9)
    lines = [line.strip() for line in text.splitlines()]
    assert ".param MC_MM_SWITCH=1" in evaluate.spread_models().splitlines()
    assert lines.index("setseed $seed") + 1 == lines.index("reset")
    assert lines.count("foreach seed " + " ".join(str(s) for s in range(1, 41))) == 1
    assert f"Ib_{t} ibias_{t} 0 dc 4.5e-09" in lines and ".temp 27" in lines
    assert outputs == [f"spread_{seed}.txt" for seed in range(1, 41)]


def write_spread(folder, corners, t="c0v150"):
    folder.mkdir(exist_ok=True)
    frequency = np.logspace(-1, 4, 101)
    for seed, fc in enumerate(corners, 1):
        gain = 1 / np.sqrt(1 + (frequency / fc) ** 2)
        rows = [f"frequency g_{t}"] + [f"{f:.8e} {g:.8e}" for f, g in zip(frequency, gain)]
        (folder / f"spread_{seed}.txt").write_text("\n".join(rows) + "\n")


def test_spread_is_sigma_over_mean_of_the_corners(tmp_path):
    corners = [90.0, 100.0, 110.0, 105.0]
    write_spread(tmp_path, corners)
    found = evaluate.read_spread(tmp_path, range(1, 5), "c0v150")
    assert found["spread"] == pytest.approx(statistics.stdev(corners) / statistics.fmean(corners), rel=0.01)
    assert found["spread_mean_hz"] == pytest.approx(101.25, rel=0.01)


def test_missing_garbled_or_unresolved_seed_fails(tmp_path):
    write_spread(tmp_path, [90.0, 100.0, 110.0])
    with pytest.raises(ngspice.SpiceError, match="spread_4.txt"):
        evaluate.read_spread(tmp_path, range(1, 5), "c0v150")
    (tmp_path / "spread_2.txt").write_text("frequency g_c0v150\n1 nan\n")
    with pytest.raises(ngspice.SpiceError, match="nan"):
        evaluate.read_spread(tmp_path, range(1, 4), "c0v150")
    write_spread(tmp_path, [90.0, 1e6, 110.0])
    with pytest.raises(EvaluationError, match="spread_2.txt"):
        evaluate.read_spread(tmp_path, range(1, 4), "c0v150")


# FIGURES FILE
def chosen_result():
    result = fake_result(POINT, 0.9)
    for point, figures in result["figures"].items():
        figures.update({name: 1.0 for name in search.FIGURE_COLUMNS})
        if not search.taken_at("spread", point):
            del figures["spread"]
        if point[2] == 1.95:
            del figures["supply_shift_pct"], figures["thd_pct"], figures["step_in_min_v"]
    return result


def test_figures_file_marks_the_points_where_a_figure_is_not_taken():
    rows = search.figures_text(chosen_result()).splitlines()[2:]
    columns = search.FIGURE_COLUMNS
    for row in rows:
        corner, temp, vdd, *values = row.split(",")
        point = (corner, int(temp), float(vdd))
        assert [value == "-" for value in values] == [not search.taken_at(n, point) for n in columns]
    assert sum(row.split(",")[-1] != "-" for row in rows) == 1


@pytest.mark.parametrize("point, name", [(("tt", 27, 1.5), "spread"), (("ff", 0, 1.4), "supply_shift_pct")])
def test_figures_file_fails_on_a_missing_figure(point, name):
    result = chosen_result()
    del result["figures"][point][name]
    with pytest.raises(SearchError, match=f"no {name} at {point[0]} {point[1]} C {point[2]:g} V"):
        search.figures_text(result)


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


def test_smaller_area_wins_over_more_bounds_met_at_1p4_v(monkeypatch):
    small = Candidate.from_dict(dict(POINT.as_dict(), quad_fingers=4))
    monkeypatch.setattr(search, "estimated_area", lambda c: 800.0 if c is small else 1000.0)
    large, smaller = fake_result(POINT, 0.9), fake_result(small, 0.9)
    smaller["figures"][("ss", 0, 1.4)]["in_head_v"] = 0.1
    for order in ([large, smaller], [smaller, large]):
        assert sorted(order, key=search.rank_key)[0] is smaller


def test_smaller_spread_wins_at_equal_area(monkeypatch):
    other = Candidate.from_dict(dict(POINT.as_dict(), resistor_l=8.0))
    monkeypatch.setattr(search, "estimated_area", lambda c: 1000.0)
    wide, narrow = fake_result(POINT, 0.9), fake_result(other, 0.9)
    wide["figures"][evaluate.SPREAD_POINT]["spread"] = 0.064
    narrow["figures"][evaluate.SPREAD_POINT]["spread"] = 0.052
    for order in ([wide, narrow], [narrow, wide]):
        assert sorted(order, key=search.rank_key)[0] is narrow


def test_undrawable_point_ranks_below_a_drawn_one(monkeypatch):
    other = Candidate.from_dict(dict(POINT.as_dict(), mim_units=12))
    monkeypatch.setattr(search, "estimated_area", lambda c: math.inf if c is other else 1000.0)
    drawn, undrawn = fake_result(POINT, 0.9), fake_result(other, 0.9)
    for order in ([drawn, undrawn], [undrawn, drawn]):
        assert sorted(order, key=search.rank_key)[0] is drawn


def test_equal_points_rank_the_same_in_any_order(monkeypatch):
    other = Candidate.from_dict(dict(POINT.as_dict(), mim_units=12))
    monkeypatch.setattr(search, "estimated_area", lambda c: 1000.0)
    first, second = fake_result(POINT, 0.9), fake_result(other, 0.9)
    assert sorted([first, second], key=search.rank_key) == sorted([second, first], key=search.rank_key)


def test_rated_range_outside_the_bias_generator_fails():
    result = fake_result(POINT, 0.9)
    for figures in result["figures"].values():
        figures["rated_lowest_a"], figures["rated_highest_a"] = 9.9e-11, 6e-8
    failed = judge.failures(judge.judge(result["figures"]))
    assert failed == ["rated_lowest 9.9e-11 at tt 27 C 1.5 V (min 1e-10)"]
    assert search._round_down(1.04e-10) == 1e-10 and search._round_up(5.98e-8) == 6e-8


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


# AREA OF THE DRAWN CELL
def test_estimated_area_is_that_of_the_drawn_cell():
    from elbin.layout.synapse import synapse
    from elbin.primitives import draw
    chosen, _ = search.read_chosen()
    assert search.estimated_area(chosen) == synapse(draw.new_layout(), chosen).area


def test_point_the_layout_cannot_draw_has_infinite_area():
    wide_quad = Candidate.from_name("q5x1f8_rl2x12vpp_fl20x4f4_c10x10_k1")
    assert search.estimated_area(wide_quad) == math.inf
