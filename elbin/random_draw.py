import argparse
import json
import random
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from elbin import cells, sweep, tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.sweep import KINDS, SweepError

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build") / "random-draw"
LIMITS = "signoff/primitives.limits.toml"
CHECKS = ("drc", "lvs", "pex")
ATTEMPTS = 100                          # draws of one cell before the run gives up
REASONS_SHOWN = 3                       # reasons printed for each failing check

# RANGES
# Sizes in um, drawn on the manufacturing grid.
DEVICES = ("pfet_01v8", "pfet_01v8_lvt")
WIDTH = (0.42, 20.0)
LENGTH = (0.35, 8.0)
NFET_LENGTH = (0.15, 8.0)
FINGERS = (1, 10)
MARGIN = (0.505, 5.0)
RATIO = (1, 8)
MIM_SIDE = (1.0, 10.0)
MIM_UNITS = (1, 5)                      # rows and columns
RESISTOR_LENGTH = (1.0, 50.0)


class RandomDrawError(Exception):
    pass


@dataclass
class Drawn:
    name: str
    kind: str
    parameters: dict
    layout: object = field(default=None, compare=False, repr=False)


# DRAWING

def _on_grid(generator, low, high):
    steps = generator.randint(round(low / tech.GRID), round(high / tech.GRID))
    return round(steps * tech.GRID, 3)


def draw_parameters(generator, kind):
    """One parameter set of the kind, in the order of sweep.KINDS, legal or not."""
    if kind in ("pfet", "island", "guard"):
        drawn = {"device": generator.choice(DEVICES),
                 "w": _on_grid(generator, *WIDTH),
                 "l": _on_grid(generator, *LENGTH),
                 "fingers": generator.randint(*FINGERS),
                 "dummies": generator.randint(0, 1)}
        if kind != "pfet":
            drawn["margin"] = _on_grid(generator, *MARGIN)
    elif kind == "nfet":
        drawn = {"w": _on_grid(generator, *WIDTH),
                 "l": _on_grid(generator, *NFET_LENGTH),
                 "fingers": generator.randint(*FINGERS),
                 "dummies": generator.randint(0, 1),
                 "margin": _on_grid(generator, *MARGIN)}
    elif kind == "nmirror":
        drawn = {"w": _on_grid(generator, *WIDTH),
                 "l": _on_grid(generator, *NFET_LENGTH),
                 "ratio": generator.randint(*RATIO)}
    elif kind == "quad":
        drawn = {"w": _on_grid(generator, *WIDTH),
                 "l": _on_grid(generator, *LENGTH),
                 "fingers": 2 * generator.randint(1, FINGERS[1] // 2)}
    elif kind == "mirror":
        drawn = {"w": _on_grid(generator, *WIDTH),
                 "l": _on_grid(generator, *LENGTH),
                 "ratio": generator.randint(*RATIO)}
    elif kind == "mim":
        drawn = {"w": _on_grid(generator, *MIM_SIDE),
                 "l": _on_grid(generator, *MIM_SIDE),
                 "rows": generator.randint(*MIM_UNITS),
                 "columns": generator.randint(*MIM_UNITS)}
    elif kind == "res":
        widths = sorted(tech.resistor_widths("res_xhigh_po").values())
        drawn = {"w": generator.choice(widths),
                 "l": _on_grid(generator, *RESISTOR_LENGTH)}
    else:
        raise RandomDrawError(f"no ranges for the swept kind {kind!r}")
    return {key: drawn[key] for key in KINDS[kind]}


def draw_cell(layout, name, kind, p):
    """The top cell of one swept parameter set, drawn as elbin.cells draws a sweep row."""
    if kind in ("pfet", "island", "guard"):
        arrangement = "plain" if kind == "pfet" else kind
        return cells.draw_pfet_cell(layout, name, arrangement, p["device"], p["w"], p["l"],
                                    p["fingers"], bool(p["dummies"]), p.get("margin"))
    if kind == "nfet":
        return cells.draw_nfet_cell(layout, name, p["w"], p["l"], p["fingers"], bool(p["dummies"]),
                                    p["margin"])
    if kind == "nmirror":
        return cells.draw_nmirror_cell(layout, name, p["w"], p["l"], p["ratio"])
    if kind == "quad":
        return cells.draw_quad_cell(layout, name, p["w"], p["l"], p["fingers"])
    if kind == "mirror":
        return cells.draw_mirror_cell(layout, name, p["w"], p["l"], p["ratio"])
    if kind == "mim":
        return cells.draw_mim_cell(layout, name, p["w"], p["l"], p["rows"], p["columns"])
    return cells.draw_resistor_cell(layout, name, p["w"], p["l"])


def draw_sets(seed, count):
    """COUNT accepted cells and the refused draws as (kind, parameters, message)."""
    generator = random.Random(seed)
    kinds = list(KINDS)
    drawn, refused = [], []
    for index in range(count):
        kind = kinds[index % len(kinds)]
        name = f"rd_{kind}_{index:02d}"
        for _ in range(ATTEMPTS):
            parameters = draw_parameters(generator, kind)
            layout = draw.new_layout()
            try:
                draw_cell(layout, name, kind, parameters)
            except (LayoutError, SweepError) as error:
                refused.append((kind, parameters, str(error)))
                continue
            drawn.append(Drawn(name, kind, parameters, layout))
            break
        else:
            raise RandomDrawError(f"{ATTEMPTS} draws of {kind} in a row were refused, "
                                  f"the last with: {refused[-1][2]}")
    return drawn, refused


def parameter_text(parameters):
    return " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"
                    for key, value in parameters.items())


# FILES

def table_text(seed, drawn):
    lines = [f"# Random draw of seed {seed}: name, primitive, parameters, as in cells/sweep.tsv."]
    lines += [f"{cell.name}\t{cell.kind}\t{parameter_text(cell.parameters)}" for cell in drawn]
    return "\n".join(lines) + "\n"


def configuration_name(seed):
    return f"primitives-random{seed}"


def configuration_text(seed, folder, names):
    listed = ",\n".join(f'    "{name}"' for name in names)
    return (f'include = "{LIMITS}"\n'
            f'name = "{configuration_name(seed)}"\n'
            f"\n"
            f"[library]\n"
            f"cells = [\n{listed}]\n"
            f'layout = "{folder.as_posix()}/gds/{{cell}}.gds"\n'
            f'schematic = "{folder.as_posix()}/cells/{{cell}}.spice"\n'
            f"\n"
            f"[spice]\n"
            f'include = ["benches/options.spice"]\n')


def write_folder(seed, drawn, folder):
    """The GDS, schematics, table and configuration of the draw; returns the configuration."""
    target = ROOT / folder
    if target.exists():
        shutil.rmtree(target)
    (target / "gds").mkdir(parents=True)
    (target / "cells").mkdir()
    for cell in drawn:
        cell.layout.write(str(target / "gds" / f"{cell.name}.gds"))
        (target / "cells" / f"{cell.name}.spice").write_text(
            sweep.schematic(cell.name, cell.kind, cell.parameters))
    (target / "sweep.tsv").write_text(table_text(seed, drawn))
    # Signoff takes the lock's NAME from the file's name, so the file is
    # primitives.toml and must include the locked primitives limits.
    configuration = folder / "primitives.toml"
    (ROOT / configuration).write_text(configuration_text(seed, folder, [cell.name for cell in drawn]))
    return configuration


# SIGNOFF

def run_signoff(configuration, jobs):
    command = ["signoff", "run", configuration.as_posix(), "--only", ",".join(CHECKS), "-j", str(jobs)]
    try:
        finished = subprocess.run(command, cwd=ROOT)
    except OSError as error:
        raise RandomDrawError(f"signoff could not be started: {error}") from None

    # Exit 1 is a run that found failures; anything else but 0 judged nothing.
    if finished.returncode not in (0, 1):
        raise RandomDrawError(f"{' '.join(command)} exited with {finished.returncode}")
    return finished.returncode


def _reason(name, text):
    """The rule and message of a failing item, without its list of places."""
    rule = name.partition("/")[2]
    text = text.split(" at (")[0]
    return f"{rule}: {text}" if rule else text


def read_report(path, names):
    """(check, reason) pairs of each failing cell; raises unless every check judged every cell."""
    path = Path(path)
    if not path.is_file():
        raise RandomDrawError(f"no signoff report at {path}")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RandomDrawError(f"{path} is not readable JSON: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise RandomDrawError(f"{path} holds no checks")

    failures = {}
    for check in CHECKS:
        section = checks.get(check)
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
            raise RandomDrawError(f"{path} holds no {check} check")
        if section.get("status") not in ("pass", "fail"):
            raise RandomDrawError(f"{path}: {check} has status {section.get('status')!r}, "
                                  "so it judged no cell")
        judged, failed = set(), 0
        for item in section["items"]:
            if not isinstance(item, dict) or not {"name", "status", "text"} <= set(item):
                raise RandomDrawError(f"{path}: unreadable {check} item {item!r}")
            cell = str(item["name"]).partition("/")[0]
            if cell not in names:
                raise RandomDrawError(f"{path}: {check} item {item['name']} is of no drawn cell")
            if item["status"] == "fail":
                failures.setdefault(cell, []).append((check, _reason(item["name"], item["text"])))
                failed += 1
            elif item["status"] != "pass":
                raise RandomDrawError(f"{path}: {check} item {item['name']} has status {item['status']!r}")
            judged.add(cell)
        missing = [name for name in names if name not in judged]
        if missing:
            raise RandomDrawError(f"{path}: {check} judged no {', '.join(missing)}")
        if section["status"] == "fail" and not failed:
            raise RandomDrawError(f"{path}: {check} failed with no failing cell")
    return {name: failures[name] for name in names if name in failures}


def report_path(seed):
    return ROOT / "build" / "signoff" / configuration_name(seed) / "report.json"


# SUMMARY

def summary(seed, drawn, failures, refused):
    lines = [f"random-draw seed {seed}: {len(drawn) - len(failures)} of {len(drawn)} clean"]
    for cell in drawn:
        if cell.name not in failures:
            continue
        lines.append(f"  {cell.name}  {cell.kind}  {parameter_text(cell.parameters)}")
        for check in CHECKS:
            reasons = [reason for found, reason in failures[cell.name] if found == check]
            lines += [f"      {check} {reason}" for reason in reasons[:REASONS_SHOWN]]
            if len(reasons) > REASONS_SHOWN:
                lines.append(f"      {check} and {len(reasons) - REASONS_SHOWN} more")
    lines.append(f"refused draws: {len(refused)}")
    lines += [f"  {kind}  {parameter_text(parameters)}: {message}"
              for kind, parameters, message in refused]
    return "\n".join(lines)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m elbin.random_draw")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2, help="cores for signoff")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    if args.count < 1:
        print("random-draw: --count must be at least 1", file=sys.stderr)
        return 2
    try:
        drawn, refused = draw_sets(args.seed, args.count)
        configuration = write_folder(args.seed, drawn, BUILD / str(args.seed))
        report = report_path(args.seed)
        report.unlink(missing_ok=True)
        returncode = run_signoff(configuration, args.jobs)
        failures = read_report(report, [cell.name for cell in drawn])
        if returncode and not failures:
            raise RandomDrawError("signoff failed, but no drawn cell failed in its report")
    except (RandomDrawError, OSError) as error:
        print(f"random-draw: seed {args.seed} could not be judged: {error}", file=sys.stderr)
        return 1
    print(summary(args.seed, drawn, failures, refused))
    return 0


if __name__ == "__main__":
    sys.exit(main())
