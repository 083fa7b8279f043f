from dataclasses import dataclass, field

from elbin import tech
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError, box
from elbin.tech import rule

RAIL_WIDTH = 1.0   # met3 and met4 rails, um


@dataclass
class MimArray:
    cell: object
    unit_width: float
    unit_length: float
    rows: int
    columns: int
    units: list = field(default_factory=list)   # capm box of each unit
    rails: dict = field(default_factory=dict)   # net -> (metal, box)

    @property
    def spice_name(self):
        return "sky130_fd_pr__cap_mim_m3_1"


def check_parameters(unit_width, unit_length, rows, columns):
    draw.check_finite(("unit width", unit_width), ("unit length", unit_length))
    for name, value in (("rows", rows), ("columns", columns)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise LayoutError(f"{name} must be a whole number of at least 1, got {value!r}")
    for name, value in (("unit width", unit_width), ("unit length", unit_length)):
        if value < rule("capm.1") - 1e-9:
            raise LayoutError(f"{name} {value} um is under capm.1 ({rule('capm.1')} um)")
        if not tech.on_grid(value):
            raise LayoutError(f"{name} {value} um is off the {tech.GRID} um grid")


def cell_name(unit_width, unit_length, rows, columns):
    return draw.cell_name("cap_mim_m3_1", unit_width, unit_length, f"{rows}x{columns}")


def mim_array(layout, unit_width, unit_length, rows, columns):
    """Draw the array in its own cell, the lower left unit's capm from (0, 0).

    Width runs along x and length along y.  All units sit on one met3 plate,
    so capm.2b and capm.11 have no separate plate or unrelated met3 to see,
    and the units need only capm.2a between them.  Each top plate carries a
    via3 field, each column a met4 strap up to the TOP rail above the plate,
    and the BOT rail is a met3 strip below the plate.  A via2 or via3 placed
    inside the BOT rail lies at least capm.3 from every unit, which meets
    capm.5 and capm.8."""
    check_parameters(unit_width, unit_length, rows, columns)
    name = cell_name(unit_width, unit_length, rows, columns)
    if layout.cell(name) is not None:
        raise LayoutError(f"cell {name} drawn twice")
    cell = layout.create_cell(name)
    result = MimArray(cell, unit_width, unit_length, rows, columns)

    space = tech.snap(rule("capm.2a"))
    pitch_x = round(unit_width + space, 4)
    pitch_y = round(unit_length + space, 4)
    right = round(columns * pitch_x - space, 4)
    top = round(rows * pitch_y - space, 4)

    # UNITS AND TOP PLATE CONTACTS
    inset = rule("capm.4")
    for column in range(columns):
        for row in range(rows):
            x, y = round(column * pitch_x, 4), round(row * pitch_y, 4)
            result.units.append(box(cell, "capm", x, y, x + unit_width, y + unit_length))
            draw.cuts(cell, "via3", x + inset, y + inset,
                      x + unit_width - inset, y + unit_length - inset,
                      rule("via3.1_a"), rule("via3.2"))

    # BOTTOM PLATE AND BOT RAIL
    enclosure = rule("capm.3")
    plate = box(cell, "met3", -enclosure, -enclosure, right + enclosure, top + enclosure)
    bottom_rail = box(cell, "met3", plate.left, plate.bottom - RAIL_WIDTH, plate.right, plate.bottom)
    result.rails["BOT"] = ("met3", bottom_rail)

    # COLUMN STRAPS AND TOP RAIL
    # Each strap is as wide as the bottom plate under its column.  Straps of
    # only the via field's width leave a stretch of rail over 0.8 um long
    # between two straps wider than 3 um, which Magic's met4.5a halo check
    # flags although it is one piece of metal.
    top_rail = box(cell, "met4", plate.left, plate.top, plate.right, plate.top + RAIL_WIDTH)
    for column in range(columns):
        x = round(column * pitch_x, 4)
        box(cell, "met4", x - enclosure, plate.bottom, x + unit_width + enclosure, top_rail.top)
    result.rails["TOP"] = ("met4", top_rail)
    return result
