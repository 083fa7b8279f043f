import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
EXPRESSION = re.compile(r"'[^']+'")
TOKEN = re.compile(r"[^\s=']+='[^']*'|\S+")


class SchematicError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    parameters: dict     # name -> value in um or plain number, or the text of a quoted expression


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def _lines(path):
    joined = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SchematicError(f"{path}:{number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def _instance(where, line):
    tokens = TOKEN.findall(line)
    plain = [t for t in tokens if "=" not in t]
    assigned = [t for t in tokens if "=" in t]
    if tokens[len(plain):] != assigned:
        raise SchematicError(f"{where}: parameter before a net or the model")
    if len(plain) < 3:
        raise SchematicError(f"{where}: instance needs nets and a model")
    parameters = {}
    for token in assigned:
        name, _, value = token.partition("=")
        if not name or not (NUMBER.fullmatch(value) or EXPRESSION.fullmatch(value)):
            raise SchematicError(f"{where}: cannot read parameter {token!r}")
        if name in parameters:
            raise SchematicError(f"{where}: parameter {name} given twice")
        parameters[name] = value if value.startswith("'") else float(value)
    return Instance(plain[0], plain[1:-1], plain[-1], parameters)


def read_subcircuit(path):
    """The single subcircuit of a cell schematic, with its X instances."""
    subcircuit = None
    closed = False
    for number, line in _lines(path):
        where = f"{path}:{number}"
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            tokens = line.split()
            if subcircuit is not None or len(tokens) < 3:
                raise SchematicError(f"{where}: expected one .subckt with a name and ports")
            subcircuit = Subcircuit(tokens[1], tokens[2:])
        elif keyword == ".ends":
            if subcircuit is None or closed:
                raise SchematicError(f"{where}: .ends without an open .subckt")
            closed = True
        elif keyword.startswith("x") and subcircuit is not None and not closed:
            subcircuit.instances.append(_instance(where, line))
        else:
            raise SchematicError(f"{where}: unexpected line {line!r}")
    if subcircuit is None or not closed:
        raise SchematicError(f"{path}: no complete .subckt")
    return subcircuit
