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

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LefError(f"MACRO {self.name} has no PIN {name}")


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

def read(text):
    """The macros of a LEF file as written by text_of."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line and not line.startswith("#"):
            statements.append((number, line))
    macros = {}
    at = 0

    def fail(number, line):
        raise LefError(f"line {number}: cannot read {line!r}")

    def words(k):
        number, line = statements[k]
        return number, line, line.rstrip(";").split()

    def shapes_until_end(k, into):
        metal = None
        while True:
            number, line, parts = words(k)
            if parts == ["END"]:
                return k + 1
            if parts[0] == "LAYER" and len(parts) == 2 and line.endswith(";"):
                metal = parts[1]
                if metal not in METALS:
                    fail(number, line)
            elif parts[0] == "RECT" and len(parts) == 5 and line.endswith(";") and metal:
                try:
                    left, bottom, right, top = map(float, parts[1:])
                except ValueError:
                    fail(number, line)
                into.append((metal, db.DBox(left, bottom, right, top)))
            else:
                fail(number, line)
            k += 1

    header = {"VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;'}
    try:
        while at < len(statements):
            number, line, parts = words(at)
            if line in header:
                at += 1
            elif parts == ["END", "LIBRARY"]:
                return macros
            elif parts[0] == "MACRO" and len(parts) == 2:
                macro = Macro(parts[1], 0.0, 0.0, "")
                at += 1
                while True:
                    number, line, parts = words(at)
                    if parts == ["END", macro.name]:
                        at += 1
                        break
                    if not line.endswith(";") and parts[0] not in ("PIN", "OBS"):
                        fail(number, line)
                    if parts[0] == "CLASS" and len(parts) == 2:
                        macro.kind = parts[1]
                    elif parts[0] == "FOREIGN" and parts[1:] == [macro.name]:
                        pass
                    elif parts[0] == "ORIGIN" and len(parts) == 3:
                        if list(map(float, parts[1:])) != [0.0, 0.0]:
                            fail(number, line)
                    elif parts[0] == "SIZE" and len(parts) == 4 and parts[2] == "BY":
                        macro.width, macro.height = float(parts[1]), float(parts[3])
                    elif parts[0] == "SYMMETRY":
                        pass
                    elif parts[0] == "PIN" and len(parts) == 2:
                        pin = Pin(parts[1], "", "")
                        at += 1
                        while True:
                            number, line, parts = words(at)
                            if parts == ["END", pin.name]:
                                break
                            if parts[0] == "DIRECTION" and len(parts) == 2:
                                pin.direction = parts[1]
                            elif parts[0] == "USE" and len(parts) == 2:
                                pin.use = parts[1]
                            elif parts == ["PORT"]:
                                at = shapes_until_end(at + 1, pin.shapes) - 1
                            else:
                                fail(number, line)
                            at += 1
                        if not (pin.direction and pin.use and pin.shapes):
                            raise LefError(f"PIN {pin.name} lacks a direction, a use or a shape")
                        macro.pins.append(pin)
                    elif parts == ["OBS"]:
                        at = shapes_until_end(at + 1, macro.obstructions) - 1
                    else:
                        fail(number, line)
                    at += 1
                if macro.width <= 0 or macro.height <= 0:
                    raise LefError(f"MACRO {macro.name} has no SIZE")
                macros[macro.name] = macro
            else:
                fail(number, line)
    except IndexError:
        raise LefError("the file ends inside a statement") from None
    except ValueError as error:
        if isinstance(error, LefError):
            raise
        raise LefError(str(error)) from None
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
