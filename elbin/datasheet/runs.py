import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from elbin.datasheet.spec import DatasheetError
from elbin.sim import ngspice

CONFIG = "signoff/datasheet.toml"
OUT = Path("build/datasheet")
CORNERS = ("tt", "ss", "ff")
NOMINAL = (("temp", 27), ("vdd", 1.5))
NOMINAL_TEXT = f"{NOMINAL[0][1]:g} C and {NOMINAL[1][1]:g} V"
DISTORTION_HZ = (5, 10, 20, 50, 100, 200, 500)
PERIOD_STEPS = 1000    # time steps a period of the sine, as the thd row has at 100 Hz
FIGURE = re.compile(r"^(\w+) = (\S+)$")


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corners: tuple
    at: tuple = ()

    @property
    def folder(self):
        return OUT / self.name

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners)]
        for name, value in NOMINAL + self.at:
            words += ["--at", f"{name}={value:g}"]
        return words + ["--samples", "0", "--out", self.folder.as_posix()]

    def shown(self):
        return " ".join(self.command())


def signoff_place(corner, supply=True):
    """Where signoff's values.csv puts a figure of the corner at the runs' temperature and supply."""
    words = [f"{name}={value:g}" for name, value in NOMINAL if supply or name != "vdd"]
    return " ".join([corner, *words])


def distortion_run(frequency):
    """The thd bench with its corner and its input sine both at the frequency."""
    return Run(f"distortion_{frequency:g}", "distortion", CORNERS,
               (("target_hz", frequency), ("signal_hz", frequency),
                ("step_s", 1 / (PERIOD_STEPS * frequency))))


TUNE = Run("tune", "tune", CORNERS)
RESPONSE = Run("response", "response", ("tt",))
STEP = Run("step", "step", CORNERS)
NOISE = Run("noise", "noise", ("tt",))
DISTORTION = tuple(distortion_run(frequency) for frequency in DISTORTION_HZ)
RUNS = (TUNE, RESPONSE, STEP, NOISE, *DISTORTION)


# RUNNING

def run(one, jobs):
    """Run one signoff sim, keep its output beside its folder, and return its time in s."""
    if shutil.which("signoff") is None:
        raise DatasheetError("signoff is not on PATH")
    OUT.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    done = subprocess.run(one.command() + ["-j", str(jobs)], capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / f"{one.name}.log").write_text(f"$ {one.shown()}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise DatasheetError(f"{one.shown()} exited with {done.returncode}: " + " / ".join(tail))
    return seconds


# READING THE RUNS

def folder(one, corner, bench=None):
    """The run folder of one corner, which signoff names after the corner and the --at values."""
    found = sorted((one.folder / "spec" / (bench or one.bench)).glob(f"{corner}_*"))
    if len(found) != 1:
        raise DatasheetError(f"{one.folder}: {len(found)} run folders for {corner}, one expected: "
                             f"run {one.shown()}")
    return found[0]


def figures(path, names):
    """The named 'name = number' lines of a run's log, each printed once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise DatasheetError(f"{path}: {match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def columns(path, names):
    """The named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        table = ngspice.read_table(path)
    except ngspice.SpiceError as error:
        raise DatasheetError(f"cannot read {error}") from error
    if list(table) != list(names):
        raise DatasheetError(f"{path}: columns {list(table)} are not {list(names)}")
    if len(table[names[0]]) < 2:
        raise DatasheetError(f"{path} holds fewer than two points")
    return table
