import shutil

import pytest

from elbin.sizing import predict, tables
from elbin.sizing.devices import CORNERS, FOLLOWER, RESISTOR, TEMPS, Device

ROW = dict(corner="tt", temp=27, device=Device("pfet_01v8_lvt", 0.42, 4), source="v1", body="vpp",
           vs=0.73456789, vb=1.0, range="weak", low=1.05e-12, high=1.05e-10, i0=1.234567e-12, eta=1.4687654)


def test_format_is_fixed():
    text = tables.format_table("device", [ROW])
    assert text.splitlines()[0] == tables.HEADER
    assert text.splitlines()[2] == ("tt,27,pfet_01v8_lvt,0.42,4,v1,vpp,0.7346,1.0000,weak,"
                                    "1.050e-12,1.050e-10,1.2346e-12,1.4688")


def test_round_trip(tmp_path):
    tables.write_table("device", [ROW], tmp_path)
    row = tables.read_table("device", tmp_path)[0]
    assert row["device"] == ROW["device"]
    assert row["eta"] == 1.4688
    assert row["i0_a"] == 1.2346e-12


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.read_table("device", tmp_path)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],
    lambda lines: [lines[0], lines[1].replace("eta", "slope")] + lines[2:],
    lambda lines: lines[:2] + [lines[2].replace("1.4688", "1.46x8")],
    lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]],
    lambda lines: lines[:2],
])
def test_garbled_table_fails(tmp_path, edit):
    path = tables.write_table("device", [ROW], tmp_path)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(tables.TableError):
        tables.read_table("device", tmp_path)


def test_committed_tables_cover_every_point():
    rows = tables.read_table("operating")
    assert sorted((row["corner"], row["temp_c"]) for row in rows) == sorted(
        (corner, temp) for corner in CORNERS for temp in TEMPS)


def test_prediction_at_the_lead_setting():
    assert predict.corner_frequency(2e-9, "tt", 27) == pytest.approx(100, rel=0.1)
    assert predict.corner_frequency(4e-9, "tt", 27) > predict.corner_frequency(2e-9, "tt", 27)


def test_prediction_outside_the_curves_fails():
    with pytest.raises(predict.PredictionError, match="outside the follower curve"):
        predict.corner_frequency(1e-3, "tt", 27)
    with pytest.raises(predict.PredictionError, match="no table rows"):
        predict.corner_frequency(2e-9, "nokit", 27)


def test_prediction_from_a_copy_with_a_garbled_table_fails(tmp_path):
    for name in tables.FILES.values():
        shutil.copy(tables.TABLES / name, tmp_path / name)
    path = tmp_path / tables.FILES["follower"]
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";")
    path.write_text("\n".join(lines) + "\n")
    predict.reload()
    with pytest.raises(tables.TableError):
        predict.corner_frequency(2e-9, "tt", 27, folder=tmp_path)


def test_closed_form_well_term_lengthens_tau():
    lowered = predict.closed_form_tau(1e-9, "tt", 27, "vdd_well")
    level = predict.closed_form_tau(1e-9, "tt", 27, "vpp_at_vdd")
    assert lowered > 5 * level


def test_device_rows_name_the_convention():
    row = predict.device_row("tt", 27, RESISTOR, "v1", "vpp")
    assert row["vb_v"] == pytest.approx(1.0)
    assert predict.device_row("tt", 27, FOLLOWER, "vdd", "vdd")["vs_v"] == row["vb_v"] + 0.5
