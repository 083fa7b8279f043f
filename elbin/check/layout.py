import sys
from pathlib import Path

import klayout.db as db

from elbin import sweep, tech


class LayoutCheckError(Exception):
    pass


# TABLE OF CELLS
# Each built cell and the checks that judge it.
CELLS = {
    "tc_pfet_guard": ("guard_ring",),
    "tc_pfet_island": ("vpp_tap",),
    "tc_quad_w2_l2": ("quad_dummies",),
    "tc_quad_w20_l1": ("quad_dummies",),
}
SWEPT_CHECKS = {"guard": ("guard_ring",), "island": ("vpp_tap",), "quad": ("quad_dummies",)}
CELLS.update({name: SWEPT_CHECKS[kind] for name, (kind, _) in sweep.read_table().items()
              if kind in SWEPT_CHECKS})

GROUND = "VSS"
ISLAND_SUPPLY = "VPP"
QUAD_GATES = ("GA", "GB")
QUAD_SOURCE = "S"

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


# GUARD RING
def check_guard_ring(cell):
    ptap = (cell.optional("tap") & cell.optional("psdm")).merged()
    nwell = cell.region("nwell").merged()
    problems = []

    # CLOSED AROUND EVERY N-WELL
    holes = ptap.holes()
    for well in nwell.not_inside(holes).each():
        problems.append(f"guard ring not closed, the n-well at {where(well)} "
                        "lies in no hole of the p-tap")

    # JOINED TO GROUND
    rings = [ring for ring in ptap.each() if not nwell.inside(db.Region(ring).holes()).is_empty()]
    ground = cell.net_shapes(cell.nets_named(GROUND), "tap")
    for ring in rings:
        if db.Region(ring).interacting(ground).is_empty():
            problems.append(f"guard ring at {where(ring)} is not joined to {GROUND}")
    return problems


# VPP ISLAND
def check_vpp_tap(cell):
    ntap = (cell.optional("tap") & cell.optional("nsdm")).merged()
    nwell = cell.region("nwell").merged()
    diff = cell.optional("diff")
    nets = cell.nets_named(ISLAND_SUPPLY)
    if not nets:
        return [f"no n-tap joined to {ISLAND_SUPPLY}, as no net carries the label "
                f"{ISLAND_SUPPLY}"]
    taps = ntap.interacting(cell.net_shapes(nets, "tap"))
    if taps.is_empty():
        return [f"no n-tap joined to {ISLAND_SUPPLY}"]

    # A CLOSED RING IN THE N-WELL AROUND A DEVICE
    problems = []
    rings = [tap for tap in taps.each() if tap.holes()]
    if not rings:
        problems.append(f"the n-tap joined to {ISLAND_SUPPLY} at {where(taps)} is no closed ring")
    for ring in rings:
        if db.Region(ring).inside(nwell).is_empty():
            problems.append(f"the n-tap ring joined to {ISLAND_SUPPLY} at {where(ring)} "
                            "lies outside the n-well")
        if diff.inside(db.Region(ring).holes()).is_empty():
            problems.append(f"the n-tap ring joined to {ISLAND_SUPPLY} at {where(ring)} "
                            "encloses no device")
    return problems


# QUAD DUMMIES
def check_quad_dummies(cell):
    diff = cell.region("diff").merged()
    gates = (cell.region("poly") & diff).merged()
    for layer in ("licon1", "li1", "mcon", "met1", "via", "met2"):
        cell.region(layer)
    unit_nets = {net.cluster_id for name in QUAD_GATES for net in cell.nets_named(name)}
    rows = []
    for strip in diff.each():
        row = sorted(gates.interacting(db.Region(strip)).each(), key=lambda gate: gate.bbox().left)
        nets = [cell.net_at("poly", gate) for gate in row]
        if any(net is not None and net.cluster_id in unit_nets for net in nets):
            rows.append((strip, row, nets))
    if not rows:
        return [f"no quad row, as no gate is joined to {' or '.join(QUAD_GATES)}"]

    problems = []
    inner = {net.cluster_id for _, _, nets in rows for net in nets[1:-1] if net is not None}
    for strip, row, nets in rows:
        for side, gate, net in (("left", row[0], nets[0]), ("right", row[-1], nets[-1])):
            start = f"no dummy at the {side} end of the row at {where(strip)}"
            named = labels_of(net)
            if named & set(QUAD_GATES):
                problems.append(f"{start}, its outermost gate is on {','.join(sorted(named))}")
            elif net is not None and net.cluster_id in inner:
                problems.append(f"{start}, its outermost gate is joined to the unit gates")
            elif QUAD_SOURCE not in named:
                problems.append(f"{start}, its outermost gate is not tied to {QUAD_SOURCE}")
    return problems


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
