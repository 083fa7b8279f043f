import math

import numpy as np
import pytest

from elbin.monte_carlo import __main__ as monte_carlo
from elbin.monte_carlo import report, runs, samples as sample_file, statistics
from elbin.sim import ngspice

LOW, HIGH = 0.7, 1.4
POINT = runs.OperatingPoint(1.5, 27.0, 0.5, LOW, HIGH)
FREQUENCY = 10.0 ** (np.arange(361) / 40 - 2)
STEP = 1e-5


def gains_with(inside, count):
    """Unequal gains, the first inside the window and the rest just past its edges in turn."""
    gains = {}
    for seed in range(1, count + 1):
        if seed <= inside:
            gains[seed] = 1.0 + 0.001 * seed
        else:
            gains[seed] = HIGH * (1 + 1e-9) if seed % 2 else LOW * (1 - 1e-9)
    return gains


# YIELD

@pytest.mark.parametrize("inside, count, passes", [
    (38, 40, True), (37, 40, False), (39, 41, True), (380, 400, True), (379, 400, False)])
def test_yield_around_the_bar(inside, count, passes):
    found, total = statistics.gain_yield(gains_with(inside, count), count, LOW, HIGH)
    assert (found, total) == (inside, count)
    assert statistics.passes(found, total) is passes


def test_window_edges_count_inside():
    gains = {1: LOW, 2: HIGH, 3: 1.0}
    assert statistics.gain_yield(gains, 3, LOW, HIGH) == (3, 3)


def test_unequal_samples_in_both_orders():
    gains = gains_with(36, 40)
    gains[5], gains[9], gains[37], gains[38] = 1.3, 0.75, 1.5, 0.6
    forward = dict(sorted(gains.items()))
    backward = dict(sorted(gains.items(), reverse=True))
    assert statistics.gain_yield(forward, 40, LOW, HIGH) == statistics.gain_yield(backward, 40, LOW, HIGH) == (36, 40)
    assert statistics.spread(forward, 40) == statistics.spread(backward, 40)
    assert statistics.worst(forward, 40, LOW, HIGH) == statistics.worst(backward, 40, LOW, HIGH)
    assert statistics.worst(forward, 40, LOW, HIGH)[:2] == [38, 37]


def test_missing_sample_fails():
    gains = gains_with(40, 40)
    del gains[17]
    with pytest.raises(statistics.StatisticsError, match="no sample of seed 17"):
        statistics.gain_yield(gains, 40, LOW, HIGH)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, None, "1.02", True])
def test_garbled_sample_fails(garbled):
    gains = gains_with(40, 40)
    gains[3] = garbled
    with pytest.raises(statistics.StatisticsError, match="seed 3"):
        statistics.gain_yield(gains, 40, LOW, HIGH)


def test_seed_outside_the_run_fails():
    gains = gains_with(40, 40)
    gains[41] = 1.0
    with pytest.raises(statistics.StatisticsError, match="outside 1 to 40"):
        statistics.gain_yield(gains, 40, LOW, HIGH)


# SPREAD AND WORST

def test_spread_of_known_values_and_ties_to_the_lowest_seed():
    found = statistics.spread({1: 2.0, 2: 4.0, 3: 4.0, 4: 2.0}, 4)
    assert found.mean == 3.0
    assert found.sigma == pytest.approx(math.sqrt(4 / 3))
    assert (found.low, found.low_seed, found.high, found.high_seed) == (2.0, 1, 4.0, 2)


def test_worst_takes_the_nearer_edge():
    gains = {1: 1.0, 2: 1.3, 3: 0.75, 4: 1.5}
    assert statistics.worst(gains, 4, LOW, HIGH, number=3) == [4, 3, 2]
    assert statistics.margin(1.5, LOW, HIGH) < 1


def test_seeds_with_the_same_sample_fail():
    with pytest.raises(statistics.StatisticsError, match="seeds 2 and 5"):
        statistics.distinct([(1, (1.0, 90.0)), (2, (1.01, 95.0)), (5, (1.01, 95.0))])


def test_routes_agree_within_the_tolerance_only():
    assert statistics.agree("gain", 1.01215325, 1.01215, 1e-5) == pytest.approx(3.2e-6, rel=0.01)
    with pytest.raises(statistics.StatisticsError, match="apart"):
        statistics.agree("gain", 1.02009741, 1.00816666, 1e-6)
    with pytest.raises(statistics.StatisticsError):
        statistics.agree("gain", 1.0, math.nan, 1e-6)


# READING A SEED'S FILES

def write_thd(path, second=0.03, third=0.01):
    """An ngspice binary raw file of 12 periods of 100 Hz output current with known harmonics."""
    time = np.arange(12001) * STEP
    phase = 2 * math.pi * 100 * time
    current = 10e-9 + 5e-9 * (np.sin(phase) + second * np.sin(2 * phase) + third * np.cos(3 * phase))
    header = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              "No. Variables: 2", f"No. Points: {len(time)}", "Variables:",
              "\t0\ttime\ttime", "\t1\ti(vout)\tcurrent", "Binary:", ""]
    data = np.column_stack([time, current]).astype("<f8")
    path.write_bytes("\n".join(header).encode() + data.tobytes())


def write_sample(folder, seed, gain=1.01, corner=95.0, thd=True, input_a=1.00000003e-08):
    folder.mkdir(exist_ok=True)
    (folder / f"op_{seed}.txt").write_text(
        " vdd gain in_v input\n" + f" 1.50000000e+00 {gain:.8e} 7.25000000e-01 {input_a:.8e}\n")
    ac = 0.99 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    (folder / f"ac_{seed}.txt").write_text(
        " frequency gain\n" + "".join(f" {f:.8e} {g:.8e}\n" for f, g in zip(FREQUENCY, ac)))
    if thd:
        write_thd(folder / f"thd_{seed}.raw")


def test_sample_read_from_its_files(tmp_path):
    write_sample(tmp_path, 3)
    sample = runs.read_sample(tmp_path, 3)
    assert (sample.seed, sample.gain, sample.in_v) == (3, 1.01, 0.725)
    assert sample.input_na == pytest.approx(10.0000003, rel=1e-12)
    assert sample.corner_hz == pytest.approx(95.0, rel=0.005)
    assert sample.thd_pct == pytest.approx(100 * math.hypot(0.03, 0.01), rel=1e-3)


def test_seed_past_the_thd_samples_needs_no_transient(tmp_path):
    write_sample(tmp_path, runs.SAMPLES_WITH_THD + 1, thd=False)
    assert runs.read_sample(tmp_path, runs.SAMPLES_WITH_THD + 1).thd_pct is None


@pytest.mark.parametrize("name", ["op_3.txt", "ac_3.txt", "thd_3.raw"])
def test_missing_file_of_a_sample_fails(tmp_path, name):
    write_sample(tmp_path, 3)
    (tmp_path / name).unlink()
    with pytest.raises(runs.MonteCarloError, match="seed 3"):
        runs.read_sample(tmp_path, 3)


@pytest.mark.parametrize("text", [" vdd gain in_v input\n 1.5 1.0x 0.7 1e-8\n",
                                  " vdd gain in_v input\n 1.5 nan 0.7 1e-8\n",
                                  " vdd gain in_v input\n 1.5 1.0 1e-8\n", " vdd in_v input\n 1.5 0.7 1e-8\n",
                                  " vdd gain in_v input\n 1.5 1.0 0.7 1e-8\n 1.5 1.0 0.7 1e-8\n",
                                  " vdd gain in_v input\n 1.5 -1.0 0.7 1e-8\n"])
def test_garbled_operating_point_fails(tmp_path, text):
    write_sample(tmp_path, 3)
    (tmp_path / "op_3.txt").write_text(text)
    with pytest.raises(runs.MonteCarloError, match="seed 3"):
        runs.read_sample(tmp_path, 3)


@pytest.mark.parametrize("text, message", [
    (" vdd gain in_v\n 1.5 1.0 0.7\n", "no column input"),
    (" vdd gain in_v input\n 1.5 1.0 0.7 1.0e-8x\n", "not a number: 1.0e-8x"),
    (" vdd gain in_v input\n 1.5 1.0 0.7 nan\n", "nan"),
    (" vdd gain in_v input\n 1.5 1.0 0.7\n", "3 fields for 4 columns")])
def test_missing_or_garbled_input_fails(tmp_path, text, message):
    write_sample(tmp_path, 3)
    (tmp_path / "op_3.txt").write_text(text)
    with pytest.raises(runs.MonteCarloError, match=f"seed 3: .*{message}"):
        runs.read_sample(tmp_path, 3)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899, 2.0, 0.0, -1.0])
def test_input_past_its_tolerance_fails(tmp_path, ratio):
    write_sample(tmp_path, 3, input_a=ratio * 10e-9)
    with pytest.raises(runs.MonteCarloError, match=f"seed 3: {10 * ratio:.6g} nA into IN, not the stated 10 nA"):
        runs.read_sample(tmp_path, 3)


@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_input_inside_its_tolerance_passes(tmp_path, ratio):
    write_sample(tmp_path, 3, input_a=ratio * 10e-9)
    assert runs.read_sample(tmp_path, 3).input_na == pytest.approx(10 * ratio, rel=1e-9)


# DECKS

def test_worker_deck_sets_the_mismatch_switch_after_the_mc_section():
    deck = runs.deck("worker", runs.worker_models(), [1, 3, 5], POINT, "cell.spice")
    lines = deck.splitlines()
    library = next(k for k, line in enumerate(lines) if line.startswith(".lib "))
    assert lines[library].endswith("sky130.lib.spice mc")
    assert lines[library + 1] == ".param MC_MM_SWITCH=1"
    assert "MC_PR_SWITCH" not in deck
    assert "foreach seed 1 3 5" in lines
    assert lines.index("  setseed $seed") + 1 == lines.index("  reset")
    assert ".temp 27" in lines and ".param vdd = 1.5" in lines


@pytest.mark.parametrize("draw", [True, False])
def test_every_seed_trims_its_input_before_its_figures(draw):
    lines = runs.deck("worker", runs.worker_models(), [1, 3], POINT, "cell.spice", draw=draw).splitlines()
    assert ".param input_mean = 1e-08" in lines and ".csparam input_target = {input_mean}" in lines
    trim = lines.index(f"  .include {ngspice.ROOT.as_posix()}/benches/synapse/input_trim.spice")
    assert lines.index("foreach seed 1 3") < trim < lines.index("  wrdata op_{$seed}.txt gain in_v input")
    assert not any(line.strip() == "op" for line in lines)
    sine = lines.index("    alter @isrc[sin] = [ $&sine_offset $&sine_amplitude $&signal_hz ]")
    assert lines[sine - 2:sine] == ["    let sine_offset = trim_reference",
                                    "    let sine_amplitude = modulation * trim_reference"]
    assert lines[sine + 1].startswith("    tran ")


def test_nominal_deck_turns_both_switches_off():
    lines = runs.worker_models(mismatch=False, process=False).splitlines()
    assert lines[1:] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]


def test_alone_deck_seeds_by_option_from_the_section_files():
    models = runs.alone_models(7).splitlines()
    assert not any(line.startswith(".lib") for line in models)
    assert ".param MC_MM_SWITCH=1" in models and ".param MC_PR_SWITCH=1" in models
    assert models[-1] == ".option seed=7"
    assert any(line.endswith("/parameters/montecarlo.spice") for line in models)
    deck = runs.deck("alone", "\n".join(models), [7], POINT, "cell.spice", draw=False)
    assert "setseed" not in deck and "reset" not in deck


def test_seeds_dealt_in_turn_and_the_check_seed_inside_a_loop():
    seeds = runs.worker_seeds(40, 2)
    assert sorted(seed for worker in seeds for seed in worker) == list(range(1, 41))
    assert seeds[0][:4] == [1, 3, 5, runs.CHECK_SEED]


def test_operating_point_from_the_locked_limits():
    assert runs.operating_point() == POINT


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.5\ntemp = 27\n')
    with pytest.raises(runs.MonteCarloError, match="0 corners named tt"):
        runs.operating_point(path)


# SIGNOFF'S GAIN

VALUES = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("rows, message", [
    ("gain,tt temp=27.0 vdd=1.5,1.01215,,schematic\n", "schematic"),
    ("gain_1v4,tt temp=27.0 vdd=1.5,1.01215,,layout\n", "0 rows"),
    ("gain,tt temp=27.0 vdd=1.5,x,,layout\n", "gain 'x'"),
    ("gain,ss temp=27.0 vdd=1.5,1.01215,,layout\n", "not at tt")])
def test_signoff_gain_must_be_the_tt_row_on_the_extracted_cell(tmp_path, rows, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + rows)
    with pytest.raises(runs.MonteCarloError, match=message):
        runs.read_signoff_gain(path)


def test_signoff_gain_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + "gain,tt temp=27.0 vdd=1.5,1.01215,,layout\ngain_1v4,tt temp=27.0 vdd=1.5,1.01215,,layout\n")
    assert runs.read_signoff_gain(path) == 1.01215


# SAMPLES FILE

def samples_of(count):
    return [runs.Sample(seed, 1.0 + seed / 3, 0.72 + seed / 7, 10.0 + seed / 9973, 90.0 + seed / 11,
                        1.1 + seed / 13 if seed <= runs.SAMPLES_WITH_THD else None) for seed in range(1, count + 1)]


def test_samples_file_reads_back_as_written(tmp_path):
    samples = samples_of(42)
    path = tmp_path / sample_file.FILE_NAME
    path.write_text(sample_file.text(samples, 42, "2026-12-23"))
    assert path.read_text().splitlines()[:2] == [
        "# generated by `make monte-carlo N=42` (python -m elbin.monte_carlo) on 2026-12-23, do not edit",
        "seed,gain,corner_hz,in_v,input_na,thd_pct"]
    assert sample_file.read(path) == sample_file.SampleRun("make monte-carlo N=42", "2026-12-23", samples)
    assert [sample.input_na for sample in sample_file.read(path).samples] == [10.0 + seed / 9973
                                                                               for seed in range(1, 43)]


@pytest.mark.parametrize("value, message", [
    ("10.0x", "input_na '10.0x' is not a number"), ("nan", "input_na 'nan' is not a finite number"),
    ("", "input_na '' is not a number"), ("10.11", "seed 5: 10.11 nA into IN, not the stated 10 nA"),
    ("9.89", "seed 5: 9.89 nA into IN, not the stated 10 nA")])
def test_garbled_input_in_the_samples_file_fails(tmp_path, value, message):
    path = tmp_path / sample_file.FILE_NAME
    lines = sample_file.text(samples_of(40), 40, "2026-12-23").splitlines()
    fields = lines[6].split(",")
    assert fields[0] == "5"
    fields[sample_file.HEADER.index("input_na")] = value
    lines[6] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sample_file.SamplesError, match=f"samples.csv:7: .*{message}"):
        sample_file.read(path)


def test_samples_file_short_of_its_run_fails(tmp_path):
    samples = [runs.Sample(seed, 1.0, 0.72, 10.0, 90.0, 1.1) for seed in range(1, 40)]
    path = tmp_path / sample_file.FILE_NAME
    path.write_text(sample_file.text(samples, 40, "2026-12-23"))
    with pytest.raises(sample_file.SamplesError, match="no sample of seed 40"):
        sample_file.read(path)
    with pytest.raises(sample_file.SamplesError, match="missing"):
        sample_file.read(tmp_path / "absent.csv")


# THE GATE

def fake_run(monkeypatch, tmp_path, inside):
    gains = gains_with(inside, 40)

    def sample(seed):
        return runs.Sample(seed, gains[seed], 0.72 + 1e-4 * seed, 10.0 + 1e-5 * seed, 90.0 + seed, 1.0 + 0.01 * seed)

    def jobs(build, count, workers, point, cell):
        seeds = runs.worker_seeds(count, workers)
        return ([runs.Job(build / f"worker_{k}", s, "") for k, s in enumerate(seeds, 1)]
                + [runs.Job(build / "alone", [runs.CHECK_SEED], ""), runs.Job(build / "nominal", [1], "")])

    def run(found, workers):
        (tmp_path / "40").mkdir(exist_ok=True)
        nominal = [runs.Sample(1, 1.01215325, 0.7267, 10.0000003, 93.0, 1.13)]
        return [[sample(seed) for seed in job.seeds] for job in found[:-1]] + [nominal]

    monkeypatch.setattr(runs, "check_cell", lambda: tmp_path / "synapse.spice")
    monkeypatch.setattr(runs, "jobs", jobs)
    monkeypatch.setattr(runs, "run", run)
    monkeypatch.setattr(runs, "signoff_gain", lambda build, point: 1.01215)
    monkeypatch.setattr(ngspice, "ROOT", tmp_path)


@pytest.mark.parametrize("inside, code", [(38, 0), (37, 1)])
def test_run_fails_below_the_yield_bar(monkeypatch, tmp_path, capsys, inside, code):
    fake_run(monkeypatch, tmp_path, inside)
    assert monte_carlo.main(["--samples", "40", "--build", str(tmp_path)]) == code
    text = (tmp_path / "40" / "report.md").read_text()
    assert text.startswith("<!-- generated by `make monte-carlo N=40` (python -m elbin.monte_carlo)")
    assert f"| 0.7 to 1.4 | 40 | {inside} | {100 * inside / 40:.1f}% | 95% |" in text
    assert "| IN current (nA) | 40 | 10.000205 | 0.000117 | 10.00001 (1) | 10.0004 (40) |" in text
    out = capsys.readouterr().out
    assert f"gain yield {inside}/40" in out
    assert "input into IN mean 10.000205 nA, min 10.00001 nA (seed 1), max 10.0004 nA (seed 40), stated 10 nA" in out
    kept = sample_file.read(tmp_path / "40" / "samples.csv")
    assert kept.command == "make monte-carlo N=40" and kept.date in text
    assert [sample.seed for sample in kept.samples] == list(range(1, 41))
    assert [sample.gain for sample in kept.samples] == [gains_with(inside, 40)[seed] for seed in range(1, 41)]
    assert kept.samples[6].thd_pct == 1.07 and kept.samples[6].corner_hz == 97.0
    assert kept.samples[6].input_na == 10.00007


def test_committed_report_names_its_run():
    first = monte_carlo.DOCUMENT.read_text().splitlines()[0]
    assert first == (f"<!-- generated by `make monte-carlo N={monte_carlo.DOCUMENT_SAMPLES}` "
                     "(python -m elbin.monte_carlo), do not edit -->")
