from dataclasses import dataclass

BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
KIT_PREFIX = "sky130_fd_pr__"

CORNERS = ("tt", "ss", "ff")
TEMPS = (0, 27, 70)
VDD = 1.5
VPP = VDD - 0.5
INPUT_MEAN = 10e-9


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


@dataclass(frozen=True, order=True)
class Device:
    kind: str                          # pfet_01v8 or pfet_01v8_lvt
    w: float                           # um
    l: float                           # um

    @property
    def name(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}"

    @property
    def squares(self):
        return self.w / self.l

    def model(self, prefix=KIT_PREFIX):
        return prefix + self.kind

    def instance(self, name, drain, gate, source, body, prefix=KIT_PREFIX, junctions=False):
        line = f"X{name} {drain} {gate} {source} {body} {self.model(prefix)} W={self.w:g} L={self.l:g}"
        if junctions:
            area = 0.29 * self.w
            perimeter = 2 * self.w + 0.58
            line += f" AD={area:g} AS={area:g} PD={perimeter:g} PS={perimeter:g}"
        return line


KINDS = ("pfet_01v8", "pfet_01v8_lvt")
SIZES = ((8, 1), (2, 2), (20, 1), (0.42, 4), (4, 1))
DEVICES = tuple(Device(kind, w, l) for kind in KINDS for w, l in SIZES)

QUAD = Device("pfet_01v8", 8, 1)
QUADS = (QUAD, Device("pfet_01v8", 2, 2), Device("pfet_01v8", 20, 1))
RESISTOR = Device("pfet_01v8_lvt", 0.42, 4)
FOLLOWER = Device("pfet_01v8_lvt", 4, 1)
FOLLOWERS = (FOLLOWER, Device("pfet_01v8", 4, 1))
RESISTORS = (RESISTOR, Device("pfet_01v8", 0.42, 4), FOLLOWER)
