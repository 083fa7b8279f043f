import re
from dataclasses import asdict, dataclass, fields

from elbin import tech
from elbin.sizing.devices import KIT_PREFIX, Device

BIAS_MIRROR = ("pfet_01v8", 2.0, 4.0)          # M_BR and each unit of M_B: kind, W, L
MIRROR_FINGERS = 2
FOLLOWER_DUMMIES = False                       # the long follower and M_R have no end dummies
RESISTOR_DUMMIES = False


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

    @classmethod
    def from_name(cls, name):
        """The candidate that the name describes, as written by name."""
        number = r"(\d+(?:p\d+)?)"
        found = re.fullmatch(
            rf"q{number}x{number}f(\d+)_r([rl]){number}x{number}(vpp|vdd)"
            rf"_f([rl]){number}x{number}f(\d+)_c{number}x(\d+)_k(\d+)", name)
        if not found:
            raise ValueError(f"{name!r} is not a candidate name")
        g = found.groups()
        kind = {"r": "pfet_01v8", "l": "pfet_01v8_lvt"}

        def size(text):
            return float(text.replace("p", "."))
        return cls(size(g[0]), size(g[1]), int(g[2]), kind[g[3]], size(g[4]), size(g[5]), g[6],
                   kind[g[7]], size(g[8]), size(g[9]), int(g[10]), size(g[11]), int(g[12]), int(g[13]))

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


def _terms(values):
    return " ".join(f"{key}={values[key]:.6g}" for key in ("AD", "AS", "PD", "PS"))


def _device(name, nodes, model, w, l, count, junctions, apart):
    """X lines of a kit device of count fingers, each finger with its own mismatch.

    The kit scales its mismatch by 1/sqrt(l w mult) and ngspice does not pass m on as
    mult, so a line with m alone would draw one finger's mismatch for all of them."""
    if apart:
        return [f"{name}_{finger} {nodes} {model} W={w:g} L={l:g} {_terms(junctions)}"
                for finger in range(1, count + 1)]
    return [f"{name} {nodes} {model} W={w:g} L={l:g} m={count} mult={count} {_terms(junctions)}"]


def subcircuit(candidate, name, prefix=KIT_PREFIX, apart=False):
    """Schematic-level cell with the kit's MiM device as C, ports VDD VPP VSS IN OUT IBIAS.

    Each device is one finger of W = w with the kit's m, or with apart one line a finger
    as the extracted layout has, and its junctions are those that the primitives draw,
    shared strips split between the fingers as Magic does."""
    from elbin.sizing import geometry
    c = candidate
    quad_m = 4 * c.quad_fingers
    quad_rows = geometry.row_junctions("quad", c.quad_w, c.quad_l, c.quad_fingers)
    quad_in = geometry.per_finger(quad_rows["A"], quad_m)
    quad_out = geometry.per_finger(quad_rows["B"], quad_m)
    follower = geometry.per_finger(
        geometry.pfet_junctions(c.follower_w, c.follower_l, c.follower_fingers, dummies=FOLLOWER_DUMMIES),
        c.follower_fingers)
    resistor = geometry.pfet_junctions(c.resistor_w, c.resistor_l, 1, dummies=RESISTOR_DUMMIES)
    kind, w, l = BIAS_MIRROR
    mirror = geometry.row_junctions("mirror", w, l, ratio=c.k_b, device=kind)
    reference = geometry.per_finger(mirror["R"], MIRROR_FINGERS)
    output = geometry.per_finger(mirror["O"], MIRROR_FINGERS * c.k_b)
    well = "VPP" if c.resistor_well == "vpp" else "VDD"
    return "\n".join([
        f".subckt {name} VDD VPP VSS IN OUT IBIAS",
        *_device("XMIN", "IN V1 VDD VDD", f"{prefix}pfet_01v8", c.quad_w, c.quad_l, quad_m,
                 quad_in, apart),
        *_device("XMOUT", "OUT V0 VDD VDD", f"{prefix}pfet_01v8", c.quad_w, c.quad_l, quad_m,
                 quad_out, apart),
        *_device("XMF", "VSS IN V1 VPP", f"{prefix}{c.follower_kind}", c.follower_w, c.follower_l,
                 c.follower_fingers, follower, apart),
        *_device("XMR", f"V0 IN V1 {well}", f"{prefix}{c.resistor_kind}", c.resistor_w, c.resistor_l,
                 1, resistor, apart),
        *_device("XMBR", "IBIAS IBIAS VDD VDD", f"{prefix}{kind}", w, l, MIRROR_FINGERS, reference,
                 apart),
        *_device("XMB", "V1 IBIAS VDD VDD", f"{prefix}{kind}", w, l, MIRROR_FINGERS * c.k_b, output,
                 apart),
        *geometry.mim_lines("C", "V0", "VDD", c.mim_unit, c.mim_unit, c.mim_units),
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
