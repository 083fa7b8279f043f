import re
from pathlib import Path

import klayout.db as db

from elbin import lef

SYMBOL_PIN = re.compile(r"B 5 (\S+ ){4}\{(?P<attributes>[^}]*)\}")
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


class PortError(ValueError):
    pass


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path} is missing")
    return path.read_text()


def symbol_pins(path):
    """The xschem symbol's pins as (name, LEF direction), in the file's order."""
    pins = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        match = SYMBOL_PIN.fullmatch(line.strip())
        attributes = dict(ATTRIBUTE.findall(match["attributes"])) if match else {}
        if "name" not in attributes or attributes.get("dir") not in DIRECTIONS:
            raise PortError(f"{path}:{number}: cannot read the pin {line!r}")
        pins.append((attributes["name"], DIRECTIONS[attributes["dir"]]))
    if not pins:
        raise PortError(f"{path} has no pins")
    return pins


def lef_pins(path, cell):
    """The LEF macro's pins as (name, direction), in the file's order."""
    macros = lef.read(_text(path))
    if cell not in macros:
        raise PortError(f"{path} has no MACRO {cell}")
    return [(pin.name, pin.direction) for pin in macros[cell].pins]


def gds_ports(path, cell):
    """The port labels of the GDS cell's top level, each on its pin shape."""
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise PortError(f"{path} holds no cell {cell}")
    return sorted(lef.ports_of(top))


def disagreements(symbol, abstract, labels):
    """Every difference in port names, order or direction between the three views."""
    found = []
    names = [name for name, _ in symbol]
    if [name for name, _ in abstract] != names:
        found.append(f"the LEF's pins {[name for name, _ in abstract]} are not the symbol's {names}")
    if labels != sorted(names):
        found.append(f"the GDS labels {labels} are not the symbol's pins {sorted(names)}")
    for (name, direction), (other, given) in zip(symbol, abstract):
        if name == other and direction != given:
            found.append(f"{name} is {direction} in the symbol and {given} in the LEF")
    return found

