from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from elbin import sweep, tech
from elbin.cells import PFET_CELLS as HAND_CELLS, PORTS, TEST_CELLS
from elbin.check.schematic import SchematicError, read_subcircuit
from elbin.layout.synapse import NAME as SYNAPSE, TILE_NAME

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CASES = Path(__file__).resolve().parent / "cases" / "schematics"
METALS = ["li1", "met1", "met2", "met3", "met4", "met5"]
PFET_CELLS = dict(HAND_CELLS)
PFET_CELLS.update({
    name: ("plain" if kind == "pfet" else kind, p["device"], p["w"], p["l"], p["fingers"],
           bool(p["dummies"]))
    for name, (kind, p) in sweep.read_table().items() if kind in ("pfet", "island", "guard")})
CELLS = sorted(PFET_CELLS)


@lru_cache(maxsize=None)
def load(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, run make gds"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def flat(name, layer):
    layout = load(name)
    index = layout.find_layer(*tech.layer(layer))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def um(value):
    return round(value / tech.DBU)


# FILES
def test_built_cells_match_table():
    assert GDS.is_dir(), f"{GDS} is missing, run make gds"
    assert sorted(path.stem for path in GDS.glob("*.gds")) == sorted([*TEST_CELLS, SYNAPSE, TILE_NAME])


@pytest.mark.parametrize("name", CELLS)
def test_single_top_cell(name):
    assert [cell.name for cell in load(name).top_cells()] == [name]


# GATES
@pytest.mark.parametrize("name", CELLS)
def test_gate_count_and_size(name):
    _, _, w, l, fingers, dummies = PFET_CELLS[name]
    gates = list((flat(name, "poly") & flat(name, "diff")).each())
    assert len(gates) == fingers + (2 if dummies else 0)
    for gate in gates:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (um(l), um(w))


@pytest.mark.parametrize("name", CELLS)
def test_dummies_outermost_and_apart(name):
    _, _, _, _, fingers, dummies = PFET_CELLS[name]
    diff = flat(name, "diff")
    gates = sorted((flat(name, "poly") & diff).each(), key=lambda gate: gate.bbox().left)
    groups = []
    for poly in flat(name, "poly").merged().interacting(diff).each():
        groups.append([k for k, gate in enumerate(gates) if poly.inside(gate.bbox().center())])
    real = list(range(1, fingers + 1)) if dummies else list(range(fingers))
    expected = [[0], real, [fingers + 1]] if dummies else [real]
    assert sorted(groups) == sorted(expected)


# WELL AND TAPS
@pytest.mark.parametrize("name", CELLS)
def test_well_and_taps(name):
    nwell, tap, diff = flat(name, "nwell"), flat(name, "tap"), flat(name, "diff")
    ntap, ptap = tap & flat(name, "nsdm"), tap & flat(name, "psdm")
    assert not diff.is_empty() and (diff - nwell).is_empty()
    assert not ntap.is_empty() and (ntap - nwell).is_empty()
    assert not ptap.is_empty() and (ptap & nwell).is_empty()
    assert (tap & flat(name, "nsdm") & flat(name, "psdm")).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_tap_rings(name):
    arrangement = PFET_CELLS[name][0]
    ntap = (flat(name, "tap") & flat(name, "nsdm")).merged()
    ptap = (flat(name, "tap") & flat(name, "psdm")).merged()
    inside_ntap, inside_ptap = ntap.holes(), ptap.holes()
    assert inside_ntap.is_empty() != (arrangement == "island")
    assert inside_ptap.is_empty() != (arrangement == "guard")
    if arrangement == "island":
        assert (flat(name, "diff") - inside_ntap).is_empty()
    if arrangement == "guard":
        assert (flat(name, "nwell") - inside_ptap).is_empty()


# PORT LABELS
@pytest.mark.parametrize("name", CELLS)
def test_port_labels(name):
    layout = load(name)
    top = layout.top_cell()
    labelled = set()
    for metal in METALS:
        index = layout.find_layer(*tech.layer(f"{metal}.label"))
        if index is None:
            continue
        drawn = flat(name, metal)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            spot = db.Box(shape.text.position(), shape.text.position()).enlarged(1)
            assert drawn.interacting(db.Region(spot)), f"label {shape.text_string} is off {metal}"
            labelled.add(shape.text_string)
    ports = read_subcircuit(ROOT / "cells" / f"{name}.spice").ports
    assert set(ports) <= labelled, f"ports without a label: {sorted(set(ports) - labelled)}"


# SCHEMATICS
def schematic_differences(name, subcircuit):
    arrangement, device, w, l, fingers, _ = PFET_CELLS[name]
    ports = PORTS[arrangement].split()
    differences = []
    if subcircuit.name != name:
        differences.append(f"subcircuit {subcircuit.name}")
    if subcircuit.ports != ports:
        differences.append(f"ports {subcircuit.ports}")
    if len(subcircuit.instances) != 1:
        return differences + [f"{len(subcircuit.instances)} instances"]
    instance = subcircuit.instances[0]
    if instance.model != f"sky130_fd_pr__{device}":
        differences.append(f"model {instance.model}")
    if instance.nets != ports[:4]:
        differences.append(f"nets {instance.nets}")
    expected = {"W": w, "L": l, "m": fingers}
    if instance.parameters.keys() != expected.keys() or any(
            abs(instance.parameters[key] - value) > 1e-9 for key, value in expected.items()):
        differences.append(f"parameters {instance.parameters}")
    return differences


@pytest.mark.parametrize("name", CELLS)
def test_schematic_matches_table(name):
    assert schematic_differences(name, read_subcircuit(ROOT / "cells" / f"{name}.spice")) == []


@pytest.mark.parametrize("case, difference", [
    ("wrong_device", "model nokit_pfet"),
    ("wrong_swapped", "parameters"),
    ("wrong_fingers", "parameters"),
    ("wrong_body", "nets"),
])
def test_wrong_schematic_differs(case, difference):
    differences = schematic_differences("tc_pfet_f4_dummy", read_subcircuit(CASES / f"{case}.spice"))
    assert len(differences) == 1 and differences[0].startswith(difference)


@pytest.mark.parametrize("case", ["garbled_number", "garbled_empty_value", "garbled_parameter_first",
                                  "garbled_no_nets", "garbled_twice", "garbled_no_ends"])
def test_garbled_schematic_raises(case):
    with pytest.raises(SchematicError):
        read_subcircuit(CASES / f"{case}.spice")


def test_missing_schematic_raises():
    with pytest.raises(FileNotFoundError):
        read_subcircuit(CASES / "missing.spice")
