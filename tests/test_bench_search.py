import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "benches" / "search_lowpass.spice"
# The case deck's corner against I_BIAS, and its rated range.
CORNER_SCALE, EXPONENT, BEND = 20.0, 1.5, 10e-9
LOWEST, HIGHEST = 100e-12, 59e-9
TRIAL = re.compile(r"^corner search: (?:start at|step \d+ to) I_BIAS (\S+) A, corner (\S+) Hz$", re.M)


def corner(bias):
    return CORNER_SCALE * (bias / 1e-9) ** EXPONENT / math.sqrt(1 + bias / BEND)


def bias_for(target):
    low, high = math.log(LOWEST), math.log(HIGHEST)
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if corner(math.exp(middle)) < target else (low, middle)
    return math.exp(low)


def run_case(folder, **values):
    """Run the case deck with some of its parameters changed; ngspice's result and its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = CASE.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value:.6g}", text, flags=re.M)
        assert count == 1, name
    (folder / "benches").symlink_to(ROOT / "benches")
    (folder / "deck.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    trials = [(float(bias), float(fc)) for bias, fc in TRIAL.findall(done.stdout)]
    return done, figures, trials


def test_corner_interpolates_within_one_percent(tmp_path):
    done, _, trials = run_case(tmp_path, setting_a=5e-9)
    assert done.returncode == 0, done.stdout
    bias, fc = trials[0]
    assert bias == pytest.approx(5e-9)
    assert fc == pytest.approx(corner(5e-9), rel=0.01)


@pytest.mark.parametrize("start, order", [(1 / 3, "below first"), (2.0, "above first")])
def test_search_converges_in_three_steps_from_unequal_brackets(tmp_path, start, order):
    target = 100.0
    wanted = bias_for(target)
    done, figures, trials = run_case(tmp_path, setting_a=start * wanted, target_hz=target)
    assert done.returncode == 0, done.stdout
    assert 1 <= figures["search_steps"] <= 3
    assert figures["fc"] == pytest.approx(target, rel=0.005)
    assert figures["search_bias"] == pytest.approx(wanted, rel=0.01)
    (_, first), (_, second) = trials[:2]
    assert (first < target < second) if order == "below first" else (second < target < first)


@pytest.mark.parametrize("target, where", [(5000.0, "above"), (0.4, "below")])
def test_target_outside_the_rated_range_fails_with_a_message(tmp_path, target, where):
    assert not corner(LOWEST) <= target <= corner(HIGHEST)
    done, figures, _ = run_case(tmp_path, target_hz=target)
    assert done.returncode != 0
    assert f"corner search: {target:g} Hz lies {where}" in done.stdout
    assert "search_bias" not in figures
