import argparse
import re
import sys
from pathlib import Path

from elbin.sim import ngspice
from elbin.sizing import analysis

CELL = ngspice.ROOT / "build" / "extracted" / "synapse.spice"
BIAS = ngspice.ROOT / "benches" / "synapse" / "synapse_bias.spice"
SUPPLIES = (1.5, 1.95)
HELD_BELOW_VDD = 1.5                   # V, the follower's drain at 1.5 V as in the plan's run
VPP_OFFSET = 0.5
INPUT = 10e-9
FOLLOWER = re.compile(r"^(X\S+)\s+(\S+)\s+IN\s+(\S+)\s+VPP\s+sky130_fd_pr__pfet_01v8_lvt\s", re.IGNORECASE)
SUBCKT = ".subckt synapse VDD VPP VSS IN OUT IBIAS"


class RouteError(RuntimeError):
    pass


def held_cell(text):
    """The cell as synapse_held, with every follower finger's drain on the new port FD."""
    lines = text.splitlines()
    if not any(line.strip() == SUBCKT for line in lines):
        raise RouteError(f"no line {SUBCKT!r} in the cell")
    changed = 0
    out = []
    for line in lines:
        if line.strip() == SUBCKT:
            out.append(".subckt synapse_held VDD VPP VSS IN OUT IBIAS FD")
            continue
        found = FOLLOWER.match(line)
        if found and {found[2].lower(), found[3].lower()} == {"v1", "vss"}:
            words = line.split()
            words[1:4:2] = ["FD" if word.lower() == "vss" else word for word in words[1:4:2]]
            line = " ".join(words)
            changed += 1
        out.append(line)
    if changed == 0:
        raise RouteError("no follower finger (lvt, gate IN, between v1 and VSS, body VPP) in the cell")
    return "\n".join(out) + "\n", changed


def setting(path=BIAS):
    """The tt, 27 C, 1.5 V 100 Hz bias and the sink's size from the bench parameters."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = {name: re.search(rf"^\.param {name} = (\S+)$", text, re.MULTILINE) for name in
             ("setting_a", "sink_w", "sink_l")}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise RouteError(f"{path}: no {', '.join(missing)}")
    return {name: float(match[1]) for name, match in found.items()}


def deck(cell_text, held_text, values, temp=27):
    bench = []
    for tag, name, extra in (("free", "synapse", ""), ("held", "synapse_held", " fd_held")):
        bench += [f"Vdd_{tag} vdd_{tag} 0 {SUPPLIES[0]:g}",
                  f"Vpp_{tag} vpp_{tag} 0 {SUPPLIES[0] - VPP_OFFSET:g}",
                  f"Ib_{tag} ibias_{tag} 0 {values['setting_a']:g}",
                  f"X{tag} vdd_{tag} vpp_{tag} 0 in_{tag} out_{tag} ibias_{tag}{extra} {name}",
                  f"Isrc_{tag} vdd_{tag} gate_{tag} dc {INPUT:g} ac 1",
                  f"XNa_{tag} gate_{tag} gate_{tag} 0 0 sky130_fd_pr__nfet_01v8 W={values['sink_w']:g} L={values['sink_l']:g}",
                  f"XNb_{tag} drain_{tag} gate_{tag} 0 0 sky130_fd_pr__nfet_01v8 W={values['sink_w']:g} L={values['sink_l']:g}",
                  f"Vin_{tag} in_{tag} drain_{tag} 0",
                  f"Vout_{tag} out_{tag} load_{tag} 0",
                  f"XNc_{tag} load_{tag} load_{tag} 0 0 sky130_fd_pr__nfet_01v8 W={values['sink_w']:g} L={values['sink_l']:g}"]
    bench.append(f"Vfd fd_held 0 {SUPPLIES[0] - HELD_BELOW_VDD:g}")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for supply in SUPPLIES:
        for tag in ("free", "held"):
            control += [f"alter Vdd_{tag} dc = {supply:g}", f"alter Vpp_{tag} dc = {supply - VPP_OFFSET:g}"]
        control += [f"alter Vfd dc = {supply - HELD_BELOW_VDD:g}",
                    "ac dec 40 10m 10meg",
                    "let gain_free = mag(i(vout_free) / i(vin_free))",
                    "let gain_held = mag(i(vout_held) / i(vin_held))",
                    f"wrdata sag_{supply:g}.txt gain_free gain_held"]
    return "\n".join([
        "* sag second route: the cell against the same cell with its follower's drain held",
        ngspice.models("tt"), f".temp {temp}", f".include {ngspice.OPTIONS.as_posix()}",
        cell_text, held_text, *bench, ".control", *control, ".endc", ".end", ""])


def outputs():
    return [f"sag_{supply:g}.txt" for supply in SUPPLIES]


def corners(folder):
    """Corner (Hz) of the free and the held cell at each supply."""
    found = {}
    for supply, name in zip(SUPPLIES, outputs()):
        path = Path(folder) / name
        table = ngspice.read_table(path)
        frequency = ngspice.column(table, "frequency", path)
        for tag in ("free", "held"):
            found[(tag, supply)] = analysis.corner_frequency(frequency, ngspice.column(table, f"gain_{tag}", path))
    return found


def shifts(found):
    """Change of the corner in percent from the lowest to the highest supply, free and held."""
    low, high = SUPPLIES
    return {tag: 100 * (found[(tag, high)] / found[(tag, low)] - 1) for tag in ("free", "held")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.check.sag_route",
                                     description="corner shift with VDD, free and with the follower's drain held")
    parser.add_argument("--cell", type=Path, default=CELL)
    parser.add_argument("--out", type=Path, default=ngspice.ROOT / "build" / "sag-route")
    args = parser.parse_args(argv)
    try:
        if not args.cell.is_file():
            raise RouteError(f"no cell {args.cell}: run signoff extract signoff/synapse.toml synapse")
        text = args.cell.read_text()
        held, count = held_cell(text)
        ngspice.run(deck(text, held, setting()), args.out, outputs())
        found = corners(args.out)
        change = shifts(found)
    except (RouteError, ngspice.SpiceError, analysis.AnalysisError) as error:
        print(f"sag_route: {error}", file=sys.stderr)
        return 1
    for tag in ("free", "held"):
        print(f"sag_route: {tag}, corner {found[(tag, SUPPLIES[0])]:.4g} Hz at {SUPPLIES[0]:g} V, "
              f"{found[(tag, SUPPLIES[1])]:.4g} Hz at {SUPPLIES[1]:g} V, shift {change[tag]:+.2f}%")
    print(f"sag_route: {count} follower fingers held at VDD - {HELD_BELOW_VDD:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
