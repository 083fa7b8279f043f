import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from elbin.check import decks
from elbin.tech import TechError
from elbin.sim import ngspice
from elbin.sizing import extract, spice
from elbin.sizing.devices import Device, VDD, VPP, thermal_voltage

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
BEHAVIOURAL = Device("behavioural_pfet", 2, 1)
I0 = 2e-15 * 2                         # set in the behavioural model, times W/L
ETA = 1.6
TEMP = 27

def behavioural_sweeps():
    return extract.sweeps(devices=[BEHAVIOURAL], followers=[BEHAVIOURAL], resistors=[BEHAVIOURAL])


def behavioural_deck():
    models = f".include {(CASES / 'behavioural_pfet.spice').as_posix()}"
    return extract.device_deck(models, (TEMP,), behavioural_sweeps(), prefix="",
                               reference=Device("behavioural_pfet", 8, 1), resistor=BEHAVIOURAL)


@pytest.fixture(scope="module")
def behavioural_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("behavioural")
    ngspice.run(behavioural_deck(), folder, extract.device_outputs((TEMP,)))
    return folder


def expected_current(vsg, vs, vb, vd):
    ut = thermal_voltage(TEMP)
    vg = vs - vsg
    return I0 * math.exp((vb - vg) / (ETA * ut)) * (math.exp(-(vb - vs) / ut) - math.exp(-(vb - vd) / ut))


def test_fit_finds_set_i0_and_eta(behavioural_run):
    sweep_list = behavioural_sweeps()
    point = extract.read_sweeps(behavioural_run, (TEMP,), sweep_list)[TEMP]
    fits, _, _, _ = extract.extract_point("tt", TEMP, point, sweep_list)
    assert {(row["source"], row["body"]) for row in fits} == set(extract.FIT_BIASES)
    for row in fits:
        assert row["i0"] == pytest.approx(I0, rel=0.02)
        assert row["eta"] == pytest.approx(ETA, rel=0.02)


def test_curves_follow_the_set_device(behavioural_run):
    sweep_list = behavioural_sweeps()
    point = extract.read_sweeps(behavioural_run, (TEMP,), sweep_list)[TEMP]
    _, followers, resistors, _ = extract.extract_point("tt", TEMP, point, sweep_list)
    v1 = point["v1"]
    assert 0 < v1 < VDD
    bodies = {"vpp": VPP, "vdd": VDD, "v1": v1}
    assert followers and resistors
    for row in followers:
        current = expected_current(row["vsg"], v1, bodies[row["body"]], 0.0)
        assert current == pytest.approx(row["current"], rel=0.02)
    for row in resistors:
        vb = bodies[row["body"]]
        ut = thermal_voltage(TEMP)
        g_ut = I0 * math.exp((vb - v1 + row["vsg"]) / (ETA * ut)) * math.exp(-(vb - v1) / ut)
        assert row["g_ut"] == pytest.approx(g_ut, rel=0.02)


def test_garbled_sweep_fails(behavioural_run, tmp_path):
    sweep_list = behavioural_sweeps()
    for name in extract.device_outputs((TEMP,)):
        shutil.copy(behavioural_run / name, tmp_path / name)
    sweep = tmp_path / f"dc_{TEMP}.txt"
    lines = sweep.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "1.0e-1x"
    lines[5] = " ".join(fields)
    sweep.write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.SpiceError, match="not a number"):
        extract.read_sweeps(tmp_path, (TEMP,), sweep_list)


def test_short_row_fails(behavioural_run, tmp_path):
    for name in extract.device_outputs((TEMP,)):
        shutil.copy(behavioural_run / name, tmp_path / name)
    sweep = tmp_path / f"dc_{TEMP}.txt"
    lines = sweep.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    sweep.write_text("\n".join(lines) + "\n")
    with pytest.raises(ngspice.SpiceError, match="fields"):
        extract.read_sweeps(tmp_path, (TEMP,), behavioural_sweeps())


def test_missing_sweep_fails(behavioural_run, tmp_path):
    shutil.copy(behavioural_run / f"ac_{TEMP}.txt", tmp_path)
    with pytest.raises(ngspice.SpiceError, match="no sweep file"):
        extract.read_sweeps(tmp_path, (TEMP,), behavioural_sweeps())


def test_missing_column_fails(behavioural_run, tmp_path):
    for name in extract.device_outputs((TEMP,)):
        shutil.copy(behavioural_run / name, tmp_path / name)
    with pytest.raises(ngspice.SpiceError, match="no column"):
        extract.read_sweeps(tmp_path, (TEMP,), behavioural_sweeps() + behavioural_sweeps()[:1])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SpiceError, match="ngspice is not on PATH"):
        ngspice.run(behavioural_deck(), tmp_path / "run", extract.device_outputs((TEMP,)))


def test_run_fails_on_a_deck_error(behavioural_run, tmp_path):
    deck = behavioural_deck().replace("Xref v1 v1 vdd vdd behavioural_pfet", "Xref v1 v1 vdd vdd no_such_device")
    with pytest.raises(ngspice.SpiceError):
        ngspice.run(deck, tmp_path / "run", extract.device_outputs((TEMP,)))


def test_wrong_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(TechError, match="nokit"):
        ngspice.models("tt")


def test_every_sizing_deck_includes_options(tmp_path):
    assert decks.decks_without_options(Path(spice.DECKS)) == []
    rendered = tmp_path / "rendered.spice"
    rendered.write_text(behavioural_deck())
    assert decks.includes_options(rendered)


def test_unfilled_placeholder_fails():
    with pytest.raises(ngspice.SpiceError, match="no value"):
        spice.render("device.spice", models="")


def synthetic(vsg, i0=1e-15, eta=1.5, vs=0.7, vb=1.0):
    ut = thermal_voltage(TEMP)
    vsg = np.asarray(vsg)
    return i0 * np.exp((vb - vs + vsg) / (eta * ut)) * np.exp(-(vb - vs) / ut) * (1 - math.exp(-extract.FIT_VSD / ut))


def test_fit_on_synthetic_curve():
    vsg = np.arange(0, 1.0, 0.001)
    i0, eta = extract.fit_weak_inversion(vsg, synthetic(vsg), 0.7, 1.0, extract.FIT_VSD,
                                         thermal_voltage(TEMP), (1e-12, 1e-10))
    assert i0 == pytest.approx(1e-15, rel=1e-6)
    assert eta == pytest.approx(1.5, rel=1e-6)


def test_fit_needs_enough_points_in_the_window():
    ut = thermal_voltage(TEMP)
    inside = np.logspace(-12, -10, extract.WINDOW_POINTS)
    currents = np.concatenate([[1e-13], inside, [1e-9]])
    vsg = 1.5 * ut * np.log(currents / synthetic(0.0))
    extract.fit_weak_inversion(vsg, currents, 0.7, 1.0, extract.FIT_VSD, ut, (1e-12, 1e-10))
    fewer = np.delete(np.arange(len(vsg)), 3)
    with pytest.raises(extract.ExtractionError, match="points between"):
        extract.fit_weak_inversion(vsg[fewer], currents[fewer], 0.7, 1.0, extract.FIT_VSD, ut, (1e-12, 1e-10))


def test_fit_fails_when_the_sweep_stops_short():
    vsg = np.arange(0, 1.0, 0.001)
    current = synthetic(vsg)
    short = current <= 3e-11
    with pytest.raises(extract.ExtractionError, match="span"):
        extract.fit_weak_inversion(vsg[short], current[short], 0.7, 1.0, extract.FIT_VSD,
                                   thermal_voltage(TEMP), (1e-12, 1e-10))


def test_follower_curve_outside_the_sweep_fails():
    vsg = np.arange(0, 0.3, 0.001)
    with pytest.raises(extract.ExtractionError, match="spans"):
        extract.follower_curve(vsg, synthetic(vsg, i0=1e-30))


def test_conductance_below_floor_fails():
    vsg = np.arange(0, 1.0, 0.01)
    tiny = np.full_like(vsg, 1e-20)
    with pytest.raises(extract.ExtractionError):
        extract.conductance_curve(vsg, tiny, -tiny, thermal_voltage(TEMP))


def test_sweep_with_v1_outside_the_supply_fails(behavioural_run, tmp_path):
    for name in extract.device_outputs((TEMP,)):
        shutil.copy(behavioural_run / name, tmp_path / name)
    sweep = tmp_path / f"dc_{TEMP}.txt"
    lines = sweep.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = "-1.6e+04"
    sweep.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(extract.ExtractionError, match="V1"):
        extract.read_sweeps(tmp_path, (TEMP,), behavioural_sweeps())


def test_input_fit_for_the_quads_asked_for(behavioural_run):
    sweep_list = behavioural_sweeps()
    point = extract.read_sweeps(behavioural_run, (TEMP,), sweep_list)[TEMP]
    fits, _, _, _ = extract.extract_point("tt", TEMP, point, sweep_list, quads=(BEHAVIOURAL,))
    assert {row["range"] for row in fits if row["source"] == row["body"]} == {"weak", "input"}
    assert all(row["range"] == "weak" for row in fits if row["source"] != row["body"])


def test_candidate_sweeps_fit_every_device_once():
    quad, follower, resistor = Device("pfet_01v8", 40, 1), Device("pfet_01v8_lvt", 40, 1), Device("pfet_01v8_lvt", 2, 1)
    found = extract.candidate_sweeps(quad, [follower], [resistor, follower])
    fits = sorted((sweep.device, sweep.source, sweep.body) for sweep in found if sweep.role == "fit")
    assert fits == sorted((device, source, body) for device in (quad, follower, resistor)
                          for source, body in extract.FIT_BIASES)
    assert {sweep.device for sweep in found if sweep.role == "follower"} == {follower}
    assert {sweep.device for sweep in found if sweep.role == "plus"} == {resistor, follower}


def test_extraction_without_a_follower_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="follower"):
        extract.extract_tables(tmp_path / "tables", tmp_path / "runs", Device("pfet_01v8", 8, 1), [],
                               [Device("pfet_01v8_lvt", 0.42, 4)])
