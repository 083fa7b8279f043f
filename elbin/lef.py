import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from elbin import tech
from elbin.layout.synapse import NAME, PORTS

METALS = ("li1", "met1", "met2", "met3", "met4", "met5")

# Direction and use of each synapse port, in the schematic's order
SYNAPSE_PINS = {
    "VDD": ("INOUT", "POWER"),
    "VPP": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "IN": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "IBIAS": ("INPUT", "SIGNAL"),
}


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list = field(default_factory=list)       # (metal, DBox)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    kind: str = "BLOCK"
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)  # (metal, DBox)


# READING THE LAYOUT

def _region(cell, name):
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def ports_of(cell):
    """Each labelled pin shape of the top cell as {net: (metal, DBox)}."""
    layout = cell.layout()
    found = {}
    for metal in METALS:
        label_index = layout.find_layer(*tech.layer(f"{metal}.label"))
        pin_index = layout.find_layer(*tech.layer(f"{metal}.pin"))
        pins = [] if pin_index is None else [shape.dbbox() for shape in cell.shapes(pin_index).each()]
        texts = [] if label_index is None else [shape.dtext for shape in cell.shapes(label_index).each()]
        named = set()
        for text in texts:
            point = text.trans.disp
            under = [k for k, pin in enumerate(pins) if pin.contains(db.DPoint(point.x, point.y))]
            if len(under) != 1:
                raise LefError(f"label {text.string} on {metal} lies on {len(under)} pin shapes")
            if text.string in found:
                raise LefError(f"port {text.string} labelled twice")
            found[text.string] = (metal, pins[under[0]])
            named.add(under[0])
        if len(named) != len(pins):
            raise LefError(f"{len(pins) - len(named)} {metal} pin shapes carry no label")
    return found


def obstructions_of(cell, ports):
    """Every metal of the cell outside the pin shapes, as rectangles on each metal."""
    scale = cell.layout().dbu
    blocked = []
    for metal in METALS:
        region = _region(cell, metal).merged()
        for name, (pin_metal, pin) in ports.items():
            if pin_metal == metal:
                region -= db.Region(pin.to_itype(scale))
        if not region.non_rectilinear().is_empty():
            raise LefError(f"{metal} holds a shape that is not rectilinear")
        pieces = [piece for polygon in region.each()
                  for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
        if any(not piece.is_box() for piece in pieces):
            raise LefError(f"{metal} does not split into rectangles")
        boxes = sorted((piece.bbox().to_dtype(scale) for piece in pieces),
                       key=lambda b: (b.bottom, b.left, b.top, b.right))
        blocked += [(metal, b) for b in boxes]
    return blocked


def macro_of(cell, pin_table):
    """The abstract of a cell whose lower left corner is the origin."""
    outline = cell.dbbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell.name} has its lower left corner at ({outline.left}, {outline.bottom})")
    ports = ports_of(cell)
    if sorted(ports) != sorted(pin_table):
        raise LefError(f"{cell.name} labels {sorted(ports)}, the pin table names {sorted(pin_table)}")
    macro = Macro(cell.name, round(outline.width(), 4), round(outline.height(), 4))
    for name, (direction, use) in pin_table.items():
        macro.pins.append(Pin(name, direction, use, [ports[name]]))
    macro.obstructions = obstructions_of(cell, ports)
    return macro


# WRITING

def _number(value):
    return f"{value:.3f}"


def _rect(b):
    return f"RECT {_number(b.left)} {_number(b.bottom)} {_number(b.right)} {_number(b.top)} ;"


def _layers(shapes, indent):
    lines = []
    for metal in METALS:
        boxes = [b for m, b in shapes if m == metal]
        if boxes:
            lines.append(f"{indent}LAYER {metal} ;")
            lines += [f"{indent}  {_rect(b)}" for b in boxes]
    return lines


def text_of(macro, generator):
    lines = [
        f"# Written by {generator} from the layout; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {macro.name}",
        f"  CLASS {macro.kind} ;",
        f"  FOREIGN {macro.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_number(macro.width)} BY {_number(macro.height)} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;",
                  "    PORT", *_layers(pin.shapes, "      "), "    END", f"  END {pin.name}"]
    lines += ["  OBS", *_layers(macro.obstructions, "    "), "  END", f"END {macro.name}", "",
              "END LIBRARY", ""]
    return "\n".join(lines)


# READING LEF
# Only the statements that text_of writes are read, and any other line is refused.

HEADER = ("VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;')


class _Statements:
    def __init__(self, text):
        self.lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
                      if line.strip() and not line.strip().startswith("#")]
        self.at = 0

    def done(self):
        return self.at >= len(self.lines)

    def next(self):
        """(line number, line, its words without the closing semicolon, whether it has one)."""
        if self.done():
            raise LefError("the file ends inside a statement")
        number, line = self.lines[self.at]
        self.at += 1
        return number, line, line.rstrip(";").split(), line.endswith(";")


def _refuse(number, line):
    raise LefError(f"line {number}: cannot read {line!r}")


def _numbers(words, number, line):
    try:
        return [float(word) for word in words]
    except ValueError:
        _refuse(number, line)


def _shapes(statements, into):
    metal = None
    while True:
        number, line, words, closed = statements.next()
        if words == ["END"] and not closed:
            return
        if closed and words[0] == "LAYER" and len(words) == 2 and words[1] in METALS:
            metal = words[1]
        elif closed and words[0] == "RECT" and len(words) == 5 and metal:
            into.append((metal, db.DBox(*_numbers(words[1:], number, line))))
        else:
            _refuse(number, line)


def _pin(statements, name):
    pin = Pin(name, "", "")
    while True:
        number, line, words, closed = statements.next()
        if words == ["END", name] and not closed:
            break
        if closed and len(words) == 2 and words[0] in ("DIRECTION", "USE"):
            setattr(pin, words[0].lower(), words[1])
        elif words == ["PORT"] and not closed:
            _shapes(statements, pin.shapes)
        else:
            _refuse(number, line)
    if not (pin.direction and pin.use and pin.shapes):
        raise LefError(f"PIN {name} lacks a direction, a use or a shape")
    return pin


def _macro(statements, name):
    macro = Macro(name, 0.0, 0.0, "")
    while True:
        number, line, words, closed = statements.next()
        if words == ["END", name] and not closed:
            break
        if not closed and words[0] == "PIN" and len(words) == 2:
            macro.pins.append(_pin(statements, words[1]))
        elif not closed and words == ["OBS"]:
            _shapes(statements, macro.obstructions)
        elif closed and words[0] == "CLASS" and len(words) == 2:
            macro.kind = words[1]
        elif closed and words[0] == "SIZE" and len(words) == 4 and words[2] == "BY":
            macro.width, macro.height = _numbers(words[1:4:2], number, line)
        elif closed and (words in (["FOREIGN", name], ["ORIGIN", "0.000", "0.000"])
                         or words[0] == "SYMMETRY"):
            continue
        else:
            _refuse(number, line)
    if macro.width <= 0 or macro.height <= 0:
        raise LefError(f"MACRO {name} has no SIZE")
    return macro


def read(text):
    """The macros of a LEF file as written by text_of."""
    statements = _Statements(text)
    macros = {}
    while not statements.done():
        number, line, words, closed = statements.next()
        if line in HEADER:
            continue
        if words == ["END", "LIBRARY"] and not closed:
            return macros
        if words[0] == "MACRO" and len(words) == 2 and not closed:
            macros[words[1]] = _macro(statements, words[1])
        else:
            _refuse(number, line)
    raise LefError("no END LIBRARY")


def main(argv):
    gds = Path(argv[1] if len(argv) > 1 else f"build/gds/{NAME}.gds")
    out = Path(argv[2] if len(argv) > 2 else "build/lef")
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing, run make gds")
    if tuple(SYNAPSE_PINS) != PORTS:
        raise SystemExit(f"the pin table's order {tuple(SYNAPSE_PINS)} is not the ports' {PORTS}")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(NAME)
    if cell is None:
        raise SystemExit(f"{gds} holds no cell {NAME}")
    macro = macro_of(cell, SYNAPSE_PINS)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{NAME}.lef").write_text(text_of(macro, "python -m elbin.lef"))
    print(f"{NAME}.lef: {len(macro.pins)} pins, {len(macro.obstructions)} obstructions")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
