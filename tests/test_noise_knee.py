import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elbin.post import knee

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "benches" / "noise_resistor.spice"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("noise")
    (folder / "benches").symlink_to(ROOT / "benches")
    shutil.copy(CASE, folder / "deck.spice")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def case_parameter(name):
    return float(re.search(rf"^\.param {name} = (\S+)$", CASE.read_text(), re.M).group(1))


def test_knee_of_a_resistor_is_the_hand_calculation(noise_run):
    # The output density is S(f) = R^2 (KF I^2 / f + 4 k T / R) = A/f + B, so the knee is A/B.
    resistance, current, flicker = (case_parameter(name) for name in ("resistance", "current", "flicker"))
    hand = flicker * current ** 2 * resistance / (4 * BOLTZMANN * (27 + KELVIN))
    assert 1 < hand < 1e5
    assert knee.knee(*knee.spectra(noise_run / knee.RAW)) == pytest.approx(hand, rel=1e-3)


def test_parts_add_up_to_the_output_noise(noise_run):
    frequency, flicker, white = knee.spectra(noise_run / knee.RAW)
    assert np.allclose(flicker * frequency, flicker[0] * frequency[0], rtol=1e-6)
    assert np.allclose(white, white[0], rtol=1e-6)


def test_missing_output_fails(tmp_path):
    with pytest.raises(knee.KneeError, match="no raw file"):
        knee.spectra(tmp_path / knee.RAW)


def test_cut_output_fails(noise_run, tmp_path):
    data = (noise_run / knee.RAW).read_bytes()
    (tmp_path / knee.RAW).write_bytes(data[:len(data) - 100])
    with pytest.raises(knee.KneeError):
        knee.spectra(tmp_path / knee.RAW)


def test_garbled_header_fails(noise_run, tmp_path):
    data = (noise_run / knee.RAW).read_bytes()
    (tmp_path / knee.RAW).write_bytes(data.replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(knee.KneeError):
        knee.spectra(tmp_path / knee.RAW)


@pytest.mark.parametrize("start, stop, message", [(1, 10, "stays above"), (1e3, 1e5, "lies below")])
def test_sweep_without_the_knee_fails(start, stop, message):
    frequency = np.logspace(np.log10(start), np.log10(stop), 21)
    with pytest.raises(knee.KneeError, match=message):
        knee.knee(frequency, 1e-24 * 100 / frequency, np.full_like(frequency, 1e-24))
