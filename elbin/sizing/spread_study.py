import argparse
import datetime
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from elbin import tech
from elbin.monte_carlo import runs, statistics
from elbin.sim import ngspice
from elbin.sizing import analysis, evaluate

CELL = runs.CELL
CELL_PORTS = runs.CELL_PORTS
BUILD = ngspice.ROOT / "build" / "spread-study"
BIAS = ngspice.ROOT / "benches" / "synapse" / "synapse_bias.spice"
TRIM = ngspice.ROOT / "benches" / "synapse" / "input_trim.spice"
LIBRARIES = {"ngspice": "libs.tech/ngspice/sky130.lib.spice", "combined": "libs.tech/combined/sky130.lib.spice"}
SEEDS = 40
MAX_JOBS = 2
AC = runs.AC
OFF = "1e12"                           # leaves a millionth of each mismatch sigma
OFF_TOLERANCE = 1e-5                   # relative; each all-off seed against the nominal corner
INPUT_TOLERANCE = runs.INPUT_TOLERANCE
GATE_STEP = 1e-3                       # V, either side of the probe's gate
DRAIN_OFFSET = 1e-3                    # V below the source, as M_R carries no DC current in the cell
PARAMETER_STEP = 1e-3                  # relative step of toxe and nfactor in the probe
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PROBE_DEVICE = "m.xprobe.msky130_fd_pr__pfet_01v8_lvt"

# DEVICE GROUPS
M_R, FOLLOWER, MIRROR, QUAD, DUMMIES, CAPACITOR, BENCH = (
    "M_R", "follower", "mirror", "quad", "dummies", "capacitor", "bench")
CELL_GROUPS = (M_R, FOLLOWER, MIRROR, QUAD, DUMMIES, CAPACITOR)
GROUPS = CELL_GROUPS + (BENCH,)
LABELS = {M_R: "M_R", FOLLOWER: "follower M_F", MIRROR: "bias mirror M_BR, M_B", QUAD: "quad M_IN, M_OUT",
          DUMMIES: "shorted dummies", CAPACITOR: "MiM C", BENCH: "bench sink and load"}
TRANSISTORS = {                        # model, gate, drain and source, body
    (LVT, "in", frozenset({"v0", "v1"}), "vpp"): M_R,
    (LVT, "in", frozenset({"v1", "vss"}), "vpp"): FOLLOWER,
    (PFET, "ibias", frozenset({"ibias", "vdd"}), "vdd"): MIRROR,
    (PFET, "ibias", frozenset({"v1", "vdd"}), "vdd"): MIRROR,
    (PFET, "v1", frozenset({"in", "vdd"}), "vdd"): QUAD,
    (PFET, "v0", frozenset({"out", "vdd"}), "vdd"): QUAD,
}
CAPACITORS = {(MIM, frozenset({"v0", "vdd"})): CAPACITOR}
BENCH_DEVICES = {
    "sink_reference": f"XMsink_reference sink_gate sink_gate 0 0 {NFET} W={{sink_w}} L={{sink_l}}",
    "sink": f"XMsink sink_drain sink_gate 0 0 {NFET} W={{sink_w}} L={{sink_l}}",
    "load": f"XMload load load 0 0 {NFET} W={{sink_w}} L={{sink_l}}",
}
MISMATCH_PARAMETERS = ("vth0", "voff", "nfactor", "toxe")


class SpreadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: tuple
    line: str

    def value(self, name):
        found = [value for key, value in self.parameters if key == name.lower()]
        if len(found) != 1:
            raise SpreadError(f"{self.name}: no single parameter {name}")
        try:
            return float(found[0])
        except ValueError as error:
            raise SpreadError(f"{self.name}: {name} = {found[0]} is not a number") from error


@dataclass(frozen=True)
class Run:
    name: str
    label: str
    on: tuple                          # groups whose mismatch is drawn
    scaled: tuple = ()                 # groups drawn at factor times W and L
    factor: int = 1
    mismatch: bool = True


@dataclass(frozen=True)
class Sample:
    seed: int
    corner_hz: float
    in_v: float
    v1_v: float


@dataclass(frozen=True)
class Additivity:
    whole: float
    parts: float
    cross: float
    remainder: float
    sampling: float
    seed_rms: float
    seed_sigma: float


@dataclass(frozen=True)
class Term:
    parameter: str
    kit_name: str
    slope: float
    sigma: float
    relative: bool
    sensitivity: float

    @property
    def part(self):
        return abs(self.sigma * self.sensitivity)


# CELL NETLIST

def read_cell(path=CELL):
    """The lines of the synapse subcircuit, continuation lines joined, from .subckt to .ends."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"no extracted netlist {path}: run signoff extract {runs.CONFIG} synapse")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line.rstrip())
    starts = [number for number, line in enumerate(lines) if line.lower() == CELL_PORTS.lower()]
    if len(starts) != 1:
        raise SpreadError(f"{path}: {len(starts)} lines '{CELL_PORTS}', one expected")
    ends = [number for number, line in enumerate(lines) if number > starts[0] and line.lower().startswith(".ends")]
    if not ends:
        raise SpreadError(f"{path}: no .ends after '{CELL_PORTS}'")
    return lines[starts[0]:ends[0] + 1]


def parse_instance(line):
    """One kit instance line as its name, nets, model and parameters in lower case."""
    words = line.split()
    first = next((number for number, word in enumerate(words) if "=" in word), len(words))
    if first < 4 or not words[0].lower().startswith("x"):
        raise SpreadError(f"not a kit instance: {line}")
    parameters = []
    for word in words[first:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise SpreadError(f"unreadable parameter {word!r} in: {line}")
        parameters.append((key.lower(), value))
    nets = tuple(net.lower() for net in words[1:first - 1])
    return Instance(words[0], nets, words[first - 1].lower(), tuple(parameters), line)


def instances(lines):
    """The kit instances of the cell. Parasitic capacitors pass, and any other element fails."""
    found = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            found.append(parse_instance(line))
        elif kind == "c" and len(words) == 4:
            continue
        else:
            raise SpreadError(f"element outside every device group: {line}")
    if not found:
        raise SpreadError("the cell holds no kit instance")
    return found


def group_of(instance):
    if len(instance.nets) == 4:
        drain, gate, source, body = instance.nets
        if drain == gate == source:
            return DUMMIES
        return TRANSISTORS.get((instance.model, gate, frozenset({drain, source}), body))
    if len(instance.nets) == 2:
        return CAPACITORS.get((instance.model, frozenset(instance.nets)))
    return None


def groups(found):
    """Instances by device group. An instance in no group, or a group with no instance, fails."""
    grouped = {group: [] for group in CELL_GROUPS}
    for instance in found:
        group = group_of(instance)
        if group is None:
            raise SpreadError(f"{instance.name} ({instance.model} on {' '.join(instance.nets)}) is in no device group")
        grouped[group].append(instance)
    empty = [LABELS[group] for group, members in grouped.items() if not members]
    if empty:
        raise SpreadError(f"no device in group {', '.join(empty)}")
    return grouped


# REWRITES

def off_parameter(library, model):
    """Instance parameter that divides the model's mismatch term and nothing else."""
    if library == "ngspice" and model == MIM:
        return "mf"
    return "mult"


def switch_off(line, library, model):
    """The instance line with its mismatch term divided by a million."""
    name = off_parameter(library, model)
    if re.search(rf"(?i)(^|\s){name}\s*=", line):
        raise SpreadError(f"{name} already set in: {line}")
    return f"{line} {name}={OFF}"


def scale(line, factor):
    """The instance line at factor times its W and L, its diffusions wider by the same factor."""
    instance = parse_instance(line)
    instance.value("w"), instance.value("l")
    words = line.split()
    for number, word in enumerate(words):
        key = word.partition("=")[0]
        if key.lower() in ("w", "l", "ad", "as", "pd", "ps"):
            words[number] = f"{key}={instance.value(key) * factor:.6g}"
    return " ".join(words)


def cell_text(lines, grouped, run, library):
    """The subcircuit with mismatch off in every group outside the run and the run's groups scaled."""
    members = {instance.name: group for group, found in grouped.items() for instance in found}
    text = []
    for line in lines:
        words = line.split()
        group = members.get(words[0]) if words else None
        if group is not None:
            model = parse_instance(line).model
            if group in run.scaled:
                line = scale(line, run.factor)
            if group not in run.on:
                line = switch_off(line, library, model)
        text.append(line)
    return "\n".join(text)


# DECKS

def library_path(library):
    if library not in LIBRARIES:
        raise SpreadError(f"no model library {library!r}, only {', '.join(LIBRARIES)}")
    path = tech.pdk_path() / LIBRARIES[library]
    if not path.is_file():
        raise SpreadError(f"model library missing: {path}")
    return path


def models(library, mismatch=True):
    return f".lib {library_path(library).as_posix()} tt\n.param MC_MM_SWITCH={int(mismatch)}"


def bench_lines(run, library):
    lines = {}
    for name, line in BENCH_DEVICES.items():
        lines[name] = line if BENCH in run.on else switch_off(line, library, NFET)
    return lines


def seeds_of(run, count):
    return [1] if not run.mismatch else list(range(1, count + 1))


def deck(run, lines, grouped, point, library, count):
    """One run's seeds in one ngspice process, each re-seeded and reset, trimmed and swept."""
    bench = bench_lines(run, library)
    seeds = " ".join(str(seed) for seed in seeds_of(run, count))
    return "\n".join([
        f"* spread study, {run.label}, {library} library",
        models(library, run.mismatch),
        f".temp {point.temp:g}",
        f".include {(ngspice.ROOT / 'benches' / 'options.spice').as_posix()}",
        f".include {BIAS.as_posix()}",
        "",
        cell_text(lines, grouped, run, library),
        "",
        f".param vdd = {point.vdd:g}",
        f".param vpp_offset = {point.vpp_offset:g}",
        f".param input_mean = {evaluate.INPUT_MEAN:g}",
        ".csparam input_target = {input_mean}",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vpp vpp 0 {vdd - vpp_offset}",
        "Vsource source 0 {vdd}",
        "",
        "* CELL",
        "Xsynapse vdd vpp 0 in out ibias synapse",
        "Ib ibias 0 dc {setting_a}",
        "",
        "* INPUT SINK",
        "Isrc source sink_gate dc {input_mean} ac 1",
        bench["sink_reference"],
        bench["sink"],
        "Vin in sink_drain 0",
        "",
        "* OUTPUT LOAD",
        "Vout out load 0",
        bench["load"],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"foreach seed {seeds}",
        "  setseed $seed",
        "  reset",
        f"  .include {TRIM.as_posix()}",
        "  let in_v = v(in)",
        "  let v1_v = v(xsynapse.v1)",
        "  let input = i(vin)",
        "  wrdata op_{$seed}.txt in_v v1_v input",
        f"  {AC}",
        "  let gain = mag(i(vout) / i(vin))",
        "  wrdata ac_{$seed}.txt gain",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        ""])


def outputs(seeds):
    return [name for seed in seeds for name in (f"op_{seed}.txt", f"ac_{seed}.txt")]


def study_runs():
    """Nominal, all off, all on with and without the bench, each group alone, then the scaled ones."""
    found = [Run("nominal", "mismatch switch off", (), mismatch=False),
             Run("none", "every group off", ()),
             Run("all", "every group on", GROUPS),
             Run("cell", "every cell group on, bench off", CELL_GROUPS)]
    found += [Run(group, f"{LABELS[group]} alone", (group,)) for group in GROUPS]
    scaled = [Run("M_R_x2", "M_R at twice W and L", (M_R,), (M_R,), 2),
              Run("M_R_x3", "M_R at three times W and L", (M_R,), (M_R,), 3),
              Run("mirror_x2", "bias mirror at twice W and L", (MIRROR,), (MIRROR,), 2)]
    for run in scaled:
        found += [run, Run(f"{run.name}_nominal", f"{run.label}, mismatch switch off", (), run.scaled, run.factor,
                           mismatch=False)]
    return found


# READING

def _only(table, name, path):
    values = ngspice.column(table, name, path)
    if len(values) != 1:
        raise SpreadError(f"{path}: {len(values)} values of {name}, one expected")
    return values[0]


def read_sample(folder, seed):
    """The corner and operating point of one seed from the files its run wrote."""
    folder = Path(folder)
    op_path, ac_path = folder / f"op_{seed}.txt", folder / f"ac_{seed}.txt"
    try:
        op = ngspice.read_table(op_path)
        input_a = _only(op, "input", op_path)
        in_v, v1_v = _only(op, "in_v", op_path), _only(op, "v1_v", op_path)
        ac = ngspice.read_table(ac_path)
        corner_hz = analysis.corner_frequency(ngspice.column(ac, "frequency", ac_path), ngspice.column(ac, "gain", ac_path))
    except (ngspice.SpiceError, analysis.AnalysisError) as error:
        raise SpreadError(f"{folder.name} seed {seed}: {error}") from error
    if not abs(input_a / evaluate.INPUT_MEAN - 1) <= INPUT_TOLERANCE:
        raise SpreadError(f"{folder.name} seed {seed}: {1e9 * input_a:.6g} nA into IN, not "
                          f"{1e9 * evaluate.INPUT_MEAN:g} nA within {100 * INPUT_TOLERANCE:g}%")
    return Sample(seed, corner_hz, in_v, v1_v)


def read_run(folder, seeds):
    return {seed: read_sample(folder, seed) for seed in seeds}


# STATISTICS

def corners(samples):
    return {seed: sample.corner_hz for seed, sample in samples.items()}


def sample_sigma(values):
    values = list(values)
    mean = math.fsum(values) / len(values)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread(values, count):
    """Mean, sigma and sigma over mean of a run's corners, which must cover seeds 1 to count."""
    try:
        found = statistics.spread(values, count)
    except statistics.StatisticsError as error:
        raise SpreadError(str(error)) from error
    if count < 3 or not found.mean > 0:
        raise SpreadError(f"{count} samples of mean {found.mean} give no sigma over mean")
    return found.mean, found.sigma, found.sigma / found.mean


def sigma_over_mean(values):
    values = list(values)
    return spread(dict(enumerate(values, 1)), len(values))[2]


def deviations(values, count):
    """Each seed's corner over the run's mean, less one."""
    mean = spread(values, count)[0]
    return {seed: value / mean - 1 for seed, value in statistics.by_seed(values, count).items()}


def covariance(first, second):
    seeds = sorted(first)
    if sorted(second) != seeds or len(seeds) < 2:
        raise SpreadError("deviations of different seeds")
    return math.fsum(first[seed] * second[seed] for seed in seeds) / (len(seeds) - 1)


def shares(results, count, whole, parts):
    """Variance of each part's sigma over mean as a fraction of the whole run's."""
    missing = [name for name in (whole, *parts) if name not in results]
    if missing:
        raise SpreadError(f"no run of {', '.join(missing)}")
    total = spread(corners(results[whole]), count)[2] ** 2
    return {name: spread(corners(results[name]), count)[2] ** 2 / total for name in parts}


def additivity(whole, parts, nominal_hz, count):
    """Variance of the whole against the sum of its parts, the cross terms of the shared draws, and the rest.

    The sampling figure is the sigma of the sum of the cross terms if the parts were independent. The
    seed figures compare each seed's log corner shift in the whole with the sum of its parts' shifts."""
    if not parts:
        raise SpreadError("no parts to add up")
    whole_deviation = deviations(whole, count)
    part_deviations = [deviations(part, count) for part in parts]
    variances = [covariance(deviation, deviation) for deviation in part_deviations]
    whole_variance = covariance(whole_deviation, whole_deviation)
    cross = 2 * math.fsum(covariance(part_deviations[i], part_deviations[k])
                          for i in range(len(parts)) for k in range(i + 1, len(parts)))
    sampling = 2 * math.sqrt(math.fsum(variances[i] * variances[k] for i in range(len(parts))
                                       for k in range(i + 1, len(parts))) / (count - 1))
    shifts = {seed: math.log(value / nominal_hz) for seed, value in statistics.by_seed(whole, count).items()}
    residual = [shifts[seed] - math.fsum(math.log(part[seed] / nominal_hz) for part in parts) for seed in shifts]
    seed_rms = math.sqrt(math.fsum(value ** 2 for value in residual) / count)
    seed_sigma = sample_sigma(shifts.values())
    parts_variance = math.fsum(variances)
    return Additivity(whole_variance, parts_variance, cross, whole_variance - parts_variance - cross,
                      sampling, seed_rms, seed_sigma)


def check_off(results, nominal_hz):
    """Worst relative distance of an all-off seed from the nominal corner, which must stay in OFF_TOLERANCE."""
    worst = max(abs(sample.corner_hz / nominal_hz - 1) for sample in results.values())
    if worst > OFF_TOLERANCE:
        raise SpreadError(f"with every group off a seed lies {worst:.3g} from the nominal corner: "
                          "some device keeps its mismatch")
    return worst


# HAND ESTIMATE OF M_R

def probe_deck(library, instance, sample, point, alter=()):
    """M_R alone at the cell's nominal operating point, its drain a millivolt below its source."""
    parameters = " ".join(f"{key}={value}" for key, value in instance.parameters)
    vpp = point.vdd - point.vpp_offset
    lines = [f"* probe of {instance.name} at the nominal operating point, {library} library",
             models(library, mismatch=False),
             f".temp {point.temp:g}",
             f".include {(ngspice.ROOT / 'benches' / 'options.spice').as_posix()}",
             f"Vsource source 0 {sample.v1_v:.9g}",
             f"Vbody body 0 {vpp:.9g}",
             f"Vgate gate 0 {sample.in_v:.9g}",
             f"Vdrain drain 0 {sample.v1_v - DRAIN_OFFSET:.9g}",
             f"Xprobe drain gate source body {instance.model} {parameters}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"showmod {PROBE_DEVICE} : lmin lmax wmin wmax toxe nfactor"]
    lines += [f"altermod {PROBE_DEVICE} {name} = {value:.9g}" for name, value in alter]
    lines += [f"dc vgate {sample.in_v - GATE_STEP:.9g} {sample.in_v + GATE_STEP:.9g} {GATE_STEP:.9g}",
              "let probe_i = abs(i(vdrain))",
              "wrdata probe.txt probe_i",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_probe(folder):
    """Log current at the gate's nominal voltage, its slope against the gate, and the showmod figures."""
    folder = Path(folder)
    path = folder / "probe.txt"
    table = ngspice.read_table(path)
    current = ngspice.column(table, "probe_i", path)
    if len(current) != 3 or min(current) <= 0:
        raise SpreadError(f"{path}: {len(current)} probe currents, three positive ones expected")
    log_current = [math.log(value) for value in current]
    slope = (log_current[2] - log_current[0]) / (2 * GATE_STEP)
    shown = {}
    for line in (folder / "ngspice.out").read_text().splitlines():
        found = re.fullmatch(r"\s*(lmin|lmax|wmin|wmax|toxe|nfactor)\s+(\S+)\s*", line)
        if found:
            shown[found.group(1)] = float(found.group(2))
    return log_current[1], abs(slope), shown


def model_bins(text, model):
    """Each bin of a model card file as its bounds and, per mismatch parameter, its nominal and slope name."""
    bins = []
    for name, body in re.findall(rf"(?ims)^\.model\s+({re.escape(model)}__model\.\d+)\s+\w+(.*?)(?=^\.model|\Z)", text):
        bounds = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"(?i)\b{key}\s*=\s*(\S+)", body)
            if not found:
                raise SpreadError(f"{name}: no {key}")
            bounds[key] = float(found.group(1))
        terms = {}
        for parameter in MISMATCH_PARAMETERS:
            found = re.search(rf"(?im)^\+\s*{parameter}\s*=\s*\{{([^}}]*)\}}", body)
            if not found:
                continue
            expression = found.group(1)
            slope = re.search(r"(\w+)/sqrt\(l\*w\*mult\)", expression)
            nominal = re.match(r"\s*([-+0-9.eE]+)\s*\+\s*MC_MM_SWITCH", expression)
            if slope and nominal:
                terms[parameter] = (float(nominal.group(1)), slope.group(1))
        bins.append((name, bounds, terms))
    if not bins:
        raise SpreadError(f"no bins of {model}")
    return bins


def chosen_bin(bins, shown):
    """The bin whose bounds are those that ngspice printed for the probe."""
    def near(first, second):
        return abs(first - second) <= 1e-4 * max(abs(first), abs(second))

    found = [entry for entry in bins if all(key in shown and near(entry[1][key], shown[key])
                                           for key in ("lmin", "lmax", "wmin", "wmax"))]
    if len(found) != 1:
        raise SpreadError(f"{len(found)} bins with the bounds that ngspice printed, {shown}")
    return found[0]


def kit_parameters(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)}


def kit_file(*parts):
    path = tech.pdk_path().joinpath(*parts)
    if not path.is_file():
        raise SpreadError(f"kit file missing: {path}")
    return path


def ngspice_slopes(model, shown):
    """Bin name, then per mismatch parameter its nominal, slope name and slope, from the ngspice library's cards."""
    cards = kit_file("libs.ref", "sky130_fd_pr", "spice", f"{model}__tt.pm3.spice").read_text()
    values = kit_parameters(kit_file("libs.ref", "sky130_fd_pr", "spice", f"{model}__mismatch.corner.spice").read_text())
    name, _, terms = chosen_bin(model_bins(cards, model), shown)
    slopes = {}
    for parameter, (nominal, slope_name) in terms.items():
        if slope_name.lower() not in values:
            raise SpreadError(f"{name}: no .param {slope_name} in the mismatch file")
        slopes[parameter] = (nominal, slope_name, values[slope_name.lower()])
    return name, slopes


def combined_slope(model):
    """Name and value of the combined library's threshold mismatch constant, checked against its use."""
    name = f"sw_mm_vth0_{model}"
    values = re.findall(rf"(?im)^\+\s*{name}\s*=\s*(\S+)", kit_file("libs.tech", "combined", "continuous",
                                                                      "models_global.spice").read_text())
    if len(values) != 1:
        raise SpreadError(f"{len(values)} values of {name} in the combined library")
    use = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if use not in kit_file("libs.tech", "combined", "continuous", "models_fet.spice").read_text():
        raise SpreadError(f"the combined library does not use {name} as {use}")
    return name, float(values[0])


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def hand_terms(library, instance, gate_slope, sensitivities, slopes):
    """The mismatch terms of M_R's log corner, first order in each kit parameter."""
    area = instance.value("w") * instance.value("l")
    if library == "combined":
        name, value = slopes
        return [Term("vth0", name, value, value / math.sqrt(area), False, gate_slope)]
    found = []
    for parameter in MISMATCH_PARAMETERS:
        if parameter not in slopes:
            continue
        _, name, value = slopes[parameter]
        sensitivity = gate_slope if parameter in ("vth0", "voff") else sensitivities.get(parameter, 0.0)
        found.append(Term(parameter, name, value, value / math.sqrt(area), parameter == "toxe", sensitivity))
    return found


# TABLES

def run_rows(found, results, count, nominal_hz):
    rows = ["| run | mismatch on | samples | mean corner (Hz) | sigma (Hz) | sigma/mean | variance over the cell all-on run |",
            "|---|---|---|---|---|---|---|"]
    rows.append(f"| nominal | none, switch off | 1 | {nominal_hz:.4g} | - | - | - |")
    listed = [run for run in found if run.name != "nominal" and not run.scaled]
    fractions = shares(results, count, "cell", [run.name for run in listed])
    for run in listed:
        mean, sigma, ratio = spread(corners(results[run.name]), count)
        on = ", ".join(LABELS[group] for group in run.on) if run.on else "none, switch on"
        if run.name == "all":
            on = "every group"
        elif run.name == "cell":
            on = "every cell group"
        rows.append(f"| {run.name} | {on} | {count} | {mean:.4g} | {sigma:.3g} | {ratio:.4f} | "
                    f"{100 * fractions[run.name]:.1f}% |")
    return rows


def additivity_rows(name, found, count):
    rows = [f"| {name} | variance of sigma/mean | of the whole |", "|---|---|---|"]
    for label, value in (("sum of the groups alone", found.parts), ("cross terms of the shared draws", found.cross),
                         ("remainder", found.remainder), ("whole", found.whole)):
        rows.append(f"| {label} | {value:.3e} | {100 * value / found.whole:.1f}% |")
    rows += ["", f"The sum of the groups misses the whole by {100 * (found.whole - found.parts) / found.whole:.1f}%, "
                 f"against a sampling sigma of the cross terms of {100 * found.sampling / found.whole:.1f}% "
                 f"for independent groups over {count} seeds. Seed by seed, the log corner shift of the whole "
                 f"differs from the sum of the groups' shifts by {found.seed_rms:.2e} rms, against a sigma of "
                 f"{found.seed_sigma:.3f}."]
    return rows


def hand_rows(library, instance, terms, gate_slope, temp, bin_name, simulated):
    ut = thermal_voltage(temp)
    factor = 1 / (gate_slope * ut)
    rows = [f"M_R is {instance.model} W {instance.value('w'):g} L {instance.value('l'):g}"
            + (f", bin {bin_name}" if bin_name else "") + f". The probe's gate slope gives n = {factor:.3f} "
            f"at UT = {1e3 * ut:.2f} mV, so 1/(n UT) = {gate_slope:.2f} per volt.", "",
            "| parameter | kit constant | slope | sigma at W L | d ln fc per unit | part of sigma/mean |",
            "|---|---|---|---|---|---|"]
    for term in terms:
        sigma = f"{100 * term.sigma:.3f}%" if term.relative else f"{1e3 * term.sigma:.3f} mV"
        unit = "per unit ln toxe" if term.relative else "per volt" if term.parameter in ("vth0", "voff") else "per unit"
        sensitivity = f"{term.sensitivity:.3g} {unit}" if term.sensitivity else "-"
        rows.append(f"| {term.parameter} | {term.kit_name} | {term.slope:.4g} | {sigma} | {sensitivity} | "
                    f"{term.part:.4f} |")
    total = math.sqrt(math.fsum(term.part ** 2 for term in terms))
    rows += [f"| quadrature sum | | | | | {total:.4f} |",
             f"| simulated, M_R alone | | | | | {simulated:.4f} |",
             "", f"The hand estimate is {total / simulated:.3f} times the simulated figure ({library} library)."]
    return rows, total


def scaling_rows(found, results, count, grouped):
    rows = ["| run | device | W (um) | L (um) | gate area over the cell's | nominal corner (Hz) | mean corner (Hz) | "
            "sigma/mean | against the cell's size | 1/sqrt(area ratio) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for group in (M_R, MIRROR):
        first = grouped[group][0]
        mean, _, reference = spread(corners(results[group]), count)
        rows.append(f"| {group} | {LABELS[group]} | {first.value('w'):g} | {first.value('l'):g} | 1 | "
                    f"{results['nominal'][1].corner_hz:.4g} | {mean:.4g} | {reference:.4f} | 1 | 1 |")
        for run in found:
            if run.scaled != (group,) or not run.mismatch:
                continue
            mean, _, ratio = spread(corners(results[run.name]), count)
            nominal_hz = results[f"{run.name}_nominal"][1].corner_hz
            rows.append(f"| {run.name} | {LABELS[group]} | {first.value('w') * run.factor:g} | "
                        f"{first.value('l') * run.factor:g} | {run.factor ** 2} | {nominal_hz:.4g} | {mean:.4g} | "
                        f"{ratio:.4f} | {ratio / reference:.3f} | {1 / run.factor:.3f} |")
    return rows


def group_rows(grouped):
    rows = ["| group | instances | devices |", "|---|---|---|"]
    for group, members in grouped.items():
        kinds = sorted({f"{instance.model.replace('sky130_fd_pr__', '')} W {instance.value('w'):g} "
                        f"L {instance.value('l'):g}" for instance in members})
        rows.append(f"| {LABELS[group]} | {len(members)} | {', '.join(kinds)} |")
    rows.append(f"| {LABELS[BENCH]} | {len(BENCH_DEVICES)} | nfet_01v8 sink mirror and load diode of the bench |")
    return rows


# RUNS

def probe(library, instance, sample, point, folder):
    """Gate slope, parameter sensitivities, bin and slopes of M_R at the nominal operating point."""
    ngspice.run(probe_deck(library, instance, sample, point), folder / "probe", ["probe.txt"])
    log_current, gate_slope, shown = read_probe(folder / "probe")
    if library == "combined":
        return gate_slope, {}, None, combined_slope(instance.model)
    bin_name, slopes = ngspice_slopes(instance.model, shown)
    sensitivities = {}
    for parameter in ("toxe", "nfactor"):
        if parameter not in slopes or slopes[parameter][2] == 0:
            continue
        nominal = slopes[parameter][0]
        if parameter in shown and abs(shown[parameter] - nominal) > 1e-5 * abs(nominal):
            raise SpreadError(f"{bin_name}: ngspice shows {parameter} = {shown[parameter]:g}, the card {nominal:g}")
        stepped = nominal * (1 + PARAMETER_STEP)
        target = folder / f"probe_{parameter}"
        ngspice.run(probe_deck(library, instance, sample, point, [(parameter, stepped)]), target, ["probe.txt"])
        change = read_probe(target)[0] - log_current
        sensitivities[parameter] = change / math.log1p(PARAMETER_STEP) if parameter == "toxe" \
            else change / (stepped - nominal)
    return gate_slope, sensitivities, bin_name, slopes


def study(library, count, jobs, build, cell=CELL):
    """Every run of the study, read and checked, and the tables as text."""
    point = runs.operating_point()
    lines = read_cell(cell)
    grouped = groups(instances(lines))
    build = Path(build) / library
    found = study_runs()
    ngspice.run_all([(deck(run, lines, grouped, point, library, count), build / run.name,
                    outputs(seeds_of(run, count))) for run in found], jobs)
    results = {run.name: read_run(build / run.name, seeds_of(run, count)) for run in found}
    nominal = results["nominal"][1]
    nominal_hz = nominal.corner_hz
    worst_off = check_off(results["none"], nominal_hz)

    cell_sum = additivity(corners(results["cell"]), [corners(results[group]) for group in CELL_GROUPS],
                          nominal_hz, count)
    all_sum = additivity(corners(results["all"]), [corners(results[group]) for group in GROUPS], nominal_hz, count)

    instance = grouped[M_R][0]
    if len(grouped[M_R]) != 1:
        raise SpreadError(f"{len(grouped[M_R])} fingers of M_R, the probe takes one")
    gate_slope, sensitivities, bin_name, slopes = probe(library, instance, nominal, point, build)
    terms = hand_terms(library, instance, gate_slope, sensitivities, slopes)
    simulated = spread(corners(results[M_R]), count)[2]
    hand, total = hand_rows(library, instance, terms, gate_slope, point.temp, bin_name, simulated)

    text = [f"## Spread study, {library} library, {count} seeds", "",
            f"tt, {point.temp:g} C, VDD {point.vdd:g} V, VPP {point.vdd - point.vpp_offset:g} V, "
            f"{evaluate.INPUT_MEAN * 1e9:g} nA in, I_BIAS at setting_a of {BIAS.relative_to(ngspice.ROOT)}. "
            f"With every group off the seeds lie within {worst_off:.1e} of the nominal corner.", "",
            "### Device groups", "", *group_rows(grouped), "",
            "### Runs", "", *run_rows(found, results, count, nominal_hz), "",
            "### Sum of the cell groups against the cell all-on run", "",
            *additivity_rows("cell, bench off", cell_sum, count), "",
            "### Sum of every group against the all-on run with the bench", "",
            *additivity_rows("cell and bench", all_sum, count), "",
            "### Hand estimate of M_R", "", *hand, "",
            "### Scaling at fixed W/L", "", *scaling_rows(found, results, count, grouped), ""]
    return "\n".join(text), {"cell": cell_sum, "all": all_sum, "hand": total, "simulated": simulated}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elbin.sizing.spread_study",
                                     description="attribution of the corner spread of the extracted synapse "
                                                 "to its device groups on one set of seeds")
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice processes at once (at most {MAX_JOBS})")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to this in every run")
    parser.add_argument("--library", choices=sorted(LIBRARIES), default="ngspice", help="kit model library")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--cell", type=Path, default=CELL, help="extracted netlist")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie from 1 to {MAX_JOBS}")
    if args.seeds < 3:
        parser.error("--seeds must be 3 or more")
    start = time.monotonic()
    try:
        text, _ = study(args.library, args.seeds, args.jobs, args.build.resolve(), args.cell)
    except (SpreadError, ngspice.SpiceError, runs.MonteCarloError, statistics.StatisticsError, tech.TechError) as error:
        print(f"spread_study: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60
    command = " ".join(["python -m elbin.sizing.spread_study", *(sys.argv[1:] if argv is None else argv)])
    text += f"\nWritten by `{command}` on {datetime.date.today().isoformat()} in {minutes:.1f} min.\n"
    folder = args.build.resolve() / args.library
    (folder / "tables.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
