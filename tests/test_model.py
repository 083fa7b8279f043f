import math
from pathlib import Path

import pytest

from elbin.model import __main__ as cli
from elbin.model import card, integrate, readings
from elbin.sizing import predict, search, tables
from elbin.sizing.candidate import mim_capacitance
from elbin.sizing.devices import Device, thermal_voltage

CASES = Path(__file__).resolve().parent / "cases" / "model"
# Design review R10: the probe's quad and its THD from the transient at tt, 27 C, with a of about 0.25.
PROBE_QUAD = Device("pfet_01v8", 20, 1)
PROBE_THD = 5.36


@pytest.mark.parametrize("equation", [integrate.Eq15(1.0), integrate.Eq8(1.0)])
def test_linear_system_has_no_distortion(equation):
    result = integrate.distortion(equation, drive=integrate.sine(0.05))
    assert result.thd_pct < 0.05
    assert abs(result.gain - 1 / math.sqrt(2)) < 1e-6
    assert abs(result.mean_shift_pct) < 1e-6


def test_eq8_gives_the_papers_figure():
    result = integrate.distortion(integrate.Eq8(readings.ETA), drive=integrate.sine(readings.MODULATION))
    assert abs(result.thd_pct - readings.PAPER_EQ8[0]) <= 0.2
    assert -2.0 < result.mean_shift_pct < -1.0


def test_eq8_corner_is_that_of_its_linearisation():
    assert integrate.distortion(integrate.Eq8(readings.ETA), drive=integrate.sine(0.01)).gain == pytest.approx(
        1 / math.sqrt(2), rel=1e-4)


def test_eq15_recomputed_figure():
    reported = [reading for reading in readings.eq15_readings() if reading.reported]
    assert len(reported) == 1
    assert reported[0].result.thd_pct == pytest.approx(1.622, abs=0.001)
    assert reported[0].result.mean_shift_pct == pytest.approx(1.308, abs=0.001)


def test_loading_term_gives_the_probe_thd():
    h_m = predict.device_row("tt", 27, PROBE_QUAD, "vdd", "vdd", window="input", folder=tables.TABLES)["eta"]
    result = integrate.distortion(integrate.Eq15(h_m, 0.25))
    assert abs(result.thd_pct - PROBE_THD) <= 1.0
    assert result.thd_pct > integrate.distortion(integrate.Eq15(h_m)).thd_pct + 2


@pytest.mark.parametrize("periods, analysed, message", [
    (8, 8, "leave none"),
    (8, 12, "leave none"),
    (12.5, 8, "not a whole number"),
    (12, 0, "below 1"),
    (12, True, "not a whole number"),
])
def test_broken_period_count_fails(periods, analysed, message):
    with pytest.raises(integrate.ModelError, match=message):
        integrate.distortion(integrate.Eq15(1.4), periods=periods, analysed=analysed)


def test_unsettled_run_fails():
    with pytest.raises(integrate.ModelError, match="not settled after 3 periods"):
        integrate.distortion(integrate.Eq15(1.4), omega_tau=20, periods=3, analysed=1)


@pytest.mark.parametrize("make, name", [
    (lambda: integrate.Eq15("1,4"), "h_m"),
    (lambda: integrate.Eq15(math.nan), "h_m"),
    (lambda: integrate.Eq15(-1.4), "h_m"),
    (lambda: integrate.Eq15(1.4, share=1.5), "share"),
    (lambda: integrate.Eq8("1.4x"), "eta"),
    (lambda: integrate.sine(1.2), "modulation"),
    (lambda: integrate.distortion(integrate.Eq15(1.4), omega_tau=-1), "omega_tau"),
    (lambda: integrate.distortion(integrate.Eq15(1.4), omega_tau="1"), "omega_tau"),
])
def test_garbled_parameter_fails(make, name):
    with pytest.raises(integrate.ModelError, match=name):
        make()


def test_report_names_a_garbled_corner(capsys):
    assert cli.main(["--corners", "tx"]) == 1
    assert "model: no table rows for corner tx" in capsys.readouterr().err


# CARD

def test_wiring_at_v0():
    assert card.wiring_at_v0(CASES / "extracted.spice") == pytest.approx(120e-15)


@pytest.mark.parametrize("name, message", [
    ("nine_units.spice", "9 MiM units at V0, not the chosen 10"),
    ("no_wiring.spice", "no wiring capacitance at V0"),
    ("garbled.spice", "not a number: 100q"),
    ("other_cell.spice", "no .subckt synapse"),
    ("missing.spice", "no extracted netlist"),
])
def test_wiring_fails_on_a_broken_netlist(name, message):
    with pytest.raises(card.CardError, match=message):
        card.wiring_at_v0(CASES / name)


def test_card_corner_follows_the_predictor():
    candidate, (lowest, highest) = search.read_chosen()
    values = card.parameters("tt", 27, 0.0)
    assert values["quad_slope"] == card.slope_and_share("tt", 27)[0]
    for bias in (lowest, 4.886e-9, highest):
        x = math.log(bias / values["bias_reference"])
        conductance = math.exp(sum(values[f"conductance_fit{order}"] * x ** order for order in range(4)))
        fc = conductance / (2 * math.pi * values["capacitance"] * thermal_voltage(27))
        expected = predict.corner_frequency(bias, "tt", 27, candidate.arrangement, candidate.k_b,
                                            mim_capacitance(candidate.mim_unit, candidate.mim_units),
                                            candidate.follower, candidate.resistor, card.FOLDER)
        assert fc == pytest.approx(expected, rel=card.FIT_ERROR)


def test_card_text_names_every_corner(tmp_path):
    out = tmp_path / "cards.spice"
    assert card.main(["--extracted", str(CASES / "extracted.spice"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(card.HEADER)
    for corner in card.CORNERS:
        for temp in card.TEMPS:
            assert f".model {card.model_name(corner, temp)} synapse\n" in text


def test_card_fails_with_a_message(tmp_path, capsys):
    out = tmp_path / "cards.spice"
    assert card.main(["--extracted", str(CASES / "five_units.spice"), "--out", str(out)]) == 1
    assert "card: " in capsys.readouterr().err
    assert not out.exists()
