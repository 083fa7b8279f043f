from pathlib import Path

import pytest

from elbin.check import decks
from elbin.check.schematic import read_subcircuit
from elbin.sizing.candidate import BIAS_MIRROR, MIRROR_FINGERS
from elbin.sizing.devices import KIT_PREFIX
from elbin.sizing.search import read_chosen

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "synapse.spice"
CASES = ROOT / "tests" / "cases" / "xschem"
PORTS = ["VDD", "VPP", "VSS", "IN", "OUT", "IBIAS"]


def expected_devices(candidate):
    """Model, nets, finger W, L and finger count of each device of the chosen point, by instance."""
    c = candidate
    well = "VPP" if c.resistor_well == "vpp" else "VDD"
    kind, w, l = BIAS_MIRROR
    quad = c.quad.kind
    return {
        "XM_IN": (quad, ["IN", "V1", "VDD", "VDD"], c.quad_w, c.quad_l, 4 * c.quad_fingers),
        "XM_OUT": (quad, ["OUT", "V0", "VDD", "VDD"], c.quad_w, c.quad_l, 4 * c.quad_fingers),
        "XM_F": (c.follower_kind, ["VSS", "IN", "V1", "VPP"], c.follower_w, c.follower_l,
                 c.follower_fingers),
        "XM_R": (c.resistor_kind, ["V0", "IN", "V1", well], c.resistor_w, c.resistor_l, 1),
        "XM_BR": (kind, ["IBIAS", "IBIAS", "VDD", "VDD"], w, l, MIRROR_FINGERS),
        "XM_B": (kind, ["V1", "IBIAS", "VDD", "VDD"], w, l, MIRROR_FINGERS * c.k_b),
        "XC": ("cap_mim_m3_1", ["V0", "VDD"], c.mim_unit, c.mim_unit, c.mim_units),
    }


def _number(instance, name, default=None):
    value = instance.parameters.get(name, default)
    if not isinstance(value, float):
        raise AssertionError(f"{instance.name}: {name} is {value!r}, not a number")
    return value


def netlist_differences(subcircuit, candidate):
    """Every way the netlisted cell departs from the chosen point, empty when they agree."""
    differences = []
    if subcircuit.name != "synapse":
        differences.append(f"subcircuit {subcircuit.name}")
    if subcircuit.ports != PORTS:
        differences.append(f"ports {' '.join(subcircuit.ports)}")
    expected = expected_devices(candidate)
    found = {instance.name: instance for instance in subcircuit.instances}
    if len(found) != len(subcircuit.instances):
        differences.append("an instance name given twice")
    for name in sorted(set(found) - set(expected)):
        differences.append(f"{name} not in the chosen point")
    for name in sorted(set(expected) - set(found)):
        differences.append(f"{name} missing")
    for name in sorted(set(found) & set(expected)):
        instance = found[name]
        kind, nets, w, l, count = expected[name]
        if instance.model != KIT_PREFIX + kind:
            differences.append(f"{name} model {instance.model}")
        if instance.nets != nets:
            differences.append(f"{name} nets {' '.join(instance.nets)}")
        # The kit's fet symbols write W as the width of all nf fingers.
        fingers = _number(instance, "nf", 1.0)
        m = _number(instance, "m", 1.0)
        if abs(_number(instance, "W") / fingers - w) > 1e-9:
            differences.append(f"{name} W {_number(instance, 'W'):g} with nf {fingers:g}")
        if abs(_number(instance, "L") - l) > 1e-9:
            differences.append(f"{name} L {_number(instance, 'L'):g}")
        if fingers * m != count:
            differences.append(f"{name} count {fingers * m:g}")
        for repeat in ("mult", "MF"):
            if repeat in instance.parameters and _number(instance, repeat) != m:
                differences.append(f"{name} {repeat} {_number(instance, repeat):g} against m {m:g}")
    return differences


def read_netlist(path):
    """The cell as xschem netlisted it; a missing netlist fails the test rather than skipping it."""
    if not path.is_file():
        pytest.fail(f"{path} is missing: run `make netlist`")
    return read_subcircuit(path)


def test_netlist_matches_chosen_point():
    candidate, _ = read_chosen()
    assert netlist_differences(read_netlist(NETLIST), candidate) == []


@pytest.mark.parametrize("case, difference", [
    ("synapse_output_wide", "XM_OUT W 20"),
    ("synapse_ports_swapped", "ports VDD VPP VSS IN IBIAS OUT"),
])
def test_wrong_netlist_differs(case, difference):
    candidate, _ = read_chosen()
    differences = netlist_differences(read_netlist(CASES / f"{case}.spice"), candidate)
    assert len(differences) == 1 and differences[0].startswith(difference)


def test_missing_netlist_fails():
    with pytest.raises(pytest.fail.Exception, match="make netlist"):
        read_netlist(CASES / "missing.spice")


def test_testbench_includes_options():
    testbench = NETLIST.with_name("tb_synapse_ac.spice")
    if not testbench.is_file():
        pytest.fail(f"{testbench} is missing: run `make netlist`")
    assert decks.includes_options(testbench)
