import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elbin.post import neuron
from elbin.sim import raw_file

CASES = Path(__file__).resolve().parent / "cases" / "neuron"
VDD = 1.5
FIRST_SPIKE = 1e-6
SPACING = 5e-6
GRID = 10e-9

# Each shape is (peak, rise, top, fall) in V and s, a full spike 0.4 us wide at half VDD.
FULL = (VDD, 0.1e-6, 0.3e-6, 0.1e-6)
LOW = (1.4, 0.1e-6 * 1.4 / VDD, 0.3e-6, 0.1e-6 * 1.4 / VDD)
NARROW = (VDD, 0.1e-6, 0.2e-6, 0.1e-6)
SLOW = (VDD, 0.2e-6, 0.3e-6, 0.1e-6)

# The ngspice run at 2.5 nA is the farthest from proportion.
RATE_PERIODS = {10.0: 10e-6, 2.5: 38.5e-6, 30.0: 3.4e-6, 75.0: 1.35e-6}
RATE_INPUTS_V = {10.0: (0.35, 0.55), 2.5: (0.30, 0.50), 30.0: (0.40, 0.62), 75.0: (0.45, 0.60)}
SAG_PERIODS = (10e-6, 10.4e-6, 9.8e-6)
REFRACTORY_HOLDS = {"short": 3e-6, "long": 40e-6}
PULSE_CHARGE = 1e-3 * 0.2e-6            # of iload's 1 mA trapezoid in each period


def spike_train(shapes, stop=None):
    """Time and SPIKE of trapezoid spikes SPACING apart, sampled on GRID and at every corner."""
    corners_time, corners_value = [0.0], [0.0]
    for number, (peak, rise, top, fall) in enumerate(shapes):
        start = FIRST_SPIKE + number * SPACING
        corners_time += [start, start + rise, start + rise + top, start + rise + top + fall]
        corners_value += [0.0, peak, peak, 0.0]
    stop = FIRST_SPIKE + len(shapes) * SPACING if stop is None else stop
    corners_time.append(max(stop, corners_time[-1]) + SPACING)
    corners_value.append(0.0)
    corners = np.asarray(corners_time)
    time = np.union1d(np.arange(round(stop / GRID) + 1) * GRID, corners[corners < stop])
    return time, np.interp(time, corners_time, corners_value)


def spike_source(period):
    """Deck lines of a PULSE train of FULL spikes on SPIKE into a resistor."""
    return [f"vspike spike 0 PULSE(0 {VDD} {FIRST_SPIKE} 0.1u 0.1u 0.3u {period:.6g})", "rspike spike 0 1k"]


def simulate(folder, name, lines, stop, vectors):
    """The raw file that ngspice writes for a tiny deck of the lines."""
    deck = [f"* {name}", *lines, ".control", f"tran 0.05u {stop:.6g}", f"write {name}.raw {vectors}",
            ".endc", ".end", ""]
    (folder / f"{name}.spice").write_text("\n".join(deck))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / f"{name}.raw").is_file(), done.stdout + done.stderr
    return folder / f"{name}.raw"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """A folder of every raw file that the neuron benches write, from PULSE sources."""
    folder = tmp_path_factory.mktemp("neuron")

    # Rate at four inputs
    for current, period in RATE_PERIODS.items():
        stop = FIRST_SPIKE + 2.5 * period
        low, high = RATE_INPUTS_V[current]
        lines = spike_source(period) + [f"vin in 0 PWL(0 {low} {stop:.6g} {high})", "rin in 0 1k"]
        simulate(folder, f"rate_{current:g}", lines, stop, "v(spike) v(in)")

    # Three supply levels
    for level, period in enumerate(SAG_PERIODS):
        stop = FIRST_SPIKE + 2.5 * period
        simulate(folder, f"sag_{level}", spike_source(period), stop, "v(spike)")

    # Short and long refractory
    for which, hold in REFRACTORY_HOLDS.items():
        stop = hold + 10e-6
        lines = spike_source(50e-6) + [
            f"vmembrane membrane 0 PWL(0 0.4 1u 0.9 1.1u 0 {hold:.6g} 0 {hold + 100e-6:.6g} 1)",
            ".subckt neuron drive", "evm vm 0 drive 0 1", "rvm vm 0 1k", ".ends", "xneuron membrane neuron"]
        simulate(folder, f"refractory_{which}", lines, stop, "v(spike) v(xneuron.vm)")

    # Spike and supply current
    simulate(folder, "spike", spike_source(SPACING), 13e-6, "v(spike)")
    lines = spike_source(SPACING) + [
        f"vdd vdd 0 {VDD}", "rload vdd 0 15k", f"iload vdd 0 PULSE(0 1m 1.5u 0.1u 0.1u 0.1u {SPACING})"]
    simulate(folder, "power", lines, 13e-6, "v(spike) i(vdd)")
    return folder


def folder_of(runs, tmp_path, names):
    """A run folder holding copies of the named raw files."""
    for name in names:
        shutil.copy(runs / name, tmp_path / name)
    return tmp_path


# EDGES AND PERIOD

def test_crossings_are_interpolated_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.5, 0.0])
    assert neuron.crossings(time, signal, 0.25) == pytest.approx([0.25])
    assert neuron.crossings(time, signal, 0.25, rising=False) == pytest.approx([2.5])


def test_period_of_a_spike_train():
    time, spike = spike_train([FULL] * 3)
    assert neuron.period(time, spike, VDD) == pytest.approx(SPACING, rel=1e-9)


def test_period_of_one_spike_fails():
    time, spike = spike_train([FULL])
    with pytest.raises(neuron.BenchError, match="1 spikes in"):
        neuron.period(time, spike, VDD)


# RATE AND LINEARITY

LOW_END_WORST = {10.0: 100.0, 2.5: 26.0, 30.0: 294.0, 75.0: 735.0}
HIGH_END_WORST = {10.0: 100.0, 2.5: 25.5, 30.0: 297.0, 75.0: 720.0}


@pytest.mark.parametrize("rates", [LOW_END_WORST, HIGH_END_WORST, dict(reversed(LOW_END_WORST.items())),
                                   dict(reversed(HIGH_END_WORST.items()))])
def test_linearity_takes_the_worst_deviation(rates):
    assert neuron.linearity_pct(rates) == pytest.approx(4.0, rel=1e-9)


def test_linearity_without_the_reference_fails():
    with pytest.raises(neuron.BenchError, match="reference input"):
        neuron.linearity_pct({2.5: 25.0, 30.0: 300.0})


def test_linearity_of_the_reference_alone_fails():
    with pytest.raises(neuron.BenchError, match="second input"):
        neuron.linearity_pct({10.0: 100.0})


def test_rate_figures_of_every_input(runs, tmp_path):
    folder = folder_of(runs, tmp_path, [f"rate_{current:g}.raw" for current in RATE_PERIODS])
    figures = neuron.rate_figures(folder, VDD)
    assert figures["hz_at_10na"] == pytest.approx(1e5, rel=1e-6)
    assert figures["linearity_pct"] == pytest.approx(100 * (40 / 38.5 - 1), rel=1e-6)
    assert figures["in_min_v"] == pytest.approx(0.30, abs=1e-9)
    assert figures["in_max_v"] == pytest.approx(0.62, abs=1e-9)


def test_rate_figures_of_a_mismatch_sample(runs, tmp_path):
    folder = folder_of(runs, tmp_path, ["rate_10.raw"])
    figures = neuron.rate_figures(folder, VDD)
    assert sorted(figures) == ["hz_at_10na", "in_max_v", "in_min_v"]
    assert figures["hz_at_10na"] == pytest.approx(1e5, rel=1e-6)
    assert figures["in_min_v"] == pytest.approx(0.35, abs=1e-9)


def test_rate_folder_with_some_inputs_fails(tmp_path):
    for name in ("rate_10.raw", "rate_30.raw"):
        (tmp_path / name).write_bytes(b"")
    with pytest.raises(neuron.BenchError, match="no run at 2.5, 75 nA"):
        neuron.rate_figures(tmp_path, VDD)


def test_rate_folder_without_the_reference_fails(tmp_path):
    for name in ("rate_2.5.raw", "rate_30.raw", "rate_75.raw"):
        (tmp_path / name).write_bytes(b"")
    with pytest.raises(neuron.BenchError, match="no run at 10 nA"):
        neuron.rate_figures(tmp_path, VDD)


# SUPPLY SAG

@pytest.mark.parametrize("rates, expected", [([100.0, 97.0, 102.0], 3.0), ([100.0, 102.0, 97.0], 3.0),
                                             ([100.0, 101.0, 104.0], 4.0), ([100.0, 96.0, 99.0], 4.0)])
def test_supply_change_takes_the_largest(rates, expected):
    assert neuron.change_pct(rates) == pytest.approx(expected, rel=1e-9)


def test_supply_change_of_one_rate_fails():
    with pytest.raises(neuron.BenchError, match="at least two rates"):
        neuron.change_pct([100.0])


def test_sag_figures_of_three_supplies(runs, tmp_path):
    folder = folder_of(runs, tmp_path, [f"sag_{level}.raw" for level in range(3)])
    figures = neuron.sag_figures(folder, VDD)
    assert figures["rate_change_pct"] == pytest.approx(100 * (1 - 10 / 10.4), rel=1e-6)
    assert figures["hz_at_corner_vdd"] == pytest.approx(1e5, rel=1e-6)
    assert figures["hz_at_top_vdd"] == pytest.approx(1 / 9.8e-6, rel=1e-6)


# REFRACTORY

def membrane_run(floor, top):
    """One FULL spike and a membrane reset to the floor at 1.1 us that ramps to the top from 3 us to 10 us."""
    time, spike = spike_train([FULL], stop=12e-6)
    membrane = np.interp(time, [0, 1e-6, 1.1e-6, 3e-6, 10e-6, 12e-6], [0.4, 0.9, floor, floor, top, top])
    return time, spike, membrane


def test_refractory_of_a_membrane_ramp():
    expected = 3e-6 + 0.02 * 7e-6 - 1.05e-6
    assert neuron.refractory_s(*membrane_run(0.0, 1.0), VDD) == pytest.approx(expected, rel=1e-9)


def test_membrane_just_below_half_restart_is_reset():
    floor = 0.99 * neuron.RESTART_V / 2
    expected = 3e-6 + (neuron.RESTART_V - floor) / (1 - floor) * 7e-6 - 1.05e-6
    assert neuron.refractory_s(*membrane_run(floor, 1.0), VDD) == pytest.approx(expected, rel=1e-9)


def test_membrane_just_above_half_restart_is_not_reset():
    with pytest.raises(neuron.BenchError, match="never reset"):
        neuron.refractory_s(*membrane_run(1.01 * neuron.RESTART_V / 2, 1.0), VDD)


def test_membrane_rising_just_past_restart_ends_the_period():
    top = 1.005 * neuron.RESTART_V
    expected = 3e-6 + neuron.RESTART_V / top * 7e-6 - 1.05e-6
    assert neuron.refractory_s(*membrane_run(0.0, top), VDD) == pytest.approx(expected, rel=1e-9)


def test_membrane_stopping_just_short_of_restart_fails():
    with pytest.raises(neuron.BenchError, match="does not rise again"):
        neuron.refractory_s(*membrane_run(0.0, 0.995 * neuron.RESTART_V), VDD)


def test_refractory_without_a_spike_fails():
    time, _, membrane = membrane_run(0.0, 1.0)
    with pytest.raises(neuron.BenchError, match="no spike"):
        neuron.refractory_s(time, np.zeros_like(time), membrane, VDD)


def test_refractory_figures_of_both_biases(runs, tmp_path):
    folder = folder_of(runs, tmp_path, ["refractory_short.raw", "refractory_long.raw"])
    figures = neuron.refractory_figures(folder, VDD)
    assert figures["short_ms"] == pytest.approx((3e-6 + 2e-6 - 1.05e-6) * 1e3, rel=1e-6)
    assert figures["long_ms"] == pytest.approx((40e-6 + 2e-6 - 1.05e-6) * 1e3, rel=1e-6)


# SPIKE SHAPE

def test_spike_figures_of_a_known_train():
    figures = neuron.spike_figures_of(*spike_train([FULL] * 3), VDD)
    assert figures["swing_frac"] == pytest.approx(1.0)
    assert figures["width_us"] == pytest.approx(0.4, rel=1e-9)
    assert figures["rise_us"] == pytest.approx(0.08, rel=1e-9)
    assert figures["count"] == 3


WORSE = {"swing_frac": (LOW, 1.4 / VDD), "width_us": (NARROW, 0.3), "rise_us": (SLOW, 0.16)}


@pytest.mark.parametrize("place", ["first", "last"])
@pytest.mark.parametrize("figure", sorted(WORSE))
def test_spike_figures_take_the_worst_spike(figure, place):
    worse, expected = WORSE[figure]
    shapes = [worse, FULL, FULL] if place == "first" else [FULL, FULL, worse]
    figures = neuron.spike_figures_of(*spike_train(shapes), VDD)
    assert figures[figure] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("share, count, swing", [(1.01, 3, 1.01 * neuron.SPIKE_FLOOR), (0.99, 2, 1.0)])
def test_spike_floor_decides_a_runt(share, count, swing):
    runt = (share * neuron.SPIKE_FLOOR * VDD, 0.1e-6, 0.3e-6, 0.1e-6)
    figures = neuron.spike_figures_of(*spike_train([FULL, runt, FULL]), VDD)
    assert figures["count"] == count
    assert figures["swing_frac"] == pytest.approx(swing, rel=1e-9)


def test_spike_cut_by_the_end_of_the_run_keeps_the_swing():
    time, spike = spike_train([FULL] * 3, stop=FIRST_SPIKE + 2 * SPACING + 0.05e-6)
    assert spike[-1] == pytest.approx(VDD / 2)
    assert neuron.spike_figures_of(time, spike, VDD)["swing_frac"] == pytest.approx(1.0)


def test_runts_below_half_vdd_give_no_width_or_rise():
    runt = (0.4 * VDD, 0.1e-6, 0.3e-6, 0.1e-6)
    figures = neuron.spike_figures_of(*spike_train([runt, runt, runt]), VDD)
    assert figures["swing_frac"] == pytest.approx(0.4, rel=1e-9)
    assert "width_us" not in figures and "rise_us" not in figures


@pytest.mark.parametrize("shapes", [[], [FULL]])
def test_spike_figures_of_too_few_spikes_fail(shapes):
    time, spike = spike_train(shapes, stop=2 * SPACING)
    with pytest.raises(neuron.BenchError, match=f"{len(shapes)} whole spikes in the run"):
        neuron.spike_figures_of(time, spike, VDD)


def test_spike_figures_of_an_ngspice_run(runs, tmp_path):
    figures = neuron.spike_figures(folder_of(runs, tmp_path, ["spike.raw"]), VDD)
    assert figures["swing_frac"] == pytest.approx(1.0, rel=1e-9)
    assert figures["width_us"] == pytest.approx(0.4, rel=1e-6)
    assert figures["rise_us"] == pytest.approx(0.08, rel=1e-6)
    assert figures["count"] == 3


# ENERGY

@pytest.mark.parametrize("baseline", [0.0, 2e-6])
def test_energy_of_a_known_pulse_of_charge(baseline):
    time, spike = spike_train([FULL] * 3)
    phase = (time - FIRST_SPIKE) % SPACING
    current = baseline + np.interp(phase, [0, 0.5e-6, 0.6e-6, 0.7e-6, SPACING], [0, 0, 1e-3, 0, 0])
    assert neuron.energy_pj(time, spike, current, VDD) == pytest.approx(1e-10 * VDD * 1e12, rel=1e-6)


def test_energy_of_one_spike_fails():
    time, spike = spike_train([FULL])
    with pytest.raises(neuron.BenchError, match="1 spikes in the run"):
        neuron.energy_pj(time, spike, np.full(len(time), 1e-6), VDD)


def test_power_figures_of_an_ngspice_run(runs, tmp_path):
    figures = neuron.power_figures(folder_of(runs, tmp_path, ["power.raw"]), VDD)
    assert figures["pj_per_spike"] == pytest.approx(PULSE_CHARGE * VDD * 1e12, rel=1e-6)


# RAW FILES

READS = {"rate": ["rate_10.raw"], "sag": ["sag_0.raw", "sag_1.raw", "sag_2.raw"],
         "refractory": ["refractory_short.raw", "refractory_long.raw"], "spike": ["spike.raw"],
         "power": ["power.raw"]}


@pytest.mark.parametrize("bench", sorted(READS))
def test_missing_raw_file_fails(runs, tmp_path, bench):
    folder = folder_of(runs, tmp_path, READS[bench][:-1])
    with pytest.raises((raw_file.RawError, neuron.BenchError), match="no raw file|no run at 10 nA"):
        neuron.FIGURES[bench](folder, VDD)


@pytest.mark.parametrize("bench", sorted(READS))
def test_garbled_raw_file_fails(runs, tmp_path, bench):
    folder = folder_of(runs, tmp_path, READS[bench])
    (folder / READS[bench][-1]).write_bytes(b"this is not a raw file\n")
    with pytest.raises(raw_file.RawError, match="not a raw file that can be read"):
        neuron.FIGURES[bench](folder, VDD)


# RHEOBASE

def points(setting, pairs):
    return [f"rheobase point {setting} {current:.6G} {spike:.6G}" for current, spike in pairs]


SPREAD = [(2e-10, VDD), (0.5e-10, 0.0), (1.005e-10, VDD), (1e-10, 0.0), (1.5e-10, VDD), (0.8e-10, 0.0)]


@pytest.mark.parametrize("pairs", [SPREAD, SPREAD[::-1]])
def test_rheobase_takes_the_lowest_fired_and_highest_quiet(pairs):
    assert neuron.rheobase_na(points("lowest", pairs), "lowest", VDD) == pytest.approx(0.1005, rel=1e-9)


def test_rheobase_spike_at_half_vdd_is_quiet():
    lines = points("lowest", [(1e-10, VDD / 2), (1.005e-10, VDD / 2 + 1e-4)])
    assert neuron.rheobase_na(lines, "lowest", VDD) == pytest.approx(0.1005, rel=1e-9)


def test_rheobase_bracket_just_inside_the_tolerance():
    lines = points("lowest", [(1e-10, 0.0), (1e-10 * (1 + 0.99 * neuron.BRACKET_TOLERANCE), VDD)])
    assert neuron.rheobase_na(lines, "lowest", VDD) == pytest.approx(0.1 * 1.0099, rel=1e-9)


def test_rheobase_bracket_just_outside_the_tolerance_fails():
    lines = points("lowest", [(1e-10, 0.0), (1e-10 * (1 + 1.01 * neuron.BRACKET_TOLERANCE), VDD)])
    with pytest.raises(neuron.BenchError, match="bracket is 0.0101 wide"):
        neuron.rheobase_na(lines, "lowest", VDD)


def test_rheobase_keeps_the_settings_apart():
    lines = points("highest", [(3e-8, 0.0), (3.01e-8, VDD)])
    lines += points("lowest", [(1e-10, 0.0), (1.005e-10, VDD)])
    assert neuron.rheobase_na(lines, "highest", VDD) == pytest.approx(30.1, rel=1e-9)
    assert neuron.rheobase_na(lines, "lowest", VDD) == pytest.approx(0.1005, rel=1e-9)


@pytest.mark.parametrize("line", ["rheobase point lowest 1E-10", "rheobase point lowest 1E-10 high",
                                  "rheobase point middle 1E-10 1.5"])
def test_rheobase_garbled_line_fails(line):
    lines = points("lowest", [(1e-10, 0.0), (1.005e-10, VDD)]) + [line]
    with pytest.raises(neuron.BenchError, match="unreadable line"):
        neuron.rheobase_na(lines, "lowest", VDD)


def test_rheobase_without_points_fails():
    lines = points("highest", [(3e-8, 0.0), (3.01e-8, VDD)])
    with pytest.raises(neuron.BenchError, match="no rheobase point at the lowest leak"):
        neuron.rheobase_na(lines, "lowest", VDD)


@pytest.mark.parametrize("spike", [0.0, VDD])
def test_rheobase_points_that_do_not_bracket_fail(spike):
    lines = points("lowest", [(1e-10, spike), (1.005e-10, spike)])
    with pytest.raises(neuron.BenchError, match="do not bracket"):
        neuron.rheobase_na(lines, "lowest", VDD)


def test_rheobase_quiet_above_fired_fails():
    lines = points("lowest", [(1e-10, VDD), (1.005e-10, 0.0)])
    with pytest.raises(neuron.BenchError, match="stays quiet above"):
        neuron.rheobase_na(lines, "lowest", VDD)


@pytest.mark.parametrize("quiet", [0.0, -1e-10])
def test_rheobase_bracket_from_zero_or_below_fails(quiet):
    lines = points("lowest", [(quiet, 0.0), (1e-10, VDD)])
    with pytest.raises(neuron.BenchError, match="0 A or less"):
        neuron.rheobase_na(lines, "lowest", VDD)


def test_leak_figures_of_a_run_log(tmp_path):
    shutil.copy(CASES / "leak_run.txt", tmp_path / "run.log")
    figures = neuron.leak_figures(tmp_path, VDD)
    assert figures["rheobase_low_na"] == pytest.approx(0.0873788, rel=1e-9)
    assert figures["rheobase_high_na"] == pytest.approx(31.059, rel=1e-9)


def test_leak_figures_of_a_cut_run_log_fail(tmp_path):
    shutil.copy(CASES / "leak_run_cut.txt", tmp_path / "run.log")
    with pytest.raises(neuron.BenchError, match="unreadable line: rheobase point highest 2.37137E-08$"):
        neuron.leak_figures(tmp_path, VDD)


# SUPPLY AND MAIN

def test_supply_voltage_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.95")
    assert neuron.supply_voltage() == 1.95


@pytest.mark.parametrize("value, message", [(None, "not set"), ("", "not set"), ("1.5V", "'1.5V'")])
def test_supply_voltage_unset_or_garbled_fails(monkeypatch, value, message):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if value is not None:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(neuron.BenchError, match=f"SIGNOFF_VDD is {message}"):
        neuron.supply_voltage()


@pytest.mark.parametrize("bench", sorted(neuron.FIGURES))
def test_main_of_an_empty_folder_fails(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert neuron.main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"{bench}: no ")


def test_main_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "leak_run.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert neuron.main(["leak"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_VDD is not set" in captured.err


def test_main_prints_the_leak_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "leak_run.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert neuron.main(["leak"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["rheobase_low_na"]) == pytest.approx(0.0873788, rel=1e-5)
    assert float(lines["rheobase_high_na"]) == pytest.approx(31.059, rel=1e-5)


def test_main_prints_the_spike_figures(runs, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder_of(runs, tmp_path, ["spike.raw"])))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert neuron.main(["spike"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["count"]) == 3
    assert float(lines["width_us"]) == pytest.approx(0.4, rel=1e-5)
