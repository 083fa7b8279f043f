import shutil
from pathlib import Path

import pytest

from elbin.check import inputs

CASES_SOURCE = Path(__file__).parent / "cases" / "inputs"


# RUN FOLDERS
# The cases keep each run's output as run_output.txt, since log files are not
# committed, and are copied to a signoff-like tree with run.log names.
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    tree = tmp_path_factory.mktemp("inputs")
    shutil.copytree(CASES_SOURCE, tree, dirs_exist_ok=True)
    outputs = list(tree.rglob("run_output.txt"))
    if not outputs:
        pytest.fail(f"no run_output.txt under {CASES_SOURCE}")
    for path in outputs:
        path.rename(path.with_name("run.log"))
    return tree


def test_inside_passes_and_names_the_worst(cases, capsys):
    assert inputs.main([str(cases / "inside"), "gain", "state"]) == 0
    printed = capsys.readouterr().out
    assert "3 inputs in 2 runs" in printed
    assert "gain/tt_temp_27" in printed


@pytest.mark.parametrize("case", ["past_high", "past_low"])
def test_just_past_one_percent_fails(cases, case, capsys):
    assert inputs.main([str(cases / case), "gain"]) == 1
    assert "more than 1%" in capsys.readouterr().err


@pytest.mark.parametrize("case, said", [("garbled", "cannot read"), ("unpaired", "follows input_na"),
                                        ("stated_first", "no measured input before"),
                                        ("trailing", "no stated value after"), ("none", "no measured input"),
                                        ("zero", "not a positive current"), ("no_log", "no run of the gain bench")])
def test_garbled_or_missing_input_fails(cases, case, said, capsys):
    assert inputs.main([str(cases / case), "gain"]) == 1
    assert said in capsys.readouterr().err


def test_a_bench_without_runs_fails(cases, capsys):
    assert inputs.main([str(cases / "inside"), "gain", "thd"]) == 1
    assert "no run of the thd bench" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [((10.05, 10.0), (10.0, 10.08)), ((10.0, 10.08), (10.05, 10.0))])
def test_worst_takes_the_larger_error_in_either_order(first, second):
    error, where, measured, stated = inputs.worst({"a": [first], "b": [second]})
    assert (measured, stated) == (10.0, 10.08)
    assert error == pytest.approx(abs(10.0 / 10.08 - 1))


def test_worst_is_relative_to_the_stated_input():
    error, where, measured, stated = inputs.worst({"low": [(5.04, 5.0)], "high": [(75.5, 75.0)]})
    assert where == "low"


def test_no_run_to_judge_fails():
    with pytest.raises(inputs.InputError):
        inputs.worst({})
