import csv
import math
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from elbin import tech
from elbin.post import waveform
from elbin.sim import ngspice, raw_file
from elbin.sizing import analysis, evaluate, spice

TEMPLATE = Path(__file__).resolve().parent / "samples.spice"
CELL = ngspice.ROOT / "build" / "extracted" / "synapse.spice"
CELL_PORTS = ".subckt synapse VDD VPP VSS IN OUT IBIAS"
CONFIG = "signoff/synapse.toml"
LIMITS = ngspice.ROOT / "signoff" / "synapse.limits.toml"
CORNER = "tt"
AC = "ac dec 40 10m 10meg"                     # the sweep of benches/synapse/corner.spice
SAMPLES_WITH_THD = 40
CHECK_SEED = 7                                 # never first in its worker's loop
ALONE_TOLERANCE = 1e-6                         # relative; wrdata prints nine digits
NOMINAL_TOLERANCE = 1e-5                       # relative; signoff prints six digits
INPUT_TOLERANCE = 0.01                         # relative; ten times the 0.1% that the trim holds
SWITCHES = ("MC_MM_SWITCH", "MC_PR_SWITCH")
SIGNOFF_TIMEOUT = 600


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class OperatingPoint:
    vdd: float
    temp: float
    vpp_offset: float
    gain_min: float
    gain_max: float


@dataclass(frozen=True)
class Sample:
    seed: int
    gain: float
    in_v: float
    input_na: float
    corner_hz: float
    thd_pct: float | None


# OPERATING POINT AND CELL

def operating_point(path=LIMITS, corner=CORNER):
    """Supply, temperature, VPP offset and gain window of one corner of the locked limits."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no limits file {path}")
    found = [entry for entry in tomllib.loads(path.read_text()).get("corner", [])
             if entry.get("name") == corner]
    if len(found) != 1:
        raise MonteCarloError(f"{path}: {len(found)} corners named {corner}")
    entry = found[0]
    try:
        params = entry["params"]
        return OperatingPoint(float(entry["vdd"]), float(entry["temp"]), float(params["vpp_offset"]),
                              float(params["gain_min"]), float(params["gain_max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MonteCarloError(f"{path}: corner {corner}: {error}") from error


def check_cell(path=CELL):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no extracted netlist {path}: run signoff extract {CONFIG} synapse")
    lines = path.read_text().splitlines()
    if CELL_PORTS not in lines:
        raise MonteCarloError(f"{path}: no line '{CELL_PORTS}'")
    return path


# DECKS

def library():
    path = tech.pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise MonteCarloError(f"model library missing: {path}")
    return path


def worker_models(mismatch=True, process=True):
    """The kit's mc section, with the switches set after it."""
    lines = [f".lib {library().as_posix()} mc"]
    lines.append(f".param MC_MM_SWITCH={int(mismatch)}")
    if not process:
        lines.append(".param MC_PR_SWITCH=0")
    return "\n".join(lines)


def alone_models(seed):
    """The files of the kit's mc section one by one, both switches on, and the seed as an option."""
    path = library()
    text = path.read_text().splitlines()
    try:
        start = text.index(".lib mc")
        end = text.index(".endl mc")
    except ValueError as error:
        raise MonteCarloError(f"{path}: no mc section") from error
    lines, switched = [], set()
    for line in text[start + 1:end]:
        found = re.fullmatch(r"\.param (\w+)=\S+", line.strip())
        if found and found.group(1) in SWITCHES:
            lines.append(f".param {found.group(1)}=1")
            switched.add(found.group(1))
        elif line.startswith(".include "):
            lines.append(f".include {(path.parent / line.split()[1]).as_posix()}")
        elif line.startswith("."):
            lines.append(line)
    if switched != set(SWITCHES):
        raise MonteCarloError(f"{path}: the mc section does not set both switches")
    lines.append(f".option seed={seed}")
    return "\n".join(lines)


def deck(title, models, seeds, point, cell, draw=True):
    """Samples of the given seeds in one ngspice process; draw re-seeds and resets before each."""
    thd = evaluate.THD
    return spice.render(
        TEMPLATE, title=title, models=models, temp=f"{point.temp:g}", cell=Path(cell).as_posix(),
        vdd=f"{point.vdd:g}", vpp_offset=f"{point.vpp_offset:g}", input_mean=f"{evaluate.INPUT_MEAN:g}",
        modulation=f"{thd['modulation']:g}", frequency=f"{thd['frequency']:g}",
        thd_last=SAMPLES_WITH_THD, seeds=" ".join(str(seed) for seed in seeds),
        draw="  setseed $seed\n  reset" if draw else "", ac=AC,
        step=f"{thd['step']:g}", stop=f"{thd['periods'] / thd['frequency']:g}")


def outputs(seeds):
    names = []
    for seed in seeds:
        names += [f"op_{seed}.txt", f"ac_{seed}.txt"]
        if seed <= SAMPLES_WITH_THD:
            names.append(f"thd_{seed}.raw")
    return names


def worker_seeds(count, workers):
    """Seeds 1 to count dealt in turn, so the THD samples share out evenly."""
    return [list(range(first, count + 1, workers)) for first in range(1, workers + 1)]


# READING

def _only(table, name, path):
    values = ngspice.column(table, name, path)
    if len(values) != 1:
        raise ngspice.SpiceError(f"{path}: {len(values)} values of {name}, one expected")
    return values[0]


def check_input(seed, input_na):
    """The measured input of a seed, which must lie within INPUT_TOLERANCE of the stated one."""
    stated_na = 1e9 * evaluate.INPUT_MEAN
    if not abs(input_na / stated_na - 1) <= INPUT_TOLERANCE:
        raise MonteCarloError(f"seed {seed}: {input_na:.6g} nA into IN, not the stated {stated_na:g} nA "
                              f"within {100 * INPUT_TOLERANCE:g}%")
    return input_na


def read_sample(folder, seed):
    """The figures of one seed from the files that its run wrote."""
    folder = Path(folder)
    try:
        op_path, ac_path = folder / f"op_{seed}.txt", folder / f"ac_{seed}.txt"
        op = ngspice.read_table(op_path)
        gain, in_v = _only(op, "gain", op_path), _only(op, "in_v", op_path)
        input_na = 1e9 * _only(op, "input", op_path)
        ac = ngspice.read_table(ac_path)
        corner_hz = analysis.corner_frequency(ngspice.column(ac, "frequency", ac_path),
                                              ngspice.column(ac, "gain", ac_path))
        thd_pct = None
        if seed <= SAMPLES_WITH_THD:
            run = raw_file.read(folder / f"thd_{seed}.raw", ["i(vout)"])
            thd = evaluate.THD
            thd_pct = float(waveform.thd_pct(run["time"], run["i(vout)"], thd["frequency"], thd["analysed"]))
    except (ngspice.SpiceError, raw_file.RawError, analysis.AnalysisError, waveform.BenchError) as error:
        raise MonteCarloError(f"seed {seed}: {error}") from error
    if not gain > 0:
        raise MonteCarloError(f"seed {seed}: gain {gain}")
    return Sample(seed, gain, in_v, check_input(seed, input_na), corner_hz, thd_pct)


# RUNS

@dataclass(frozen=True)
class Job:
    folder: Path
    seeds: list
    text: str


def jobs(build, count, workers, point, cell):
    """The workers' decks, then the check seed alone and the nominal deck."""
    build = Path(build)
    found = []
    for number, seeds in enumerate(worker_seeds(count, workers), 1):
        found.append(Job(build / f"worker_{number}", seeds,
                         deck(f"Monte Carlo worker {number} of {workers}, global and mismatch",
                              worker_models(), seeds, point, cell)))
    found.append(Job(build / "alone", [CHECK_SEED],
                     deck(f"Monte Carlo seed {CHECK_SEED} alone", alone_models(CHECK_SEED), [CHECK_SEED],
                          point, cell, draw=False)))
    found.append(Job(build / "nominal", [1],
                     deck("Monte Carlo bench, both switches off", worker_models(mismatch=False, process=False),
                          [1], point, cell)))
    return found


def run(found, workers):
    """Run the jobs, at most workers ngspice processes at once, and read each job's samples."""
    ngspice.run_all([(job.text, job.folder, outputs(job.seeds)) for job in found], workers)
    return [[read_sample(job.folder, seed) for seed in job.seeds] for job in found]


def signoff_gain(build, point):
    """Gain of signoff's gain bench on the extracted cell at the corner, temperature and supply."""
    program = shutil.which("signoff")
    if program is None:
        raise MonteCarloError("signoff is not on PATH")
    out = Path(build) / "signoff"
    command = [program, "sim", CONFIG, "gain", "--corner", CORNER, "--samples", "0",
               "--at", f"temp={point.temp:g}", "--at", f"vdd={point.vdd:g}", "-j", "1", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=ngspice.ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise MonteCarloError("signoff sim of the gain bench did not finish") from error
    (Path(build) / "signoff.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MonteCarloError(f"signoff sim of the gain bench exited with {done.returncode}")
    return read_signoff_gain(out / "spec" / "values.csv")


def read_signoff_gain(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no values file {path}")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "gain"]
    if len(rows) != 1:
        raise MonteCarloError(f"{path}: {len(rows)} rows of gain, one expected")
    row = rows[0]
    if row.get("netlist") != "layout" or not (row.get("where") or "").startswith(f"{CORNER} "):
        raise MonteCarloError(f"{path}: gain at {row.get('where')} on the {row.get('netlist')} netlist, "
                              f"not at {CORNER} on the extracted one")
    try:
        value = float(row["value"])
    except (TypeError, ValueError) as error:
        raise MonteCarloError(f"{path}: gain {row['value']!r}") from error
    if not math.isfinite(value):
        raise MonteCarloError(f"{path}: gain {value}")
    return value
