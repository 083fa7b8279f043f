from pathlib import Path

import pytest

from elbin.check import inputs

CASES = Path(__file__).parent / "cases" / "inputs"


def test_inside_passes_and_names_the_worst(capsys):
    assert inputs.main([str(CASES / "inside"), "gain", "state"]) == 0
    printed = capsys.readouterr().out
    assert "3 inputs in 2 runs" in printed
    assert "gain/tt_temp_27" in printed


@pytest.mark.parametrize("case", ["past_high", "past_low"])
def test_just_past_one_percent_fails(case, capsys):
    assert inputs.main([str(CASES / case), "gain"]) == 1
    assert "more than 1%" in capsys.readouterr().err


@pytest.mark.parametrize("case, said", [("garbled", "cannot read"), ("unpaired", "follows input_na"),
                                        ("stated_first", "no measured input before"),
                                        ("trailing", "no stated value after"), ("none", "no measured input"),
                                        ("zero", "not a positive current"), ("no_log", "no run of the gain bench")])
def test_garbled_or_missing_input_fails(case, said, capsys):
    assert inputs.main([str(CASES / case), "gain"]) == 1
    assert said in capsys.readouterr().err


def test_a_bench_without_runs_fails(capsys):
    assert inputs.main([str(CASES / "inside"), "gain", "thd"]) == 1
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
