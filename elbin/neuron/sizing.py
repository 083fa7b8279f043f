import argparse
import datetime
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from elbin.sim import ngspice

BUILD = ngspice.ROOT / "build" / "neuron-sizing"
REPORT = ngspice.ROOT / "doc" / "neuron_sizing.md"
SEEDS = 200
INPUT = 10e-9                          # A into IN, the rate rows' input
THRESHOLD_BIAS = 1e-9                  # A, the benches' ITHR
NFET_RATIO, PFET_RATIO = 8, 5          # k = 40
CASCODE = (4, 1)                       # W, L of M_AT and M_AC
MEMBRANE_V = 0.4                       # V on M_PO's drain
TARGET = 0.05                          # predicted sigma/mean, half the rate_spread row for 40 samples' scatter
UNITS = ((2, 4), (2, 8), (4, 8), (2, 16), (4, 16))
THRESHOLD_UNIT = (2, 1)                # W, L of M_T1 and M_T2, for the current density at ITHR
THRESHOLD_UNITS = ((1, 1), (2, 1), (2, 2))
SAMPLE = re.compile(r"^sample (\d+) (\S+) (\S+) (\S+)\s*$")

DECK = """* neuron rate groups under the kit's mismatch
{models}
.include {options}
.temp 27
Vdd vdd 0 1.5
Iin vdd in {input}
XM_AT in in xd 0 sky130_fd_pr__nfet_01v8 W={cascode_w} L={cascode_l} mult={nfet_ratio} m={nfet_ratio}
XM_A xd in 0 0 sky130_fd_pr__nfet_01v8 W={nfet_w} L={nfet_l} mult={nfet_ratio} m={nfet_ratio}
Vnfet x xc 0
XM_AC xc in xs 0 sky130_fd_pr__nfet_01v8 W={cascode_w} L={cascode_l} mult=1 m=1
XM_AO xs in 0 0 sky130_fd_pr__nfet_01v8 W={nfet_w} L={nfet_l} mult=1 m=1
XM_P x x vdd vdd sky130_fd_pr__pfet_01v8 W={pfet_w} L={pfet_l} mult={pfet_ratio} m={pfet_ratio}
XM_PO vm x vdd vdd sky130_fd_pr__pfet_01v8 W={pfet_w} L={pfet_l} mult=1 m=1
Vm vm 0 {membrane}
Ithr vdd g {threshold_bias}
XM_T1 g g s 0 sky130_fd_pr__nfet_01v8 W={threshold_w} L={threshold_l} mult=1 m=1
XM_T2 s s 0 0 sky130_fd_pr__nfet_01v8 W={threshold_w} L={threshold_l} mult=1 m=1
.control
let seeds = vector({seeds}) + 1
foreach seed $&seeds
  setseed $seed
  reset
  op
  echo "sample $seed $&i(vnfet) $&i(vm) $&v(g)"
end
.endc
.end
"""


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    nfet: tuple
    pfet: tuple
    threshold: tuple

    @property
    def name(self):
        return "n{}x{}_p{}x{}_t{}x{}".format(*self.nfet, *self.pfet, *self.threshold).replace(".", "p")

    @property
    def area_um2(self):
        """Gate area of the attenuator's units and of the threshold pair."""
        return ((NFET_RATIO + 1) * self.nfet[0] * self.nfet[1] + (PFET_RATIO + 1) * self.pfet[0] * self.pfet[1]
                + 2 * self.threshold[0] * self.threshold[1])


@dataclass(frozen=True)
class Spread:
    nfet: float                        # sigma/mean of the nfet mirror's output
    pfet: float                        # sigma/mean of the pfet mirror's ratio
    threshold_v: float                 # sigma of the two gate-source voltages
    threshold_mean_v: float

    @property
    def rate(self):
        """The groups added in quadrature, the threshold as its share of the membrane swing from 0 V."""
        return math.sqrt(self.nfet ** 2 + self.pfet ** 2 + (self.threshold_v / self.threshold_mean_v) ** 2)


def deck(point, seeds=SEEDS):
    return DECK.format(models=ngspice.models("tt_mm"), options=ngspice.OPTIONS.as_posix(), input=f"{INPUT:g}",
                       cascode_w=CASCODE[0], cascode_l=CASCODE[1], nfet_ratio=NFET_RATIO, pfet_ratio=PFET_RATIO,
                       nfet_w=point.nfet[0], nfet_l=point.nfet[1], pfet_w=point.pfet[0], pfet_l=point.pfet[1],
                       membrane=MEMBRANE_V, threshold_bias=f"{THRESHOLD_BIAS:g}", threshold_w=point.threshold[0],
                       threshold_l=point.threshold[1], seeds=seeds)


def read_samples(text, seeds=SEEDS):
    """Output, ratio and threshold of each seed from the echoed lines, every seed exactly once."""
    samples = {}
    for line in text.splitlines():
        if not line.startswith("sample "):
            continue
        match = SAMPLE.match(line)
        if not match:
            raise SizingError(f"unreadable line: {line.strip()}")
        try:
            nfet_a, membrane_a, threshold_v = (float(match.group(group)) for group in (2, 3, 4))
        except ValueError as error:
            raise SizingError(f"unreadable line: {line.strip()}") from error
        seed = int(match.group(1))
        if seed in samples:
            raise SizingError(f"seed {seed} twice")
        if nfet_a <= 0 or membrane_a <= 0 or not all(map(math.isfinite, (nfet_a, membrane_a, threshold_v))):
            raise SizingError(f"seed {seed}: currents of the wrong sense or not finite")
        samples[seed] = (nfet_a, membrane_a / nfet_a, threshold_v)
    if sorted(samples) != list(range(1, seeds + 1)):
        raise SizingError(f"{len(samples)} seeds read, {seeds} expected")
    return [samples[seed] for seed in sorted(samples)]


def spread(samples):
    if len(samples) < 3:
        raise SizingError("a spread needs three samples or more")
    columns = list(zip(*samples))

    def relative(values):
        return statistics.stdev(values) / statistics.fmean(values)

    return Spread(nfet=relative(columns[0]), pfet=relative(columns[1]), threshold_v=statistics.stdev(columns[2]),
                  threshold_mean_v=statistics.fmean(columns[2]))


def choose(results, target=TARGET):
    """The attenuator of least gate area whose predicted spread meets the target; ties go to the smaller spread."""
    meeting = [(point.area_um2, result.rate, point.name, point) for point, result in results
               if result.rate <= target and point.threshold == THRESHOLD_UNIT]
    if not meeting:
        raise SizingError(f"no point holds a predicted spread of {target:g}")
    return min(meeting)[3]


def points():
    attenuator = [Point(unit, unit, THRESHOLD_UNIT) for unit in UNITS]
    threshold = [Point((2, 16), (2, 16), unit) for unit in THRESHOLD_UNITS if unit != THRESHOLD_UNIT]
    return attenuator + threshold


def evaluate(point_list, jobs):
    decks = [(deck(point), BUILD / point.name, ["ngspice.out"]) for point in point_list]
    outputs = ngspice.run_all(decks, jobs)
    return [(point, spread(read_samples(path.read_text()))) for point, (path,) in zip(point_list, outputs)]


def report(results, chosen):
    lines = [
        "# Neuron sizing study",
        "",
        f"Generated by `python -m elbin.neuron.sizing` on {datetime.date.today():%Y-%m-%d}; do not edit by hand.",
        "",
        f"Each point ran {SEEDS} seeds of the kit's mismatch (tt_mm, 27 C) at {INPUT * 1e9:g} nA into IN, one "
        f"operating point a seed. The attenuator is {NFET_RATIO}:1 in nfets and {PFET_RATIO}:1 in pfets with "
        f"W {CASCODE[0]} um L {CASCODE[1]} um cascodes, and M_PO's drain is held at {MEMBRANE_V} V. The threshold "
        f"pair stands on {THRESHOLD_BIAS * 1e9:g} nA. The predicted rate spread adds the nfet output, the pfet "
        "ratio and the threshold over its mean in quadrature. Gate area counts the attenuator's units and the "
        "threshold pair.",
        "",
        "| Point | nfet unit W/L (um) | pfet unit W/L (um) | threshold W/L (um) | nfet | pfet | threshold (mV) "
        "| predicted rate spread | gate area (um2) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for point, result in results:
        mark = " (chosen)" if point == chosen else ""
        lines.append(
            f"| {point.name}{mark} | {point.nfet[0]:g}/{point.nfet[1]:g} | {point.pfet[0]:g}/{point.pfet[1]:g} | "
            f"{point.threshold[0]:g}/{point.threshold[1]:g} | {result.nfet:.4f} | {result.pfet:.4f} | "
            f"{result.threshold_v * 1e3:.2f} | {result.rate:.4f} | {point.area_um2:g} |")
    lines += ["", f"Of the attenuators, with the threshold pair at W {THRESHOLD_UNIT[0]} um L {THRESHOLD_UNIT[1]} um, "
              f"the least gate area with a predicted spread of {TARGET:g} or less is {chosen.name}. The last rows "
              "vary the threshold pair alone, whose share stays small at every size.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.neuron.sizing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    try:
        results = evaluate(points(), arguments.jobs)
        chosen = choose(results)
    except (SizingError, ngspice.SpiceError) as error:
        print(f"neuron sizing: {error}", file=sys.stderr)
        return 1
    arguments.report.write_text(report(results, chosen))
    print(f"neuron sizing: {chosen.name} chosen, report in {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
