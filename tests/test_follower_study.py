import math
from pathlib import Path

import numpy as np
import pytest

from elbin.sim import ngspice
from elbin.sizing import analysis
from elbin.sizing import follower_study as study
from elbin.sizing.candidate import Candidate

CASES = Path(__file__).resolve().parent / "cases" / "follower_study"
CHOSEN = Candidate(5.0, 1.0, 8, "pfet_01v8_lvt", 1.0, 2.0, "vpp", "pfet_01v8_lvt", 10.0, 1.0, 12, 10.0, 6, 1)
FREQUENCY = 10.0 ** (np.arange(121) / 40)
NAMED = {("first_cell", 1.4): "c0v140", ("lvt_l1", 1.4): "c1v140"}


@pytest.fixture
def areas(monkeypatch):
    """Areas of W L fingers, so the picks do not draw layouts."""
    monkeypatch.setattr(study.geometry, "pfet_area", lambda w, l, fingers, kind: w * l * fingers)


def lowpass(corner):
    return 1.0 / np.sqrt(1 + (FREQUENCY / corner) ** 2)


def write_hold(folder, corners, nodes=(0.79, 0.79)):
    """Hold outputs of the two instances of NAMED at both references, corners[tag] in Hz."""
    folder.mkdir(exist_ok=True)
    for reference in study.REFERENCES:
        suffix = round(reference * 100)
        (folder / f"hold_op_{suffix}.txt").write_text(
            " " + " ".join(f"v1_{t} vds_{t}" for t in NAMED.values()) + "\n "
            + " ".join(f"{nodes[0]:.6e} {nodes[1]:.6e}" for _ in NAMED.values()) + "\n")
        (folder / f"hold_ac_{suffix}.txt").write_text(
            " frequency " + " ".join(f"g_{t}" for t in NAMED.values()) + "\n" + "".join(
                f" {f:.8e} " + " ".join(f"{g:.8e}" for g in values) + "\n"
                for f, *values in zip(FREQUENCY, *(lowpass(corners[t]) for t in NAMED.values()))))


# VARIANTS

@pytest.mark.parametrize("squares, l, expected", [
    (120, 1, (20.0, 6)), (120, 8, (20.0, 48)), (20, 1, (20.0, 1)), (20.01, 1, (10.005, 2))])
def test_fewest_fingers_of_at_most_20_um(squares, l, expected):
    assert study.fingers_for(squares, l) == expected


def test_lengths_keep_the_first_cell_squares():
    found = {variant.name: variant for variant in study.variants(CHOSEN)}
    assert list(found) == ["first_cell", "lvt_l1", "lvt_l2", "lvt_l4", "lvt_l8"]
    for variant in found.values():
        f = variant.follower
        assert f.kind == "pfet_01v8_lvt" and f.w <= 20 and f.w * f.fingers / f.l == pytest.approx(120)


def test_cascode_variants_join_only_when_sized():
    device = study.Device(study.LVT, 20.0, 0.35, 2)
    found = {variant.name: variant for variant in study.variants(CHOSEN, {"cascode_lvt_wide": device})}
    assert found["cascode_lvt_wide"].cascode == device
    assert found["cascode_lvt_wide"].follower.fingers == 18
    assert "cascode_regular" not in found and "cascode_lvt" not in found


def test_cascode_takes_the_follower_drain():
    variant = study.Variant("cascode_lvt", "", study.Device(study.LVT, 10.0, 1.0, 12),
                            study.Device(study.LVT, 20.0, 0.35, 2))
    lines = study.cell_text(CHOSEN, variant, "cand3").splitlines()
    assert lines[0].startswith(".subckt cand3 ") and lines[-1] == ".ends"
    assert lines[-2].startswith("XMC VSS IN VC VPP sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 m=2 mult=2 AD=")
    assert [line for line in lines if line.startswith("XMF")][0].startswith("XMF VC IN V1 VPP ")
    assert not any("XMF VSS" in line for line in lines)


def test_cell_without_its_follower_line_fails(monkeypatch):
    monkeypatch.setattr(study, "subcircuit", lambda candidate, name: f".subckt {name}\n.ends")
    variant = study.Variant("cascode_lvt", "", study.Device(study.LVT, 10.0, 1.0, 12),
                            study.Device(study.LVT, 20.0, 0.35, 2))
    with pytest.raises(study.StudyError, match="0 lines"):
        study.cell_text(CHOSEN, variant, "cand0")


def test_hold_deck_holds_each_reference_bias():
    found = study.variants(CHOSEN)[:2]
    biases = {(variant.name, reference): 1e-9 * (k + 1) + reference * 1e-12
              for k, variant in enumerate(found) for reference in study.REFERENCES}
    deck, outputs, named = study.hold_deck(".lib kit tt", CHOSEN, found, 0, biases)
    lines = deck.splitlines()
    assert outputs == ["hold_op_150.txt", "hold_ac_150.txt", "hold_op_140.txt", "hold_ac_140.txt"]
    assert named[("lvt_l1", 1.95)] == "c1v195"
    assert f"alter Ib_c1v195 dc={biases[('lvt_l1', 1.4)]:.6g}" in lines
    assert lines.count(study.HOLD_AC) == 2 and "option temp=0" in lines


# READING

def test_headroom_nodes_of_a_run():
    found = study.read_nodes(CASES / "head.txt", NAMED)
    assert found["first_cell"] == (2.00111067e-01, 6.19086153e-01, 6.19086153e-01, 6.98264837e-08)


def test_garbled_headroom_file_fails():
    with pytest.raises(ngspice.SpiceError, match="fields for"):
        study.read_nodes(CASES / "head_garbled.txt", NAMED)


def test_missing_headroom_file_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no sweep file"):
        study.read_nodes(tmp_path / "head.txt", NAMED)


def test_file_without_an_instance_fails():
    with pytest.raises(ngspice.SpiceError, match="no column in_c2v140"):
        study.read_nodes(CASES / "head.txt", {("lvt_l2", 1.4): "c2v140"})


def test_held_corners_are_read_at_every_reference(tmp_path):
    write_hold(tmp_path, {"c0v140": 100.0, "c1v140": 84.0})
    found = study.read_hold(tmp_path, NAMED)
    assert found[("first_cell", 1.5)]["corner"][1.4] == pytest.approx(100.0, rel=2e-3)
    assert found[("lvt_l1", 1.4)]["corner"][1.4] == pytest.approx(84.0, rel=2e-3)
    assert found[("lvt_l1", 1.4)]["vds"][1.4] == 0.79


def test_hold_without_its_ac_file_fails(tmp_path):
    write_hold(tmp_path, {"c0v140": 100.0, "c1v140": 84.0})
    (tmp_path / "hold_ac_140.txt").unlink()
    with pytest.raises(ngspice.SpiceError, match="no sweep file"):
        study.read_hold(tmp_path, NAMED)


def test_hold_with_a_non_number_fails(tmp_path):
    write_hold(tmp_path, {"c0v140": 100.0, "c1v140": 84.0})
    path = tmp_path / "hold_op_150.txt"
    path.write_text(path.read_text().replace("7.900000e-01", "nan", 1))
    with pytest.raises(ngspice.SpiceError, match="nan"):
        study.read_hold(tmp_path, NAMED)


def test_unresolved_held_corner_is_nan_and_never_zero(tmp_path):
    write_hold(tmp_path, {"c0v140": 100.0, "c1v140": 1e6})
    corner = study.read_hold(tmp_path, NAMED)[("lvt_l1", 1.5)]["corner"][1.4]
    assert math.isnan(corner)


# SETTING

def sweep(bias_slope=1.0):
    return [(bias, 20.0 * (bias / 1e-9) ** bias_slope) for bias in (1e-9, 3e-9, 1e-8)]


def test_setting_interpolates_in_the_sweep():
    bias, slope = study.setting_of(sweep())
    assert bias == pytest.approx(5e-9) and slope == pytest.approx(1.0)


def test_setting_passes_over_unresolved_and_falling_points():
    points = [(3e-10, math.nan)] + sweep() + [(3e-8, 150.0)]
    assert study.setting_of(points)[0] == pytest.approx(5e-9)


@pytest.mark.parametrize("target", [19.9, 200.1])
def test_setting_just_outside_the_sweep_fails(target):
    with pytest.raises(analysis.AnalysisError):
        study.setting_of(sweep(), target)


# PICKING

@pytest.mark.parametrize("corners, expected", [
    ({1.5: 100.0, 1.8: 92.0, 1.95: 88.0}, 12.0),
    ({1.5: 100.0, 1.8: 88.0, 1.95: 92.0}, 12.0),
    ({1.5: 100.0, 1.8: 107.0, 1.95: 95.0}, 7.0)])
def test_shift_is_the_largest_change_either_way(corners, expected):
    assert study.shift(corners, 1.5) == pytest.approx(expected)


def test_shift_from_1v4_takes_every_supply_above():
    corners = {1.4: 104.0, 1.5: 100.0, 1.8: 90.0, 1.95: 83.2}
    assert study.shift(corners, 1.4) == pytest.approx(20.0)
    assert study.shift(corners, 1.5) == pytest.approx(16.8)


@pytest.mark.parametrize("corners", [{1.5: 100.0, 1.8: math.nan, 1.95: 90.0}, {1.8: 90.0, 1.95: 85.0},
                                     {1.5: 0.0, 1.8: 90.0, 1.95: 85.0}])
def test_shift_of_unresolved_corners_fails(corners):
    with pytest.raises(study.StudyError):
        study.shift(corners, 1.5)


@pytest.mark.parametrize("values", [[0.12, 0.10, 0.11], [0.10, 0.12, 0.11]])
def test_least_vds_in_either_order(values):
    assert study.least_vds({"a": values}) == {"a": 0.10}


def options():
    return [study.Variant("small", "", study.Device(study.LVT, 10.0, 1.0, 12), study.Device(study.LVT, 20.0, 0.35, 2)),
            study.Variant("large", "", study.Device(study.LVT, 10.0, 1.0, 12), study.Device(study.LVT, 20.0, 0.35, 4))]


def test_pick_takes_the_least_area_that_holds(areas):
    small, large = options()
    vds = {small: study.LEAST_VDS, large: 0.2}
    assert study.pick_cascode([small, large], vds) is small
    assert study.pick_cascode([large, small], vds) is small


def test_pick_passes_over_a_size_just_short_of_4_ut(areas):
    small, large = options()
    vds = {small: study.LEAST_VDS - 1e-6, large: study.LEAST_VDS}
    assert study.pick_cascode([small, large], vds) is large


def test_pick_with_no_size_that_holds_fails(areas):
    small, large = options()
    with pytest.raises(study.StudyError, match="no cascode size"):
        study.pick_cascode([small, large], {small: 0.05, large: 0.09})


def rows(shifts, failure_at=None):
    found = {}
    for point, value in zip(study.POINTS, shifts):
        found[point] = ({"failure": "no 100 Hz setting"} if point == failure_at
                        else {"failure": None, "shift": {1.5: value, 1.4: value + 1}})
    return found


@pytest.mark.parametrize("shifts, expected", [((2.0, 5.0, 3.0), (5.0, ("ss", 0))),
                                              ((2.0, 3.0, 5.0), (5.0, ("ff", 70))),
                                              ((5.0, 5.0, 3.0), (5.0, ("tt", 27)))])
def test_worst_shift_over_the_points(shifts, expected):
    assert study.worst_shift(rows(shifts), 1.5) == expected


def test_worst_shift_of_a_failed_point_is_infinite():
    assert study.worst_shift(rows((2.0, 3.0, 4.0), ("ss", 0)), 1.5) == (math.inf, ("ss", 0))


def head(in_v, off=False):
    return {"in_v": in_v, "input_off": off}


def test_headroom_cost_against_the_first_cell():
    assert study.headroom_cost(head(0.196), head(0.184)) == pytest.approx(0.012)
    assert study.headroom_cost(head(0.196), head(0.198)) == pytest.approx(-0.002)
    assert study.headroom_cost(head(0.196), head(0.3, off=True)) == math.inf
    with pytest.raises(study.StudyError, match="first cell"):
        study.headroom_cost(head(0.196, off=True), head(0.19))


def results(**figures):
    found = {"first_cell": {"rows": rows((16.0, 16.0, 14.0)), "headroom": head(0.196)}}
    for name, (shift, in_v) in figures.items():
        found[name] = {"rows": rows((shift, shift - 1, shift - 2)), "headroom": head(in_v)}
    return found


def test_recommendation_takes_the_least_area_in_either_order():
    found = results(a=(2.0, 0.196), b=(2.0, 0.196))
    assert study.recommend(found, {"first_cell": 1, "a": 300, "b": 200}) == "b"
    assert study.recommend(found, {"first_cell": 1, "a": 200, "b": 300}) == "a"


@pytest.mark.parametrize("shift, in_v, expected", [
    (7.0, 0.1941, "a"), (7.01, 0.196, None), (2.0, 0.1939, None)])
def test_recommendation_just_past_each_threshold(shift, in_v, expected):
    assert study.recommend(results(a=(shift, in_v)), {"first_cell": 1, "a": 2}) == expected


# TRIM

def test_trim_scales_a_saturated_sink():
    assert study.trimmed(75e-9, 70e-9) == pytest.approx(75e-9 * 75 / 70)


def test_trim_holds_a_sink_out_of_saturation():
    assert study.trimmed(75e-9, 75e-9 / 1.51) == 75e-9
