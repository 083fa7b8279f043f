import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from elbin import cells, sweep
from elbin.primitives.draw import LayoutError
from elbin.primitives.mim_array import RAIL_WIDTH
from elbin.sim import ngspice
from elbin.sizing import geometry
from elbin.sizing.geometry import TERMINALS
from elbin.tech import rule

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "tests" / "fixtures" / "extracted"
GDS = ROOT / "build" / "gds"
DEVICE_LINE = re.compile(r"X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__pfet_01v8(?:_lvt)?((?: \w+=\S+)+)")
KEYS = ("ad", "as", "l", "pd", "ps", "w")
PFETS = ("tc_pfet_f4_dummy", "tc_pfet_w5_l1_f3", "sw_pfet_w1_l2_f2", "sw_lvt_w5_l0p5_f6")
ROWS = ("tc_quad_w2_l2", "tc_mirror_1to4")
# Even fingers with no dummies end on two source strips, so only these tell AD from AS.
UNEVEN = ("sw_pfet_w1_l2_f2", "sw_lvt_w5_l0p5_f6")
CAPACITANCE_PER_AREA = 2e-15   # F/um2, sw_cap_mim_ca at tt
GROWTH = 0.15                  # um added to W and to L, sw_cap_mim_dw at tt


# EXTRACTED FIXTURES

def read_extracted(path):
    """(drain, gate, source, values) of every device Magic wrote; any other line raises."""
    path = Path(path)
    assert path.is_file(), f"{path} is missing"
    devices = []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith(("* ", ".subckt ")):
            continue
        if line.startswith(".ends"):
            ended = True
            continue
        found = DEVICE_LINE.fullmatch(line)
        if found is None:
            raise ValueError(f"{path.name}:{number}: unparsed line {line!r}")
        pairs = dict(pair.split("=", 1) for pair in found.group(4).split())
        if tuple(sorted(pairs)) != KEYS:
            raise ValueError(f"{path.name}:{number}: expected {KEYS}, got {sorted(pairs)}")
        values = {key: float(text) for key, text in pairs.items()}
        devices.append((found.group(1), found.group(2), found.group(3), values))
    if not devices or not ended:
        raise ValueError(f"{path.name}: no devices or no .ends")
    return devices


def extracted_totals(devices, gate, drain):
    """Finger count and totals of the fingers on gate that join drain to S; shorted dummies fall out."""
    fingers = [device for device in devices
               if device[1] == gate and sorted((device[0], device[2])) == sorted((drain, "S"))]
    totals = dict.fromkeys(TERMINALS, 0.0)
    for d, _, s, values in fingers:
        for net, area, perimeter in ((d, values["ad"], values["pd"]), (s, values["as"], values["ps"])):
            side = "S" if net == "S" else "D"
            totals["A" + side] += area
            totals["P" + side] += perimeter
    return len(fingers), totals


def computed(name):
    """{device: (gate, drain, fingers, totals)} from the geometry module for a test cell."""
    if name in PFETS:
        if name in cells.PFET_CELLS:
            _, _, w, l, fingers, dummies = cells.PFET_CELLS[name]
        else:
            p = sweep.read_table()[name][1]
            w, l, fingers, dummies = p["w"], p["l"], p["fingers"], bool(p["dummies"])
        return {"M": ("G", "D", fingers, geometry.pfet_junctions(w, l, fingers, dummies))}
    if name in cells.QUAD_CELLS:
        w, l, fingers = cells.QUAD_CELLS[name]
        rows = geometry.row_junctions("quad", w, l, fingers=fingers)
        return {"A": ("GA", "DA", 4 * fingers, rows["A"]), "B": ("GB", "DB", 4 * fingers, rows["B"])}
    w, l, ratio = cells.MIRROR_CELLS[name]
    rows = geometry.row_junctions("mirror", w, l, ratio=ratio)
    return {"R": ("IN", "IN", 2, rows["R"]), "O": ("IN", "OUT", 2 * ratio, rows["O"])}


def matches(expected, found):
    return all(math.isclose(expected[key], found[key], rel_tol=1e-6, abs_tol=1e-9) for key in TERMINALS)


def swapped(totals):
    return {"AD": totals["AS"], "AS": totals["AD"], "PD": totals["PS"], "PS": totals["PD"]}


@pytest.mark.parametrize("name", PFETS + ROWS)
def test_junctions_equal_the_extracted_fingers(name):
    devices = read_extracted(EXTRACTED / f"{name}.spice")
    for device, (gate, drain, fingers, totals) in computed(name).items():
        count, expected = extracted_totals(devices, gate, drain)
        assert count == fingers, f"{name} {device}: {count} extracted fingers, drawn {fingers}"
        assert matches(expected, totals), f"{name} {device}: extracted {expected}, computed {totals}"
        one = geometry.per_finger(totals, fingers)
        assert matches(expected, {key: one[key] * fingers for key in TERMINALS})


@pytest.mark.parametrize("name", PFETS + ROWS)
def test_fixtures_refuse_a_doubled_or_swapped_answer(name):
    devices = read_extracted(EXTRACTED / f"{name}.spice")
    for gate, drain, _, totals in computed(name).values():
        _, expected = extracted_totals(devices, gate, drain)
        assert not matches(expected, {key: 2 * value for key, value in totals.items()})
        assert not matches(expected, {key: value / 2 for key, value in totals.items()})
        if name in UNEVEN:
            assert not matches(expected, swapped(totals))


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        read_extracted(tmp_path / "tc_pfet_f4_dummy.spice")


@pytest.mark.parametrize("old, new", [
    ("ad=0.7 ", "ad=0.7x "),
    ("ad=0.7 ", ""),
    (" pd=5.28", " pd=5.28 nf=1"),
    ("sky130_fd_pr__pfet_01v8_lvt", "pfet"),
    (".ends", "+ ad=1"),
])
def test_garbled_fixture_fails(tmp_path, old, new):
    source = EXTRACTED / "sw_lvt_w5_l0p5_f6.spice"
    text = source.read_text()
    assert old in text
    garbled = tmp_path / source.name
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        read_extracted(garbled)


def test_unknown_row_arrangement_fails():
    with pytest.raises(ValueError, match="unknown row arrangement"):
        geometry.row_junctions("ring", 2.0, 1.0)


# MIM CAPACITOR

def test_mim_line_carries_the_count_on_the_kit_device():
    assert geometry.mim_lines("C1", "V0", "VDD", 10.0, 6.5, 12) == [
        "XC1 V0 VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=6.5 m=12 mult=12"]
    for count in (0, 2.0, True):
        with pytest.raises(ValueError, match="count"):
            geometry.mim_lines("C1", "V0", "VDD", 10.0, 10.0, count)
    with pytest.raises(LayoutError, match="capm.1"):
        geometry.mim_lines("C1", "V0", "VDD", 0.5, 10.0, 1)


def test_mim_capacitance_in_ngspice_is_count_units_of_the_model_card(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    arrays = {"one": (10.0, 10.0, 1), "four": (10.0, 10.0, 4), "six": (6.0, 4.0, 6)}
    lines = [f".include {ngspice.OPTIONS.as_posix()}", ngspice.models("tt")]
    control = ["ac lin 1 1e6 1e6"]
    for name, (w, l, count) in arrays.items():
        lines.append(f"V{name} {name} 0 dc 0 ac 1")
        lines += geometry.mim_lines(name, name, "0", w, l, count)
        control.append(f"let c_{name} = -imag(i(v{name}))/(2*pi*real(frequency))")
        control.append(f"print c_{name} > {name}.txt")
    deck = "\n".join(["* MiM count", *lines, ".control", *control, ".endc", ".end", ""])
    outputs = ngspice.run(deck, tmp_path / "mim", [f"{name}.txt" for name in arrays])
    for (name, (w, l, count)), path in zip(arrays.items(), outputs):
        found = re.fullmatch(rf"c_{name} = (\S+)", path.read_text().strip())
        assert found, f"{path.name}: {path.read_text()!r}"
        expected = count * CAPACITANCE_PER_AREA * (w + GROWTH) * (l + GROWTH)
        assert math.isclose(float(found.group(1)), expected, rel_tol=1e-5), name


# DRAWN EXTENT

def test_array_size_follows_units_spaces_enclosure_and_rails():
    space, enclosure = rule("capm.2a"), rule("capm.3")
    width, height = geometry.array_size(6.0, 4.0, 3, 2)
    assert math.isclose(width, 2 * 6.0 + space + 2 * enclosure, abs_tol=1e-6)
    assert math.isclose(height, 3 * 4.0 + 2 * space + 2 * enclosure + 2 * RAIL_WIDTH, abs_tol=1e-6)


def placed_area(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing, run make gds"
    layout = db.Layout()
    layout.read(str(path))
    extent = db.DBox()
    for instance in layout.top_cell().each_inst():
        extent += instance.dbbox()
    return round(extent.width() * extent.height(), 4)


def test_areas_equal_the_test_cells_in_their_rings():
    _, device, w, l, fingers, dummies = cells.PFET_CELLS["tc_pfet_island"]
    assert geometry.pfet_area(w, l, fingers, device, dummies) == placed_area("tc_pfet_island")
    assert geometry.quad_area(*cells.QUAD_CELLS["tc_quad_w2_l2"]) == placed_area("tc_quad_w2_l2")
    assert geometry.mirror_area(*cells.MIRROR_CELLS["tc_mirror_1to4"]) == placed_area("tc_mirror_1to4")


def test_areas_grow_with_the_device():
    assert geometry.pfet_area(10.0, 1.0, 4) > geometry.pfet_area(10.0, 1.0, 2) > 10.0 * 4.0
    assert geometry.quad_area(5.0, 1.0, 4) > geometry.quad_area(5.0, 1.0, 2) > 8 * 5.0
    assert geometry.mirror_area(2.0, 1.0, 4) > geometry.mirror_area(2.0, 1.0, 2)
