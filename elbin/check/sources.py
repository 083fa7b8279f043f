import re
import sys
from pathlib import Path

from elbin.check import decks

CELL = "synapse"
PORTS = ("VDD", "VPP", "VSS", "IN", "OUT", "IBIAS")
SOURCES = set("BEFGHIV")
ZERO = re.compile(r"^(dc\s+)?0+(\.0*)?v?$", re.IGNORECASE)


class SourceError(ValueError):
    pass


def lines_of(deck, root=None, seen=()):
    """Circuit lines of a deck with its includes, continuations joined, comments and control blocks left out."""
    deck = Path(deck)
    if deck.resolve() in seen:
        raise SourceError(f"{deck} includes itself")
    if not deck.is_file():
        raise SourceError(f"no deck {deck}")
    raw = deck.read_text(encoding="latin-1").splitlines()
    # an include has no title line
    joined = []
    for line in raw if seen else raw[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, control, subcircuit = [], False, False
    for line in joined:
        text = re.split(r"\s[;$]\s|^\s*\*", line)[0].strip()
        word = text.split()[0].lower() if text else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or not text:
            continue
        elif word == ".subckt":
            subcircuit = True
        elif word == ".ends":
            subcircuit = False
        elif subcircuit:
            continue
        elif decks.INCLUDE.match(text):
            target = Path(decks.INCLUDE.match(text).group(1).strip("\"'"))
            candidates = [base / target for base in [deck.parent] + ([Path(root)] if root else [])]
            path = next((candidate for candidate in candidates if candidate.is_file()), None)
            if path is None:
                raise SourceError(f"{deck}: cannot find the include {target}")
            found += lines_of(path, root, seen + (deck.resolve(),))
        else:
            found.append((deck, text))
    return found


def _nodes(deck, text):
    fields = text.split()
    if len(fields) < 3:
        raise SourceError(f"{deck}: cannot read the element line '{text}'")
    return fields


def _meter(deck, text):
    """A 0 V source, which only measures the current through it."""
    return text[0].upper() == "V" and bool(ZERO.match(" ".join(_nodes(deck, text)[3:])))


def input_nets(deck, root=None, cell=CELL, ports=PORTS):
    """Nets of the deck joined to the IN port of each instance of the cell, through 0 V sources."""
    lines = lines_of(deck, root)
    nets = set()
    for where, text in lines:
        fields = text.split()
        if fields[0][0].upper() != "X":
            continue
        positional = [field for field in fields[1:] if "=" not in field]
        if positional and positional[-1].lower() == cell.lower():
            if len(positional) != len(ports) + 1:
                raise SourceError(f"{where}: {fields[0]} has {len(positional) - 1} nodes for the "
                                  f"{len(ports)} ports of {cell}")
            nets.add(positional[ports.index("IN")].lower())
    meters = [_nodes(where, text) for where, text in lines if _meter(where, text)]
    grown = True
    while grown:
        grown = False
        for fields in meters:
            pair = {fields[1].lower(), fields[2].lower()}
            if pair & nets and not pair <= nets:
                nets |= pair
                grown = True
    return nets


def sources_at_input(deck, root=None, cell=CELL, ports=PORTS):
    """Nets joined to IN and the source lines that drive them; a bench sinks IN through its nfet mirror alone."""
    nets = input_nets(deck, root, cell, ports)
    driving = []
    for where, text in lines_of(deck, root):
        if text[0].upper() not in SOURCES:
            continue
        fields = _nodes(where, text)
        if not _meter(where, text) and {fields[1].lower(), fields[2].lower()} & nets:
            driving.append(f"{where.name}: {text}")
    return nets, driving


def main(argv):
    """Names every deck of a folder with a source on IN; includes resolve beside a deck or from the root."""
    folder = Path(argv[1] if len(argv) > 1 else "benches")
    root = Path(argv[2]) if len(argv) > 2 else folder.parent
    try:
        offending = []
        for deck in decks.decks(folder):
            offending += sources_at_input(deck, root)[1]
    except (decks.DeckError, SourceError) as error:
        print(error, file=sys.stderr)
        return 2
    for line in offending:
        print(f"a source drives IN directly: {line}", file=sys.stderr)
    return 1 if offending else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
