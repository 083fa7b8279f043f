import sys
from dataclasses import dataclass

from elbin import tech
from elbin.cells import RESISTOR_SIZES as RESISTOR_CELLS
from elbin.check import CheckError
from elbin.check import spice

BENCH = "benches/resistor_dc.spice"
# ngspice and the hand calculation take the same terms from the kit's model at
# its tnom, so a correct extraction differs only by the body's voltage
# coefficient at the 10 mV drop and ngspice's six printed digits, each under
# 0.01%. 0.1% is below the share of one head on every cell (0.15% on the
# 0.69 um x 20 um cell) and below an 11 nm length error on the 10 um cell, so
# a lost head or a misread length fails. LVS does not compare resistor bodies,
# so this check stands in for it.
TOLERANCE = 0.001   # relative, either way

MODELS = "libs.tech/combined/continuous/models_resistors.spice"
RESISTOR_PARAMETERS = "libs.tech/combined/continuous/parameters_res_nom.spice"
FET_PARAMETERS = "libs.tech/combined/continuous/parameters_fet_tt.spice"
MODEL = "sky130_fd_pr__res_xhigh_po"


@dataclass
class HandCalculation:
    w: float
    l: float
    rsheet: float       # sw_sky130_fd_pr__res_xhigh_po_rs
    leff: float
    weff: float
    rhead: float        # one head at the model's tnom
    rbody: float        # body at the model's tnom
    tnom: float         # of both the body's and the heads' .model
    total: float        # both heads and the body at tnom


@dataclass
class Comparison:
    cell: str
    hand: HandCalculation
    extracted: float

    @property
    def error(self):
        return self.extracted / self.hand.total - 1

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE


def _kit_file(relative):
    path = tech.pdk_path() / relative
    if not path.is_file():
        raise CheckError(f"kit file missing: {path}")
    return path


def hand_resistance(w, l):
    """R = 2 rhead + rbody of the kit's res_xhigh_po at W and L, at the model's tnom.

    rbody0 = rsheet leff / (weff - 0.0672 max(0.69 - w, 0)) and
    rhead0 = 188.2 / (weff - 0.0672 max(0.69 - w, 0) + 1.41) are read from
    the model with their leff and weff, and rhead is rhead0 times
    sw_poly_head_res.  Mismatch terms are off."""
    known = {"corner_factor": 1.0, "w": w, "l": l}
    parameters = _kit_file(RESISTOR_PARAMETERS).read_text()
    for name in ("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_poly_head_res"):
        known[name] = spice.kit_value(parameters, name, known)
    known["sw_polycd"] = spice.kit_value(_kit_file(FET_PARAMETERS).read_text(), "sw_polycd", known)

    body = spice.subckt_body(_kit_file(MODELS), MODEL)
    for name in ("leff", "weff", "rhead0", "rbody0"):
        known[name] = spice.kit_value(body, name, known)
    rhead = known["rhead0"] * known["sw_poly_head_res"]

    # TEMPERATURE
    # We compare at the models' tnom, where tc1 and tc2 drop out.  ngspice
    # ignores them on the body anyway, whose voltage-dependent value makes it
    # a behavioural resistor.
    tnoms = set()
    for name in ("resbody", "reshead"):
        found = [line for line in body.splitlines() if line.split()[:2] == [".model", name]]
        if not found:
            raise CheckError(f"{MODEL} has no .model {name}")
        tnoms.add(spice.kit_value(found[0], "tnom", known))
    if len(tnoms) != 1:
        raise CheckError(f"the body and heads of {MODEL} have different tnom {sorted(tnoms)}")
    tnom = tnoms.pop()
    return HandCalculation(w, l, known["sw_sky130_fd_pr__res_xhigh_po_rs"], known["leff"], known["weff"],
                           rhead, known["rbody0"], tnom, 2 * rhead + known["rbody0"])


def extracted_resistance(netlist, cell, folder, temperature):
    output = spice.run_bench(BENCH, netlist, cell, folder, temperature)
    values = spice.printed(output, "resistance")
    if len(values) != 1 or values[0] <= 0:
        raise CheckError(f"{cell}: ngspice gave {values} for the resistance, not one positive value")
    return values[0]


def compare(cell, netlist, folder):
    if cell not in RESISTOR_CELLS:
        raise CheckError(f"{cell} is not a resistor test cell")
    w, l = RESISTOR_CELLS[cell]
    hand = hand_resistance(w, l)
    return Comparison(cell, hand, extracted_resistance(netlist, cell, folder, hand.tnom))


def table(comparisons):
    rows = ["| Cell | W (um) | L (um) | rhead (ohm) | rbody (ohm) | Hand (ohm) | Extracted (ohm) | Error |",
            "|---|---|---|---|---|---|---|---|"]
    for c in comparisons:
        h = c.hand
        rows.append(f"| {c.cell} | {h.w:g} | {h.l:g} | {h.rhead:.1f} | {h.rbody:.1f} | {h.total:.1f} "
                    f"| {c.extracted:.1f} | {c.error:+.4%} |")
    return "\n".join(rows)


def main(argv):
    cells = argv[1:] or list(RESISTOR_CELLS)
    return spice.compare_cells(cells, compare, table, f"{TOLERANCE:.1%}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
