import sys
from pathlib import Path

import klayout.db as db

from elbin import cells, sweep, tech


class LayoutCheckError(Exception):
    pass


# TABLE OF CELLS
# Each built cell and the checks that judge it.
CELLS = {
    "tc_pfet_guard": ("guard_ring",),
    "tc_pfet_island": ("vpp_tap",),
    "tc_quad_w2_l2": ("quad_dummies",),
    "tc_quad_w20_l1": ("quad_dummies",),
    "synapse": ("guard_ring", "vpp_tap", "quad_dummies"),
    "synapse_nodiode": ("guard_ring", "vpp_tap", "quad_dummies"),
}
CELLS.update({name: ("guard_ring",) for name in (*cells.NFET_CELLS, *cells.NMIRROR_CELLS)})
SWEPT_CHECKS = {"guard": ("guard_ring",), "island": ("vpp_tap",), "quad": ("quad_dummies",),
                "nfet": ("guard_ring",), "nmirror": ("guard_ring",)}
CELLS.update({name: SWEPT_CHECKS[kind] for name, (kind, _) in sweep.read_table().items()
              if kind in SWEPT_CHECKS})

GROUND = "VSS"
ISLAND_SUPPLY = "VPP"

# CONNECTIVITY
# sd is the diffusion outside the gates, so the strips of a row stay apart.
CONDUCTORS = ("poly", "sd", "tap", "li1", "met1", "met2", "met3")
JOINS = [
    ("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"),
    ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"),
]
LABELLED = ("li1", "met1", "met2", "met3")


def where(shape):
    box = shape.bbox()
    return f"({box.left * tech.DBU:.3f}, {box.bottom * tech.DBU:.3f}) um"


class Cell:
    """Flat copy of a top cell with its nets extracted through contacts and vias."""

    def __init__(self, layout, name):
        tops = [cell.name for cell in layout.top_cells()]
        if tops != [name]:
            raise LayoutCheckError(f"expected the single top cell {name}, found {tops}")
        self.layout = layout.dup()
        self.top = self.layout.top_cell()
        self.top.flatten(True)
        self.name = name
        self._extract()

    def _index(self, name):
        return self.layout.find_layer(*tech.layer(name))

    def region(self, name):
        """Every shape of a layer the check needs; a missing or empty layer stops the check."""
        index = self._index(name)
        shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        if shapes.is_empty():
            number, datatype = tech.layer(name)
            raise LayoutCheckError(f"layer {name} ({number}/{datatype}) is missing from {self.name}")
        return shapes

    def optional(self, name):
        """Every shape of a layer whose absence is itself the fault a check looks for."""
        index = self._index(name)
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def _extract(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name in ("poly", "diff", "tap", "licon1", "li1", "mcon", "met1", "via", "met2",
                     "via2", "met3"):
            index = self._index(name)
            if index is not None:
                self.layers[name] = self.l2n.make_layer(index, name)
        if "diff" in self.layers and "poly" in self.layers:
            self.layers["sd"] = self.layers.pop("diff") - self.layers["poly"]
            self.l2n.register(self.layers["sd"], "sd")
        elif "diff" in self.layers:
            self.layers["sd"] = self.layers.pop("diff")
        for name in CONDUCTORS + ("licon1", "mcon", "via", "via2"):
            if name in self.layers:
                self.l2n.connect(self.layers[name])
        for lower, upper in JOINS:
            if lower in self.layers and upper in self.layers:
                self.l2n.connect(self.layers[lower], self.layers[upper])
        for metal in LABELLED:
            index = self._index(f"{metal}.label")
            if metal in self.layers and index is not None:
                texts = self.l2n.make_text_layer(index, f"{metal}.label")
                self.l2n.connect(self.layers[metal], texts)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.name)
        if self.circuit is None:
            raise LayoutCheckError(f"no nets could be extracted from {self.name}")

    def nets_named(self, label):
        return [net for net in self.circuit.each_net() if label in net.name.split(",")]

    def net_at(self, layer, polygon):
        """Net of the layer under the centre of a box-like polygon such as a gate."""
        if layer not in self.layers:
            return None
        return self.l2n.probe_net(self.layers[layer], polygon.bbox().center())

    def net_shapes(self, nets, layer):
        shapes = db.Region()
        if layer in self.layers:
            for net in nets:
                shapes += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return shapes


def labels_of(net):
    return set(net.name.split(",")) - {""} if net is not None else set()


def um(value):
    return f"{value * tech.DBU:.3f} um"


def filled_area(polygon):
    return polygon.area() + db.Region(polygon).holes().area()


def outermost_ring(taps):
    """The tap polygon with a hole that covers the most area, as a guard or island ring does."""
    rings = [tap for tap in taps.each() if tap.holes()]
    if not rings:
        return None
    return max(rings, key=lambda ring: (filled_area(ring), -ring.bbox().left, -ring.bbox().bottom))


# GUARD RING
def check_guard_ring(cell):
    ring = outermost_ring((cell.optional("tap") & cell.optional("psdm")).merged())
    # A cell of nfets alone has no n-well, but one with p-diffusion must have it.
    pdiff = cell.region("diff") & cell.optional("psdm")
    nwell = (cell.region("nwell") if not pdiff.is_empty() else cell.optional("nwell")).merged()
    diff = cell.region("diff").merged()
    if ring is None:
        return ["guard ring not closed, no p-tap of the cell forms a ring"]
    inner = db.Region(ring).holes()
    problems = []

    # CLOSED AROUND EVERY N-WELL
    for well in nwell.not_inside(inner).each():
        problems.append(f"guard ring not closed, the n-well at {where(well)} "
                        "lies outside its inner edge")

    # ENCLOSING EVERY DIFFUSION AND TAP
    taps = cell.optional("tap").merged() - db.Region(ring)
    for kind, shapes in (("diffusion", diff), ("tap", taps)):
        for shape in shapes.not_inside(inner).each():
            problems.append(f"guard ring at {where(ring)} does not enclose the {kind} "
                            f"at {where(shape)}")

    # JOINED TO GROUND
    ground = cell.net_shapes(cell.nets_named(GROUND), "tap")
    if db.Region(ring).interacting(ground).is_empty():
        problems.append(f"guard ring at {where(ring)} is not joined to {GROUND}")
    return problems


# VPP ISLAND
def check_vpp_tap(cell):
    nets = cell.nets_named(ISLAND_SUPPLY)
    if not nets:
        return [f"no n-tap joined to {ISLAND_SUPPLY}, as no net carries the label "
                f"{ISLAND_SUPPLY}"]
    ntap = (cell.optional("tap") & cell.optional("nsdm")).merged()
    taps = ntap.interacting(cell.net_shapes(nets, "tap"))
    if taps.is_empty():
        return [f"no n-tap joined to {ISLAND_SUPPLY}"]
    nwell = cell.region("nwell").merged()
    problems = []
    for tap in taps.not_inside(nwell).each():
        problems.append(f"the n-tap joined to {ISLAND_SUPPLY} at {where(tap)} "
                        "lies outside the n-well")
    for well in nwell.interacting(taps.inside(nwell)).each():
        problems += check_island(cell, well, taps.inside(db.Region(well)))
    return problems


def check_island(cell, well, taps):
    """Problems of one n-well holding an n-tap on VPP: its ring, its devices, its neighbours."""
    ring = outermost_ring(taps)
    if ring is None:
        return [f"the n-tap joined to {ISLAND_SUPPLY} at {where(taps)} is no closed ring"]
    inner = db.Region(ring).holes()
    well_region = db.Region(well)
    problems = []

    # DEVICES INSIDE THE RING
    pdiff = cell.optional("diff") & cell.optional("psdm") & well_region
    if pdiff.inside(inner).is_empty():
        problems.append(f"the n-tap ring joined to {ISLAND_SUPPLY} at {where(ring)} encloses "
                        "no p-diffusion in its n-well")

    # A WELL OF ITS OWN
    # Anything else in the well outside the ring belongs to a well that has merged with it.
    other_taps = cell.optional("tap").merged() - db.Region(ring)
    for kind, shapes in (("diffusion", cell.optional("diff").merged()), ("tap", other_taps)):
        for shape in shapes.overlapping(well_region).not_inside(inner).each():
            problems.append(f"the n-well of the {ISLAND_SUPPLY} island at {where(well)} is "
                            f"merged with another well, as it holds the {kind} at "
                            f"{where(shape)} outside the n-tap ring")
    return problems


# QUAD DUMMIES
ALONG_X = db.Trans()
ALONG_Y = db.Trans(db.Trans.M45)


def spans(gate, strip, turn):
    """Whether the gate reaches across the whole strip, for a row turned to run along x."""
    box, edge = turn * gate.bbox(), turn * strip.bbox()
    return box.bottom == edge.bottom and box.top == edge.top


class Row:
    """Gates of one diffusion strip in order along it, with boxes turned to run along x."""

    def __init__(self, cell, strip, gates):
        self.strip = strip
        along_y = (sum(spans(gate, strip, ALONG_Y) for gate in gates)
                   > sum(spans(gate, strip, ALONG_X) for gate in gates))
        self.turn = ALONG_Y if along_y else ALONG_X
        self.ends = ("bottom", "top") if along_y else ("left", "right")
        self.gates = sorted(gates, key=lambda gate: self.box(gate).left)
        self.nets = [cell.net_at("poly", gate) for gate in self.gates]
        self.unit_nets = {net_key(net) for net in self.nets[1:-1]}

    def box(self, shape):
        return self.turn * shape.bbox()

    def crosses(self, gate):
        return gate.is_box() and spans(gate, self.strip, self.turn)

    def lengths(self, gates):
        return sorted({self.box(gate).width() for gate in gates})

    def gaps(self, gates):
        boxes = [self.box(gate) for gate in gates]
        return sorted({right.left - left.right for left, right in zip(boxes, boxes[1:])})


def net_key(net):
    return None if net is None else net.cluster_id


def find_rows(cell):
    """Rows of three gates or more, lowest first."""
    diff = cell.region("diff").merged()
    gates = (cell.region("poly") & diff).merged()
    rows = []
    for strip in sorted(diff.each(), key=lambda strip: (strip.bbox().bottom, strip.bbox().left)):
        in_strip = list(gates.interacting(db.Region(strip)).each())
        if len(in_strip) > 2:
            rows.append(Row(cell, strip, in_strip))
    return rows


def check_quad_dummies(cell):
    for layer in ("licon1", "li1", "mcon", "met1", "via", "met2"):
        cell.region(layer)

    # QUAD ROWS
    # A row of one device has its unit gates on one net. A quad is two rows
    # whose unit gates lie on the same two nets.
    rows = [row for row in find_rows(cell) if len(row.unit_nets) > 1]
    if not rows:
        return ["no quad row, as no diffusion row has its unit gates on two nets"]
    problems = []
    for row in rows:
        if len(row.unit_nets) > 2:
            problems.append(f"the quad row at {where(row.strip)} has its unit gates on "
                            f"{len(row.unit_nets)} nets, a quad row has two")
        elif sum(other.unit_nets == row.unit_nets for other in rows) < 2:
            problems.append(f"the quad row at {where(row.strip)} has no second row on its two "
                            "gate nets")

    # DUMMY AT EACH END
    strips = (cell.optional("diff") - cell.optional("poly")).merged()
    unit_nets = set().union(*(row.unit_nets for row in rows))
    for row in rows:
        for side, end in zip(row.ends, (0, -1)):
            cause = dummy_fault(cell, row, strips, unit_nets, end)
            if cause:
                problems.append(f"no dummy at the {side} end of the row at {where(row.strip)}, "
                                f"its outermost gate {cause}")
    return problems


def dummy_fault(cell, row, strips, unit_nets, end):
    """Why the outermost gate at one end is no dummy, or None when it is one."""
    gate, net = row.gates[end], row.nets[end]
    neighbour = row.gates[1 if end == 0 else -2]
    if not row.crosses(gate):
        return "does not cross the diffusion"
    if net_key(net) in unit_nets:
        named = labels_of(net)
        return "is joined to the unit gates" + (f", on {','.join(sorted(named))}" if named else "")

    # SHORTED DEVICE
    beside = strips.interacting(db.Region(gate))
    if beside.count() < 2:
        return "has no diffusion outside it"
    tied = cell.net_shapes([net], "sd") if net is not None else db.Region()
    if not beside.not_overlapping(tied).is_empty():
        return "is not tied to the strips on both sides of it"

    # LENGTH AND PITCH OF THE UNIT GATES
    units = row.gates[1:-1]
    lengths = row.lengths(units)
    if row.lengths([gate]) != lengths:
        return (f"is {um(row.box(gate).width())} long, the row's gates "
                f"{' and '.join(map(um, lengths))}")
    gaps = row.gaps(units)
    gap = row.gaps([gate, neighbour] if end == 0 else [neighbour, gate])
    if gap != gaps:
        return (f"is {um(gap[0])} from the next gate, the row's gates "
                f"{' and '.join(map(um, gaps))} apart")
    return None


CHECKS = {
    "guard_ring": check_guard_ring,
    "vpp_tap": check_vpp_tap,
    "quad_dummies": check_quad_dummies,
}


# FILES
def check_layout(layout, name, checks):
    """Problems found by the named checks in a layout held in memory."""
    unknown = [check for check in checks if check not in CHECKS]
    if unknown or not checks:
        raise LayoutCheckError(f"unknown or no checks {list(checks)} for {name}")
    cell = Cell(layout, name)
    problems = []
    for check in checks:
        problems += CHECKS[check](cell)
    return problems


def check_file(path, name, checks):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read {path}, {error}") from error
    return check_layout(layout, name, checks)


def run(folder, cells=CELLS):
    """(cell, problem) pairs over every listed cell; a cell that cannot be checked is one."""
    if not cells:
        return [("-", "no cells are listed")]
    failures = []
    for name, checks in cells.items():
        try:
            problems = check_file(Path(folder) / f"{name}.gds", name, checks)
        except (LayoutCheckError, tech.TechError, RuntimeError) as error:
            problems = [f"cannot check, {error}"]
        failures += [(name, problem) for problem in problems]
    return failures


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    failures = run(folder)
    for name, problem in failures:
        print(f"layout-check: {name}: {problem}")
    if failures:
        failed = len({name for name, _ in failures})
        print(f"layout-check: FAIL, {failed} of {len(CELLS)} cells in {folder}")
        return 1
    print(f"layout-check: PASS, {len(CELLS)} cells in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
