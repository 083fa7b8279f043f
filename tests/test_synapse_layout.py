from collections import Counter
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from elbin import tech
from elbin.check.schematic import read_subcircuit
from elbin.layout.synapse import NAME, PORTS, TILE_NAME, synapse
from elbin.primitives import draw
from elbin.primitives.draw import LayoutError
from elbin.sizing.candidate import BIAS_MIRROR, FOLLOWER_DUMMIES, MIRROR_FINGERS, RESISTOR_DUMMIES
from elbin.sizing.search import read_chosen

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / f"{NAME}.gds"
GRID_DBU = round(tech.GRID / tech.DBU)
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
NETLIST = ROOT / "build" / "xschem" / "synapse.spice"
DUMMIES_A_ROW = 2


@lru_cache(maxsize=None)
def built():
    layout = draw.new_layout()
    return layout, synapse(layout)


def flat(name):
    layout, cell = built()
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.cell.begin_shapes_rec(index))


def um(value):
    return round(value / tech.DBU)


def labels(recursive):
    """Every label on a metal as (net, metal, point), of the top cell alone or of all cells."""
    layout, cell = built()
    found = []
    for metal in METALS:
        index = layout.find_layer(*tech.layer(f"{metal}.label"))
        if index is None:
            continue
        if recursive:
            shapes = cell.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append((text.string, metal, text.trans.disp))
                shapes.next()
        else:
            for shape in cell.cell.shapes(index).each():
                found.append((shape.text.string, metal, shape.text.trans.disp))
    return found


# BUILD
def test_builds_with_the_chosen_sizes():
    _, cell = built()
    assert cell.cell.name == NAME
    assert cell.width > 0 and cell.height > 0
    assert cell.cell.dbbox().left == 0 and cell.cell.dbbox().bottom == 0
    assert cell.area == pytest.approx(cell.width * cell.height)


def test_written_gds_is_the_built_cell():
    assert GDS.is_file(), f"{GDS} is missing, run make gds"
    layout = db.Layout()
    layout.read(str(GDS))
    assert [cell.name for cell in layout.top_cells()] == [NAME]
    assert layout.top_cell().dbbox() == built()[1].cell.dbbox()


def test_refuses_m_r_in_the_vdd_well():
    candidate, _ = read_chosen()
    moved = candidate.__class__(**{**candidate.__dict__, "resistor_well": "vdd"})
    with pytest.raises(LayoutError, match="VPP island"):
        synapse(draw.new_layout(), moved)


# GRID
def test_every_vertex_on_the_grid():
    layout, cell = built()
    missed = []
    for index in layout.layer_indexes():
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                points = [shape.text.transformed(shapes.trans()).trans.disp]
            else:
                points = list(shape.polygon.transformed(shapes.trans()).each_point_hull())
            missed += [(str(layout.get_info(index)), p.x, p.y) for p in points
                       if p.x % GRID_DBU or p.y % GRID_DBU]
            shapes.next()
    assert missed == []


# PORTS
def test_every_port_labelled_once_in_the_top_cell():
    nets = [net for net, _, _ in labels(recursive=False)]
    assert sorted(nets) == sorted(PORTS)
    assert sorted(net for net, _, _ in labels(recursive=True)) == sorted(PORTS)


@pytest.mark.parametrize("net", PORTS)
def test_port_label_sits_on_metal_that_reaches_the_edge(net):
    _, cell = built()
    (metal, point), = [(m, p) for n, m, p in labels(recursive=False) if n == net]
    assert metal in ("met1", "met2")
    under = flat(metal).merged().interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    assert under.count() == 1, f"{net} label lies on {under.count()} {metal} shapes"
    edge = db.Region(cell.cell.bbox()) - db.Region(cell.cell.bbox().enlarged(-1, -1))
    assert under.interacting(edge).count() == 1, f"{net} does not reach the cell's edge"
    pins = flat(f"{metal}.pin").interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    assert pins.interacting(edge).count() == 1, f"{net} has no pin at the cell's edge"


def test_side_pins_stay_apart_in_height():
    """Pins on the left and right edges share no height, so abutted cells join no nets."""
    _, cell = built()
    left = [pin for _, pin in cell.ports.values() if round(pin.left, 4) == 0]
    right = [pin for _, pin in cell.ports.values() if round(pin.right - cell.width, 4) == 0]
    assert left and right
    for a in left:
        for b in right:
            assert a.top < b.bottom or b.top < a.bottom


# GUARD RING AND WELLS
def substrate_taps():
    return (flat("tap") & flat("psdm")).merged()


def test_only_the_guard_ring_taps_the_substrate():
    assert substrate_taps().count() == 1


def test_guard_ring_encloses_every_diffusion():
    ring = substrate_taps()
    holes = ring.holes()
    assert holes.count() == 1
    inside = (flat("diff") + flat("tap") - ring + flat("nwell")).merged()
    assert inside.not_inside(holes).is_empty()


def test_two_wells_each_with_a_closed_tap_ring():
    wells = flat("nwell").merged()
    assert wells.count() == 2
    ntap = (flat("tap") & flat("nsdm")).merged()
    for well in wells.each():
        rings = [ring for ring in ntap.inside(db.Region(well)).each() if ring.holes() == 1]
        assert len(rings) == 1


def test_lvt_devices_alone_in_their_well():
    gates = flat("poly") & flat("diff")
    lvt = gates & flat("lvtn")
    wells = flat("nwell").merged()
    island = wells.interacting(lvt)
    assert island.count() == 1
    assert (gates - lvt).inside(island).is_empty()


def test_latch_up_reach():
    assert draw.unreached_pdiff(built()[1].cell).is_empty()


# DEVICE COUNTS
def schematic_fingers():
    """Fingers of each transistor size of the schematic, keyed by (W, L) in dbu."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make netlist`")
    fingers = Counter()
    for instance in read_subcircuit(NETLIST).instances:
        if "cap_mim" in instance.model:
            continue
        nf = instance.parameters.get("nf", 1.0)
        size = (um(instance.parameters["W"] / nf), um(instance.parameters["L"]))
        fingers[size] += round(nf * instance.parameters.get("m", 1.0))
    return fingers


def dummy_gates():
    """Two dummies a row: both quad rows and the mirror, and the follower and M_R where drawn with them."""
    c, _ = read_chosen()
    _, w, l = BIAS_MIRROR
    rows = Counter({(c.quad_w, c.quad_l): 2, (w, l): 1})
    rows[(c.follower_w, c.follower_l)] += FOLLOWER_DUMMIES
    rows[(c.resistor_w, c.resistor_l)] += RESISTOR_DUMMIES
    return Counter({(um(w), um(l)): DUMMIES_A_ROW * count for (w, l), count in rows.items() if count})


def test_gates_over_diffusion_are_the_schematic_fingers_and_dummies():
    found = Counter()
    for gate in (flat("poly") & flat("diff")).each():
        assert gate.is_box()
        found[(gate.bbox().height(), gate.bbox().width())] += 1
    assert found == schematic_fingers() + dummy_gates()


def test_lvt_gates_are_the_follower_and_m_r():
    c, _ = read_chosen()
    lvt = (flat("poly") & flat("diff") & flat("lvtn")).count()
    assert lvt == c.follower_fingers + 1 + DUMMIES_A_ROW * (FOLLOWER_DUMMIES + RESISTOR_DUMMIES)


def test_mim_units():
    c, _ = read_chosen()
    units = list(flat("capm").each())
    assert len(units) == c.mim_units
    for unit in units:
        assert (unit.bbox().width(), unit.bbox().height()) == (um(c.mim_unit), um(c.mim_unit))


# TILE CELL WITHOUT M_BR
@lru_cache(maxsize=None)
def tile_cell():
    layout = draw.new_layout()
    return layout, synapse(layout, bias_diode=False)


def tile_flat(name):
    layout, cell = tile_cell()
    index = layout.find_layer(*tech.layer(name))
    return db.Region() if index is None else db.Region(cell.cell.begin_shapes_rec(index))


def gate_sizes(region):
    return Counter((gate.bbox().height(), gate.bbox().width()) for gate in region.each())


def test_tile_cell_lacks_the_bias_diode_alone():
    _, w, l = BIAS_MIRROR
    full = gate_sizes(flat("poly") & flat("diff"))
    tile = gate_sizes(tile_flat("poly") & tile_flat("diff"))
    assert tile == full - Counter({(um(w), um(l)): MIRROR_FINGERS})


def test_tile_cell_keeps_its_ports_on_its_edges():
    _, cell = tile_cell()
    assert cell.cell.name == TILE_NAME
    assert sorted(cell.ports) == sorted(PORTS)
    for net, (_, pin) in cell.ports.items():
        edges = (round(pin.left, 4), round(cell.width - pin.right, 4), round(pin.bottom, 4))
        assert 0 in edges, net


def test_tile_cell_refuses_to_be_drawn_twice():
    layout = draw.new_layout()
    synapse(layout, bias_diode=False)
    with pytest.raises(LayoutError, match="drawn twice"):
        synapse(layout, bias_diode=False)


# MET4 DROPS ONTO THE TOP RAIL
def test_drop_edge_just_inside_the_halo_moves_past_the_slot():
    from elbin.layout.synapse import clear_of_slots
    from elbin.tech import rule
    halo = rule("m4.5ab")
    slots = [(10.0, 10.56)]
    assert clear_of_slots(round(10.56 + halo - 0.005, 4), 12.0, slots) == (round(10.0 - halo, 4), 12.0)
    assert clear_of_slots(8.0, round(10.0 - halo + 0.005, 4), slots) == (8.0, round(10.56 + halo, 4))


def test_drop_edge_at_the_halo_stays():
    from elbin.layout.synapse import clear_of_slots
    from elbin.tech import rule
    halo = rule("m4.5ab")
    slots = [(10.0, 10.56)]
    span = (round(10.56 + halo, 4), 12.0)
    assert clear_of_slots(*span, slots) == span


def test_drop_pushed_into_a_second_slot_moves_past_it_too():
    from elbin.layout.synapse import clear_of_slots
    from elbin.tech import rule
    halo = rule("m4.5ab")
    slots = [(20.0, 20.56), (10.0, 10.56), (10.56 + 2 * halo - 0.1, 10.56 + 2 * halo + 0.46)]
    left, _ = clear_of_slots(round(10.56 + 2 * halo + 0.6, 4), 25.0, slots)
    assert left == round(10.0 - halo, 4)

