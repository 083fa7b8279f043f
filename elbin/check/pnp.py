import sys
from dataclasses import dataclass

import numpy as np
from scipy import constants

from elbin import tech
from elbin.cells import PNP_CELLS
from elbin.check import CheckError
from elbin.check import spice

BENCH = "benches/pnp_gummel.spice"
CURRENTS = (1e-9, 1e-7)   # collector current window of the fit, A
# The model's reverse Early voltage var = 4.3 V lowers the base charge as VEB
# rises, so the slope over 1 nA to 100 nA is about 0.7% steeper than nf kT/q
# (nf = 1.0009). 1% covers that and fails a slope taken 3 K away from 27 C or
# from another device.
TOLERANCE = 0.01          # relative, either way
FEWEST_POINTS = 10


@dataclass
class Comparison:
    cell: str
    points: int
    slope: float        # d(VEB)/d(ln IC), V
    ideality: float     # the model's nf at the check's temperature
    ideal: float        # ideality times kT/q, V

    @property
    def error(self):
        return self.slope / self.ideal - 1

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE


def thermal_voltage(celsius):
    return constants.k * (celsius + constants.zero_Celsius) / constants.e


def ideality(device, celsius=spice.TEMPERATURE):
    """nf of the kit's model with its tnf1 and tnf2 taken from tref to the temperature."""
    body = spice.subckt_body(tech.bipolar_models_file(), device)
    known = {}
    for name in ("dknfpp5x", "nf", "tnf1", "tnf2", "tref"):
        known[name] = spice.kit_value(body, name, known)
    delta = celsius - known["tref"]
    return known["nf"] * (1 + known["tnf1"] * delta + known["tnf2"] * delta ** 2)


def gummel(output):
    """(VEB, IC) pairs from the bench's printed lines."""
    veb = spice.printed(output, "veb")
    ic = spice.printed(output, "ic")
    if len(veb) != len(ic):
        raise CheckError(f"{len(veb)} voltages but {len(ic)} currents printed")
    return list(zip(veb, ic))


def slope(points):
    """Least-squares slope of VEB against ln IC over the current window."""
    low, high = CURRENTS
    window = [(v, i) for v, i in points if low <= i <= high]
    if len(window) < FEWEST_POINTS:
        raise CheckError(f"{len(window)} points between {low:g} and {high:g} A, the fit needs {FEWEST_POINTS}")
    if min(i for _, i in points) > low or max(i for _, i in points) < high:
        raise CheckError(f"the sweep does not span {low:g} to {high:g} A")
    voltages = np.array([v for v, _ in window])
    logs = np.log([i for _, i in window])
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(logs) <= 0):
        raise CheckError("VEB and IC do not rise together through the window")
    fitted, _ = np.polyfit(logs, voltages, 1)
    return len(window), float(fitted)


def compare_output(cell, output):
    count, measured = slope(gummel(output))
    n = ideality(PNP_CELLS[cell])
    return Comparison(cell, count, measured, n, n * thermal_voltage(spice.TEMPERATURE))


def compare(cell, netlist, folder):
    if cell not in PNP_CELLS:
        raise CheckError(f"{cell} is not a pnp test cell")
    return compare_output(cell, spice.run_bench(BENCH, netlist, cell, folder))


def table(comparisons):
    rows = ["| Cell | Points | Slope (mV) | nf | nf kT/q (mV) | Error |",
            "|---|---|---|---|---|---|"]
    for c in comparisons:
        rows.append(f"| {c.cell} | {c.points} | {c.slope * 1e3:.3f} | {c.ideality:.5f} "
                    f"| {c.ideal * 1e3:.3f} | {c.error:+.2%} |")
    return "\n".join(rows)


def main(argv):
    cells = argv[1:] or list(PNP_CELLS)
    return spice.compare_cells(cells, compare, table, f"{TOLERANCE:.0%}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
