import json

import pytest
from matplotlib.figure import Figure

from elbin.datasheet import __main__ as generator
from elbin.datasheet import figures, runs
from elbin.datasheet import synapse as datasheet
from elbin.datasheet.synapse import agree, condition, loop_bump, monte_carlo
from elbin.datasheet.spec import (DatasheetError, place, read_report, read_table, read_values,
                                  spec_rows)
from elbin.monte_carlo import report as monte_carlo_report
from elbin.monte_carlo import runs as monte_carlo_runs
from elbin.monte_carlo import samples as sample_file

SPECS = [
    {"name": "gain", "figure": "gain.gain", "about": "passband current gain"},
    {"name": "area", "figure": "synapse.area_um2", "stretch": True},
    {"name": "gain_1v4", "figure": "gain.gain", "stretch": True, "at": {"vdd": 1.4}},
]
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband current gain | at least 0.7, at most 1.4 | 1.0009 |  | ss temp=0 vdd=1.5 | 1.0009 | 1.0477 | met |
| area | at most 2500 | 1817 | um2 | the bounding box of synapse | 1817 | 1817 | met (stretch) |
| gain_1v4 | at least 0.7, at most 1.4 | 0.99722 |  | ss temp=0 vdd=1.4 | 0.99722 | 1.0261 | met (stretch) |
"""
VALUES = """row,where,value,unit,netlist
gain,tt temp=27 vdd=1.5,1.01215,,layout
area,the bounding box of synapse,1817,um2,layout
"""


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# SIGNOFF'S TABLE AND FIGURES
def test_table_rows_are_matched_to_the_specification(tmp_path):
    rows = read_table(written(tmp_path, "table.md", TABLE), SPECS)
    assert [row.name for row in rows] == ["gain", "area", "gain_1v4"]
    assert rows[0].worst == pytest.approx(1.0009) and rows[0].where == "ss temp=0 vdd=1.5"
    assert rows[1].stretch and rows[1].unit == "um2"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("| area |", "| size |"), "no row of the specification"),
    (lambda text: text.replace("| 1817 | um2", "| many | um2"), "not a number"),
    (lambda text: text.replace("| met (stretch) |\n| gain_1v4", "|\n| gain_1v4"), "cannot read"),
    (lambda text: "\n".join(text.splitlines()[:-1]), "lacks the rows gain_1v4"),
    (lambda text: text.replace("| Status |", "| State |"), "not the table"),
])
def test_damaged_table_fails(tmp_path, damage, message):
    with pytest.raises(DatasheetError, match=message):
        read_table(written(tmp_path, "table.md", damage(TABLE)), SPECS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        read_table(tmp_path / "table.md", SPECS)


def test_values_are_read(tmp_path):
    values = read_values(written(tmp_path, "values.csv", VALUES))
    assert values[0] == ("gain", "tt temp=27 vdd=1.5", pytest.approx(1.01215), "")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("row,where", "name,where"), "header"),
    (lambda text: text.replace("1817,um2,layout", "1817,um2,schematic"), "judged on the schematic"),
    (lambda text: text.replace("1.01215", "one"), "not a number"),
    (lambda text: text.replace(",um2,layout", ",um2"), "cannot read"),
    (lambda text: text.splitlines()[0] + "\n", "holds no figures"),
])
def test_damaged_values_fail(tmp_path, damage, message):
    with pytest.raises(DatasheetError, match=message):
        read_values(written(tmp_path, "values.csv", damage(VALUES)))


@pytest.mark.parametrize("report, message", [
    ({"verdict": "PARTIAL", "version": "1", "not_run": ["drc"]}, "PARTIAL"),
    ({"verdict": "PASS", "version": "1", "not_run": ["spec"]}, "did not run"),
    ({"verdict": "PASS"}, "cannot be read"),
])
def test_report_of_a_run_that_is_not_whole_fails(tmp_path, report, message):
    written(tmp_path, "report.json", json.dumps(report))
    with pytest.raises(DatasheetError, match=message):
        read_report(tmp_path)


def test_report_of_a_whole_run_is_read(tmp_path):
    written(tmp_path, "report.json", json.dumps({"verdict": "PASS", "version": "1.6c", "not_run": []}))
    assert read_report(tmp_path) == ("PASS", "1.6c")


def test_locked_limits_have_rows():
    names = [row["name"] for row in spec_rows("signoff/synapse.limits.toml")]
    assert {"tuning_low", "tuning_high", "thd", "noise_knee", "area"} <= set(names)


def test_places_read_as_corner_temperature_and_supply():
    assert place("ss temp=0 vdd=1.5") == "ss, 0 C, 1.5 V"
    assert place("tt temp=0, mean of 40 samples") == "tt, 0 C (mean of 40 samples)"
    assert place("the bounding box of synapse") == "the bounding box of synapse"


def test_condition_names_the_row_that_is_stretched(tmp_path):
    specs = {spec["name"]: spec for spec in SPECS}
    rows = read_table(written(tmp_path, "table.md", TABLE), SPECS)
    assert [condition(row, specs) for row in rows] == [
        "passband current gain", "figure `synapse.area_um2`", "as `gain`, at 1.4 V"]


# RUNS
def test_distortion_run_moves_the_corner_and_the_sine_together():
    run = runs.distortion_run(20)
    assert dict(run.at) == {"target_hz": 20, "signal_hz": 20, "step_s": pytest.approx(5e-5)}
    words = run.command()
    assert words[:4] == ["signoff", "sim", runs.CONFIG, "distortion"]
    assert "target_hz=20" in words and "signal_hz=20" in words and "step_s=5e-05" in words
    assert words[-2:] == ["--out", "build/datasheet/distortion_20"]


def test_run_folder_must_be_single(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "OUT", tmp_path)
    one = runs.Run("tune", "tune", ("tt",))
    with pytest.raises(DatasheetError, match="0 run folders"):
        runs.folder(one, "tt")
    for name in ("tt_temp_27.0_vdd_1.5", "tt_temp_27.0_vdd_1.95"):
        (tmp_path / "tune" / "spec" / "tune" / name).mkdir(parents=True)
    with pytest.raises(DatasheetError, match="2 run folders"):
        runs.folder(one, "tt")


def test_log_figures_are_read_once_each(tmp_path):
    log = written(tmp_path, "post.log", "corner search: start\nthd_pct = 1.302\nin_min_v = 0.81\n")
    assert runs.figures(log, ["thd_pct"]) == {"thd_pct": pytest.approx(1.302)}
    with pytest.raises(DatasheetError, match="no delay_ms"):
        runs.figures(log, ["thd_pct", "delay_ms"])
    twice = written(tmp_path, "twice.log", "knee_hz = 11\nknee_hz = 12\n")
    with pytest.raises(DatasheetError, match="printed twice"):
        runs.figures(twice, ["knee_hz"])
    with pytest.raises(DatasheetError, match="missing"):
        runs.figures(tmp_path / "absent.log", ["knee_hz"])


def test_wrdata_columns_are_read(tmp_path):
    path = written(tmp_path, "tune_corners.txt",
                   " bias_a  fc_hz \n 1e-10  2.0 \n 5.9e-08  1030.5 \n")
    assert runs.columns(path, ("bias_a", "fc_hz")) == {"bias_a": [1e-10, 5.9e-08], "fc_hz": [2.0, 1030.5]}
    with pytest.raises(DatasheetError, match="are not"):
        runs.columns(path, ("frequency", "gain"))
    garbled = written(tmp_path, "garbled.txt", " bias_a  fc_hz \n 1e-10  2.0 \n 5.9e-08 \n")
    with pytest.raises(DatasheetError, match="cannot read"):
        runs.columns(garbled, ("bias_a", "fc_hz"))


# CROSS-CHECKS AND FIGURES
def test_a_run_that_departs_from_signoff_fails():
    agree("thd at tt", 1.0815, 1.08145)
    with pytest.raises(DatasheetError, match="thd at tt"):
        agree("thd at tt", 1.2, 1.08145)


def test_loop_bump_is_the_highest_peak_above_the_corner():
    frequency = [1, 10, 100, 1000, 10000, 100000]
    assert loop_bump(frequency, [1.0, 0.7, 0.1, 0.05, 0.06, 0.01], 10) == (10000, 0.06)
    assert loop_bump(frequency, [1.0, 0.7, 0.1, 0.05, 0.02, 0.01], 10) is None


def test_figure_over_the_size_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(figures, "LARGEST_BYTES", 100)
    fig = Figure()
    fig.subplots().plot([0, 1], [0, 1])
    with pytest.raises(DatasheetError, match="more than 100"):
        figures.save(fig, tmp_path / "line.png", "a run")


def test_frequencies_read_to_three_figures():
    assert [figures.hertz(value) for value in (2.0028, 93.0, 966.68, 1030.47, 167880)] == [
        "2.00 Hz", "93.0 Hz", "967 Hz", "1.03 kHz", "168 kHz"]
    assert figures.amperes(1e-10) == "100 pA" and figures.amperes(4.886e-9) == "4.89 nA"


# MONTE CARLO SAMPLES
def monte_carlo_samples(count=400):
    return [monte_carlo_runs.Sample(seed, 1.0 + 0.0001 * ((37 * seed) % 200), 0.72 + 1e-5 * seed,
                                    10.0, 90.0 + 0.1 * seed, 1.1 if seed <= monte_carlo_runs.SAMPLES_WITH_THD else None)
            for seed in range(1, count + 1)]


def monte_carlo_run(tmp_path, count=400, date="2026-12-23"):
    """A samples file and the report of the same run, as make monte-carlo writes them."""
    samples = monte_carlo_samples(count)
    path = written(tmp_path, "samples.csv", sample_file.text(samples, count, date))
    nominal = monte_carlo_runs.Sample(1, 1.012, 0.727, 10.0, 93.0, 1.13)
    result = monte_carlo_report.Result(samples, 2, monte_carlo_runs.operating_point(), nominal, [],
                                       f"build/monte-carlo/{count}", 250.0)
    report = written(tmp_path, "monte_carlo.md",
                     monte_carlo_report.text(result, sample_file.command(count), date))
    return path, report


def test_monte_carlo_samples_are_read_with_their_run(tmp_path):
    found = monte_carlo(*monte_carlo_run(tmp_path))
    assert (found["run"].command, found["run"].date) == ("make monte-carlo N=400", "2026-12-23")
    assert len(found["gains"]) == 400 and found["inside"] == 400
    assert found["spread"].low == 1.0 and found["spread"].high == pytest.approx(1.0199)


def damage_line(number, replace):
    def damage(text):
        lines = text.splitlines()
        lines[number] = replace(lines[number])
        return "\n".join(lines) + "\n"
    return damage


def damage_field(seed, column, value):
    """The samples file with one field of one seed's line replaced."""
    def replace(line):
        fields = line.split(",")
        fields[sample_file.HEADER.index(column)] = value
        return ",".join(fields)
    return damage_line(seed + 1, replace)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "no line naming the run"),
    (lambda text: text.split("\n", 1)[1], "no line naming the run"),
    (damage_line(1, lambda line: line.replace("gain", "ratio")), "header"),
    (damage_field(4, "gain", "1.0x"), "gain '1.0x' is not a number"),
    (damage_field(4, "corner_hz", "nan"), "corner_hz 'nan' is not a finite number"),
    (damage_field(4, "gain", "-1.0"), "not positive"),
    (damage_line(5, lambda line: line.rsplit(",", 1)[0]), "cannot read"),
    (damage_field(5, "seed", "4"), "seed 4 a second time"),
    (damage_field(59, "thd_pct", "1.2"), "THD of seed 59"),
    (damage_field(4, "thd_pct", ""), "thd_pct '' is not a number"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no sample of seed 400"),
    (lambda text: "\n".join(text.splitlines()[:200]) + "\n", "no sample of seed 199, 200"),
])
def test_garbled_monte_carlo_samples_fail(tmp_path, damage, message):
    path, report = monte_carlo_run(tmp_path)
    path.write_text(damage(path.read_text()))
    with pytest.raises(DatasheetError, match=message) as failure:
        monte_carlo(path, report)
    assert "run make monte-carlo N=400" in str(failure.value)


def test_samples_of_another_run_fail(tmp_path):
    path, report = monte_carlo_run(tmp_path, count=40)
    with pytest.raises(DatasheetError, match="samples of make monte-carlo N=40: run make monte-carlo N=400"):
        monte_carlo(path, report)


def test_samples_and_report_of_different_runs_fail(tmp_path):
    path, report = monte_carlo_run(tmp_path)
    report.write_text(report.read_text().replace("on 2026-12-23.", "on 2026-12-22."))
    with pytest.raises(DatasheetError, match="not the report of the samples"):
        monte_carlo(path, report)
    path, report = monte_carlo_run(tmp_path)
    path.write_text(damage_field(4, "gain", "1.3")(path.read_text()))
    with pytest.raises(DatasheetError, match="not the report of the samples.*gain \\| 400"):
        monte_carlo(path, report)
    report.unlink()
    with pytest.raises(DatasheetError, match="missing: run make monte-carlo N=400"):
        monte_carlo(path, report)


@pytest.mark.parametrize("damage, message", [
    (None, "samples.csv is missing: run make monte-carlo N=400"),
    (lambda text: text.replace(",1.0", ",one", 1), "is not a number: run make monte-carlo N=400"),
])
def test_datasheet_fails_before_its_runs_without_the_monte_carlo(tmp_path, monkeypatch, capsys, damage, message):
    path, report = monte_carlo_run(tmp_path)
    if damage is None:
        path.unlink()
    else:
        path.write_text(damage(path.read_text()))
    monkeypatch.setattr(datasheet, "MONTE_CARLO", path)
    monkeypatch.setattr(datasheet, "MONTE_CARLO_REPORT", report)
    monkeypatch.setattr(datasheet, "write", lambda found: pytest.fail("the datasheet was written"))
    monkeypatch.setattr(runs, "run", lambda one, jobs: pytest.fail("a run started"))
    assert generator.main(["--block", "synapse"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: ") and message in error


def test_monte_carlo_histogram_within_the_size_limit(tmp_path):
    path = figures.gain_histogram(tmp_path / "gain_histogram.png", [0.98, 1.0, 1.01, 1.02, 1.05], 0.7, 1.4,
                                  "make monte-carlo N=400 on 2026-12-23")
    assert 0 < path.stat().st_size <= figures.LARGEST_BYTES


@pytest.mark.parametrize("argv, message", [
    ([], "the following arguments are required: --block"),
    (["--block", "neuron"], "invalid choice: 'neuron'"),
])
def test_datasheet_needs_a_known_block(monkeypatch, capsys, argv, message):
    monkeypatch.setattr(generator, "BLOCKS", {"synapse": lambda jobs, start_runs: pytest.fail("a datasheet started")})
    with pytest.raises(SystemExit) as stopped:
        generator.main(argv)
    assert stopped.value.code == 2
    assert message in capsys.readouterr().err
