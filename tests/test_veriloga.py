import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from elbin.model import card
from elbin.post import veriloga, waveform
from elbin.sizing.devices import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "veriloga" / "synapse.va"
OPTIONS = ROOT / "benches" / "options.spice"
# A card with a plain power law: G_R = 5 pA at I_BIAS = 1 nA, rising in proportion to it.
CONDUCTANCE = 5e-12
CARD = {"quad_slope": 1.4, "share": 0.0, "capacitance": 1.7e-12, "input_drop": 0.8, "bias_reference": 1e-9,
        "conductance_fit0": math.log(CONDUCTANCE), "conductance_fit1": 1.0}
ERRORS = re.compile(r"(?im)^.*(error|unrecognized parameter|out of bounds|cannot|failed).*$")


def compile_view(source, out):
    """Compile a Verilog-A file with OpenVAF, warnings as errors. Returns the exit code and the output."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    done = subprocess.run(["openvaf", "-E", "warnings", str(source), "-o", str(out)],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    out = tmp_path_factory.mktemp("osdi") / "synapse.osdi"
    code, output = compile_view(SOURCE, out)
    assert code == 0, output
    assert "error" not in output.lower(), output
    assert out.stat().st_size > 0
    return out


def run_view(osdi, folder, card_values):
    """Operating point and AC sweep of the view between ideal sources, at 10 nA in and 1 nA of bias."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model = " ".join(f"{name}={value:.10g}" if isinstance(value, float) else f"{name}={value}"
                     for name, value in card_values.items())
    deck = folder / "view.spice"
    deck.write_text("\n".join([
        "* view between ideal sources",
        ".control", f"pre_osdi {osdi}", ".endc",
        f".include {OPTIONS}",
        f".model view synapse {model}",
        "Vdd vdd 0 1.5", "Vpp vpp 0 1.0", "Vss vss 0 0",
        "Iin in 0 dc 10n ac 1", "Ib ibias 0 dc 1n", "Vout out 0 0.5",
        "Nview vdd vpp vss in out ibias view",
        ".control", "op", "print v(in) i(vout)",
        "ac dec 40 0.1 1k", "let gain = mag(i(vout))", "meas ac fc_hz when gain=0.70710678",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise AssertionError(f"the view did not run: {found[0].strip() if found else done.returncode}")
    values = dict(re.findall(r"(?m)^\s*(v\(in\)|i\(vout\)|fc_hz)\s*=\s*(\S+)", log))
    return {name: float(value) for name, value in values.items()}


def test_view_compiles_and_loads(osdi, tmp_path):
    figures = run_view(osdi, tmp_path, CARD)
    assert figures["i(vout)"] == pytest.approx(10e-9, rel=1e-6)
    assert figures["v(in)"] == pytest.approx(1.5 - CARD["input_drop"], abs=1e-6)
    corner = CONDUCTANCE / (2 * math.pi * CARD["capacitance"] * thermal_voltage(27))
    assert figures["fc_hz"] == pytest.approx(corner, rel=0.005)


def test_compile_error_is_reported(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text(SOURCE.read_text().replace("quad_slope * ut))", "quad_slop * ut))", 1))
    code, output = compile_view(broken, tmp_path / "broken.osdi")
    assert code != 0
    assert "error" in output.lower()
    assert not (tmp_path / "broken.osdi").exists()


@pytest.mark.parametrize("change, message", [
    ({"quad_slope": 0.5}, "out of bounds"),
    ({"quad_slop": 1.4}, "unrecognized parameter"),
])
def test_garbled_card_fails(osdi, tmp_path, change, message):
    with pytest.raises(AssertionError, match=message):
        run_view(osdi, tmp_path, CARD | change)


def test_card_names_only_parameters_of_the_view():
    declared = set(re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)", SOURCE.read_text()))
    assert set(card.parameters("tt", 27, 0.0)) <= declared


# BENCH POST

def set_point(monkeypatch, process="tt", temp="27", vdd="1.5"):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_post_fails_without_its_raw_files(monkeypatch, tmp_path):
    set_point(monkeypatch)
    with pytest.raises(waveform.BenchError, match="no raw file .*veriloga_setting.raw"):
        veriloga.measure(tmp_path)


def test_post_holds_to_its_card(monkeypatch, tmp_path):
    set_point(monkeypatch, process="ss")
    with pytest.raises(waveform.BenchError, match="card is for tt, 27 C and 1.5 V, not ss"):
        veriloga.measure(tmp_path)


def test_post_needs_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(waveform.BenchError, match="SIGNOFF_PROCESS"):
        veriloga.measure(tmp_path)
