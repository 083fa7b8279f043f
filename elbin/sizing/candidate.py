import re
from dataclasses import asdict, dataclass, fields

from elbin import tech
from elbin.sizing.devices import KIT_PREFIX, Device

BIAS_MIRROR = ("pfet_01v8", 2.0, 4.0)          # M_BR and each unit of M_B: kind, W, L
MIRROR_FINGERS = 2


@dataclass(frozen=True, order=True)
class Candidate:
    quad_w: float                      # finger W of the quad, um
    quad_l: float
    quad_fingers: int                  # fingers per unit, four units a device
    resistor_kind: str
    resistor_w: float
    resistor_l: float
    resistor_well: str                 # vpp (the follower's island) or vdd
    follower_kind: str
    follower_w: float                  # finger W of the follower, um
    follower_l: float
    follower_fingers: int
    mim_unit: float                    # side of a square cap_mim_m3_1 unit, um
    mim_units: int
    k_b: int = 1

    @property
    def name(self):
        def text(value):
            return f"{value:g}".replace(".", "p")
        kind = {"pfet_01v8": "r", "pfet_01v8_lvt": "l"}
        return (f"q{text(self.quad_w)}x{text(self.quad_l)}f{self.quad_fingers}"
                f"_r{kind[self.resistor_kind]}{text(self.resistor_w)}x{text(self.resistor_l)}"
                f"{self.resistor_well}"
                f"_f{kind[self.follower_kind]}{text(self.follower_w)}x{text(self.follower_l)}"
                f"f{self.follower_fingers}_c{text(self.mim_unit)}x{self.mim_units}_k{self.k_b}")

    @property
    def quad(self):
        return Device("pfet_01v8", self.quad_w * 4 * self.quad_fingers, self.quad_l)

    @property
    def follower(self):
        return Device(self.follower_kind, self.follower_w * self.follower_fingers, self.follower_l)

    @property
    def resistor(self):
        return Device(self.resistor_kind, self.resistor_w, self.resistor_l)

    @property
    def arrangement(self):
        return "island" if self.resistor_well == "vpp" else "vdd_well"

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        known = {f.name for f in fields(cls)}
        unknown = set(values) - known
        missing = known - set(values) - {"k_b"}
        if unknown or missing:
            raise ValueError(f"candidate keys: unknown {sorted(unknown)}, missing {sorted(missing)}")
        return cls(**values)


def _junction_terms(w, fingers, junctions):
    ad, as_, pd, ps = junctions(w, fingers)
    return f"AD={ad:.4g} AS={as_:.4g} PD={pd:.4g} PS={ps:.4g}"


def simple_junctions(w, fingers):
    """Drain and source of one strip 0.29 um wide per finger, as the sizing study assumed."""
    area = 0.29 * w * fingers
    perimeter = (2 * w + 0.58) * fingers
    return area, area, perimeter, perimeter


def subcircuit(candidate, name, junctions=simple_junctions, prefix=KIT_PREFIX):
    """Schematic-level cell with the kit's MiM device as C, ports VDD VPP VSS IN OUT IBIAS."""
    c = candidate
    quad_m = 4 * c.quad_fingers
    quad = f"W={c.quad_w:g} L={c.quad_l:g} m={quad_m} {_junction_terms(c.quad_w, 1, junctions)}"
    follower = (f"W={c.follower_w:g} L={c.follower_l:g} m={c.follower_fingers} "
                f"{_junction_terms(c.follower_w, 1, junctions)}")
    resistor = f"W={c.resistor_w:g} L={c.resistor_l:g} {_junction_terms(c.resistor_w, 1, junctions)}"
    kind, w, l = BIAS_MIRROR
    mirror = f"W={w:g} L={l:g} {_junction_terms(w, 1, junctions)}"
    well = "VPP" if c.resistor_well == "vpp" else "VDD"
    return "\n".join([
        f".subckt {name} VDD VPP VSS IN OUT IBIAS",
        f"XMIN IN V1 VDD VDD {prefix}pfet_01v8 {quad}",
        f"XMOUT OUT V0 VDD VDD {prefix}pfet_01v8 {quad}",
        f"XMF VSS IN V1 VPP {prefix}{c.follower_kind} {follower}",
        f"XMR V0 IN V1 {well} {prefix}{c.resistor_kind} {resistor}",
        f"XMBR IBIAS IBIAS VDD VDD {prefix}{kind} {mirror} m={MIRROR_FINGERS}",
        f"XMB V1 IBIAS VDD VDD {prefix}{kind} {mirror} m={MIRROR_FINGERS * c.k_b}",
        f"XC V0 VDD {prefix}cap_mim_m3_1 W={c.mim_unit:g} L={c.mim_unit:g} m={c.mim_units}",
        ".ends",
    ])


def _cap_parameters():
    path = tech.pdk_path() / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    if not path.is_file():
        raise FileNotFoundError(f"kit capacitor parameters missing: {path}")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(r"\.param\s+" + name + r"\s*=\s*\{([0-9.eE+-]+)\+corner_factor", text)
        if not found:
            raise ValueError(f"no {name} in {path}")
        values[name] = float(found.group(1))
    return values


def mim_capacitance(unit, units):
    """Nominal capacitance in F of the units of cap_mim_m3_1, from the kit's area and edge terms."""
    p = _cap_parameters()
    side = unit + p["sw_cap_mim_dw"] * 1e6
    return units * p["sw_cap_mim_ca"] * side * side
