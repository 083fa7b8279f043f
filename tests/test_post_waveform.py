import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elbin.post import startup, step, thd, waveform
from elbin.sim import fourier, raw_file

CASES = Path(__file__).resolve().parent / "cases" / "bench"
FREQUENCY = 100.0
STEP = 1e-5
PER_PERIOD = 1000


def write_raw(path, vectors):
    """An ngspice binary raw file of one real transient plot, time first."""
    names = list(vectors)
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kinds[name[0]]}" for k, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def sine_run(periods=12, frequency=FREQUENCY, step=STEP):
    """10 nA mean, 5 nA fundamental, 3% second and 1% third harmonic, a bump in the first two periods."""
    time = np.arange(round(periods / (frequency * step)) + 1) * step
    phase = 2 * math.pi * frequency * time
    fundamental = 5e-9
    current = (10e-9 + fundamental * (np.sin(phase) + 0.03 * np.sin(2 * phase) + 0.01 * np.cos(3 * phase))
               + np.where(time < 2 / frequency, 2e-9 * np.sin(phase / 4) ** 2, 0))
    return time, current


# DISTORTION

def test_thd_of_known_harmonics_over_whole_periods():
    time, current = sine_run()
    assert waveform.thd_pct(time, current, FREQUENCY, 8) == pytest.approx(
        100 * math.hypot(0.03, 0.01), rel=1e-6)


def test_thd_with_a_step_that_breaks_the_period_fails():
    time, current = sine_run(step=1 / (FREQUENCY * 999.5))
    with pytest.raises(waveform.BenchError, match="not a whole number"):
        waveform.thd_pct(time, current, FREQUENCY, 8)


def test_thd_over_more_periods_than_the_run_holds_fails():
    time, current = sine_run(periods=7)
    with pytest.raises(waveform.BenchError, match="fewer than 8 periods"):
        waveform.thd_pct(time, current, FREQUENCY, 8)


def test_harmonic_distortion_of_broken_periods_fails():
    _, current = sine_run()
    with pytest.raises(fourier.DistortionError, match="whole periods"):
        fourier.harmonic_distortion(current[:8 * PER_PERIOD + 3], 8)


def test_thd_told_the_wrong_frequency_fails():
    time, current = sine_run(frequency=50)
    with pytest.raises(waveform.BenchError, match="strongest component"):
        waveform.thd_pct(time, current, FREQUENCY, 8)


def test_thd_on_a_grid_that_is_not_uniform_fails():
    time, current = sine_run()
    time = time.copy()
    time[500] += STEP / 3
    with pytest.raises(waveform.BenchError, match="not uniform"):
        waveform.thd_pct(time, current, FREQUENCY, 8)


def test_thd_post_prints_its_figures(tmp_path, monkeypatch, capsys):
    time, current = sine_run()
    write_raw(tmp_path / "thd.raw", {"time": time, "i(vout)": current,
                                     "v(in)": 0.7 - 0.1 * np.sin(2 * math.pi * FREQUENCY * time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main(["--frequency", "100", "--periods", "8"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_pct"]) == pytest.approx(100 * math.hypot(0.03, 0.01), rel=1e-5)
    assert float(lines["in_min_v"]) == pytest.approx(0.6, abs=1e-6)


def test_thd_post_takes_the_frequency_from_a_run_parameter(tmp_path, monkeypatch, capsys):
    time, current = sine_run()
    write_raw(tmp_path / "thd.raw", {"time": time, "i(vout)": current,
                                     "v(in)": 0.7 - 0.1 * np.sin(2 * math.pi * FREQUENCY * time)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SIGNAL_HZ", "100.0")
    assert thd.main(["--frequency-parameter", "signal_hz", "--periods", "8"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_pct"]) == pytest.approx(100 * math.hypot(0.03, 0.01), rel=1e-5)


@pytest.mark.parametrize("value", [None, "fast"])
def test_thd_post_without_a_readable_parameter_fails(tmp_path, monkeypatch, capsys, value):
    time, current = sine_run()
    write_raw(tmp_path / "thd.raw", {"time": time, "i(vout)": current, "v(in)": 0.7 + 0 * time})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_SIGNAL_HZ", raising=False)
    if value is not None:
        monkeypatch.setenv("SIGNOFF_SIGNAL_HZ", value)
    assert thd.main(["--frequency-parameter", "signal_hz", "--periods", "8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_SIGNAL_HZ" in captured.err


# READING

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """The raw file that ngspice writes for the RC charge of tests/cases/bench/rc.spice."""
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.spice").write_text((CASES / "rc.spice").read_text())
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", "rc.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rc.raw"


def test_ngspice_raw_file_is_read(rc_raw):
    run = raw_file.read(rc_raw, ["v(out)", "I(V1)"])
    assert run["time"][-1] == pytest.approx(5e-6)
    assert run["v(out)"][-1] == pytest.approx(1 - math.exp(-(5e-6 - 10e-9) / 1e-6), abs=1e-3)
    assert run["I(V1)"][-1] == pytest.approx(-(1 - run["v(out)"][-1]) / 1e3, rel=1e-6)


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(raw_file.RawError, match="no raw file"):
        raw_file.read(tmp_path / "thd.raw", ["i(vout)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert thd.main(["--frequency", "100", "--periods", "8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "thd: no raw file" in captured.err


@pytest.mark.parametrize("damage", ["truncated", "text", "count"])
def test_garbled_raw_file_fails(tmp_path, damage, rc_raw):
    data = rc_raw.read_bytes()
    garbled = {"truncated": data[:len(data) * 2 // 3],
               "text": b"this is not a raw file\n",
               "count": data.replace(b"No. Points: 44", b"No. Points: 4x")}[damage]
    path = tmp_path / "rc.raw"
    path.write_bytes(garbled)
    with pytest.raises(raw_file.RawError, match="not a raw file that can be read"):
        raw_file.read(path, ["v(out)"])


def test_missing_vector_fails(rc_raw):
    with pytest.raises(raw_file.RawError, match="no vector v\\(in\\)"):
        raw_file.read(rc_raw, ["v(in)"])


def test_vector_that_is_not_finite_fails(tmp_path):
    time = np.linspace(0, 1, 5)
    write_raw(tmp_path / "bad.raw", {"time": time, "v(in)": [0, 1, math.nan, 1, 0]})
    with pytest.raises(raw_file.RawError, match="not real and finite"):
        raw_file.read(tmp_path / "bad.raw", ["v(in)"])


# STEP

RISE, FALL, STOP = 2e-3, 12e-3, 22e-3


def step_run(peak, rise_ramp, trough, fall_ramp, in_min):
    """A 5 nA to 75 nA source step and back, the output straight to a peak or trough and back."""
    # Half way is 35 nA out, reached at 35 nA / (peak - start) of the ramp time.
    time = np.arange(round(STOP / 1e-6) + 1) * 1e-6
    source = np.interp(time, [0, RISE - 0.5e-6, RISE + 0.5e-6, FALL - 0.5e-6, FALL + 0.5e-6, STOP],
                       [5e-9, 5e-9, 75e-9, 75e-9, 5e-9, 5e-9])
    output = np.interp(time, [0, RISE, RISE + rise_ramp, RISE + 2 * rise_ramp,
                              FALL, FALL + fall_ramp, FALL + 2 * fall_ramp, STOP],
                       [5e-9, 5e-9, peak, 75e-9, 75e-9, trough, 5e-9, 5e-9])
    v_in = np.full(len(time), 0.6)
    v_in[len(time) // 2] = in_min
    return {"time": time, "source": source, "output": output, "v(in)": v_in}


# In FIRST the rise has the greater overshoot and delay, in SECOND the fall.
FIRST = dict(peak=80e-9, rise_ramp=1e-3, trough=3e-9, fall_ramp=0.5e-3, in_min=0.3)
SECOND = dict(peak=76e-9, rise_ramp=0.2e-3, trough=1e-9, fall_ramp=3e-3, in_min=0.2)


def test_edge_figures_of_a_known_step():
    run = step_run(**FIRST)
    rise, fall = waveform.edge_figures(run["time"], run["source"], run["output"])
    assert rise["overshoot"] == pytest.approx(100 * 5 / 70, rel=1e-6)
    assert rise["delay_s"] == pytest.approx(1e-3 * 35 / 75, rel=1e-6)
    assert fall["overshoot"] == pytest.approx(100 * 2 / 70, rel=1e-6)
    assert fall["delay_s"] == pytest.approx(0.5e-3 * 35 / 72, rel=1e-6)


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_step_figures_take_the_worst_in_either_order(order):
    figures = waveform.step_figures([step_run(**values) for values in order])
    assert figures["in_min_v"] == pytest.approx(0.2)
    assert figures["overshoot"] == pytest.approx(100 * 5 / 70, rel=1e-6)
    assert figures["delay_ms"] == pytest.approx(3 * 35 / 74, rel=1e-6)


def test_step_that_has_not_settled_fails():
    run = step_run(**FIRST)
    still_falling = np.where(run["time"] > FALL, 75e-9 - 70e-9 * (run["time"] - FALL) / 11e-3, run["output"])
    with pytest.raises(waveform.BenchError, match="not settled"):
        waveform.edge_figures(run["time"], run["source"], still_falling)


def test_source_with_a_third_edge_fails():
    run = step_run(**FIRST)
    source = np.where(run["time"] > 20e-3, 75e-9, run["source"])
    with pytest.raises(waveform.BenchError, match="crosses half way 3 times"):
        waveform.edge_figures(run["time"], source, run["output"])


def test_step_post_reads_both_runs(tmp_path, monkeypatch, capsys):
    for which, values in zip(step.RUNS, (FIRST, SECOND)):
        run = step_run(**values)
        write_raw(tmp_path / f"step_{which}.raw", {"time": run["time"], "i(vsource)": -run["source"],
                                                  "i(vout)": run["output"], "v(in)": run["v(in)"]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["in_min_v"]) == pytest.approx(0.2)
    assert float(lines["overshoot"]) == pytest.approx(100 * 5 / 70, rel=1e-5)
    assert float(lines["delay_ms"]) == pytest.approx(3 * 35 / 74, rel=1e-5)


# START-UP

TAU = 50e-3


def exponential(start_over_final, stop=1.0, step=1e-3):
    time = np.arange(round(stop / step) + 1) * step
    return time, 10e-9 * (1 + (start_over_final - 1) * np.exp(-time / TAU))


def test_settle_time_of_a_rising_exponential():
    time, current = exponential(0)
    assert waveform.settle_time(time, current) == pytest.approx(TAU * math.log(100), abs=1e-5)


def test_settle_time_of_a_falling_exponential():
    time, current = exponential(3)
    assert waveform.settle_time(time, current) == pytest.approx(TAU * math.log(200), abs=1e-5)


def test_settle_time_past_half_the_run_fails():
    time, current = exponential(0, stop=0.3)
    with pytest.raises(waveform.BenchError, match="still settling"):
        waveform.settle_time(time, current)


@pytest.mark.parametrize("pair", [(10e-9, 10.1e-9), (10.1e-9, 10e-9)])
def test_spread_in_either_order(pair):
    assert waveform.spread_pct(*pair) == pytest.approx(1)


def test_spread_of_a_dead_output_fails():
    with pytest.raises(waveform.BenchError, match="not both positive"):
        waveform.spread_pct(10e-9, 0)


def test_startup_post_takes_the_slower_start(tmp_path, monkeypatch, capsys):
    for start, ratio in zip(startup.STARTS, (0, 3)):
        time, current = exponential(ratio)
        write_raw(tmp_path / f"startup_{start}.raw",
                  {"time": time, "i(vout)": current, "v(in)": 0.8 - 0.5 * np.exp(-time / TAU) * ratio / 3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["settle_ms"]) == pytest.approx(1e3 * TAU * math.log(200), abs=1e-2)
    assert float(lines["op_spread_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(lines["in_min_v"]) == pytest.approx(0.3)
