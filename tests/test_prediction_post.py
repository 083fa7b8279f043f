import math

import pytest

from elbin.post import prediction
from elbin.sim import ngspice
from elbin.sizing import predict, search, tables
from elbin.sizing.candidate import mim_capacitance
from elbin.sizing.chosen_tables import CORNERS as TABLE_CORNERS, FOLDER
from elbin.sizing.devices import CORNERS, TEMPS

CHOSEN, (LOWEST, HIGHEST) = search.read_chosen()


def predicted(bias, corner="tt", temp=27):
    c = CHOSEN
    return predict.corner_frequency(bias, corner, temp, c.arrangement, c.k_b,
                                    mim_capacitance(c.mim_unit, c.mim_units), c.follower, c.resistor, FOLDER)


def write_corners(folder, points):
    lines = ["bias_a fc_hz"] + [f"{bias:.10e} {fc:.10e}" for bias, fc in points]
    (folder / prediction.CORNERS_FILE).write_text("\n".join(lines) + "\n")


def test_chosen_tables_hold_the_chosen_devices_at_every_point():
    for kind, device in (("follower", CHOSEN.follower), ("resistor", CHOSEN.resistor)):
        rows = tables.read_table(kind, FOLDER)
        assert {(row["corner"], row["temp_c"]) for row in rows if row["device"] == device} == {
            (corner, temp) for corner in TABLE_CORNERS for temp in TEMPS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("temp", TEMPS)
def test_predictor_covers_the_rated_range(corner, temp):
    low, high = predicted(LOWEST, corner, temp), predicted(HIGHEST, corner, temp)
    assert 0 < low < high


def test_predicted_corners_give_a_ratio_of_one():
    points = [(bias, predicted(bias)) for bias in (LOWEST, 5e-9, HIGHEST)]
    assert prediction.worst_ratio(points, "tt", 27) == (pytest.approx(1.0), LOWEST)


def test_worst_ratio_is_taken_either_way():
    points = [(LOWEST, predicted(LOWEST) / 1.2), (5e-9, predicted(5e-9) * 1.3), (HIGHEST, predicted(HIGHEST))]
    assert prediction.worst_ratio(points, "tt", 27) == (pytest.approx(1.3), 5e-9)


def test_main_prints_the_ratio_at_the_tables_supply(tmp_path, monkeypatch, capsys):
    write_corners(tmp_path, [(bias, predicted(bias) * 1.1) for bias in (LOWEST, HIGHEST)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert prediction.main() == 0
    ratio = [line for line in capsys.readouterr().out.splitlines() if line.startswith("prediction_ratio = ")]
    assert len(ratio) == 1 and math.isclose(float(ratio[0].split("=")[1]), 1.1, rel_tol=1e-4)
    monkeypatch.setenv("SIGNOFF_VDD", "1.95")
    assert prediction.main() == 0
    assert "prediction_ratio" not in capsys.readouterr().out


def test_missing_corners_fail(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no sweep file"):
        prediction.read_corners(tmp_path / prediction.CORNERS_FILE)


def test_garbled_corners_fail(tmp_path):
    (tmp_path / prediction.CORNERS_FILE).write_text("bias_a fc_hz\n1e-10 2.1\n5.9e-08 x\n")
    with pytest.raises(ngspice.SpiceError, match="not a number"):
        prediction.read_corners(tmp_path / prediction.CORNERS_FILE)
