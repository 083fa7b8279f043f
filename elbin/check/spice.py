import math
import re
import shutil
import subprocess
from pathlib import Path

from elbin import tech
from elbin.check import CheckError

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/primitives.toml"
CORNER = "tt"
TEMPERATURE = 27.0
TIMEOUT = 300

# ngspice reads these from the run folder, as it does under signoff.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def extract(cells):
    """Magic netlists of the built test cells in build/extracted, one path per cell."""
    if shutil.which("signoff") is None:
        raise CheckError("signoff is not on PATH, so the cells cannot be extracted")
    done = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=ROOT,
                          capture_output=True, text=True, timeout=TIMEOUT)
    paths = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        raise CheckError(f"signoff extract failed for {missing or cells}:\n{done.stdout}{done.stderr}")
    return paths


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(r"^\.subckt[ \t]+" + re.escape(cell) + r"((?:[ \t]+[^\s=]+)*)[ \t]*$", text, re.M | re.I)
    if not found or not found.group(1).split():
        raise CheckError(f"{path} holds no subcircuit {cell} with ports")
    return found.group(1).split()


def run_bench(bench, netlist, cell, folder, temperature=TEMPERATURE):
    """Run a deck of benches/ on the netlist of one cell, which it reaches as subcircuit dut.

    The deck's own includes are made absolute, and the kit's models at the
    corner and the temperature go in after its title line."""
    ports = subckt_ports(netlist, cell)
    lines = (ROOT / bench).read_text().splitlines()
    body = [re.sub(r"^(\.include\s+)(?![/$])(\S+)", lambda m: m.group(1) + str(ROOT / m.group(2)), line)
            for line in lines[1:]]
    models = tech.pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = [lines[0],
            f".lib {models} {CORNER}",
            f".temp {temperature:g}",
            f".include {Path(netlist).resolve()}",
            f".subckt dut {' '.join(ports)}",
            f"X1 {' '.join(ports)} {cell}",
            ".ends",
            *body]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text("\n".join(deck) + "\n")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"ngspice ran past {TIMEOUT} s on {folder / 'deck.spice'}") from error
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise CheckError(f"ngspice failed on {folder / 'deck.spice'}, see {folder / 'run.log'}")
    return output


def printed(output, name):
    """Every number printed as 'name = number', in order."""
    texts = re.findall(r"^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", output, re.M)
    try:
        values = [float(text) for text in texts]
    except ValueError as error:
        raise CheckError(f"{name} printed as something other than a number: {error}") from error
    if not values or not all(math.isfinite(value) for value in values):
        raise CheckError(f"no finite {name} printed by ngspice")
    return values


# KIT MODEL VALUES

def subckt_body(path, name):
    text = Path(path).read_text()
    found = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise CheckError(f"no subcircuit {name} in {path}")
    return found.group(0).replace("\n+", " ")


def kit_value(text, name, known):
    """Value of a parameter assigned in the kit's text, evaluated over the values known.

    The kit writes its expressions in braces or quotes with arithmetic, max
    and the parameters it has set before, which Python reads the same way."""
    found = re.search(r"(?<![\w.])" + re.escape(name) + r"\s*=\s*(\{[^}]*\}|'[^']*'|[-+0-9.eE]+)", text)
    if not found:
        raise CheckError(f"the kit's model text does not set {name}")
    expression = found.group(1).strip("{}'")
    try:
        return float(eval(expression, {"__builtins__": {}, "max": max}, dict(known)))
    except Exception as error:
        raise CheckError(f"cannot evaluate {name} = {expression}: {error}") from error


def compare_cells(cells, compare, table, limit):
    """Extract the cells, compare each, print the table; 1 when any lies outside the limit."""
    netlists = extract(cells)
    comparisons = [compare(cell, netlists[cell], ROOT / "build" / "check" / cell) for cell in cells]
    print(table(comparisons))
    failed = [c.cell for c in comparisons if not c.passed]
    if failed:
        print(f"outside {limit}: {' '.join(failed)}")
        return 1
    return 0
