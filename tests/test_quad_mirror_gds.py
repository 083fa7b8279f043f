from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from elbin import tech
from elbin.cells import MIRROR_CELLS, QUAD_CELLS
from elbin.check.layout import Cell, labels_of
from elbin.check.schematic import read_subcircuit
from elbin.primitives.mirror import FINGERS

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
QUADS = sorted(QUAD_CELLS)
MIRRORS = sorted(MIRROR_CELLS)
LETTERS = {"GA": "A", "GB": "B"}


@lru_cache(maxsize=None)
def extracted(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, run make gds"
    layout = db.Layout()
    layout.read(str(path))
    return Cell(layout, name)


def net_names(cell, layer, polygon):
    return labels_of(cell.net_at(layer, polygon))


@lru_cache(maxsize=None)
def rows(name):
    """Rows from the top down; each row lists its gate groups from left to right.

    A group is the gates on one merged poly shape, so a unit's fingers on its
    strap form one group and each dummy forms a group of its own."""
    cell = extracted(name)
    diff = cell.region("diff").merged()
    poly = cell.region("poly").merged()
    gates = poly & diff
    found = []
    for strip in sorted(diff.each(), key=lambda strip: -strip.bbox().top):
        in_row = gates.interacting(db.Region(strip))
        groups = []
        for piece in poly.interacting(db.Region(strip)).each():
            held = in_row.interacting(db.Region(piece))
            groups.append(sorted(held.each(), key=lambda gate: gate.bbox().left))
        found.append(sorted(groups, key=lambda group: group[0].bbox().left))
    return found


def strip_nets(name, group):
    """Names of the nets of the source and drain strips beside the gates of a group."""
    cell = extracted(name)
    sd = cell.region("diff") - cell.region("poly")
    names = set()
    for strip in sd.interacting(db.Region(group)).each():
        names |= net_names(cell, "sd", strip)
    return names


def gate_net(name, group):
    names = [frozenset(net_names(extracted(name), "poly", gate)) for gate in group]
    assert len(set(names)) == 1, f"gates of one group on {names}"
    return set(names[0])


def centroid(gates):
    points = [gate.bbox().center() for gate in gates]
    return (sum(point.x for point in points) / len(points),
            sum(point.y for point in points) / len(points))


# QUAD ORDER
@pytest.mark.parametrize("name", QUADS)
def test_quad_rows_read_abba_over_baab(name):
    orders = []
    for row in rows(name):
        letters = ""
        for group in row[1:-1]:
            nets = gate_net(name, group)
            assert len(nets) == 1 and nets <= LETTERS.keys(), f"unit gate on {nets}"
            letters += LETTERS[nets.pop()]
        orders.append(letters)
    assert orders == ["ABBA", "BAAB"]


@pytest.mark.parametrize("name", QUADS)
def test_quad_unit_sizes(name):
    w, l, fingers = QUAD_CELLS[name]
    for row in rows(name):
        for group in row[1:-1]:
            assert len(group) == fingers
            for gate in group:
                assert (gate.bbox().width(), gate.bbox().height()) == (round(l / tech.DBU),
                                                                        round(w / tech.DBU))


@pytest.mark.parametrize("name", QUADS)
def test_quad_drains_follow_gates(name):
    for row in rows(name):
        for group in row[1:-1]:
            letter = LETTERS[gate_net(name, group).pop()]
            assert strip_nets(name, group) == {"S", f"D{letter}"}


@pytest.mark.parametrize("name", QUADS)
def test_quad_centroids_coincide(name):
    units = {"A": [], "B": []}
    for row in rows(name):
        for group in row[1:-1]:
            units[LETTERS[gate_net(name, group).pop()]] += group
    assert len(units["A"]) == len(units["B"]) == 4 * QUAD_CELLS[name][2]
    (ax, ay), (bx, by) = centroid(units["A"]), centroid(units["B"])
    assert abs(ax - bx) <= 0.5 and abs(ay - by) <= 0.5


# DUMMIES
@pytest.mark.parametrize("name", QUADS + MIRRORS)
def test_dummy_at_both_ends_of_each_row(name):
    for row in rows(name):
        for group in (row[0], row[-1]):
            assert len(group) == 1
            assert gate_net(name, group) == {"S"}
            assert strip_nets(name, group) == {"S"}


# MIRROR
def mirror_order(name):
    (row,) = rows(name)
    order = ""
    for group in row[1:-1]:
        assert gate_net(name, group) == {"IN"}
        drains = strip_nets(name, group) - {"S"}
        assert drains in ({"IN"}, {"OUT"}), f"unit drains on {drains}"
        order += "R" if drains == {"IN"} else "O"
    return order


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_reference_in_the_middle(name):
    order = mirror_order(name)
    assert order.count("R") == 1
    left, right = order.split("R")
    assert set(left + right) <= {"O"} and abs(len(left) - len(right)) <= 1


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_output_units_equal_ratio(name):
    _, _, ratio = MIRROR_CELLS[name]
    assert mirror_order(name).count("O") == ratio
    (row,) = rows(name)
    assert all(len(group) == FINGERS for group in row[1:-1])


# PORT LABELS
@pytest.mark.parametrize("name", QUADS + MIRRORS)
def test_every_port_labels_its_own_net(name):
    cell = extracted(name)
    ports = read_subcircuit(ROOT / "cells" / f"{name}.spice").ports
    for port in ports:
        nets = cell.nets_named(port)
        assert len(nets) == 1, f"port {port} labels {len(nets)} nets"
        assert labels_of(nets[0]) & set(ports) == {port}, f"port {port} shares {nets[0].name}"
