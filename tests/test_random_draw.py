import subprocess
import tomllib
from pathlib import Path

import pytest

from elbin import random_draw, sweep, tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.random_draw import RandomDrawError

CASES = Path(__file__).resolve().parent / "cases" / "random_draw"
NAMES = ["rd_pfet_00", "rd_island_01", "rd_guard_02"]   # the first three of any draw
SEED = 20261222


def listing(seed, count):
    drawn, refused = random_draw.draw_sets(seed, count)
    return [(cell.name, cell.kind, cell.parameters) for cell in drawn], refused


@pytest.fixture(scope="module")
def drawn():
    return random_draw.draw_sets(SEED, 40)[0]


# DRAWING

def test_draw_repeats_for_a_seed_and_differs_for_another():
    first = listing(SEED, 21)
    assert first == listing(SEED, 21)
    assert first[0] != listing(SEED + 1, 21)[0]


def test_kinds_take_turns_in_the_order_of_the_sweep(drawn):
    kinds = list(sweep.KINDS)
    assert [cell.kind for cell in drawn] == [kinds[k % len(kinds)] for k in range(40)]
    assert [cell.name for cell in drawn[:3]] == NAMES
    assert len({cell.name for cell in drawn}) == 40


def test_every_drawn_set_is_accepted_by_its_generator(drawn):
    for cell in drawn:
        layout = draw.new_layout()
        top = random_draw.draw_cell(layout, cell.name, cell.kind, cell.parameters)
        assert top.name == cell.name
        assert not top.dbbox().empty()
        assert f".subckt {cell.name} " in sweep.schematic(cell.name, cell.kind, cell.parameters)


def test_sizes_lie_on_the_grid_and_in_range(drawn):
    widths = set(tech.resistor_widths("res_xhigh_po").values())
    for cell in drawn:
        p = cell.parameters
        assert list(p) == list(sweep.KINDS[cell.kind])
        for key in ("w", "l", "margin"):
            if key in p:
                assert tech.on_grid(p[key]), (cell.name, key)
        if cell.kind == "quad":
            assert p["fingers"] % 2 == 0 and 2 <= p["fingers"] <= 10
        if cell.kind == "res":
            assert p["w"] in widths and 1.0 <= p["l"] <= 50.0
        if cell.kind in ("pfet", "island", "guard", "quad", "mirror"):
            assert 0.42 <= p["w"] <= 20.0 and 0.35 <= p["l"] <= 8.0


def test_odd_multiples_of_five_nanometres_occur(drawn):
    steps = [round(cell.parameters["l"] / tech.GRID) for cell in drawn]
    assert any(step % 2 for step in steps)


def test_refused_sets_are_drawn_again(monkeypatch):
    # Quad units under 1 um wide have no room for both drain rails.
    monkeypatch.setattr(random_draw, "WIDTH", (0.42, 1.05))
    drawn, refused = random_draw.draw_sets(3, 5)
    assert len(drawn) == 5
    assert refused
    assert all(cell.parameters["w"] >= 1.0 for cell in drawn if cell.kind in ("quad", "mirror"))
    for kind, parameters, message in refused:
        with pytest.raises(LayoutError, match="two drain rails"):
            random_draw.draw_cell(draw.new_layout(), "refused", kind, parameters)
        assert message


def test_endless_refusals_stop_the_draw(monkeypatch):
    monkeypatch.setattr(random_draw, "WIDTH", (0.42, 0.9))
    count = list(random_draw.KINDS).index("quad") + 1
    with pytest.raises(RandomDrawError, match="draws of quad in a row were refused"):
        random_draw.draw_sets(3, count)


# FILES

def test_table_reads_back_as_a_sweep_table(tmp_path, drawn):
    table = tmp_path / "sweep.tsv"
    table.write_text(random_draw.table_text(SEED, drawn))
    rows = sweep.read_table(table)
    assert rows == {cell.name: (cell.kind, cell.parameters) for cell in drawn}


def test_configuration_includes_the_locked_limits_of_its_name(tmp_path, drawn):
    configuration = random_draw.write_folder(SEED, drawn[:3], tmp_path / "draw")
    assert configuration.name == "primitives.toml"
    text = tomllib.loads(configuration.read_text())
    assert text["include"] == random_draw.LIMITS == "signoff/primitives.limits.toml"
    assert text["name"] == f"primitives-random{SEED}"
    assert text["library"]["cells"] == NAMES
    for name in NAMES:
        assert (tmp_path / "draw" / "gds" / f"{name}.gds").is_file()
        assert (tmp_path / "draw" / "cells" / f"{name}.spice").is_file()
    assert (tmp_path / "draw" / "sweep.tsv").is_file()


# REPORT

def test_clean_report_has_no_failure():
    assert random_draw.read_report(CASES / "all_pass.json", NAMES) == {}


def test_drc_failure_is_given_to_its_cell():
    failures = random_draw.read_report(CASES / "drc_fail.json", NAMES)
    assert failures == {"rd_pfet_00": [
        ("drc", "LU.3: Magic: 3 of 'P-diff distance to N-tap must be < 15.0um (LU.3)'")]}


def test_lvs_failure_is_given_to_its_cell():
    failures = random_draw.read_report(CASES / "lvs_fail.json", NAMES)
    assert list(failures) == ["rd_guard_02"]
    assert failures["rd_guard_02"] == [
        ("lvs", "in the layout, port D lacks 1 pfet_01v8 source/drain; "
                "in the layout, port S also has 1 pfet_01v8 source/drain")]


def test_failures_of_both_checks_stay_with_their_cells():
    failures = random_draw.read_report(CASES / "drc_and_lvs_fail.json", NAMES)
    assert list(failures) == ["rd_pfet_00", "rd_island_01"]
    assert [check for check, _ in failures["rd_pfet_00"]] == ["drc", "lvs"]
    assert failures["rd_pfet_00"][1][1].startswith("XM1 is pfet_01v8_lvt W=19.215")
    assert [reason.split(":")[0] for _, reason in failures["rd_island_01"]] == ["li.5", "licon_OFFGRID"]
    assert "x.1b : OFFGRID vertex on licon" in failures["rd_island_01"][1][1]


def test_summary_gives_the_score_and_the_reasons():
    drawn = [random_draw.Drawn(name, "pfet", {"w": 19.215, "l": 2.29}) for name in NAMES]
    failures = random_draw.read_report(CASES / "drc_and_lvs_fail.json", NAMES)
    text = random_draw.summary(SEED, drawn, failures, [("quad", {"w": 0.6}, "no room")])
    lines = text.splitlines()
    assert lines[0] == f"random-draw seed {SEED}: 1 of 3 clean"
    assert "  rd_pfet_00  pfet  w=19.215 l=2.29" in lines
    assert any(line.strip().startswith("drc LU.3") for line in lines)
    assert "refused draws: 1" in lines


@pytest.mark.parametrize("case, message", [
    ("absent.json", "no signoff report"),
    ("garbled.json", "not readable JSON"),
    ("lacks_cell.json", "lvs judged no rd_guard_02"),
    ("lvs_not_run.json", "lvs has status 'n/a'"),
])
def test_report_that_cannot_judge_every_cell_fails(case, message):
    with pytest.raises(RandomDrawError, match=message):
        random_draw.read_report(CASES / case, NAMES)


def test_report_of_other_cells_fails():
    with pytest.raises(RandomDrawError, match="of no drawn cell"):
        random_draw.read_report(CASES / "all_pass.json", NAMES[:2])


# COMMAND

def run_main(monkeypatch, tmp_path, case, returncode):
    """Exit code of the command, with signoff replaced by copying the case to the report."""
    report = tmp_path / "signoff" / "report.json"

    def run_signoff(configuration, jobs):
        assert (tmp_path / str(SEED) / configuration.name).is_file()
        if (CASES / case).is_file():
            report.parent.mkdir(exist_ok=True)
            report.write_text((CASES / case).read_text())
        return returncode

    monkeypatch.setattr(random_draw, "BUILD", tmp_path)
    monkeypatch.setattr(random_draw, "report_path", lambda seed: report)
    monkeypatch.setattr(random_draw, "run_signoff", run_signoff)
    return random_draw.main(["--seed", str(SEED), "--count", "3"])


def test_command_prints_the_score(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "lvs_fail.json", 1) == 0
    assert f"random-draw seed {SEED}: 2 of 3 clean" in capsys.readouterr().out


@pytest.mark.parametrize("case, returncode, message", [
    ("absent.json", 0, "no signoff report"),
    ("all_pass.json", 1, "no drawn cell failed"),
])
def test_command_fails_when_the_run_cannot_be_judged(monkeypatch, tmp_path, capsys, case, returncode, message):
    assert run_main(monkeypatch, tmp_path, case, returncode) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "clean" not in captured.out


def test_report_of_an_earlier_run_is_not_read(monkeypatch, tmp_path, capsys):
    stale = tmp_path / "signoff" / "report.json"
    stale.parent.mkdir()
    stale.write_text((CASES / "all_pass.json").read_text())
    assert run_main(monkeypatch, tmp_path, "absent.json", 0) == 1
    assert "no signoff report" in capsys.readouterr().err


def test_signoff_error_or_crash_fails(monkeypatch):
    monkeypatch.setattr(random_draw.subprocess, "run",
                        lambda command, cwd: subprocess.CompletedProcess(command, 2))
    with pytest.raises(RandomDrawError, match="exited with 2"):
        random_draw.run_signoff(Path("build/random-draw/1/primitives.toml"), 2)

    def absent(command, cwd):
        raise FileNotFoundError("signoff")
    monkeypatch.setattr(random_draw.subprocess, "run", absent)
    with pytest.raises(RandomDrawError, match="could not be started"):
        random_draw.run_signoff(Path("build/random-draw/1/primitives.toml"), 2)
