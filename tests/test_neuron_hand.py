import re
from pathlib import Path

import numpy as np
import pytest

from elbin import tech
from elbin.post import neuron
from elbin.sim import ngspice, raw_file

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "neuron.spice"
INPUT_A, LEAK_A = 10e-9, 0.1e-9
ATTENUATION = 8 * 5                    # M_A to M_AO, then M_P to M_PO
LEAK_DIVISION = 8 * 8                  # M_LD to M_LM, then M_LN to M_LO
MEMBRANE_UNITS, MEMBRANE_SIDE_UM = 5, 20
TOLERANCE = 0.05

DECK = """* neuron rate beside C dV / I
{models}
.include {options}
.include {netlist}
.option method=gear
.temp 27
Vdd vdd 0 1.5
Vsource source 0 1.5
Iin source in dc {input}
Ileak ileak 0 dc {leak}
Irefr irefr 0 dc 100n
Ithr ithr 0 dc 1n
Xneuron vdd 0 in spike ileak irefr ithr neuron
Cload spike 0 20f
.ic v(xneuron.vm)=0.4
.control
tran 20u 30m
write hand.raw v(spike) v(xneuron.vm)
.endc
.end
"""


def membrane_farad():
    """The kit's area term of cap_mim_m3_1 over the membrane's units, as a designer reads it off the card."""
    path = tech.pdk_path() / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(r"\.param\s+" + name + r"\s*=\s*\{([0-9.eE+-]+)\+corner_factor", text)
        assert found, f"no {name} in {path}"
        values[name] = float(found.group(1))
    side = MEMBRANE_SIDE_UM + values["sw_cap_mim_dw"] * 1e6
    return MEMBRANE_UNITS * values["sw_cap_mim_ca"] * side * side


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no {NETLIST}: run make netlist first")
    folder = tmp_path_factory.mktemp("neuron_hand")
    text = DECK.format(models=ngspice.models("tt"), options=ngspice.OPTIONS.as_posix(), netlist=NETLIST.as_posix(),
                       input=f"{INPUT_A:g}", leak=f"{LEAK_A:g}")
    (path,) = ngspice.run(text, folder, ["hand.raw"])
    return raw_file.read(path, ["v(spike)", "v(xneuron.vm)"])


def test_rate_matches_c_dv_over_i(run):
    time, spike, membrane = run["time"], run["v(spike)"], run["v(xneuron.vm)"]
    edges = neuron.crossings(time, spike, 0.75)
    assert len(edges) >= 2

    # MEMBRANE SWING OF THE SECOND PERIOD
    between = (time > edges[0]) & (time < edges[1])
    swing = np.interp(edges[1], time, membrane) - membrane[between].min()

    hand_hz = (INPUT_A / ATTENUATION - LEAK_A / LEAK_DIVISION) / (membrane_farad() * swing)
    post_hz = 1 / neuron.period(time, spike, 1.5)
    assert post_hz == pytest.approx(hand_hz, rel=TOLERANCE)
