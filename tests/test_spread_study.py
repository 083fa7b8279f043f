import math
from pathlib import Path

import numpy as np
import pytest

from elbin.monte_carlo import runs
from elbin.sizing import spread_study as study

CASE = Path(__file__).resolve().parent / "cases" / "spread_study" / "synapse.spice"
POINT = runs.OperatingPoint(1.5, 27.0, 0.5, 0.7, 1.4)
FREQUENCY = 10.0 ** (np.arange(361) / 40 - 2)
BINS = """
.model sky130_fd_pr__pfet_01v8_lvt__model.27 pmos
+ lmin = 2e-06 lmax = 4e-06 wmin = 1e-06 wmax = 3.0e-6
+ toxe = {4.23e-09+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(4.23e-09*(sky130_fd_pr__pfet_01v8_lvt__toxe_slope/sqrt(l*w*mult)))}
+ vth0 = {-4.4e-01+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_01v8_lvt__vth0_slope/sqrt(l*w*mult))} lvth0 = 4.5e-08
.model sky130_fd_pr__pfet_01v8_lvt__model.36 pmos
+ lmin = 1.5e-06 lmax = 2e-06 wmin = 5.5e-07 wmax = 1.0e-6
+ vth0 = {-4.402707431e-01+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_01v8_lvt__vth0_slope1/sqrt(l*w*mult))}
+ nfactor = {2.5373+MC_MM_SWITCH*AGAUSS(0,1.0,1)*(sky130_fd_pr__pfet_01v8_lvt__nfactor_slope/sqrt(l*w*mult))}
"""


def case_lines():
    return study.read_cell(CASE)


def write_seed(folder, seed, corner=95.0, input_a=1.00000002e-08):
    folder.mkdir(exist_ok=True)
    (folder / f"op_{seed}.txt").write_text(
        " vdd in_v v1_v input\n" + f" 1.50000000e+00 7.29500000e-01 8.63900000e-01 {input_a:.8e}\n")
    gain = 1.01 / np.sqrt(1 + (FREQUENCY / corner) ** 2)
    (folder / f"ac_{seed}.txt").write_text(
        " frequency gain\n" + "".join(f" {f:.8e} {g:.8e}\n" for f, g in zip(FREQUENCY, gain)))


# GROUPING

def test_every_instance_of_the_case_falls_in_its_group():
    grouped = study.groups(study.instances(case_lines()))
    names = {group: sorted(instance.name for instance in found) for group, found in grouped.items()}
    assert names == {"M_R": ["X8"], "follower": ["X0", "X1"], "mirror": ["X6", "X7"],
                     "quad": ["X2", "X3", "X4"], "dummies": ["X10", "X11", "X9"], "capacitor": ["X5"]}


def test_continuation_line_joins_its_instance():
    dummy = next(instance for instance in study.instances(case_lines()) if instance.name == "X11")
    assert dummy.value("w") == 10 and dummy.value("as") == 0


def test_drain_and_source_may_swap():
    swapped = study.parse_instance("X1 v1 IN v0 VPP sky130_fd_pr__pfet_01v8_lvt w=1 l=2")
    assert study.group_of(swapped) == study.M_R


@pytest.mark.parametrize("line", [
    "X12 OUT v0 VDD VPP sky130_fd_pr__pfet_01v8 w=5 l=1",
    "X12 v1 IN VSS VPP sky130_fd_pr__nfet_01v8 w=10 l=1",
    "X12 v1 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10"])
def test_instance_in_no_group_fails(line):
    lines = case_lines()
    with pytest.raises(study.SpreadError, match="X12 .* is in no device group"):
        study.groups(study.instances(lines[:-1] + [line] + lines[-1:]))


def test_group_that_matches_no_device_fails():
    lines = [line for line in case_lines() if not line.startswith("X5 ")]
    with pytest.raises(study.SpreadError, match="no device in group MiM C"):
        study.groups(study.instances(lines))


def test_element_that_is_not_a_kit_instance_fails():
    lines = case_lines()
    with pytest.raises(study.SpreadError, match="outside every device group"):
        study.instances(lines[:-1] + ["R1 v0 v1 1e3"] + lines[-1:])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.SpreadError, match="no extracted netlist"):
        study.read_cell(tmp_path / "synapse.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "synapse.spice"
    path.write_text(CASE.read_text().replace("IBIAS\n", "\n", 1))
    with pytest.raises(study.SpreadError, match="0 lines"):
        study.read_cell(path)


# REWRITES

def test_mismatch_off_appends_mult():
    line = "X8 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt w=1 l=2"
    assert study.switch_off(line, "ngspice", study.LVT) == f"{line} mult=1e12"


@pytest.mark.parametrize("library, name", [("ngspice", "mf"), ("combined", "mult")])
def test_capacitor_takes_its_library_parameter(library, name):
    line = "X5 v0 VDD sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert study.switch_off(line, library, study.MIM) == f"{line} {name}=1e12"


def test_mult_set_twice_fails():
    with pytest.raises(study.SpreadError, match="mult already set"):
        study.switch_off("X8 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 MULT=2", "ngspice", study.LVT)


def test_scaled_line_keeps_its_nets_and_shape():
    line = "X8 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2"
    assert study.scale(line, 3) == "X8 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt ad=0.42 pd=3.84 as=0.42 ps=3.84 w=3 l=6"


def test_run_of_one_group_switches_off_every_other_instance():
    lines = case_lines()
    grouped = study.groups(study.instances(lines))
    run = study.Run("M_R_x2", "M_R at twice W and L", (study.M_R,), (study.M_R,), 2)
    text = study.cell_text(lines, grouped, run, "ngspice").splitlines()
    assert text[0] == lines[0] and text[-1] == lines[-1]
    rewritten = {line.split()[0]: line for line in text if line.startswith("X")}
    assert rewritten["X8"].endswith("w=2 l=4")
    assert rewritten["X5"].endswith(" mf=1e12")
    assert all(line.endswith(" mult=1e12") for name, line in rewritten.items() if name not in ("X5", "X8"))
    assert [line for line in text if line.startswith("Cw")] == [line for line in lines if line.startswith("Cw")]


def test_deck_loops_over_the_seeds_with_the_bench_off(monkeypatch):
    monkeypatch.setattr(study, "library_path", lambda library: Path(f"/kit/{library}/sky130.lib.spice"))
    lines = case_lines()
    grouped = study.groups(study.instances(lines))
    deck = study.deck(study.Run("cell", "cell", study.CELL_GROUPS), lines, grouped, POINT, "ngspice", 4).splitlines()
    assert deck[1:3] == [".lib /kit/ngspice/sky130.lib.spice tt", ".param MC_MM_SWITCH=1"]
    assert any(line.endswith("benches/options.spice") for line in deck if line.startswith(".include"))
    assert "foreach seed 1 2 3 4" in deck
    assert deck.index("  setseed $seed") + 1 == deck.index("  reset")
    assert "  ac dec 40 10m 10meg" in deck
    bench = [line for line in deck if line.startswith("XM")]
    assert len(bench) == 3 and all(line.endswith(" mult=1e12") for line in bench)


def test_nominal_deck_draws_one_seed_with_the_switch_off(monkeypatch):
    monkeypatch.setattr(study, "library_path", lambda library: Path("/kit/sky130.lib.spice"))
    lines = case_lines()
    grouped = study.groups(study.instances(lines))
    deck = study.deck(study.study_runs()[0], lines, grouped, POINT, "combined", 40).splitlines()
    assert ".param MC_MM_SWITCH=0" in deck and "foreach seed 1" in deck


def test_every_run_shares_seeds_and_every_group_runs_alone():
    found = study.study_runs()
    assert len({run.name for run in found}) == len(found)
    alone = {run.on[0] for run in found if len(run.on) == 1 and not run.scaled}
    assert alone == set(study.GROUPS)
    assert all(f"{run.name}_nominal" in {other.name for other in found} for run in found if run.scaled and run.mismatch)


# READING

def test_seed_read_from_its_files(tmp_path):
    write_seed(tmp_path, 2, corner=88.0)
    sample = study.read_sample(tmp_path, 2)
    assert sample.corner_hz == pytest.approx(88.0, rel=0.005)
    assert (sample.in_v, sample.v1_v) == (0.7295, 0.8639)


@pytest.mark.parametrize("name", ["op_2.txt", "ac_2.txt"])
def test_missing_seed_file_fails(tmp_path, name):
    for seed in (1, 2, 3):
        write_seed(tmp_path, seed)
    (tmp_path / name).unlink()
    with pytest.raises(study.SpreadError, match="seed 2"):
        study.read_run(tmp_path, [1, 2, 3])


def test_input_off_its_target_fails(tmp_path):
    write_seed(tmp_path, 1, input_a=1.02e-8)
    with pytest.raises(study.SpreadError, match="10.2 nA into IN"):
        study.read_sample(tmp_path, 1)


def test_ngspice_failure_ends_the_study_with_a_message(monkeypatch, tmp_path, capsys):
    def failing(jobs, workers):
        raise study.ngspice.SpiceError("deck: ngspice exited with 1")

    monkeypatch.setattr(study.ngspice, "run_all", failing)
    monkeypatch.setattr(study, "library_path", lambda library: Path("/kit/sky130.lib.spice"))
    assert study.main(["--cell", str(CASE), "--build", str(tmp_path)]) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_missing_netlist_ends_the_study_with_a_message(tmp_path, capsys):
    assert study.main(["--cell", str(tmp_path / "none.spice"), "--build", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


# STATISTICS

def test_sigma_over_mean_of_a_known_list():
    assert study.sigma_over_mean([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(math.sqrt(2.5) / 3)
    assert study.sigma_over_mean([90.0, 110.0, 90.0, 110.0]) == pytest.approx(math.sqrt(400 / 3) / 100)


def test_seed_missing_from_the_statistics_fails():
    with pytest.raises(study.SpreadError, match="no sample of seed 2"):
        study.spread({1: 90.0, 3: 95.0, 4: 99.0}, 4)


def test_share_of_a_run_that_did_not_run_fails():
    samples = {seed: study.Sample(seed, 90.0 + seed, 0.73, 0.86) for seed in (1, 2, 3)}
    with pytest.raises(study.SpreadError, match="no run of quad"):
        study.shares({"cell": samples, "M_R": samples}, 3, "cell", ["M_R", "quad"])


def test_parts_that_multiply_add_up_to_the_whole():
    generator = np.random.default_rng(5)
    nominal, count = 93.0, 40
    first, second = generator.normal(0, 0.15, count), generator.normal(0, 0.03, count)
    parts = [{seed: nominal * math.exp(x) for seed, x in enumerate(shifts, 1)} for shifts in (first, second)]
    whole = {seed: nominal * math.exp(a + b) for seed, (a, b) in enumerate(zip(first, second), 1)}
    found = study.additivity(whole, parts, nominal, count)
    assert found.seed_rms < 1e-12
    assert abs(found.remainder) < 0.05 * found.whole
    assert found.parts + found.cross + found.remainder == pytest.approx(found.whole)
    assert found.sampling > 0


def test_part_left_out_shows_seed_by_seed():
    nominal, count = 93.0, 40
    shifts = [0.1 * math.sin(seed) for seed in range(1, count + 1)]
    whole = {seed: nominal * math.exp(2 * x) for seed, x in enumerate(shifts, 1)}
    part = {seed: nominal * math.exp(x) for seed, x in enumerate(shifts, 1)}
    found = study.additivity(whole, [part], nominal, count)
    assert found.seed_rms == pytest.approx(math.sqrt(sum(x * x for x in shifts) / count))
    assert found.parts == pytest.approx(found.whole / 4, rel=0.02)


def test_mismatch_left_on_with_every_group_off_fails():
    samples = {1: study.Sample(1, 93.0, 0.73, 0.86), 2: study.Sample(2, 93.01, 0.73, 0.86)}
    with pytest.raises(study.SpreadError, match="keeps its mismatch"):
        study.check_off(samples, 93.0)
    assert study.check_off({1: study.Sample(1, 93.0001, 0.73, 0.86)}, 93.0) < study.OFF_TOLERANCE


# KIT PARAMETERS

def test_bin_taken_from_the_bounds_that_ngspice_printed():
    bins = study.model_bins(BINS, study.LVT)
    shown = {"lmin": 1.5e-06, "lmax": 2e-06, "wmin": 5.5e-07, "wmax": 1e-06}
    name, _, terms = study.chosen_bin(bins, shown)
    assert name == "sky130_fd_pr__pfet_01v8_lvt__model.36"
    assert terms == {"vth0": (-0.4402707431, "sky130_fd_pr__pfet_01v8_lvt__vth0_slope1"),
                     "nfactor": (2.5373, "sky130_fd_pr__pfet_01v8_lvt__nfactor_slope")}
    assert study.chosen_bin(bins, {**shown, "lmin": 2e-06, "lmax": 4e-06, "wmin": 1e-06, "wmax": 3e-06})[2]["toxe"] \
        == (4.23e-09, "sky130_fd_pr__pfet_01v8_lvt__toxe_slope")
    with pytest.raises(study.SpreadError, match="0 bins"):
        study.chosen_bin(bins, {**shown, "wmax": 2e-06})


def test_hand_terms_add_in_quadrature():
    instance = study.parse_instance("X8 v0 IN v1 VPP sky130_fd_pr__pfet_01v8_lvt w=1 l=2")
    slopes = {"vth0": (-0.44, "vth0_slope1", 9.789e-3), "toxe": (4.23e-9, "toxe_slope", 3.689e-3),
              "voff": (-0.18, "voff_slope", 0.0)}
    terms = study.hand_terms("ngspice", instance, 26.75, {"toxe": -15.8}, slopes)
    parts = {term.parameter: term.part for term in terms}
    assert parts["vth0"] == pytest.approx(9.789e-3 / math.sqrt(2) * 26.75)
    assert parts["toxe"] == pytest.approx(3.689e-3 / math.sqrt(2) * 15.8)
    assert parts["voff"] == 0
    combined = study.hand_terms("combined", instance, 26.75, {}, ("sw_mm_vth0", 1.089e-2))
    assert [term.part for term in combined] == [pytest.approx(1.089e-2 / math.sqrt(2) * 26.75)]
