import shutil

import pytest

from elbin import tech
from elbin.tech import TechError

KIT_FILES = [
    "libs.tech/magic/sky130A.tech",
    "libs.tech/klayout/tech/sky130A.lyp",
    "libs.tech/klayout/drc/sky130A_mr.drc",
]


@pytest.fixture(autouse=True)
def fresh_caches():
    tech.layers.cache_clear()
    tech.rule.cache_clear()
    yield
    tech.layers.cache_clear()
    tech.rule.cache_clear()


def copy_kit(root, name, edit):
    """Copy the kit files under root, passing the text of the named one through edit."""
    kit = tech.pdk_path()
    for relative in KIT_FILES:
        target = root / "sky130A" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        if relative.endswith(name):
            target.write_text(edit((kit / relative).read_text()))
        else:
            shutil.copy(kit / relative, target)
    return root


def without_drc(text):
    start = text.index("\ndrc\n")
    end = text.index("\nend\n", start)
    return text[:start] + text[end + len("\nend"):]


def cut_in_drc(text):
    start = text.index("\ndrc\n")
    end = text.index("\nend\n", start)
    return text[:(start + end) // 2]


@pytest.mark.parametrize("name, value", [
    ("poly.7", 0.25),
    ("diff/tap.2", 0.42),
    ("diff/tap.8", 0.18),
    ("li.6", 0.0561),
    ("nsd.10b", 0.07011),
    ("licon.9 + psdm.5a", 0.235),
    ("m1.1", 0.14),
    ("LVTN", 0.18),
])
def test_rule_values(name, value):
    assert tech.rule(name) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("name, number", [
    ("nwell", (64, 20)),
    ("diff", (65, 20)),
    ("tap", (65, 44)),
    ("poly", (66, 20)),
    ("nsdm", (93, 44)),
    ("psdm", (94, 20)),
    ("met1.pin", (68, 16)),
    ("met1.label", (68, 5)),
])
def test_layer_numbers(name, number):
    assert tech.layer(name) == number


def test_unknown_names_raise():
    with pytest.raises(TechError, match="nokit.1"):
        tech.rule("nokit.1")
    with pytest.raises(TechError, match="nokit"):
        tech.layer("nokit")


@pytest.mark.parametrize("lookup", [lambda: tech.layer("poly"), lambda: tech.rule("poly.7"),
                                    lambda: tech.rule("li.6")])
def test_missing_kit_raises(lookup, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="no process kit"):
        lookup()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TechError, match="PDK_ROOT"):
        lookup()


def test_missing_kit_file_raises(tmp_path, monkeypatch):
    copy_kit(tmp_path, "sky130A.tech", str)
    (tmp_path / "sky130A" / KIT_FILES[0]).unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="kit file missing"):
        tech.rule("poly.7")


@pytest.mark.parametrize("name, edit, lookup, message", [
    ("sky130A.tech", without_drc, lambda: tech.rule("poly.7"), "no drc section"),
    ("sky130A.tech", cut_in_drc, lambda: tech.rule("diff/tap.2"), "has no end"),
    ("sky130A.lyp", lambda text: text.replace("<name>", "<label>"), lambda: tech.layer("poly"),
     "no layers parsed"),
    ("sky130A_mr.drc", lambda text: text.replace('output("li.6"', 'output("li"'), lambda: tech.rule("li.6"),
     "not found"),
])
def test_garbled_kit_file_raises(name, edit, lookup, message, tmp_path, monkeypatch):
    copy_kit(tmp_path, name, edit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match=message):
        lookup()


def test_truncated_drc_section_raises(tmp_path, monkeypatch):
    copy_kit(tmp_path, "sky130A.tech", cut_in_drc)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError):
        tech.rule("nsd.10b")
