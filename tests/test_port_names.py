from pathlib import Path

import klayout.db as db
import pytest

from elbin import tech
from elbin.check.ports import PortError, disagreements, gds_ports, lef_pins, symbol_pins
from elbin.layout.synapse import NAME, PORTS
from elbin.lef import LefError

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem" / f"{NAME}.sym"
LEF = ROOT / "lef" / f"{NAME}.lef"
GDS = ROOT / "build" / "gds" / f"{NAME}.gds"


def views(symbol=SYMBOL, abstract=LEF, layout=GDS):
    return symbol_pins(symbol), lef_pins(abstract, NAME), gds_ports(layout, NAME)


def test_symbol_lef_and_gds_agree():
    symbol, abstract, labels = views()
    assert [name for name, _ in symbol] == list(PORTS)
    assert disagreements(symbol, abstract, labels) == []


def test_directions_match_the_symbol():
    symbol, abstract, _ = views()
    assert dict(abstract) == dict(symbol)
    assert dict(symbol)["IN"] == "INPUT" and dict(symbol)["OUT"] == "OUTPUT"


# RENAMED PINS
def renamed_text(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target


def renamed_label(target, old, new):
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell(NAME)
    renamed = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == old:
                shape.text_string = new
                renamed += 1
    assert renamed == 1
    layout.write(str(target))
    return target


def test_renamed_symbol_pin_fails(tmp_path):
    symbol = renamed_text(SYMBOL, tmp_path / "synapse.sym", "name=IBIAS ", "name=I_BIAS ")
    found = disagreements(*views(symbol=symbol))
    assert any("LEF's pins" in line for line in found)
    assert any("GDS labels" in line for line in found)


def test_renamed_lef_pin_fails(tmp_path):
    abstract = tmp_path / "synapse.lef"
    text = LEF.read_text().replace("PIN OUT\n", "PIN IOUT\n").replace("END OUT\n", "END IOUT\n")
    abstract.write_text(text)
    found = disagreements(*views(abstract=abstract))
    assert found and "IOUT" in found[0]


def test_renamed_gds_label_fails(tmp_path):
    layout = renamed_label(tmp_path / "synapse.gds", "VPP", "VPP2")
    found = disagreements(*views(layout=layout))
    assert len(found) == 1 and "VPP2" in found[0]


def test_reordered_lef_pins_fail(tmp_path):
    text = LEF.read_text()
    start = text.index("  PIN IN\n")
    end = text.index("  END IN\n") + len("  END IN\n")
    rest = text[:start] + text[end:]
    at = rest.index("  OBS\n")
    abstract = tmp_path / "synapse.lef"
    abstract.write_text(rest[:at] + text[start:end] + rest[at:])
    found = disagreements(*views(abstract=abstract))
    assert len(found) == 1 and "not the symbol's" in found[0]


def test_changed_direction_fails(tmp_path):
    symbol = renamed_text(SYMBOL, tmp_path / "synapse.sym", "name=OUT dir=out", "name=OUT dir=inout")
    assert disagreements(*views(symbol=symbol)) == ["OUT is INOUT in the symbol and OUTPUT in the LEF"]


# BROKEN INPUTS
def test_missing_files_fail(tmp_path):
    for kind in ("symbol", "abstract", "layout"):
        with pytest.raises(PortError, match="missing"):
            views(**{kind: tmp_path / "absent"})


def test_unreadable_symbol_pin_fails(tmp_path):
    symbol = renamed_text(SYMBOL, tmp_path / "synapse.sym", "name=VSS dir=inout", "dir=inout")
    with pytest.raises(PortError, match="cannot read the pin"):
        symbol_pins(symbol)


def test_unreadable_lef_line_fails(tmp_path):
    abstract = renamed_text(LEF, tmp_path / "synapse.lef", "USE SIGNAL ;", "USE SIGNAL ; PROPERTY x ;")
    with pytest.raises(LefError, match="cannot read"):
        lef_pins(abstract, NAME)


def test_cut_lef_fails(tmp_path):
    abstract = tmp_path / "synapse.lef"
    abstract.write_text(LEF.read_text().split("  OBS")[0])
    with pytest.raises(LefError):
        lef_pins(abstract, NAME)


def test_unlabelled_pin_shape_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell(NAME)
    top.shapes(layout.layer(*tech.layer("met2.pin"))).insert(db.DBox(0, 30, 0.5, 30.5))
    target = tmp_path / "synapse.gds"
    layout.write(str(target))
    with pytest.raises(LefError, match="carry no label"):
        gds_ports(target, NAME)
