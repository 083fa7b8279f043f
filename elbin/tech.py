import os
import re
from functools import lru_cache
from pathlib import Path

GRID = 0.005
DBU = 0.001


class TechError(Exception):
    pass


def pdk_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise TechError(f"no process kit at {path}")
    return path


def _kit_file(relative):
    path = pdk_path() / relative
    if not path.is_file():
        raise TechError(f"kit file missing: {path}")
    return path


def layer_properties_file():
    return _kit_file("libs.tech/klayout/tech/sky130A.lyp")


def magic_tech_file():
    return _kit_file("libs.tech/magic/sky130A.tech")


def klayout_deck_file():
    return _kit_file("libs.tech/klayout/drc/sky130A_mr.drc")


# LAYERS

@lru_cache(maxsize=None)
def layers():
    """Map 'poly' or 'met1.pin' to (layer, datatype) from the KLayout layer properties."""
    text = layer_properties_file().read_text()
    table = {}
    for name, purpose, number, datatype in re.findall(
            r"<name>(\w+)(?:\.(\w+))? - (\d+)/(\d+)</name>", text):
        key = name if purpose in ("drawing", "") else f"{name}.{purpose}"
        table.setdefault(key, (int(number), int(datatype)))
    if not table:
        raise TechError(f"no layers parsed from {layer_properties_file()}")
    return table


def layer(name):
    table = layers()
    if name not in table:
        raise TechError(f"layer {name} is not in the kit's layer properties")
    return table[name]


# RULES

# Rule name, the file it is read from, and a pattern that picks its line.
# Magic's rule lines give nm, the KLayout deck's messages give um, and
# Magic's GDS output style gives the grow of a generated layer in nm.  A
# magic-gds pattern names the line after which the grow is read, and a
# magic-slots entry names the line before a slots line and the place of the
# value on it.  A magic-reach pattern names a templayer of Magic's drc
# output style, whose grows add up to the reach of a latch-up rule.
RULE_SOURCES = {
    "nwell.1": ("klayout", None),
    "nwell.2a": ("klayout", None),
    "poly.1a": ("klayout", None),
    "poly.2": ("klayout", None),
    "npc.1": ("klayout", None),
    "npc.2": ("klayout", None),
    "nsdm.1": ("klayout", None),
    "nsdm.2": ("klayout", None),
    "psdm.1": ("klayout", None),
    "psdm.2": ("klayout", None),
    "lvtn.1a": ("klayout", None),
    "lvtn.2": ("klayout", None),
    "licon.2": ("klayout", None),
    "licon.3": ("klayout", None),
    "li.1": ("klayout", None),
    "li.3": ("klayout", None),
    "li.5": ("klayout", None),
    "li.6": ("klayout", None),
    "ct.1_a": ("klayout", None),
    "ct.2": ("klayout", None),
    "791_m1.4": ("klayout", None),
    "m1.5": ("klayout", None),
    "m1.1": ("klayout", None),
    "m1.2": ("klayout", None),
    "m1.6": ("klayout", None),
    "via.1a_a": ("klayout", None),
    "via.2": ("klayout", None),
    "via.4a": ("klayout", None),
    "via.5a": ("klayout", None),
    "m2.1": ("klayout", None),
    "m2.2": ("klayout", None),
    "m2.4": ("klayout", None),
    "m2.5": ("klayout", None),
    "m2.6": ("klayout", None),
    "via2.1a_a": ("klayout", None),
    "via2.4": ("klayout", None),
    "via2.5": ("klayout", None),
    "m3.2": ("klayout", None),
    "m3.4": ("klayout", None),
    "m3.6": ("klayout", None),
    "via3.1_a": ("klayout", None),
    "via3.2": ("klayout", None),
    "via3.4": ("klayout", None),
    "via3.5": ("klayout", None),
    "m4.3": ("klayout", None),
    "m4.4a": ("klayout", None),
    "m4.5ab": ("klayout", None),
    "capm.1": ("klayout", None),
    "capm.2a": ("klayout", None),
    "capm.3": ("klayout", None),
    "capm.4": ("klayout", None),
    "capm.2b_a": ("klayout", None),
    "diff/tap.1": ("magic", r"^Diffusion width"),
    "diff/tap.2": ("magic", r"^Transistor width"),
    "diff/tap.3": ("magic", r"^Diffusion spacing"),
    "diff/tap.8": ("magic", r"^N-well overlap of P-Diffusion"),
    "diff/tap.9": ("magic", r"^N-Diffusion spacing to N-well"),
    "diff/tap.10": ("magic", r"^N-well overlap of N-tap"),
    "diff/tap.11": ("magic", r"^P-tap spacing to N-well"),
    "poly.1b": ("magic", r"^LVT PMOS gate length"),
    "poly.4": ("magic", r"^poly spacing to Diffusion"),
    "poly.5": ("magic", r"^poly spacing to diffusion tap"),
    "poly.7": ("magic", r"^P-Diffusion overhang of pmos"),
    "poly.8": ("magic", r"^poly overhang of transistor"),
    "licon.5a": ("magic", r"^P-diffusion overlap of P-diffusion contact < %d \("),
    "licon.5c": ("magic", r"^P-diffusion overlap of P-diffusion contact < %d in one"),
    "licon.7": ("magic", r"^N-tap overlap of N-tap contact"),
    "licon.8": ("magic", r"^poly overlap of poly contact < %d \("),
    "licon.8a": ("magic", r"^poly overlap of poly contact < %d in one"),
    "licon.11": ("magic", r"^Diffusion contact to gate"),
    "licon.14": ("magic", r"^poly contact spacing to diffusion"),
    "via2.4a - via2.4": ("magic", r"^Metal2 overlap of via2"),
    "licon.9 + psdm.5a": ("magic", r"^poly contact spacing to P-diffusion"),
    "nsd.5a": ("magic", r"^P-Diffusion to N-tap spacing"),
    "psd.5a": ("magic", r"^N-Diffusion to P-tap spacing"),
    "nsd.10b": ("magic", r"^N-tap minimum area"),
    "poly.9": ("magic", r"^xhrpoly/uhrpoly resistor spacing to diffusion"),
    "P+ poly.1a": ("magic", r"^uhrpoly resistor width"),
    "licon.1c + li.5": ("magic", r"^poly contact extends poly resistor"),
    "urpm.1a": ("klayout", None),
    "urpm.2": ("klayout", None),
    "LVTN": ("magic-gds", None),
    "NPC": ("magic-gds", None),
    "NPC on xpc": ("magic-gds", r"\n\s*layer NPC xpc,xhrpoly,uhrpoly(?=\s)"),
    "PSDM on xpc": ("magic-gds", r"\n\s*or\s+xhrpoly,uhrpoly,xpc(?=\s)"),
    "URPM": ("magic-gds", r"\n\s*layer URPM(?=\s)"),
    "pnparea": ("magic-gds", r"\n\s*templayer pnparea pnp(?=\s)"),
    "LU.3": ("magic-reach", r"\n\s*templayer ntap_reach\s"),
    "xpc slot border": ("magic-slots", (r"\n\s*and-not xpc_horiz(?=\s)", 0)),
    "xpc slot width": ("magic-slots", (r"\n\s*and-not xpc_horiz(?=\s)", 1)),
    "xpc slot space": ("magic-slots", (r"\n\s*and-not xpc_horiz(?=\s)", 2)),
    "xpc slot length": ("magic-slots", (r"\n\s*and-not xpc_horiz(?=\s)", 4)),
}


def _magic_drc_lines():
    text = magic_tech_file().read_text()
    start = text.find("\ndrc\n")
    if start < 0:
        raise TechError("no drc section in Magic's tech file")
    end = text.find("\nend", start)
    if end < 0:
        raise TechError("the drc section of Magic's tech file has no end")
    body = text[start:end].replace("\\\n", " ")
    for line in body.splitlines():
        found = re.match(r'\s*(\w+)\s+.*?\s(\d+)\s[^"]*"([^"]*)"', line)
        if found:
            yield found.group(1), int(found.group(2)), found.group(3)


def _magic_rule(name, pattern):
    tag = f"({name})"
    for keyword, value, message in _magic_drc_lines():
        if message.rstrip().endswith(tag) and re.search(pattern, message):
            if keyword == "area":
                return value * 1e-6
            return value * 1e-3
    raise TechError(f"rule {name} not found in {magic_tech_file()}")


def _klayout_rule(name):
    lines = klayout_deck_file().read_text().splitlines()
    text = "\n".join(line for line in lines if not line.lstrip().startswith("#"))
    found = re.search(
        r'output\("' + re.escape(name) + r'",\s*"[^"]*?:\s*([0-9.]+)\s*um', text)
    if not found:
        raise TechError(f"rule {name} not found in {klayout_deck_file()}")
    return float(found.group(1))


def _gdsii_style():
    text = magic_tech_file().read_text()
    start = text.find("style gdsii")
    if start < 0:
        raise TechError("no gdsii output style in Magic's tech file")
    end = text.find("\nstyle ", start + 1)
    return text[start:end]


def _magic_grow(cif_layer, pattern):
    style = _gdsii_style()
    if pattern is None:
        found = re.search(r"\n\s*layer\s+" + cif_layer
                          + r"\s[^\n]*\n\s*(?:squares-grid[^\n]*\n\s*)?grow\s+(\d+)", style)
    else:
        found = re.search(pattern + r"[^\n]*\n(?:\s*(?:#|bloat-all)[^\n]*\n)*\s*grow\s+(\d+)", style)
    if not found:
        raise TechError(f"no grow for {cif_layer} in Magic's gdsii style")
    return int(found.group(1)) * 1e-3


def _magic_slot(name, pattern, place):
    """One number of the first slots line after the pattern in the gdsii style."""
    found = re.search(pattern + r"[^\n]*\n(?:\s*#[^\n]*\n)*\s*slots((?:\s+\d+){6})\s*\n",
                      _gdsii_style())
    if not found:
        raise TechError(f"no slots for {name} in Magic's gdsii style")
    return int(found.group(1).split()[place]) * 1e-3


def _magic_reach(name, pattern):
    """Sum of the grows that build one templayer of Magic's drc output style."""
    text = magic_tech_file().read_text()
    start = text.find("\nstyle drc\n")
    if start < 0:
        raise TechError("no drc output style in Magic's tech file")
    found = re.search(pattern, text[start:])
    if not found:
        raise TechError(f"no templayer for {name} in Magic's drc output style")
    body = text[start + found.end():]
    end = re.search(r"\n\s*(templayer|layer|style)\s", body)
    grows = re.findall(r"\n\s*grow\s+(\d+)", body[:end.start() if end else len(body)])
    if not grows:
        raise TechError(f"no grow for {name} in Magic's drc output style")
    return sum(int(g) for g in grows) * 1e-3


@lru_cache(maxsize=None)
def rule(name):
    """Rule value in um (um2 for areas) by the kit's rule name."""
    if name not in RULE_SOURCES:
        raise TechError(f"rule {name} is not in the table of rules used")
    source, pattern = RULE_SOURCES[name]
    if source == "klayout":
        value = _klayout_rule(name)
    elif source == "magic":
        value = _magic_rule(name, pattern)
    elif source == "magic-slots":
        value = _magic_slot(name, *pattern)
    elif source == "magic-reach":
        value = _magic_reach(name, pattern)
    else:
        value = _magic_grow(name, pattern)
    return round(value, 6)


def snap(value):
    """Round up to the manufacturing grid."""
    steps = round(value / GRID, 6)
    return round(-(-steps // 1) * GRID, 6)


def snap_down(value):
    """Round down to the manufacturing grid."""
    steps = round(value / GRID, 6)
    return round((steps // 1) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# FIXED-SIZE DEVICES

def resistor_models_file():
    return _kit_file("libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice")


def bipolar_models_file():
    return _kit_file("libs.tech/combined/continuous/models_bjt.spice")


@lru_cache(maxsize=None)
def resistor_widths(device):
    """Width in um of each fixed-width variant of a kit resistor, by subcircuit name."""
    text = resistor_models_file().read_text()
    widths = {}
    pattern = r"^\.subckt\s+(sky130_fd_pr__" + device + r"_(\d+)p(\d+))\s[^\n]*\n(.*?)^\.ends"
    for name, units, fraction, body in re.findall(pattern, text, re.M | re.S):
        found = re.search(r"\bw\s*=\s*([0-9.]+)", body)
        if not found or abs(float(found.group(1)) - float(f"{units}.{fraction}")) > 1e-9:
            raise TechError(f"{name} in {resistor_models_file()} does not give its width")
        widths[name] = float(found.group(1))
    if not widths:
        raise TechError(f"no fixed-width {device} in {resistor_models_file()}")
    return widths


@lru_cache(maxsize=None)
def bipolar_emitters(device):
    """Emitter width and length in um of each size of a kit bipolar, by subcircuit name."""
    text = bipolar_models_file().read_text()
    sizes = {}
    pattern = r"^\.subckt\s+(sky130_fd_pr__" + device + r"_W(\d+)p(\d+)L(\d+)p(\d+))\s"
    for name, w_units, w_fraction, l_units, l_fraction in re.findall(pattern, text, re.M):
        sizes[name] = (float(f"{w_units}.{w_fraction}"), float(f"{l_units}.{l_fraction}"))
    if not sizes:
        raise TechError(f"no {device} sizes in {bipolar_models_file()}")
    return sizes
